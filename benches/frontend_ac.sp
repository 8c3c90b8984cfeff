frontend_ac: track bandwidth in fast mode, V/I transconductance and headroom in both speeds

* SUPPLY, REFERENCE AND MODE
Vdd vdd 0 {vdd}
Vspeed speed 0 {vdd}
Iref vdd iref 10u
Riref vdd iref 10meg
Xbias vdd 0 iref speed vpb vpc vnb vnc bias

* SOURCE
* 0.50 V common mode, 25 ohm per side, 1 V differential for the ac run
Vinp source_p 0 dc 0.5 ac 0.5
Vinn source_n 0 dc 0.5 ac 0.5 180
Rsp source_p vinp 25
Rsn source_n vinn 25

* FRONT END, TRACKING
Vtrack track 0 {vdd}
Xth vdd 0 vinp vinn track holdp holdn track_hold
Xvi vdd 0 holdp holdn vi_outp vi_outn speed vpb transconductor
Vmonp vi_outp r1p 0
Vmonn vi_outn r1n 0

* STAGE 1, TRACKING, COMPARATOR IN RESET
Vlatch latch 0 0
Xstage1 vdd 0 r1p r1n r2p r2n track sense1p sense1n steer1p steer1pb steer1n steer1nb vpb vpc vnb vnc stage
Xcmp1 vdd 0 sense1p sense1n latch speed steer1p steer1pb steer1n steer1nb d1 d1b comparator

* STAGE 2 AS THE LOAD
Xstage2 vdd 0 r2p r2n r3p r3n track sense2p sense2n steer2p steer2pb steer2n steer2nb vpb vpc vnb vnc stage
Xcmp2 vdd 0 sense2p sense2n latch speed steer2p steer2pb steer2n steer2nb d2 d2b comparator
XTp r3p r3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for stage 3's input
XTn r3n r3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* Hold nets, 40 um estimated
Cw1 holdp 0 4.0f
Cw2 holdn 0 4.0f
* V/I to stage 1, 50 um estimated
Cw3 vi_outp 0 5.0f
Cw4 vi_outn 0 5.0f

.control
* TRACK BANDWIDTH
ac dec 200 1e6 1e11
let hold_db = db(v(holdp) - v(holdn))
let f3db_hz = -1
meas ac f3db_hz when hold_db=-3.0103 fall=1
let bandwidth_mhz = f3db_hz / 1e6
echo bandwidth_mhz = $&bandwidth_mhz

* HELD INPUT, BOTH POLARITIES, BOTH SPEEDS
* Results live in the const plot, since each op opens a plot of its own.
* A margin is |vds| - |vdsat| of the BSIM4 instance inside the kit subcircuit.
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let pair_margin = 10
let tail_margin = 10
let pair_margin_fast = 10
let tail_margin_fast = 10
let current_high = 0
let current_low = 0
let gm_fast = 0
foreach fast 1 0
  alter vspeed dc = $fast * $&supply
  let const.pair_margin = 10
  let const.tail_margin = 10
  foreach vd 0.25 -0.25
    alter vinp dc = 0.5 + $vd / 2
    alter vinn dc = 0.5 - $vd / 2
    op
    let margin_pp = abs(@m.xvi.xpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_pn = abs(@m.xvi.xpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_tp = abs(@m.xvi.xtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_tn = abs(@m.xvi.xtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let drain_p = v(vi_outp)
    let drain_n = v(vi_outn)
    echo speed $fast, held $vd V: pair $&margin_pp $&margin_pn, tail $&margin_tp $&margin_tn, drains $&drain_p $&drain_n
    if margin_pp < pair_margin
      let const.pair_margin = margin_pp
    end
    if margin_pn < pair_margin
      let const.pair_margin = margin_pn
    end
    if margin_tp < tail_margin
      let const.tail_margin = margin_tp
    end
    if margin_tn < tail_margin
      let const.tail_margin = margin_tn
    end
    if $vd > 0
      let const.current_high = i(vmonp) - i(vmonn)
    else
      let const.current_low = i(vmonp) - i(vmonn)
    end
  end
  setplot const
  if $fast > 0
    let pair_margin_fast = pair_margin
    let tail_margin_fast = tail_margin
    let gm_fast = (current_high - current_low) / 0.5
  end
end
let pair_margin_lowpower_mv = pair_margin * 1000
let tail_margin_lowpower_mv = tail_margin * 1000
let gm_lowpower_us = (current_high - current_low) / 0.5 * 1e6
let pair_margin_fast_mv = pair_margin_fast * 1000
let tail_margin_fast_mv = tail_margin_fast * 1000
let gm_us = gm_fast * 1e6
let pair_margin_mv = min(pair_margin_fast_mv, pair_margin_lowpower_mv)
let tail_margin_mv = min(tail_margin_fast_mv, tail_margin_lowpower_mv)
echo pair_margin_fast_mv = $&pair_margin_fast_mv
echo tail_margin_fast_mv = $&tail_margin_fast_mv
echo pair_margin_lowpower_mv = $&pair_margin_lowpower_mv
echo tail_margin_lowpower_mv = $&tail_margin_lowpower_mv
echo pair_margin_mv = $&pair_margin_mv
echo tail_margin_mv = $&tail_margin_mv
echo gm_us = $&gm_us
echo gm_lowpower_us = $&gm_lowpower_us
.endc
.end
