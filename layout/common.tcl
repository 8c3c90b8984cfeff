# SPACING, in nm like every length below
set unit_gap 300        ;# diffusion to diffusion inside a row
set ring_margin 600     ;# device extents to the guard ring's centre line
set channel_margin 700  ;# guard ring centre line to the nearest track
set track_pitch 1100
set track_width 140
set column_pitch 1000
set column_width 400
set stub_space 410      ;# least distance between m1 stubs of two nets, a via's 360 nm pad beside a stub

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

proc body_net {kind} {
    if {$kind eq "n"} {return vss}
    return vdd
}

# ROWS AND CHANNELS
# A row is a dict: name, kind (n rows sit in a p-tap ring tied to vss, p rows in an n-well
# with an n-tap ring tied to vdd), x (left end of its ring) and units, each unit being
# {device w l gate drain source ?gate_side?}. A unit whose gate_side is bottom takes its gate
# down and its drain and source up. Channel i lies below row i, and the last channel above the
# last row; each channel is the list of its nets' tracks from the bottom up, written by hand.
# Every pin goes straight to its net's track in the channel beside it, so a channel must hold
# each net that its two rows bring to it. In a row marked mirrored every other unit is turned
# round, so that neighbours face drain to drain and source to source, which halves the wiring
# between a cascode's drain and its source.
proc row_pins {row} {
    global units unit_gap ring_margin
    set x [expr {[dict get $row x] + $ring_margin}]
    set pins {}
    set instances {}
    set low 0
    set high 0
    set turned 0
    foreach unit [dict get $row units] {
        lassign $unit device w l gate drain source gate_side
        if {$gate_side eq ""} {set gate_side top}
        if {[dict exists $row mirrored] && $source ne "-"} {
            if {$turned} {lassign [list $source $drain] drain source}
            set turned [expr {!$turned}]
        }
        set cell [unit_cell $device $w $l $gate_side]
        set geometry $units($cell)
        set origin [expr {$x - [dict get $geometry left]}]
        lappend instances [list $cell $origin]
        if {$gate_side eq "top"} {set sides {below above}} else {set sides {above below}}
        set contact_y [dict get $geometry contact_y]
        lappend pins [list $drain [expr {$origin + [dict get $geometry drain_x]}] $contact_y [lindex $sides 0]]
        if {$source ne "-"} {
            lappend pins [list $source [expr {$origin + [dict get $geometry source_x]}] $contact_y [lindex $sides 0]]
        }
        lappend pins [list $gate [expr {$origin + [dict get $geometry gate_x]}] \
            [dict get $geometry gate_y] [lindex $sides 1]]
        set low [expr {min($low, [dict get $geometry bottom])}]
        set high [expr {max($high, [dict get $geometry top])}]
        set x [expr {$origin + [dict get $geometry right] + $unit_gap}]
    }
    set right [expr {$x - $unit_gap + $ring_margin}]
    return [dict create pins $pins instances $instances low $low high $high right $right]
}

proc channel_height {count} {
    global channel_margin track_pitch
    return [expr {2 * $channel_margin + max(0, $count - 1) * $track_pitch}]
}

# Stacks the rows from y0 up and returns the track of every net in every channel
# (track_y: channel index -> net -> y) and the placed rows.
proc stack_rows {rows channels y0} {
    global ring_margin channel_margin track_pitch placed track_y
    if {[llength $channels] != [llength $rows] + 1} {error "[llength $rows] rows need [expr {[llength $rows] + 1}] channels"}
    set placed {}
    set track_y {}
    set y $y0
    for {set index 0} {$index <= [llength $rows]} {incr index} {
        set nets [lindex $channels $index]
        set tracks {}
        set count 0
        foreach net $nets {
            if {[dict exists $tracks $net]} {error "channel $index holds $net twice"}
            dict set tracks $net [expr {$y + $channel_margin + $count * $track_pitch}]
            incr count
        }
        dict set track_y $index $tracks
        set y [expr {$y + [channel_height [llength $nets]]}]
        if {$index == [llength $rows]} break
        set row [lindex $rows $index]
        set geometry [row_pins $row]
        set ring_y1 $y
        set row_y [expr {$ring_y1 + $ring_margin - [dict get $geometry low]}]
        set ring_y2 [expr {$row_y + [dict get $geometry high] + $ring_margin}]
        set tie_y [expr {[lsearch -exact [lindex $channels $index] [body_net [dict get $row kind]]] >= 0 ? $ring_y1 : $ring_y2}]
        lappend placed [dict merge $row $geometry [dict create index $index row_y $row_y tie_y $tie_y \
            ring [list [dict get $row x] $ring_y1 [dict get $geometry right] $ring_y2]]]
        set y $ring_y2
    }
    return $y
}

proc track_of {channel net} {
    global track_y
    if {![dict exists $track_y $channel $net]} {error "channel $channel has no track for $net"}
    return [dict get $track_y $channel $net]
}

