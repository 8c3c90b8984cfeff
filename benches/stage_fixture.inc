* SUPPLY, REFERENCE, SPEED AND CLOCK
Vdd vdd 0 {vdd}
Vspeed speed 0 {vdd*fast}
Iref vdd iref 10u
Riref vdd iref 10meg
Vclk clk_source 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 50
Xclock vdd 0 clk track_th track_odd track_even latch_odd latch_even clock_phases
Xbias vdd 0 iref speed vpb vpc vnb vnc bias

* DRIVER STAGE, ODD
Rdrvp vdd drive_inp 10meg
Rdrvn vdd drive_inn 10meg
Xdrive vdd 0 drive_inp drive_inn drive_outp drive_outn track_odd drive_sensep drive_sensen drive_steerp drive_steerpb drive_steern drive_steernb vpb vpc vnb vnc stage
Xdrive_cmp vdd 0 drive_sensep drive_sensen latch_odd speed drive_steerp drive_steerpb drive_steern drive_steernb drive_d drive_db comparator

* STAGE UNDER TEST, EVEN
Rinjp vdd drive_outp 10meg
Rinjn vdd drive_outn 10meg
Vinp drive_outp dut_inp 0
Vinn drive_outn dut_inn 0
Xdut vdd 0 dut_inp dut_inn dut_outp dut_outn track_even dut_sensep dut_sensen dut_steerp dut_steerpb dut_steern dut_steernb vpb vpc vnb vnc stage
Xdut_cmp vdd 0 dut_sensep dut_sensen latch_even speed dut_steerp dut_steerpb dut_steern dut_steernb dut_d dut_db comparator

* LOAD STAGE, ODD, AND ITS OWN LOAD
Voutp dut_outp load_inp 0
Voutn dut_outn load_inn 0
Xload vdd 0 load_inp load_inn load_outp load_outn track_odd load_sensep load_sensen load_steerp load_steerpb load_steern load_steernb vpb vpc vnb vnc stage
Xload_cmp vdd 0 load_sensep load_sensen latch_odd speed load_steerp load_steerpb load_steern load_steernb load_d load_db comparator
Vtermp load_outp term_p 0
Vtermn load_outn term_n 0
XTp term_p term_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn term_n term_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw1 track_odd 0 100f
Cw2 track_even 0 100f
Cw3 latch_odd 0 100f
Cw4 latch_even 0 100f
Cw5 vpb 0 100f
Cw6 vpc 0 100f
Cw7 vnb 0 100f
Cw8 vnc 0 100f
