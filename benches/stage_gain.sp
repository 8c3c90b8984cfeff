stage_gain: residue gain, decision threshold and common-mode gain of one stage, both speeds
.param fast=1 tclk=31.25n ib=45u
.include benches/stage_fixture.inc

* DRIVER INPUT AND INJECTION
* One level a period. The driver samples each at the next rising edge of clk, the stage under
* test at the falling edge after it; the injected currents step while the stage under test holds.
Idrvp vdd drive_inp PWL(
+ 0 {ib*1.34375} {2.25*tclk} {ib*1.34375} {2.25*tclk+0.5n} {ib*0.46875} {3.25*tclk} {ib*0.46875}
+ {3.25*tclk+0.5n} {ib*1.0625} {4.25*tclk} {ib*1.0625} {4.25*tclk+0.5n} {ib*1.15625}
+ {5.25*tclk} {ib*1.15625} {5.25*tclk+0.5n} {ib*1.25} {12.25*tclk} {ib*1.25}
+ {12.25*tclk+0.5n} {ib*1.34375} {13.25*tclk} {ib*1.34375} {13.25*tclk+0.5n} {ib*1.4375}
+ {14.25*tclk} {ib*1.4375} {14.25*tclk+0.5n} {ib*1.53125} {15.25*tclk} {ib*1.53125}
+ {15.25*tclk+0.5n} {ib*1.34375} )
Idrvn vdd drive_inn PWL(
+ 0 {ib*0.65625} {2.25*tclk} {ib*0.65625} {2.25*tclk+0.5n} {ib*1.53125} {3.25*tclk} {ib*1.53125}
+ {3.25*tclk+0.5n} {ib*0.9375} {4.25*tclk} {ib*0.9375} {4.25*tclk+0.5n} {ib*0.84375}
+ {5.25*tclk} {ib*0.84375} {5.25*tclk+0.5n} {ib*0.75} {12.25*tclk} {ib*0.75}
+ {12.25*tclk+0.5n} {ib*0.65625} {13.25*tclk} {ib*0.65625} {13.25*tclk+0.5n} {ib*0.5625}
+ {14.25*tclk} {ib*0.5625} {14.25*tclk+0.5n} {ib*0.46875} {15.25*tclk} {ib*0.46875}
+ {15.25*tclk+0.5n} {ib*0.65625} )
Iinjp vdd drive_outp PWL(
+ 0 {ib*0} {5.75*tclk} {ib*0} {5.75*tclk+0.5n} {ib*-0.0625} {6.75*tclk} {ib*-0.0625}
+ {6.75*tclk+0.5n} {ib*-0.03125} {7.75*tclk} {ib*-0.03125} {7.75*tclk+0.5n} {ib*0}
+ {8.75*tclk} {ib*0} {8.75*tclk+0.5n} {ib*0.03125} {9.75*tclk} {ib*0.03125}
+ {9.75*tclk+0.5n} {ib*0.0625} {10.75*tclk} {ib*0.0625} {10.75*tclk+0.5n} {ib*0.09375}
+ {11.75*tclk} {ib*0.09375} {11.75*tclk+0.5n} {ib*0.125} {12.75*tclk} {ib*0.125}
+ {12.75*tclk+0.5n} {ib*0} {15.75*tclk} {ib*0} {15.75*tclk+0.5n} {ib*0.1} {16.75*tclk} {ib*0.1}
+ {16.75*tclk+0.5n} {ib*-0.1} {17.75*tclk} {ib*-0.1} {17.75*tclk+0.5n} {ib*0} )
Iinjn vdd drive_outn PWL(
+ 0 {ib*0} {5.75*tclk} {ib*0} {5.75*tclk+0.5n} {ib*0.0625} {6.75*tclk} {ib*0.0625}
+ {6.75*tclk+0.5n} {ib*0.03125} {7.75*tclk} {ib*0.03125} {7.75*tclk+0.5n} {ib*0} {8.75*tclk} {ib*0}
+ {8.75*tclk+0.5n} {ib*-0.03125} {9.75*tclk} {ib*-0.03125} {9.75*tclk+0.5n} {ib*-0.0625}
+ {10.75*tclk} {ib*-0.0625} {10.75*tclk+0.5n} {ib*-0.09375} {11.75*tclk} {ib*-0.09375}
+ {11.75*tclk+0.5n} {ib*-0.125} {12.75*tclk} {ib*-0.125} {12.75*tclk+0.5n} {ib*0}
+ {15.75*tclk} {ib*0} {15.75*tclk+0.5n} {ib*0.1} {16.75*tclk} {ib*0.1} {16.75*tclk+0.5n} {ib*-0.1}
+ {17.75*tclk} {ib*-0.1} {17.75*tclk+0.5n} {ib*0} )

.control
save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
set wr_singlescale
set wr_vecnames
tran 0.1n 593.75n
wrdata gain_fast.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
alterparam fast=0
alterparam tclk=125n
alterparam ib=11.25u
reset
tran 0.4n 2375n
wrdata gain_lowpower.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) v(track_even) v(xdut.g2p) v(xdut.g2n) @m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsn.msky130_fd_pr__nfet_01v8_lvt[vth]
.endc
.end
