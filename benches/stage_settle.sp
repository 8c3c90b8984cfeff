stage_settle: settling of every residue step into the load stage and saturation margins, both speeds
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

* PROBED DEVICES
* Role, instance in the stage under test and kit device of each saturation margin that
* stage_post prints. Each saved device slows the run, so only these are kept.
set probes = ( held_mirror xm2p nfet_01v8_lvt  held_mirror xm2n nfet_01v8_lvt
+ output_cascode xmc2p nfet_01v8_lvt  output_cascode xmc2n nfet_01v8_lvt
+ reference_cascode xmrca nfet_01v8  reference_cascode xmrcb nfet_01v8
+ copy_cascode xmscp nfet_01v8_lvt  copy_cascode xmscn nfet_01v8_lvt
+ output_source xpfp pfet_01v8_lvt  output_source xpfn pfet_01v8_lvt
+ output_source xpcmp pfet_01v8_lvt  output_source xpcmn pfet_01v8_lvt
+ source_cascode xpcp pfet_01v8_lvt  source_cascode xpcn pfet_01v8_lvt )

echo role vector > probes.txt
set margins = ( )
let k = 1
while k < $#probes
  set role = $probes[$&k]
  let k = k + 1
  set instance = $probes[$&k]
  let k = k + 1
  set device = $probes[$&k]
  let k = k + 1
  set vector = @m.xdut.{$instance}.msky130_fd_pr__{$device}
  set margins = ( $margins {$vector}[vds] {$vector}[vdsat] )
  echo $role $vector >> probes.txt
end

save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn) $margins
tran 0.1n 750n
wrdata settle_fast.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn) $margins
alterparam fast=0
alterparam tclk=250n
alterparam ib=11.25u
* A reset drops the saved list, and wrdata would then read each device's value once, at the end.
reset
save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn) $margins
tran 0.4n 3000n
wrdata settle_lowpower.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d) i(Vtermp) i(Vtermn) $margins
.endc
.end
