# SPACING, in nm like every length below
set unit_gap 300        ;# diffusion to diffusion inside a row
set ring_margin 600     ;# device extents to the guard ring's centre line
set channel_margin 700  ;# guard ring centre line to the nearest track
set track_pitch 1100
set track_width 140
set column_pitch 1000
set column_width 400
set column_offset 1500  ;# last guard ring to the first column

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc nm {internal} {
    return [expr {round([magic::i2u $internal] * 1000)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred_box {x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
        [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
}

proc via1_at {x y} {
    centred_box $x $y 260 260
    sky130::via1_draw
}

proc via2_at {x y} {
    centred_box $x $y 280 280
    sky130::via2_draw
}

proc via3_at {x y} {
    centred_box $x $y 320 320
    sky130::via3_draw
}

proc selected_bbox {layer} {
    select top cell
    select area $layer
    set corners {}
    foreach value [select bbox] {lappend corners [nm $value]}
    select clear
    return $corners
}

# UNIT DEVICES
# Each size is drawn once by the kit's generator into its own cell, at the origin: a MOSFET
# with one finger, its gate contacted at one end only and no guard ring of its own, a poly
# resistor as one straight bar whose top end stands for the gate and bottom end for the drain.
proc unit_cell {device w l {gate_side top}} {
    global units
    set name [string map {. p} "${device}_w${w}_l${l}"]
    if {$gate_side eq "bottom"} {append name _down}
    if {[info exists units($name)]} {return $name}
    set generator sky130::sky130_fd_pr__$device
    load $name
    box values 0 0 0 0
    if {[string match res_* $device]} {
        ${generator}_draw [dict merge [${generator}_defaults] [dict create l $l guard 0]]
        lassign [selected_bbox xpolycontact] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        set end_y [expr {($y2 - $y1) / 2 - [lindex [selected_bbox ppolyres] 3]}]
        set units($name) [dict create left $x1 right $x2 bottom $y1 top $y2 \
            drain_x $middle source_x {} contact_y [expr {$y1 + $end_y / 2}] \
            gate_x $middle gate_y [expr {$y2 - $end_y / 2}]]
        return $name
    }
    set top_contact [expr {$gate_side eq "top"}]
    ${generator}_draw [dict merge [${generator}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc $top_contact botc [expr {!$top_contact}]]]
    if {[string match p* $device]} {set contact pdiffc; set diffusion pdiff} \
    else {set contact ndiffc; set diffusion ndiff}
    lassign [selected_bbox $contact] cx1 cy1 cx2 cy2
    lassign [selected_bbox $diffusion] dx1 dy1 dx2 dy2
    lassign [selected_bbox poly] px1 py1 px2 py2
    lassign [selected_bbox polycont] gx1 gy1 gx2 gy2
    set units($name) [dict create \
        left [expr {min($dx1, $px1)}] right [expr {max($dx2, $px2)}] \
        bottom [expr {min($dy1, $py1)}] top [expr {max($dy2, $py2)}] \
        drain_x [expr {$cx1 + 85}] source_x [expr {$cx2 - 85}] \
        contact_y [expr {($cy1 + $cy2) / 2}] \
        gate_x [expr {($gx1 + $gx2) / 2}] gate_y [expr {($gy1 + $gy2) / 2}]]
    return $name
}

proc ring_cell {name kind width height} {
    load $name
    box values 0 0 0 0
    if {$kind eq "n"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    sky130::guard_ring [expr {$width / 1000.0}] [expr {$height / 1000.0}] \
        [dict merge $sky130::ruleset $types {full_metal 1}]
}

# The units of a placed row and its guard ring cell, in the cell being edited.
proc place_row {top row} {
    foreach instance [dict get $row instances] {
        lassign $instance cell origin
        box values [um $origin] [um [dict get $row row_y]] [um $origin] [um [dict get $row row_y]]
        getcell $cell child 0 0
    }
    lassign [dict get $row ring] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2}]
    set centre_y [expr {($y1 + $y2) / 2}]
    box values [um $centre_x] [um $centre_y] [um $centre_x] [um $centre_y]
    getcell "${top}_ring[dict get $row index]" child 0 0
}

# True when a column at x, reaching from low to high, keeps a pitch clear of every column in
# spans, a list of {x low high}.
proc column_clear {x low high spans} {
    global column_pitch
    foreach other $spans {
        lassign $other other_x other_low other_high
        if {abs($x - $other_x) < $column_pitch && $low < $other_high && $other_low < $high} {
            return 0
        }
    }
    return 1
}

# One guard ring cell a placed row, sized to the row's ring.
proc ring_cells {top placed} {
    foreach row $placed {
        lassign [dict get $row ring] x1 y1 x2 y2
        ring_cell "${top}_ring[dict get $row index]" [dict get $row kind] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
}

# ROWS
# A row is {name kind units ?mirrored?}: kind n rows sit on a p-tap ring tied to vss, kind p
# rows in an n-well with an n-tap ring tied to vdd. A unit is {device w l gate drain source
# ?gate_side?}, and a unit whose gate_side is bottom takes its gate down and its drain and
# source up.
# In a mirrored row every other unit is turned round, so that neighbours face each other
# drain to drain and source to source, which keeps a cascode's drain off its source.
proc body_net {kind} {
    if {$kind eq "n"} {return vss}
    return vdd
}

proc add_pin {channel net x offset} {
    upvar $channel pins
    lappend pins [list $net $x $offset]
}

# Nets in near_nets get the tracks nearest their row, in that order.
proc track_nets {pins} {
    global near_nets
    set nets {}
    foreach net $near_nets {
        if {[lsearch -exact -index 0 $pins $net] >= 0} {lappend nets $net}
    }
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

proc channel_height {count} {
    global channel_margin track_pitch
    return [expr {2 * $channel_margin + max(0, $count - 1) * $track_pitch}]
}

# Draws the rows bottom to top, each between a channel of drain and source tracks below it
# and a channel of gate tracks above it. Every net has one straight m2 track in each channel
# it needs, a net on more than one track gets one m3 column, and vss takes the last column
# at the right.
proc draw_rows {top rows} {
    global units unit_gap ring_margin channel_margin track_pitch track_width
    global column_pitch column_width column_offset tracks columns column_spans track_ends track_spans
    global column_places
    set track_ends {}
    set track_spans {}

    # UNIT CELLS
    foreach row $rows {
        foreach unit [lindex $row 2] {
            lassign $unit device w l
            unit_cell $device $w $l
        }
    }

    # PLACEMENT
    set y 0
    set ring_right 0
    set placed {}
    set ring_index 0
    foreach row $rows {
        lassign $row name kind row_units mirrored
        set x [expr {$ring_margin + 1000}]
        set turn 0
        set below {}
        set above {}
        set instances {}
        set low 0
        set high 0
        foreach unit $row_units {
            lassign $unit device w l gate drain source gate_side
            if {$gate_side eq ""} {set gate_side top}
            if {$mirrored ne "" && $source ne "-"} {
                if {$turn} {lassign [list $source $drain] drain source}
                set turn [expr {!$turn}]
            }
            set cell [unit_cell $device $w $l $gate_side]
            set geometry $units($cell)
            set origin [expr {$x - [dict get $geometry left]}]
            lappend instances [list $cell $origin]
            if {$gate_side eq "top"} {set sides {below above}} else {set sides {above below}}
            set contact_y [dict get $geometry contact_y]
            add_pin [lindex $sides 0] $drain [expr {$origin + [dict get $geometry drain_x]}] $contact_y
            if {$source ne "-"} {
                add_pin [lindex $sides 0] $source [expr {$origin + [dict get $geometry source_x]}] $contact_y
            }
            add_pin [lindex $sides 1] $gate [expr {$origin + [dict get $geometry gate_x]}] \
                [dict get $geometry gate_y]
            set low [expr {min($low, [dict get $geometry bottom])}]
            set high [expr {max($high, [dict get $geometry top])}]
            set x [expr {$origin + [dict get $geometry right] + $unit_gap}]
        }
        set ring_x1 1000
        set ring_x2 [expr {$x - $unit_gap + $ring_margin}]
        lappend below [list [body_net $kind] $ring_x1 [expr {$low - $ring_margin}]]

        set below_nets [track_nets $below]
        set row_y [expr {$y + [channel_height [llength $below_nets]] - $low + $ring_margin}]
        set ring_y1 [expr {$row_y + $low - $ring_margin}]
        set ring_y2 [expr {$row_y + $high + $ring_margin}]
        set above_nets [track_nets $above]
        set y [expr {$ring_y2 + [channel_height [llength $above_nets]]}]

        # track y for each net: nearest the row first
        set below_y {}
        set index 0
        foreach net $below_nets {
            dict set below_y $net [expr {$ring_y1 - $channel_margin - $index * $track_pitch}]
            incr index
        }
        set above_y {}
        set index 0
        foreach net $above_nets {
            dict set above_y $net [expr {$ring_y2 + $channel_margin + $index * $track_pitch}]
            incr index
        }
        set ring_right [expr {max($ring_right, $ring_x2)}]
        lappend placed [dict create name $name kind $kind instances $instances row_y $row_y \
            ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] below $below above $above \
            below_y $below_y above_y $above_y index $ring_index]
        incr ring_index
    }

    # GUARD RING CELLS
    ring_cells $top $placed

    # COLUMNS
    set tracks {}
    foreach row $placed {
        foreach side {below above} {
            dict for {net track_y} [dict get $row ${side}_y] {dict lappend tracks $net $track_y}
        }
    }
    set spans {}
    foreach row $placed {
        foreach side {below above} {
            foreach pin [dict get $row $side] {
                lassign $pin net x
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] left right
                    dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
                } else {
                    dict set spans $net [list $x $x]
                }
            }
        }
    }
    set column_nets {}
    foreach net [dict keys $tracks] {
        if {$net eq "vss"} {continue}
        if {[llength [dict get $tracks $net]] > 1} {lappend column_nets $net}
    }
    set column_nets [lsort -command [list by_height $tracks] $column_nets]

    # Each column stands near the middle of its net's pins, or at its place in column_places,
    # moved sideways by whole pitches until it clears every column already placed beside it.
    set layout_right [expr {$ring_right + $column_offset}]
    set columns [dict create vss $layout_right]
    set taken [list [list $layout_right -Inf Inf]]
    foreach net $column_nets {
        lassign [dict get $spans $net] left right
        set ys [dict get $tracks $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 1000}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1000}]
        set middle [expr {(($left + $right) / 2 / 5) * 5}]
        if {[info exists column_places] && [dict exists $column_places $net]} {
            set middle [dict get $column_places $net]
        }
        for {set step 0} {1} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $column_pitch}]
            if {[column_clear $x $low $high $taken]} break
        }
        lappend taken [list $x $low $high]
        dict set columns $net $x
    }
    set column_spans $taken

    # DRAWING
    load $top
    foreach row $placed {
        place_row $top $row
        lassign [dict get $row ring] x1 y1 x2 y2

        # ring tie at the lower left corner
        centred_box $x1 $y1 170 170
        sky130::mcon_draw vert

        foreach side {below above} {
            set track_y [dict get $row ${side}_y]
            foreach pin [dict get $row $side] {
                lassign $pin net x offset
                set to_y [dict get $track_y $net]
                set start [expr {[dict get $row row_y] + $offset}]
                rect m1 [expr {$x - 85}] $start [expr {$x + 85}] $to_y
                via1_at $x $to_y
            }
            dict for {net to_y} $track_y {
                set xs {}
                foreach pin [dict get $row $side] {
                    if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
                }
                # close pads of one net are bridged to avoid notches
                set xs [lsort -integer $xs]
                foreach near [lrange $xs 0 end-1] far [lrange $xs 1 end] {
                    if {$far - $near < 700} {rect m1 $near [expr {$to_y - 130}] $far [expr {$to_y + 130}]}
                }
                set pads $xs
                if {[dict exists $columns $net]} {
                    via2_at [dict get $columns $net] $to_y
                    set pads [lsort -integer [concat $xs [dict get $columns $net]]]
                }
                foreach near [lrange $pads 0 end-1] far [lrange $pads 1 end] {
                    if {$far - $near < 700} {rect m2 $near [expr {$to_y - 190}] $far [expr {$to_y + 190}]}
                }
                set left [expr {[tcl::mathfunc::min {*}$pads] - 250}]
                set right [expr {[tcl::mathfunc::max {*}$pads] + 250}]
                rect m2 $left [expr {$to_y - $track_width / 2}] $right [expr {$to_y + $track_width / 2}]
                dict set track_ends $net [list [expr {$left + 150}] $to_y]
                dict set track_spans $net $to_y [list $left $right]
            }
        }
    }
    dict for {net x} $columns {
        set ys [dict get $tracks $net]
        draw_column $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

proc by_height {tracks a b} {
    set height_a [expr {[tcl::mathfunc::max {*}[dict get $tracks $a]] - [tcl::mathfunc::min {*}[dict get $tracks $a]]}]
    set height_b [expr {[tcl::mathfunc::max {*}[dict get $tracks $b]] - [tcl::mathfunc::min {*}[dict get $tracks $b]]}]
    return [expr {$height_b - $height_a}]
}

proc draw_column {net y1 y2} {
    global columns column_width
    set x [dict get $columns $net]
    set half [expr {$column_width / 2}]
    rect m3 [expr {$x - $half}] [expr {$y1 - 300}] [expr {$x + $half}] [expr {$y2 + 300}]
}

# PORTS AND OUTPUT
proc label_ports {ports} {
    global columns tracks track_ends
    foreach net $ports {
        if {[dict exists $columns $net]} {
            set x [dict get $columns $net]
            set y [tcl::mathfunc::max {*}[dict get $tracks $net]]
            set layer metal3
        } else {
            lassign [dict get $track_ends $net] x y
            set layer metal2
        }
        centred_box $x $y 200 200
        label $net c $layer
    }
}

proc write_layout {draft name path} {
    load $draft
    select top cell
    flatten $name
    load $name
    file mkdir [file dirname $path]
    gds write $path
}
