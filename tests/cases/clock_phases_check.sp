clock_phases check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Path relative to the repository root
.include cells/clock_phases.spice
.temp 27

* ss at 1.71 V and 85 C, ff at 1.89 V and 85 C
.param supply=1.8
.param period=31.25n
.param edge=100p
.param start=1n

* SUPPLY AND CLOCK
vdd vdd 0 {supply}
vss vss 0 0
vclk clk_source 0 PULSE(0 {supply} {start} {edge} {edge} {period/2-edge} {period})
rsource clk_source clk 50

xdut vdd vss clk track_th track_odd track_even latch_odd latch_even clock_phases

* LOADS
* Gate estimates from the charge of the real devices: 6 fF per 5u switch, 1 fF per 0.84u switch.
ctrack_th track_th 0 112f       $ two switches and 100 fF of wire
ctrack_odd track_odd 0 114f     $ fourteen switches and 100 fF of wire
ctrack_even track_even 0 114f   $ fourteen switches and 100 fF of wire
clatch_odd latch_odd 0 205f     $ seven comparators and 100 fF of wire
clatch_even latch_even 0 205f   $ seven comparators and 100 fF of wire

* The print step scales with the period to keep the minimum step above the time resolution.
.tran {period/500} {start+4*period} 0 5p

* MEASUREMENTS
* Third period: clk rises at start+2*period and falls half a period later.
.param rise3={start+2*period}
.param fall3={start+2.5*period}
.meas tran gap_odd_even_s TRIG v(track_odd) VAL=0.9 TD={rise3} FALL=1 TARG v(track_even) VAL=0.9 TD={rise3} RISE=1
.meas tran gap_even_odd_s TRIG v(track_even) VAL=0.9 TD={fall3} FALL=1 TARG v(track_odd) VAL=0.9 TD={fall3} RISE=1
.meas tran odd_to_th_s TRIG v(track_odd) VAL=0.9 TD={rise3} FALL=1 TARG v(track_th) VAL=0.9 TD={rise3} RISE=1
.meas tran latch_odd_delay_s TRIG v(track_odd) VAL=0.9 TD={rise3} FALL=1 TARG v(latch_odd) VAL=0.9 TD={rise3} RISE=1
.meas tran latch_even_delay_s TRIG v(track_even) VAL=0.9 TD={fall3} FALL=1 TARG v(latch_even) VAL=0.9 TD={fall3} RISE=1
.meas tran latch_odd_lead_s TRIG v(latch_odd) VAL=0.9 TD={fall3} FALL=1 TARG v(track_odd) VAL=0.9 TD={fall3} RISE=1
.meas tran latch_even_lead_s TRIG v(latch_even) VAL=0.9 TD={rise3+period} FALL=1 TARG v(track_even) VAL=0.9 TD={rise3+period} RISE=1
.meas tran latch_odd_hold_s TRIG v(track_even) VAL=0.9 TD={fall3} FALL=1 TARG v(latch_odd) VAL=0.9 TD={fall3} FALL=1
.meas tran latch_even_hold_s TRIG v(track_odd) VAL=0.9 TD={rise3+period} FALL=1 TARG v(latch_even) VAL=0.9 TD={rise3+period} FALL=1
.meas tran th_fall_s TRIG v(track_th) VAL={0.8*supply} TD={fall3} FALL=1 TARG v(track_th) VAL={0.2*supply} TD={fall3} FALL=1
.meas tran th_rise_s TRIG v(track_th) VAL={0.2*supply} TD={rise3} RISE=1 TARG v(track_th) VAL={0.8*supply} TD={rise3} RISE=1
.meas tran clk_to_th_fall_s TRIG v(clk) VAL={supply/2} TD={fall3} FALL=1 TARG v(track_th) VAL={supply/2} TD={fall3} FALL=1
.meas tran overlap_peak_v MAX par('min(v(track_odd),v(track_even))') FROM={start+period/4} TO={start+4*period}
.meas tran supply_current_a AVG i(vdd) FROM={start+period} TO={start+3*period}

* REPORT
.meas tran gap_odd_even PARAM='gap_odd_even_s*1e9'
.meas tran gap_even_odd PARAM='gap_even_odd_s*1e9'
.meas tran odd_to_th PARAM='odd_to_th_s*1e9'
.meas tran latch_odd_delay PARAM='latch_odd_delay_s*1e9'
.meas tran latch_even_delay PARAM='latch_even_delay_s*1e9'
.meas tran latch_odd_lead PARAM='latch_odd_lead_s*1e9'
.meas tran latch_even_lead PARAM='latch_even_lead_s*1e9'
.meas tran latch_odd_hold PARAM='latch_odd_hold_s*1e9'
.meas tran latch_even_hold PARAM='latch_even_hold_s*1e9'
.meas tran th_fall_ps PARAM='th_fall_s*1e12'
.meas tran th_rise_ps PARAM='th_rise_s*1e12'
.meas tran clk_to_th_fall PARAM='clk_to_th_fall_s*1e9'
.meas tran overlap_peak_mv PARAM='overlap_peak_v*1e3'
.meas tran supply_current_ua PARAM='-supply_current_a*1e6'

.control
set num_threads=1
.endc

.end
