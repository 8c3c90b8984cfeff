stage_settle: settling of the largest residue steps into the load stage, both speeds
* The clock runs at half rate so that each tracking window of the load ends fully settled,
* and the settling time is read against that end value.
.param fast=1 tclk=62.5n ib=45u
* The drawn stage's configuration lists only the stage and comparator, so the deck brings
* the bias and clock cells itself; where they are listed cells, signoff uses its own copies.
.include cells/bias.spice
.include cells/clock_phases.spice
.include benches/stage_fixture.inc

* DRIVER INPUT
* Inputs of +-0.9 and +-0.05 of the stage range in an order that reverses the residue's sign
* from both ends, so each load side steps up and down to its lowest and highest current.
Idrvp vdd drive_inp PWL(
+ 0 {ib*1.34375} {2.25*tclk} {ib*1.34375} {2.25*tclk+0.5n} {ib*1.5552} {3.25*tclk} {ib*1.5552}
+ {3.25*tclk+0.5n} {ib*0.4448} {4.25*tclk} {ib*0.4448} {4.25*tclk+0.5n} {ib*1.28398}
+ {5.25*tclk} {ib*1.28398} {5.25*tclk+0.5n} {ib*1.25208} {6.25*tclk} {ib*1.25208}
+ {6.25*tclk+0.5n} {ib*1.5552} {7.25*tclk} {ib*1.5552} {7.25*tclk+0.5n} {ib*1.28398}
+ {8.25*tclk} {ib*1.28398} {8.25*tclk+0.5n} {ib*0.4448} {9.25*tclk} {ib*0.4448}
+ {9.25*tclk+0.5n} {ib*1.25208} {10.25*tclk} {ib*1.25208} {10.25*tclk+0.5n} {ib*1.5552}
+ {11.25*tclk} {ib*1.5552} {11.25*tclk+0.5n} {ib*1.34375} )
Idrvn vdd drive_inn PWL(
+ 0 {ib*0.65625} {2.25*tclk} {ib*0.65625} {2.25*tclk+0.5n} {ib*0.4448} {3.25*tclk} {ib*0.4448}
+ {3.25*tclk+0.5n} {ib*1.5552} {4.25*tclk} {ib*1.5552} {4.25*tclk+0.5n} {ib*0.71602}
+ {5.25*tclk} {ib*0.71602} {5.25*tclk+0.5n} {ib*0.747925} {6.25*tclk} {ib*0.747925}
+ {6.25*tclk+0.5n} {ib*0.4448} {7.25*tclk} {ib*0.4448} {7.25*tclk+0.5n} {ib*0.71602}
+ {8.25*tclk} {ib*0.71602} {8.25*tclk+0.5n} {ib*1.5552} {9.25*tclk} {ib*1.5552}
+ {9.25*tclk+0.5n} {ib*0.747925} {10.25*tclk} {ib*0.747925} {10.25*tclk+0.5n} {ib*0.4448}
+ {11.25*tclk} {ib*0.4448} {11.25*tclk+0.5n} {ib*0.65625} )
Iinjp vdd drive_outp PWL(
+ 0 {ib*0} )
Iinjn vdd drive_outn PWL(
+ 0 {ib*0} )

.control
set wr_singlescale
set wr_vecnames
save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn)
tran 0.1n 750n
wrdata settle_fast.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn)
alterparam fast=0
alterparam tclk=250n
alterparam ib=11.25u
reset
tran 0.4n 3000n
wrdata settle_lowpower.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn)
.endc
.end