# Every pin of every row as an m1 stub {net x y1 y2 channel}, the ring ties included: each
# ring is tied at its left end to its body net's track below, or above if the channel below
# has none.
proc stubs {} {
    global placed
    set result {}
    foreach row $placed {
        set index [dict get $row index]
        set row_y [dict get $row row_y]
        foreach pin [dict get $row pins] {
            lassign $pin net x offset side
            set channel [expr {$side eq "below" ? $index : $index + 1}]
            lappend result [list $net $x [expr {$row_y + $offset}] [track_of $channel $net] $channel]
        }
        lassign [dict get $row ring] x1 y1 x2 y2
        set body [body_net [dict get $row kind]]
        if {[dict get $row tie_y] == $y1} {
            lappend result [list $body $x1 $y1 [track_of $index $body] $index]
        } else {
            lappend result [list $body $x1 $y2 [track_of [expr {$index + 1}] $body] [expr {$index + 1}]]
        }
    }
    return $result
}

# Stubs of two nets that would touch are a mistake in the tables, never moved here.
proc check_stubs {stubs} {
    global stub_space
    set meetings {}
    foreach a $stubs {
        lassign $a net_a x_a y1_a y2_a
        foreach b $stubs {
            lassign $b net_b x_b y1_b y2_b
            if {$net_a >= $net_b || abs($x_a - $x_b) >= $stub_space} continue
            if {min($y1_a, $y2_a) - 300 < max($y1_b, $y2_b) && min($y1_b, $y2_b) - 300 < max($y1_a, $y2_a)} {
                lappend meetings "$net_a/$net_b at x $x_a y [expr {min($y1_a, $y2_a)}]"
            }
        }
    }
    if {$meetings ne {}} {error "stubs of two nets meet: [join $meetings {; }]"}
}

# COLUMNS
# A column is {net x low high}: m3 from low to high at x, with a via onto each of its net's
# tracks between them. Columns come from hand tables, and two nets' columns closer than a
# pitch are refused.
proc check_columns {columns} {
    global column_pitch
    foreach a $columns {
        lassign $a net_a x_a low_a high_a
        foreach b $columns {
            lassign $b net_b x_b low_b high_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= $column_pitch} continue
            if {$low_a < $high_b + 300 && $low_b < $high_a + 300} {
                error "columns of $net_a and $net_b meet at x $x_a"
            }
        }
    }
}

# DRAWING
# Places the rows' units and rings, then draws every stub, track and column. extend is a list
# of {net channel x} that stretches a track to x (an edge, or a point to reach).
proc draw_wiring {top columns extend} {
    global placed track_y track_width column_width
    set all_stubs [stubs]
    check_stubs $all_stubs
    check_columns $columns

    foreach row $placed {
        lassign [dict get $row ring] x1 y1 x2 y2
        ring_cell "${top}_ring[dict get $row index]" [dict get $row kind] [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
    load $top
    foreach row $placed {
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
        centred_box $x1 [dict get $row tie_y] 170 170
        sky130::mcon_draw vert
    }

    # the x of every point that each track must reach
    set reach {}
    set vias {}
    foreach stub $all_stubs {
        lassign $stub net x y1 y2 channel
        rect m1 [expr {$x - 85}] $y1 [expr {$x + 85}] $y2
        # a stub that lands beside another's via on the same track joins it in m1
        set key "$channel $net"
        set near {}
        if {[dict exists $vias $key]} {
            foreach other [dict get $vias $key] {
                if {abs($other - $x) < 500} {set near $other}
            }
        }
        if {$near ne ""} {
            rect m1 [expr {min($x, $near) - 85}] [expr {$y2 - 165}] [expr {max($x, $near) + 85}] [expr {$y2 + 165}]
            continue
        }
        via1_at $x $y2
        dict lappend vias $key $x
        dict lappend reach $key $x
    }
    foreach column $columns {
        lassign $column net x low high
        dict for {channel tracks} $track_y {
            if {[dict exists $tracks $net]} {
                set y [dict get $tracks $net]
                if {$y >= $low && $y <= $high} {
                    via2_at $x $y
                    dict lappend reach "$channel $net" $x
                }
            }
        }
        set half [expr {$column_width / 2}]
        rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
    foreach item $extend {
        lassign $item net channel x
        track_of $channel $net
        dict lappend reach "$channel $net" $x
    }

    dict for {key xs} $reach {
        lassign $key channel net
        set y [track_of $channel $net]
        set xs [lsort -integer $xs]
        # close pads of one net are bridged to avoid notches
        foreach near [lrange $xs 0 end-1] far [lrange $xs 1 end] {
            if {$far - $near < 700 && $far > $near} {
                set middle [expr {($near + $far) / 2}]
                set half [expr {max(70, ($far - $near) / 2)}]
                rect m2 [expr {$middle - $half}] [expr {$y - 190}] [expr {$middle + $half}] [expr {$y + 190}]
            }
        }
        set left [lindex $xs 0]
        set right [lindex $xs end]
        rect m2 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    }
}

# PINS AND OUTPUT
# A pin is a point label on the cell's edge, on metal that reaches that edge.
proc edge_label {net x y layer} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

proc write_layout {draft name path} {
    load $draft
    select top cell
    flatten $name
    load $name
    file mkdir [file dirname $path]
    gds write $path
}
