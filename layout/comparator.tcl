source [file join [file dirname [info script]] common.tcl]

# SIZES, as in the schematic
set load_l 80               ;# res_high_po_0p69 sense loads
set load_segments 4         ;# bars in series for each load
set tail_w 2                ;# each of two units
set input_w 4
set input_l 1
set latch_w 2
set latch_l 0.3
set reset_w 1
set logic_pw 0.84
set logic_nw 0.42
set short_l 0.15

set ports {vdd vss sensep sensen latch steerp steerpb steern steernb d db}
set axis 30000
set track_pitch 700
set gap_min 400             ;# between two segments that share a track

proc nmos {w l gate drain source} {return [list nfet_01v8 $w $l $gate $drain $source]}
proc pmos {w l gate drain source} {return [list pfet_01v8 $w $l $gate $drain $source]}

# MIRROR
# The cell is drawn symmetric about a vertical axis. Every net on the left has its partner at
# the mirrored place on the right, so both latch sides see the same wiring.
set partners {sensep sensen xp xn latchp latchn steerp steern steerpb steernb d db dn bn}
foreach {a b} $partners {
    dict set mirror_of $a $b
    dict set mirror_of $b $a
}

proc partner {net} {
    global mirror_of
    if {[dict exists $mirror_of $net]} {return [dict get $mirror_of $net]}
    return $net
}

# A one-finger unit turned round is the same unit with drain and source exchanged.
proc mirror_unit {unit} {
    lassign $unit device w l gate drain source
    if {$source eq "-"} {return [list $device $w $l [partner $gate] [partner $drain] -]}
    return [list $device $w $l [partner $gate] [partner $source] [partner $drain]]
}

proc turned {unit} {
    lassign $unit device w l gate drain source
    return [list $device $w $l $gate $source $drain]
}

proc symmetric_row {left {middle {}}} {
    set right {}
    foreach unit [lreverse $left] {lappend right [mirror_unit $unit]}
    return [concat $left $middle $right]
}

# LOAD ROW
# Each load is a chain of equal bars joined alternately at their bottom and top ends, with
# vdd at the outer end and the sense node next to the axis.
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
for {set i 1} {$i < $load_segments} {incr i} {
    dict set mirror_of sensen_load$i sensep_load$i
    dict set mirror_of sensep_load$i sensen_load$i
}
set segment_l [expr {$load_l / double($load_segments)}]
set load_units [symmetric_row [load_chain vdd sensen $load_segments $segment_l]]

# N ROW
# The input pair is ABBA about the axis, so xp joins the outer units and xn the inner ones.
# The latch pair stands on both sides of the tail, whose two units share their drain on the axis.
set input_dummy [nmos $input_w $input_l vss vss vss]
set input_a [nmos $input_w $input_l sensen xp tail]
set input_b [turned [nmos $input_w $input_l sensep xn tail]]
set latch_a [nmos $latch_w $latch_l latchn latchp xp]
set n_left [list \
    [nmos $logic_nw $short_l d db vss] [nmos $logic_nw $short_l steernb db vss] \
    [nmos $logic_nw $short_l steernb steern vss] [nmos $logic_nw $short_l latchp steernb vss] \
    $input_dummy]
set tail_half [nmos $tail_w $short_l latch vss tail]
set n_middle [list $input_a $input_b $input_dummy $latch_a $tail_half [mirror_unit $tail_half] \
    [mirror_unit $latch_a] $input_dummy [turned $input_b] [turned $input_a]]
set n_units [symmetric_row $n_left $n_middle]

# P ROW
set p_left [list \
    [pmos $logic_pw $short_l d db bn] [pmos $logic_pw $short_l steernb bn vdd] \
    [pmos $logic_pw $short_l steernb steern vdd] [pmos $logic_pw $short_l latchp steernb vdd] \
    [pmos $reset_w $short_l latch xp vdd] [pmos $reset_w $short_l latch latchp vdd] \
    [pmos $latch_w $latch_l vdd vdd vdd] \
    [pmos $latch_w $latch_l latchn latchp vdd]]
set p_units [symmetric_row $p_left]

