stage_residue: residue of one stage over 33 input levels, fast mode
.param fast=1 tclk=31.25n ib=45u
.include benches/stage_fixture.inc

.include benches/residue_levels.inc

.control
set wr_singlescale
set wr_vecnames
save time v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d)
tran 0.1n 1156.25n
wrdata residue_fast.dat v(clk) i(Vinp) i(Vinn) i(Voutp) i(Voutn) v(dut_d)
.endc
.end
