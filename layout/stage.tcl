source [file join [file dirname [info script]] common.tcl]

# SIZES, as in the schematic
set mirror_w 2              ;# M1, M2, copies, reference sinks
set mirror_l 1
set cascode_l 0.5
set copy_l 3                ;# comparator copies
set copy_units 4
set copy_cascode_units 2
set input_units 5           ;# M1 of each side
set held_units 8            ;# M2 of each side
set source_w 2              ;# output and common-mode sources
set source_l 1
set fixed_units 7           ;# Pf of each side
set cm_units 8              ;# Pcm of each side
set diode_units 2           ;# Pd
set pcascode_w 4
set pcascode_l 0.5
set pcascode_units 15       ;# Pc of each side
set sink_units 2            ;# each half of I_ref
set switch_w 1.26
set dummy_switch_w 0.63     ;# charge-injection dummies on the hold gates
set steer_w 1
set switch_l 0.15
set inverter_nw 0.5         ;# trackb inverter
set inverter_pw 1
set cross_length_p 20000    ;# nm of inn beside g2p, tuned on the extracted residue
set cross_length_n 6000     ;# nm of inp beside g2n

# Common-centroid order of M1 and M2: A and B are M1 of the p and n sides, C and D are M2,
# and the middle place is a dummy, so every device has its centroid at the row's centre.
set mirror_pattern "CCADBDDBABDCA.CDCCADDCBBCAD"

set ports {vdd vss inp inn outp outn track sensep sensen steerp steerpb steern steernb vpb vpc vnb vnc}

foreach {letter count} [list A $input_units B $input_units C $held_units D $held_units] {
    if {[regexp -all $letter $mirror_pattern] != $count} {
        error "mirror_pattern has [regexp -all $letter $mirror_pattern] of $letter, not $count"
    }
}

proc nmos {w l gate drain source} {return [list nfet_01v8_lvt $w $l $gate $drain $source]}
proc pmos {w l gate drain source} {return [list pfet_01v8_lvt $w $l $gate $drain $source]}
proc repeat {count unit} {return [lrepeat $count $unit]}
proc gate_down {unit} {return [concat $unit bottom]}

# MIRROR ROW
# The copies stand outside the hold switches, and the switches just outside the array's end
# dummies, turned so that they reach the gate tracks directly. Each switch has its input next
# to the end dummy, away from the hold-gate pins around it.
set mirror_units [list \
    {*}[repeat $copy_units [nmos $mirror_w $copy_l g2p dsp vss]] [nmos $mirror_w $mirror_l g2p dcp vss] \
    [gate_down [nmos $dummy_switch_w $switch_l trackb g2p g2p]] \
    [gate_down [nmos $switch_w $switch_l track g2p inp]] \
    [nmos $mirror_w $mirror_l vss vss vss]]
foreach letter [split $mirror_pattern ""] {
    switch $letter {
        A {lappend mirror_units [nmos $mirror_w $mirror_l inp dm1p vss]}
        B {lappend mirror_units [nmos $mirror_w $mirror_l inn dm1n vss]}
        C {lappend mirror_units [nmos $mirror_w $mirror_l g2p dm2p vss]}
        D {lappend mirror_units [nmos $mirror_w $mirror_l g2n dm2n vss]}
        . {lappend mirror_units [nmos $mirror_w $mirror_l vss vss vss]}
    }
}
lappend mirror_units [nmos $mirror_w $mirror_l vss vss vss] \
    [gate_down [nmos $switch_w $switch_l track inn g2n]] \
    [gate_down [nmos $dummy_switch_w $switch_l trackb g2n g2n]] \
    [nmos $mirror_w $mirror_l g2n dcn vss] {*}[repeat $copy_units [nmos $mirror_w $copy_l g2n dsn vss]]

# CASCODE ROW
# Grouped by side, with each output's steering switches beside its cascodes, to keep outp and
# outn short.
set cascode_units [list [nmos $mirror_w $cascode_l vss vss vss] \
    [nmos $steer_w $switch_l steerp outp cra] [nmos $steer_w $switch_l steernb outp crb] \
    {*}[repeat $held_units [nmos $mirror_w $cascode_l vnc outp dm2n]] \
    {*}[repeat $copy_cascode_units [nmos $mirror_w $cascode_l vnc sensep dsp]] \
    [nmos $mirror_w $cascode_l vnc gcm dcp] \
    {*}[repeat $input_units [nmos $mirror_w $cascode_l vnc inp dm1p]] \
    {*}[repeat $input_units [nmos $mirror_w $cascode_l vnc inn dm1n]] \
    [nmos $mirror_w $cascode_l vnc gcm dcn] \
    {*}[repeat $copy_cascode_units [nmos $mirror_w $cascode_l vnc sensen dsn]] \
    {*}[repeat $held_units [nmos $mirror_w $cascode_l vnc outn dm2p]] \
    [nmos $steer_w $switch_l steerpb outn cra] [nmos $steer_w $switch_l steern outn crb] \
    [nmos $mirror_w $cascode_l vss vss vss]]