# TRACKS
# Slots nearest the row first. Partners share a slot as two mirrored segments. Nets that
# cross the axis take one slot each between vss or vdd shields (=vss, =vdd), and each such
# pair is drawn to the same length.
set channels [dict create \
    load.below {vss {sensen_load1 sensep_load1} {sensen_load3 sensep_load3}} \
    load.above {{sensen sensep} {sensen_load2 sensep_load2} vdd} \
    n.below {vss xp =vss xn =vss {latchp latchn} tail {steernb steerpb} {steern steerp} {db d}} \
    n.above {vss sensen =vss sensep =vss latchn =vss latchp =vss latch {steernb steerpb} {d db}} \
    p.below {vdd {latchp latchn} {xp xn} {steernb steerpb} {steern steerp} {db d} {bn dn}} \
    p.above {vdd latch =vdd latchp =vdd latchn =vdd db =vdd d =vdd {steernb steerpb}}]
set balanced {
    n.below {xp xn} n.above {sensen sensep} n.above {latchn latchp}
    p.above {latchp latchn} p.above {db d}
}

# The inner input units stand nearer the latch and its columns, which leaves sensep and xp
# heavier than their partners by 0.13 and 0.08 fF in the extraction. The lighter tracks are
# lengthened at both ends by these amounts (nm) to even them out.
set trim {n.above {sensen 480} n.below {xn 220}}

# COLUMNS
# Left-side columns with the channels they join. The right side gets their mirror images, and
# latch stands on the axis. d and db each have a column for their drains and one for the gates
# of the far side's NOR, joined across the axis at the top.
set left_columns {
    sensen {load.above n.above}
    xp {n.below p.below}
    latchp {n.below n.above p.below p.above}
    steernb {n.below n.above p.below p.above}
    steern {n.below p.below}
    db {n.below p.below p.above}
    d {n.above p.above}
}
set axis_columns {latch {n.above p.above}}
# columns kept clear of the input units' stubs, as offsets from the axis
set column_at {sensen -8000 latchp -2000 db -5765 steern -12680}

# MIRRORED ROWS
# Rows are centred on the axis and channel-routed as in common.tcl, but every track has its
# slot given above and the columns come in mirrored pairs. A net of a balanced pair has its
# stubs and column drawn as far as its partner's track, so both carry the same metal.
proc slot_nets {slot} {
    set nets {}
    foreach net $slot {if {![string match =* $net]} {lappend nets $net}}
    return $nets
}

# Columns here keep 600 nm between their ends as well as a pitch between their lines.
proc column_free {x low high} {
    global column_list
    set spans [lmap column $column_list {lassign $column net other_x channels other_low other_high
        list $other_x $other_low $other_high}]
    return [column_clear $x [expr {$low - 600}] [expr {$high + 600}] $spans]
}

