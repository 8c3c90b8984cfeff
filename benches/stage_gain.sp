stage_gain: residue gain, decision threshold and common-mode gain of one stage, both speeds
.param fast=1 tclk=31.25n ib=45u
.include benches/stage_fixture.inc

* DRIVER INPUT AND INJECTION
* One level a period. The driver samples each at the next rising edge of clk, the stage under
* test at the falling edge after it; the injected currents step while the stage under test holds.
* The injected ladder spans 37.5% of the range either side of the driver's middle level in
* steps of 6.25%, because the driver's own offset under mismatch reaches a quarter of the range
* in low power and the threshold must fall inside the ladder to be read.
Idrvp vdd drive_inp PWL(
+ 0 {ib*1.34375} {2.25*tclk} {ib*1.34375} {2.25*tclk+0.5n} {ib*0.46875} {3.25*tclk} {ib*0.46875}
+ {3.25*tclk+0.5n} {ib*1.0625} {4.25*tclk} {ib*1.0625} {4.25*tclk+0.5n} {ib*1.15625}
+ {5.25*tclk} {ib*1.15625} {5.25*tclk+0.5n} {ib*1.25} {18.25*tclk} {ib*1.25}
+ {18.25*tclk+0.5n} {ib*1.34375} {19.25*tclk} {ib*1.34375} {19.25*tclk+0.5n} {ib*1.4375}
+ {20.25*tclk} {ib*1.4375} {20.25*tclk+0.5n} {ib*1.53125} {21.25*tclk} {ib*1.53125}
+ {21.25*tclk+0.5n} {ib*1.34375} )
Idrvn vdd drive_inn PWL(
+ 0 {ib*0.65625} {2.25*tclk} {ib*0.65625} {2.25*tclk+0.5n} {ib*1.53125} {3.25*tclk} {ib*1.53125}
+ {3.25*tclk+0.5n} {ib*0.9375} {4.25*tclk} {ib*0.9375} {4.25*tclk+0.5n} {ib*0.84375}
+ {5.25*tclk} {ib*0.84375} {5.25*tclk+0.5n} {ib*0.75} {18.25*tclk} {ib*0.75}
+ {18.25*tclk+0.5n} {ib*0.65625} {19.25*tclk} {ib*0.65625} {19.25*tclk+0.5n} {ib*0.5625}
+ {20.25*tclk} {ib*0.5625} {20.25*tclk+0.5n} {ib*0.46875} {21.25*tclk} {ib*0.46875}
+ {21.25*tclk+0.5n} {ib*0.65625} )
Iinjp vdd drive_outp PWL(
+ 0 {ib*0} {5.75*tclk} {ib*0} {5.75*tclk+0.5n} {ib*-0.1875} {6.75*tclk} {ib*-0.1875}
+ {6.75*tclk+0.5n} {ib*-0.15625} {7.75*tclk} {ib*-0.15625} {7.75*tclk+0.5n} {ib*-0.125}
+ {8.75*tclk} {ib*-0.125} {8.75*tclk+0.5n} {ib*-0.09375} {9.75*tclk} {ib*-0.09375}
+ {9.75*tclk+0.5n} {ib*-0.0625} {10.75*tclk} {ib*-0.0625} {10.75*tclk+0.5n} {ib*-0.03125}
+ {11.75*tclk} {ib*-0.03125} {11.75*tclk+0.5n} {ib*0} {12.75*tclk} {ib*0}
+ {12.75*tclk+0.5n} {ib*0.03125} {13.75*tclk} {ib*0.03125} {13.75*tclk+0.5n} {ib*0.0625}
+ {14.75*tclk} {ib*0.0625} {14.75*tclk+0.5n} {ib*0.09375} {15.75*tclk} {ib*0.09375}
+ {15.75*tclk+0.5n} {ib*0.125} {16.75*tclk} {ib*0.125} {16.75*tclk+0.5n} {ib*0.15625}
+ {17.75*tclk} {ib*0.15625} {17.75*tclk+0.5n} {ib*0.1875} {18.75*tclk} {ib*0.1875}
+ {18.75*tclk+0.5n} {ib*0} {21.75*tclk} {ib*0} {21.75*tclk+0.5n} {ib*0.1} {22.75*tclk} {ib*0.1}
+ {22.75*tclk+0.5n} {ib*-0.1} {23.75*tclk} {ib*-0.1} {23.75*tclk+0.5n} {ib*0} )
Iinjn vdd drive_outn PWL(
+ 0 {ib*0} {5.75*tclk} {ib*0} {5.75*tclk+0.5n} {ib*0.1875} {6.75*tclk} {ib*0.1875}
+ {6.75*tclk+0.5n} {ib*0.15625} {7.75*tclk} {ib*0.15625} {7.75*tclk+0.5n} {ib*0.125}
+ {8.75*tclk} {ib*0.125} {8.75*tclk+0.5n} {ib*0.09375} {9.75*tclk} {ib*0.09375}
+ {9.75*tclk+0.5n} {ib*0.0625} {10.75*tclk} {ib*0.0625} {10.75*tclk+0.5n} {ib*0.03125}
+ {11.75*tclk} {ib*0.03125} {11.75*tclk+0.5n} {ib*0} {12.75*tclk} {ib*0}
+ {12.75*tclk+0.5n} {ib*-0.03125} {13.75*tclk} {ib*-0.03125} {13.75*tclk+0.5n} {ib*-0.0625}
+ {14.75*tclk} {ib*-0.0625} {14.75*tclk+0.5n} {ib*-0.09375} {15.75*tclk} {ib*-0.09375}
+ {15.75*tclk+0.5n} {ib*-0.125} {16.75*tclk} {ib*-0.125} {16.75*tclk+0.5n} {ib*-0.15625}
+ {17.75*tclk} {ib*-0.15625} {17.75*tclk+0.5n} {ib*-0.1875} {18.75*tclk} {ib*-0.1875}
+ {18.75*tclk+0.5n} {ib*0} {21.75*tclk} {ib*0} {21.75*tclk+0.5n} {ib*0.1} {22.75*tclk} {ib*0.1}
+ {22.75*tclk+0.5n} {ib*-0.1} {23.75*tclk} {ib*-0.1} {23.75*tclk+0.5n} {ib*0} )
.control
save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
set wr_singlescale
set wr_vecnames
tran 0.1n 781.25n
wrdata gain_fast.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
alterparam fast=0
alterparam tclk=125n
alterparam ib=11.25u
reset
tran 0.4n 3125n
wrdata gain_lowpower.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
.endc
.end
