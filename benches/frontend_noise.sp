frontend_noise: input-referred noise of the front end, fast and low-power modes

.options sparse

* SUPPLY, REFERENCE AND MODE
Vdd vdd 0 {vdd}
Vspeed speed 0 {vdd}
Iref vdd iref 10u
Riref vdd iref 10meg
Xbias vdd 0 iref speed vpb vpc vnb vnc bias

* TRACK AND HOLD, TRACKING
Vinp source_p 0 dc 0.5 ac 0.5
Vinn source_n 0 dc 0.5 ac 0.5 180
Rsp source_p vinp 25
Rsn source_n vinn 25
Vtrack_th track_th 0 {vdd}
Xth vdd 0 vinp vinn track_th holdp holdn track_hold
Xvi_load vdd 0 holdp holdn load_outp load_outn speed vpb transconductor
XLp load_outp load_outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for stage 1's input
XLn load_outn load_outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for stage 1's input

* HELD INPUT
* After its sample the T/H adds no noise, so a DC level drives this V/I.
Vheldp heldp 0 dc 0.5 ac 0.5
Vheldn heldn 0 dc 0.5 ac 0.5 180
Xvi vdd 0 heldp heldn vi_outp vi_outn speed vpb transconductor
Vmon1p vi_outp r1p 0
Vmon1n vi_outn r1n 0

* STAGES 1 AND 2
Vtrack1 track1 0 {vdd}
Vtrack2 track2 0 {vdd}
Vlatch latch 0 0
Xstage1 vdd 0 r1p r1n s1_outp s1_outn track1 sense1p sense1n steer1p steer1pb steer1n steer1nb vpb vpc vnb vnc stage
Xcmp1 vdd 0 sense1p sense1n latch speed decision1p decision1pb decision1n decision1nb d1 d1b comparator
* .noise finds its own operating point, in which stage 1's hold gates would float behind the open
* switch and leak to near ground. A noiseless 1 Mohm from a source set to the tracked voltage
* holds each gate where the switch left it; it stays at 1e15 ohm while stage 1 tracks.
Vgatep gatep 0 0
Vgaten gaten 0 0
Rgatep gatep xstage1.g2p 1e15 noisy=0
Rgaten gaten xstage1.g2n 1e15 noisy=0
* Stage 1's reference goes to one side, as after its comparator decides.
Vsteer1p steer1p 0 {vdd}
Vsteer1pb steer1pb 0 0
Vsteer1n steer1n 0 0
Vsteer1nb steer1nb 0 {vdd}
Vmon2p s1_outp r2p 0
Vmon2n s1_outn r2n 0
Xstage2 vdd 0 r2p r2n r3p r3n track2 sense2p sense2n steer2p steer2pb steer2n steer2nb vpb vpc vnb vnc stage
Xcmp2 vdd 0 sense2p sense2n latch speed steer2p steer2pb steer2n steer2nb d2 d2b comparator
XTp r3p r3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for stage 3's input
XTn r3n r3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for stage 3's input

* WIRE LOADS
* Hold nets, 40 um estimated
Cw1 holdp 0 4.0f
Cw2 holdn 0 4.0f
* V/I to stage 1, 50 um estimated
Cw3 vi_outp 0 5.0f
Cw4 vi_outn 0 5.0f
Cw5 load_outp 0 5.0f
Cw6 load_outn 0 5.0f

.control
* Each analysis leaves its integrated noise, device by device, in a file of its own
* (print all of the noise2 plot), and noise_post.py refers it to the input. An empty
* plot is made current before each one, so a failed analysis leaves an empty file
* rather than the previous analysis's noise.
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let gain_th = 0
let gain_vi = 0
let gain_stages = 0
let gain_stage = 0
let gm_vi = 0

foreach fast 1 0
  alter vspeed dc = $fast * $&supply
  set mode = lowpower
  if $fast > 0
    set mode = fast
  end
  setplot const
  let gain_th = 0
  let gain_vi = 0
  let gain_stages = 0
  let gain_stage = 0
  let gm_vi = 0
  let tracked_p = 0
  let tracked_n = 0
  let held_p = 0
  let held_n = 0

  * DC GAINS, EVERY STAGE TRACKING
  ac lin 1 1e3 1e3
  let const.gain_th = abs(v(holdp) - v(holdn))
  let const.gain_vi = abs(v(xstage1.g2p) - v(xstage1.g2n))
  let const.gain_stages = abs(v(xstage2.g2p) - v(xstage2.g2n))
  let const.gain_stage = abs((i(vmon2p) - i(vmon2n)) / (i(vmon1p) - i(vmon1n)))
  let const.gm_vi = abs(i(vmon1p) - i(vmon1n))
  setplot const
  print gain_th gain_vi gain_stages gain_stage gm_vi > gains_$mode

  * TRACK AND HOLD NODE
  setplot new
  noise v(holdp, holdn) vinp dec 30 1e3 1e11 1
  print all > th_$mode

  * V/I AND STAGE 1 TRACKING
  setplot new
  noise v(xstage1.g2p, xstage1.g2n) vheldp dec 30 1e3 1e11 1
  print all > vi_$mode

  * STAGE 1 HOLDING, SAMPLED BY STAGE 2
  op
  let const.tracked_p = v(xstage1.g2p)
  let const.tracked_n = v(xstage1.g2n)
  setplot const
  alter vgatep dc = $&tracked_p
  alter vgaten dc = $&tracked_n
  alter rgatep = 1e6
  alter rgaten = 1e6
  alter vtrack1 dc = 0
  op
  let const.held_p = v(xstage1.g2p)
  let const.held_n = v(xstage1.g2n)
  setplot const
  print tracked_p held_p tracked_n held_n > held_$mode
  setplot new
  noise v(xstage2.g2p, xstage2.g2n) vheldp dec 30 1e3 1e11 1
  print all > stages_$mode
  alter vtrack1 dc = $&supply
  alter rgatep = 1e15
  alter rgaten = 1e15
end
.endc
.end