# REFERENCE ROW
set reference_units {}
for {set i 0} {$i < $sink_units} {incr i} {
    lappend reference_units [nmos $mirror_w $mirror_l vnb dra vss] [nmos $mirror_w $mirror_l vnb drb vss]
}
for {set i 0} {$i < $sink_units} {incr i} {
    lappend reference_units [nmos $mirror_w $cascode_l vnc cra dra] [nmos $mirror_w $cascode_l vnc crb drb]
}
lappend reference_units [list nfet_01v8 $inverter_nw $switch_l track trackb vss]

# SOURCE ROW
set source_units [list [pmos $source_w $source_l vdd vdd vdd] \
    {*}[repeat $fixed_units [pmos $source_w $source_l vpb spp vdd]] \
    {*}[repeat $cm_units [pmos $source_w $source_l gcm spp vdd]] \
    {*}[repeat $diode_units [pmos $source_w $source_l gcm dpd vdd]] \
    {*}[repeat $cm_units [pmos $source_w $source_l gcm spn vdd]] \
    {*}[repeat $fixed_units [pmos $source_w $source_l vpb spn vdd]] \
    [pmos $source_w $source_l vdd vdd vdd] \
    [list pfet_01v8 $inverter_pw $switch_l track trackb vdd]]

# OUTPUT CASCODE ROW
set output_cascode_units [list [pmos $pcascode_w $pcascode_l vdd vdd vdd] \
    {*}[repeat $pcascode_units [pmos $pcascode_w $pcascode_l vpc outp spp]] \
    {*}[repeat $diode_units [pmos $pcascode_w $pcascode_l vpc gcm dpd]] \
    {*}[repeat $pcascode_units [pmos $pcascode_w $pcascode_l vpc outn spn]] \
    [pmos $pcascode_w $pcascode_l vdd vdd vdd]]

# CROSS COUPLING OF THE HOLD GATES
# Each hold switch couples its own input onto its own hold gate, so the next sample would move
# the held difference. A line of the other input runs beside each hold-gate track, on the level
# of the other gate's track where that track leaves room, and makes the cross term as large.
proc free_riser {x step low high} {
    global column_spans
    while {![column_clear $x $low $high $column_spans]} {incr x $step}
    return $x
}

proc cross_line {net level length side} {
    global tracks track_spans track_width
    set level_y [dict get $tracks $level]
    lassign [dict get $track_spans $level $level_y] level_left level_right
    if {$side eq "left"} {
        set inner [expr {$level_left - 600}]
        set direction -1
    } else {
        set inner [expr {$level_right + 600}]
        set direction 1
    }
    set outer [expr {$inner + $direction * $length}]
    set step [expr {50 * $direction}]
    set half [expr {$track_width / 2}]
    rect m2 $inner [expr {$level_y - $half}] $outer [expr {$level_y + $half}]

    # riser to the net's own track above, lengthened to meet it
    set net_y [tcl::mathfunc::min {*}[lmap y [dict get $tracks $net] {expr {$y > $level_y ? $y : inf}}]]
    set x [free_riser [expr {$inner + 4 * $step}] $step $level_y $net_y]
    via2_at $x $level_y
    via2_at $x $net_y
    rect m3 [expr {$x - 200}] [expr {$level_y - 200}] [expr {$x + 200}] [expr {$net_y + 200}]
    lassign [dict get $track_spans $net $net_y] net_left net_right
    rect m2 [expr {min($x, $net_left)}] [expr {$net_y - $half}] [expr {max($x, $net_right)}] [expr {$net_y + $half}]
}

# DRAWING
set rows [list \
    [list reference n $reference_units] \
    [list mirror n $mirror_units] \
    [list cascode n $cascode_units mirrored] \
    [list source p $source_units] \
    [list pcascode p $output_cascode_units mirrored]]
# The hold gates sit next to their rows with vss between them and the input diodes' gates. The
# vss track also takes the near place below the mirror row, because Magic couples the first m2
# track on each side of a row across it. The copies' drains and the sense nodes lie in pairs, and
# each sense node has its partner on one side and a quiet net on the other.
set near_nets {g2p g2n vss cra crb dsp dsn dcp dcn sensep sensen gcm dm1p dm1n dm2p dm2n spp spn outp outn inp inn}
# The reference-step columns cross the mirror row side by side over its p-side end dummy, so
# that their opposite swings roughly cancel on g2p and miss g2n. Track crosses at the centre.
set column_places {cra 21350 crb 22350 track 48170}
draw_rows stage_draft $rows
cross_line inn g2n $cross_length_p left
cross_line inp g2p $cross_length_n right
label_ports $ports
write_layout stage_draft stage build/layout/stage.gds
quit -noprompt