proc channel_span {channels pattern} {
    global slot_y
    set ys {}
    foreach channel $channels {
        lappend ys {*}[dict values [dict filter [dict get $slot_y $channel] key {*}$pattern]]
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc net_y {channel net} {
    global slot_y
    return [dict get $slot_y $channel $net]
}

proc draw_mirrored_rows {top rows} {
    global units unit_gap ring_margin channel_margin track_pitch track_width column_pitch
    global column_width column_offset axis channels balanced left_columns axis_columns
    global slot_y column_list track_list gap_min column_at trim

    # UNIT CELLS
    foreach row $rows {
        foreach unit [lindex $row 2] {
            lassign $unit device w l
            unit_cell $device $w $l
        }
    }

    # PLACEMENT
    set y 0
    set ring_half 0
    set placed {}
    set slot_y {}
    set pins {}
    set ring_index 0
    foreach row $rows {
        lassign $row name kind row_units
        set width [expr {-$unit_gap}]
        foreach unit $row_units {
            set geometry $units([unit_cell {*}[lrange $unit 0 2]])
            incr width [expr {[dict get $geometry right] - [dict get $geometry left] + $unit_gap}]
        }
        set x [expr {$axis - $width / 2}]
        set instances {}
        set low 0
        set high 0
        foreach unit $row_units {
            lassign $unit device w l gate drain source
            set cell [unit_cell $device $w $l]
            set geometry $units($cell)
            set origin [expr {$x - [dict get $geometry left]}]
            lappend instances [list $cell $origin]
            set contact_y [dict get $geometry contact_y]
            dict lappend pins $name.below [list $drain [expr {$origin + [dict get $geometry drain_x]}] $contact_y]
            if {$source ne "-"} {
                dict lappend pins $name.below [list $source [expr {$origin + [dict get $geometry source_x]}] $contact_y]
            }
            dict lappend pins $name.above [list $gate [expr {$origin + [dict get $geometry gate_x]}] \
                [dict get $geometry gate_y]]
            set low [expr {min($low, [dict get $geometry bottom])}]
            set high [expr {max($high, [dict get $geometry top])}]
            set x [expr {$origin + [dict get $geometry right] + $unit_gap}]
        }
        set ring_x1 [expr {$axis - $width / 2 - $ring_margin}]
        set ring_x2 [expr {2 * $axis - $ring_x1}]
        foreach corner [list $ring_x1 $ring_x2] {
            dict lappend pins $name.below [list [body_net $kind] $corner [expr {$low - $ring_margin}]]
        }

        # slots, nearest the row first
        foreach side {below above} {
            set slots [dict get $channels $name.$side]
            set known {}
            foreach slot $slots {lappend known {*}[slot_nets $slot]}
            foreach pin [dict get $pins $name.$side] {
                if {[lindex $pin 0] ni $known} {error "no slot for [lindex $pin 0] in $name.$side"}
            }
        }
        set below_slots [dict get $channels $name.below]
        set row_y [expr {$y + [channel_height [llength $below_slots]] - $low + $ring_margin}]
        set ring_y1 [expr {$row_y + $low - $ring_margin}]
        set ring_y2 [expr {$row_y + $high + $ring_margin}]
        set above_slots [dict get $channels $name.above]
        set y [expr {$ring_y2 + [channel_height [llength $above_slots]]}]
        foreach side {below above} start [list [expr {$ring_y1 - $channel_margin}] \
                [expr {$ring_y2 + $channel_margin}]] step [list -$track_pitch $track_pitch] {
            set index 0
            foreach slot [dict get $channels $name.$side] {
                foreach net $slot {
                    if {[string match =* $net]} {append net .$index}
                    dict set slot_y $name.$side $net [expr {$start + $index * $step}]
                }
                incr index
            }
        }
        set ring_half [expr {max($ring_half, $axis - $ring_x1)}]
        lappend placed [dict create name $name kind $kind instances $instances row_y $row_y \
            ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] index $ring_index]
        incr ring_index
    }

    # GUARD RING CELLS
    ring_cells $top $placed

    # COLUMNS
    # vss and vdd stand at both sides, then each left column near the middle of its pins,
    # moved by whole pitches until it and its mirror image clear every column placed.
    set column_list {}
    set rail_x [expr {$ring_half + $column_offset}]
    foreach rail {vss vdd} {
        set rail_channels {}
        dict for {channel nets} $slot_y {
            if {[llength [dict filter $nets key $rail =$rail.*]]} {lappend rail_channels $channel}
        }
        lassign [channel_span $rail_channels [list $rail =$rail.*]] low high
        foreach x [list [expr {$axis - $rail_x}] [expr {$axis + $rail_x}]] {
            lappend column_list [list $rail $x $rail_channels $low $high]
        }
        incr rail_x $column_pitch
    }
    dict for {net net_channels} $axis_columns {
        lassign [channel_span $net_channels [list $net]] low high
        lappend column_list [list $net $axis $net_channels $low $high]
    }
    foreach {net net_channels} $left_columns {
        set xs {}
        foreach channel $net_channels {
            foreach pin [dict get $pins $channel] {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
        }
        set middle [expr {[tcl::mathfunc::round [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 10.0}]] * 5}]
        if {[dict exists $column_at $net]} {set middle [expr {$axis + [dict get $column_at $net]}]}
        set middle [expr {min($middle, $axis - $column_pitch)}]
        set ys {}
        foreach channel $net_channels {
            lappend ys [net_y $channel $net] [net_y $channel [partner $net]]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        for {set step 0} {1} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $column_pitch}]
            if {$x > $axis - $column_pitch} continue
            if {[column_free $x $low $high] && [column_free [expr {2 * $axis - $x}] $low $high]} break
        }
        lappend column_list [list $net $x $net_channels $low $high]
        lappend column_list [list [partner $net] [expr {2 * $axis - $x}] $net_channels $low $high]
    }

    # TRACK SEGMENTS
    set track_list {}
    dict for {channel nets} $slot_y {
        set segments {}
        dict for {net track_y} $nets {
            set rail [lindex [split [string trimleft $net =] .] 0]
            set xs {}
            if {![string match =* $net]} {
                foreach pin [dict get $pins $channel] {
                    if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
                }
            }
            set column_xs {}
            foreach column $column_list {
                lassign $column column_net x column_channels
                if {$column_net eq $rail && $channel in $column_channels} {lappend column_xs $x}
            }
            set all [concat $xs $column_xs]
            dict set segments $net [list [expr {[tcl::mathfunc::min {*}$all] - 250}] \
                [expr {[tcl::mathfunc::max {*}$all] + 250}] $track_y $xs $column_xs]
        }
        foreach {balanced_channel pair} $balanced {
            if {$balanced_channel ne $channel} continue
            set left Inf
            foreach net $pair {
                lassign [dict get $segments $net] x1 x2
                set left [expr {min($left, $x1, 2 * $axis - $x2)}]
            }
            foreach net $pair {
                dict set segments $net [lreplace [dict get $segments $net] 0 1 \
                    [expr {int($left)}] [expr {2 * $axis - int($left)}]]
            }
        }
        if {[dict exists $trim $channel]} {
            dict for {net extra} [dict get $trim $channel] {
                lassign [dict get $segments $net] x1 x2
                dict set segments $net [lreplace [dict get $segments $net] 0 1 \
                    [expr {$x1 - $extra}] [expr {$x2 + $extra}]]
            }
        }

        # partners in one slot must stay apart
        foreach slot [dict get $channels $channel] {
            if {[llength $slot] == 2} {
                lassign $slot a b
                set first [dict get $segments $a]
                set second [dict get $segments $b]
                if {[lindex $first 0] > [lindex $second 0]} {lassign [list $second $first] first second}
                if {[lindex $second 0] - [lindex $first 1] < $gap_min} {
                    error "segments of $a and $b overlap in $channel"
                }
            }
        }
        dict for {net segment} $segments {lappend track_list [list $channel $net {*}$segment]}
    }

    # DRAWING
    load $top
    foreach row $placed {
        place_row $top $row
        lassign [dict get $row ring] x1 y1 x2 y2

        # ring ties at both lower corners
        foreach corner [list $x1 $x2] {
            centred_box $corner $y1 170 170
            sky130::mcon_draw vert
        }

        foreach side {below above} {
            set channel [dict get $row name].$side
            foreach pin [dict get $pins $channel] {
                lassign $pin net x offset
                set to_y [net_y $channel $net]
                set start [expr {[dict get $row row_y] + $offset}]
                set end_y $to_y
                foreach {balanced_channel pair} $balanced {
                    if {$balanced_channel eq $channel && $net in $pair} {
                        set other_y [net_y $channel [lindex [lsearch -inline -all -not -exact $pair $net] 0]]
                        if {abs($other_y - $start) > abs($end_y - $start)} {set end_y $other_y}
                    }
                }
                rect m1 [expr {$x - 85}] $start [expr {$x + 85}] $end_y
                via1_at $x $to_y
            }
        }
    }
    foreach track $track_list {
        lassign $track channel net left right to_y xs column_xs
        # close pads of one net are bridged to avoid notches
        set xs [lsort -integer $xs]
        foreach near [lrange $xs 0 end-1] far [lrange $xs 1 end] {
            if {$far - $near < 700} {rect m1 $near [expr {$to_y - 130}] $far [expr {$to_y + 130}]}
        }
        foreach x $column_xs {via2_at $x $to_y}
        set pads [lsort -integer [concat $xs $column_xs]]
        foreach near [lrange $pads 0 end-1] far [lrange $pads 1 end] {
            if {$far - $near < 700} {rect m2 $near [expr {$to_y - 190}] $far [expr {$to_y + 190}]}
        }
        rect m2 $left [expr {$to_y - $track_width / 2}] $right [expr {$to_y + $track_width / 2}]
    }
    foreach column $column_list {
        lassign $column net x column_channels low high
        set half [expr {$column_width / 2}]
        rect m3 [expr {$x - $half}] [expr {$low - 300}] [expr {$x + $half}] [expr {$high + 300}]
    }
}

proc label_mirrored_ports {ports} {
    global column_list track_list
    foreach net $ports {
        set column [lsearch -inline -index 0 $column_list $net]
        if {[llength $column]} {
            lassign $column net x channels low high
            centred_box $x $high 200 200
            label $net c metal3
        } else {
            set track [lsearch -inline -index 1 $track_list $net]
            lassign $track channel net left right y
            centred_box [expr {$left + 150}] $y 200 200
            label $net c metal2
        }
    }
}

# DRAWING
set rows [list [list load n $load_units] [list n n $n_units] [list p p $p_units]]
draw_mirrored_rows comparator_draft $rows
label_mirrored_ports $ports
write_layout comparator_draft comparator build/layout/comparator.gds
quit -noprompt
