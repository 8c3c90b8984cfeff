source [file join [file dirname [info script]] common.tcl]

# SIZES, as in the schematic
set load_l 80               ;# res_high_po_0p69 sense loads
set load_segments 4         ;# bars in series for each load
set tail_w 4
set input_w 4
set input_l 1
set input_units 2           ;# each side of the input pair
set latch_w 2
set latch_l 0.3
set latch_units 1           ;# each side, n and p
set reset_w 1
set logic_pw 0.84
set logic_nw 0.42
set short_l 0.15

set ports {vdd vss sensep sensen latch steerp steerpb steern steernb d db}

proc nmos {w l gate drain source} {return [list nfet_01v8 $w $l $gate $drain $source]}
proc pmos {w l gate drain source} {return [list pfet_01v8 $w $l $gate $drain $source]}

# Common-centroid order of two devices of count units each: ABBA ABBA ..., or AB for one unit.
proc interleave {count a b} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {lappend units $a $b} else {lappend units $b $a}
    }
    return $units
}

# LOAD ROW
# Each load is a chain of equal bars joined alternately at their bottom and top ends.
proc load_chain {from to segments length} {
    set bars {}
    set top $from
    for {set i 1} {$i <= $segments} {incr i} {
        set next [expr {$i == $segments ? $to : "${to}_load$i"}]
        if {$i % 2} {
            lappend bars [list res_high_po_0p69 0.69 $length $top $next -]
        } else {
            lappend bars [list res_high_po_0p69 0.69 $length $next $top -]
        }
        set top $next
    }
    return $bars
}
set segment_l [expr {$load_l / double($load_segments)}]
set load_units [concat [load_chain vdd sensep $load_segments $segment_l] \
    [load_chain vdd sensen $load_segments $segment_l]]

# N ROW
# The pair and the latch sit in the middle with dummies at their ends, the drivers and the SR
# latch of each decision at the side of the latch node that drives them.
set n_units [list \
    [nmos $logic_nw $short_l steerpb d vss] [nmos $logic_nw $short_l db d vss] \
    [nmos $logic_nw $short_l steerpb steerp vss] [nmos $logic_nw $short_l latchn steerpb vss] \
    [nmos $input_w $input_l vss vss vss] \
    {*}[interleave $input_units [nmos $input_w $input_l sensen xp tail] [nmos $input_w $input_l sensep xn tail]] \
    [nmos $input_w $input_l vss vss vss] [nmos $tail_w $short_l latch tail vss] \
    [nmos $latch_w $latch_l vss vss vss] \
    {*}[interleave $latch_units [nmos $latch_w $latch_l latchn latchp xp] [nmos $latch_w $latch_l latchp latchn xn]] \
    [nmos $latch_w $latch_l vss vss vss] \
    [nmos $logic_nw $short_l latchp steernb vss] [nmos $logic_nw $short_l steernb steern vss] \
    [nmos $logic_nw $short_l steernb db vss] [nmos $logic_nw $short_l d db vss]]

# P ROW
set p_units [list \
    [pmos $logic_pw $short_l steerpb dn vdd] [pmos $logic_pw $short_l db d dn] \
    [pmos $logic_pw $short_l steerpb steerp vdd] [pmos $logic_pw $short_l latchn steerpb vdd] \
    [pmos $reset_w $short_l latch xp vdd] [pmos $reset_w $short_l latch latchp vdd] \
    [pmos $latch_w $latch_l vdd vdd vdd] \
    {*}[interleave $latch_units [pmos $latch_w $latch_l latchn latchp vdd] [pmos $latch_w $latch_l latchp latchn vdd]] \
    [pmos $latch_w $latch_l vdd vdd vdd] \
    [pmos $reset_w $short_l latch latchn vdd] [pmos $reset_w $short_l latch xn vdd] \
    [pmos $logic_pw $short_l latchp steernb vdd] [pmos $logic_pw $short_l steernb steern vdd] \
    [pmos $logic_pw $short_l steernb bn vdd] [pmos $logic_pw $short_l d db bn]]

# DRAWING
set rows [list [list load n $load_units] [list n n $n_units] [list p p $p_units]]
set near_nets {sensep sensen latchp latchn xp xn}
set track_pitch 700         ;# short rows, so short verticals matter more than coupling
draw_rows comparator_draft $rows
label_ports $ports
write_layout comparator_draft comparator build/layout/comparator.gds
quit -noprompt
