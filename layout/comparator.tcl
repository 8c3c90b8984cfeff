source [file join [file dirname [info script]] common.tcl]
source build/layout/stage_edge.tcl

proc nmos {w l gate drain source {side top}} {return [list nfet_01v8 $w $l $gate $drain $source $side]}
proc pmos {w l gate drain source {side top}} {return [list pfet_01v8 $w $l $gate $drain $source $side]}
proc plvt {w l gate drain source {side top}} {return [list pfet_01v8_lvt $w $l $gate $drain $source $side]}
proc bar {l top bottom} {return [list res_high_po_0p35 0.35 $l $top $bottom -]}
proc row {name kind x units} {return [dict create name $name kind $kind x $x units $units]}

# MIRROR
# The logic stack is drawn symmetric about a vertical axis: every partner net's stubs, tracks
# and columns are the mirror images of its partner's, so that both sides of the latch carry
# the same wiring. A shared net's units stand on the axis or in mirrored halves. The input
# pair and the latch pairs are the exception: they stand in ABBA order, so their units are
# mirrored with the nets kept, and each pair net's tracks cross the axis.
set partners {sensep sensen gatep gaten xp xn latchp latchn steerp steern steerpb steernb d db dn bn xlp xln}
foreach {a b} $partners {
    dict set mirror_of $a $b
    dict set mirror_of $b $a
}

proc partner {net} {
    global mirror_of
    if {[dict exists $mirror_of $net]} {return [dict get $mirror_of $net]}
    return $net
}

# A unit seen in the mirror has its drain and source contacts exchanged.
proc mirror_unit {unit} {
    lassign $unit device w l gate drain source side
    return [list $device $w $l [partner $gate] [partner $source] [partner $drain] $side]
}

proc flip_unit {unit} {
    lassign $unit device w l gate drain source side
    return [list $device $w $l $gate $source $drain $side]
}

proc symmetric {left {middle {}}} {
    return [concat $left $middle [lmap unit [lreverse $left] {mirror_unit $unit}]]
}

# the outside units, the pair as outer and inner unit, the middle, the pair again as inner and
# outer unit, then the outside units mirrored
proc abba {outside outer inner {middle {}}} {
    return [concat $outside [list $outer $inner] $middle [list [flip_unit $inner] [flip_unit $outer]] \
        [lmap unit [lreverse $outside] {mirror_unit $unit}]]
}

# the x of a row's ring that puts the middle of its units on the axis
proc centred_x {row_units} {
    global axis unit_gap ring_margin
    set width [expr {-$unit_gap}]
    foreach unit $row_units {
        lassign $unit device w l gate drain source side
        set geometry $::units([unit_cell $device $w $l [expr {$side eq "" ? "top" : $side}]])
        incr width [expr {[dict get $geometry right] - [dict get $geometry left] + $unit_gap}]
    }
    return [expr {$axis - $width / 2 - $ring_margin}]
}

# TWO STACKS
# The sense loads stand in their own stack at the left, beside the stack of the latch and its
# logic, because their bars are taller than the other rows together. The second stack's rows
# and channels follow the first's in the tables that common.tcl draws from. A channel slot
# written {a b} holds two partners on one track, a at the left and b at the right.
proc flat_channels {channels} {
    return [lmap nets $channels {lmap slot $nets {lindex $slot 0}}]
}

proc stack_pair {rows_a channels_a y_a rows_b channels_b y_b} {
    global placed track_y
    set top_a [stack_rows $rows_a [flat_channels $channels_a] $y_a]
    set placed_a $placed
    set tracks_a $track_y
    set top_b [stack_rows $rows_b [flat_channels $channels_b] $y_b]
    set offset [expr {[llength $rows_a] + 1}]
    set merged $placed_a
    foreach row $placed {
        dict set row index [expr {[dict get $row index] + $offset}]
        lappend merged $row
    }
    set placed $merged
    dict for {channel tracks} $track_y {
        dict set tracks_a [expr {$channel + $offset}] $tracks
    }
    set track_y $tracks_a
    foreach channels [list $channels_a $channels_b] first [list 0 $offset] {
        set index $first
        foreach nets $channels {
            foreach slot $nets {
                if {[llength $slot] == 2} {dict set track_y $index [lindex $slot 1] [track_of $index [lindex $slot 0]]}
            }
            incr index
        }
    }
    return [list $top_a $top_b]
}

# Partners on one track must keep to their own sides of the axis.
proc check_shared_tracks {channels offset columns extend} {
    global axis
    set reach {}
    foreach stub [stubs] {dict lappend reach "[lindex $stub 4] [lindex $stub 0]" [lindex $stub 1]}
    foreach item $extend {dict lappend reach "[lindex $item 1] [lindex $item 0]" [lindex $item 2]}
    foreach column $columns {
        lassign $column net x low high
        dict for {channel tracks} $::track_y {
            if {[dict exists $tracks $net] && [dict get $tracks $net] >= $low && [dict get $tracks $net] <= $high} {
                dict lappend reach "$channel $net" $x
            }
        }
    }
    set index $offset
    foreach nets $channels {
        foreach slot $nets {
            if {[llength $slot] != 2} continue
            lassign $slot left right
            set left_end [tcl::mathfunc::max {*}[dict get $reach "$index $left"]]
            set right_end [tcl::mathfunc::min {*}[dict get $reach "$index $right"]]
            if {$left_end >= $axis || $right_end <= $axis || $right_end - $left_end < 500} {
                error "$left and $right overlap on their track in channel $index"
            }
        }
        incr index
    }
}

# LEFT MARGIN AND GAP
# vdd, vss and speed run through the gap between the stacks, so that no track of either stack
# crosses the other's channels to reach them.
set load_x 2000
set gap_columns {xlp 9500 xln 10500 vss 11500 vdd 12500 speed 13500 sensep 15500 sensen 16500}
set axis 25300

# SENSE LOADS
# XRp and XRn are one bar each. XRlp and XRln are three bars in series each, because one bar of
# 193 um would be taller than the tile.
set bar_l 64.33
set loads [list [bar $bar_l b2p vdd] [bar $bar_l b2p b1p] [bar $bar_l xlp b1p] [bar 64 xlp sensep] \
    [bar 64 xln sensen] [bar $bar_l xln b1n] [bar $bar_l b2n b1n] [bar $bar_l b2n vdd]]

# SAMPLERS AND FIRE DELAY, gates down
# Each fire-delay PMOS is two halves of its width, one each side of the axis.
set samplers [symmetric [list [plvt 0.42 0.35 latch sensen gaten bottom] \
    [pmos 0.84 0.15 latchb vdd fire bottom] [pmos 0.42 0.15 latch latchb vdd bottom]]]

# INPUT PAIR, gates down
# ABBA with XMin outside and XMip inside, the tail units facing each other across the first
# fire-delay NMOS on the axis, and a dummy at each end of the pair. The lift capacitors and
# the halves of the second fire-delay NMOS stand outside the dummies.
set input [abba [list [nmos 0.42 0.15 latchb fire vss bottom] [nmos 1 0.5 gaten fire fire bottom] \
    [nmos 4 0.5 vss vss vss bottom]] [nmos 4 0.5 gatep tail xn bottom] [nmos 4 0.5 gaten xp tail bottom] \
    [symmetric [list [nmos 2 0.15 fire vss tail bottom]] [list [nmos 0.42 0.15 latch latchb vss bottom]]]]

# LATCH PAIRS
# Each latch device is two units of half its width, ABBA, with XNlp and XPlp outside, so each
# latch_p gate stands over a latch_n gate of the same net. The latch_n dummies take their
# gates down, because a vss stub from above would cross the input pair's drain stubs.
set latch_n [abba [list [nmos 2 0.6 vss vss vss bottom]] [nmos 2 0.6 latchn xp latchp] [nmos 2 0.6 latchp latchn xn]]
set latch_p [abba [list [pmos 0.42 0.15 latch xp vdd bottom] [pmos 0.42 0.15 latch latchp vdd bottom] \
    [pmos 2 0.6 vdd vdd vdd bottom]] [pmos 2 0.6 latchn vdd latchp bottom] [pmos 2 0.6 latchp latchn vdd bottom]]

# STEERING AND SR LATCH
# Each n unit stands under its p partner, drain under drain, so that their stubs meet on one
# track and the sources go to the outer tracks. The speed inverter stands on the axis.
set logic_n [symmetric [list [nmos 1.5 0.15 latchp steernb vss bottom] [nmos 1.5 0.15 steernb steern vss bottom] \
    [nmos 0.42 0.15 steernb db vss bottom] [nmos 0.42 0.15 d db vss bottom]] \
    [list [nmos 0.42 0.15 speed speedb vss bottom]]]
set logic_p [symmetric [list [pmos 1 0.15 speedb xln vdd bottom] [pmos 0.84 0.15 latchp steernb vdd] \
    [pmos 3 0.15 steernb steern vdd] [pmos 0.84 0.15 steernb bn vdd] [pmos 0.84 0.15 d db bn]] \
    [list [pmos 0.84 0.15 speed speedb vdd]]]

# CHANNELS, each from the bottom up
# The sense tracks lie at the stage's sense pins, and the steering tracks at its steering pins.
# Where units of the rows above and below stand within a stub space of each other, the lower
# row's net takes the lower track. The pairs' tracks are ordered so that partners have like
# neighbours: the gate tracks lie at the top of channel 3, clear of fire, latch and latchb,
# each x track lies beside its own latch node in channel 4, and the x track lies between
# latchp and latchn in channel 6.
set load_channels {
    {sensep sensen b1p b1n vdd vss}
    {xlp xln {b2p b2n}}
}
set logic_channels {
    {vdd latch latchb}
    {sensep sensen vdd latchb fire latch vss gatep gaten}
    {tail fire latchb vss xp latchp latchn xn}
    {vss latchp latchn vdd latch}
    {vdd latchp {xp xn} latchn speed {steernb steerpb} d db}
    {vss speedb steerp steerpb steern steernb {db d} {bn dn} vdd}
    {vdd {latchp latchn} {steernb steerpb} xlp xln d db speed}
}
set load_rows [list [row loads n $load_x $loads]]
set logic_rows {}
foreach {name kind row_units} [list samplers p $samplers input n $input latch_n n $latch_n latch_p p $latch_p \
        logic_n n $logic_n logic_p p $logic_p] {
    lappend logic_rows [row $name $kind [centred_x $row_units] $row_units]
}

# The logic stack is set once at 0 to find where its steering tracks fall, then moved onto the pins.
set load_y [expr {[dict get $stage_edge sensep] - $channel_margin}]
stack_pair $load_rows $load_channels $load_y $logic_rows $logic_channels 0
set steer_channel 7
set logic_y [expr {[dict get $stage_edge steerp] - [track_of $steer_channel steerp]}]
lassign [stack_pair $load_rows $load_channels $load_y $logic_rows $logic_channels $logic_y] load_top logic_top
if {max($load_top, $logic_top) > $tile_height || $logic_y < 0} {error "the stacks do not fit the tile"}
foreach net {steerpb steern steernb} {
    if {[track_of $steer_channel $net] != [dict get $stage_edge $net]} {error "$net track is off its pin"}
}
foreach row $placed {puts "ROW [dict get $row name] [dict get $row ring]"}
set width [expr {[tcl::mathfunc::max {*}[lmap row $placed {lindex [dict get $row ring] 2}]] + 1500}]

# COLUMNS
proc span {net first last} {
    set ys [list [track_of $first $net] [track_of $last $net]]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 200}] [expr {[tcl::mathfunc::max {*}$ys] + 200}]]
}
set columns {}
foreach {net x} $gap_columns {
    if {$net in {vss vdd speed}} {lappend columns [list $net $x 0 $tile_height]}
}
foreach {net first last} {xlp 1 8 xln 1 8 sensep 0 3 sensen 0 3} {
    lappend columns [list $net [dict get $gap_columns $net] {*}[span $net $first $last]]
}
# Left-side columns as offsets from the axis, each with its partner's at the mirrored offset
# and over the same height, because the ABBA pairs' tracks in a channel lie one above the
# other.
foreach {net offset first last} {
    xp -1000 4 6  latchp -2000 4 8  steernb -3000 6 8  db -4000 6 8  fire -5000 3 4  latchb -6000 2 4  latch -3000 2 5
} {
    set other [partner $net]
    set ends [concat [span $net $first $last] [span $other $first $last]]
    set low [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    lappend columns [list $net [expr {$axis + $offset}] $low $high] [list $other [expr {$axis - $offset}] $low $high]
}

# GATE KICK
# The gates float once the samplers open, so fire, latch and latchb must couple equally into
# gatep and gaten: 0.1 fF more from fire on one gate moves the threshold by about 3% of the
# range in fast mode. The tail units and the first fire-delay NMOS stand beside the inner
# units, so the latch columns and a short fire spur in channel 3 stand nearer the outer ones
# to even the coupling. The spur ends below the input ring to stay clear of xn's drains.
set fire_spur 4000
foreach row $placed {
    set ring([dict get $row name]) [concat [dict get $row ring] [dict get $row index]]
}
foreach x [list [expr {$axis - $fire_spur}] [expr {$axis + $fire_spur}]] {
    lappend columns [list fire $x [expr {[track_of 3 fire] - 200}] [lindex $ring(input) 1]]
}

# EDGES
# Both sense tracks of the logic stack run on to one x, so that the two sense wires are
# equally long.
set sense_end [tcl::mathfunc::max {*}[lmap stub [stubs] {
    expr {[lindex $stub 0] in {sensep sensen} && [lindex $stub 4] == 3 ? [lindex $stub 1] : 0}}]]
set extend [list {sensep 0 0} {sensen 0 0} [list sensep 3 $sense_end] [list sensen 3 $sense_end] \
    [list latch 5 $width] [list d 8 $width] [list db 8 $width]]
foreach net {steerp steerpb steern steernb} {lappend extend [list $net $steer_channel 0]}
lappend extend [list vss [expr {[lindex $ring(latch_n) 4] + 1}] [lindex $ring(latch_n) 0]] \
    [list vss [expr {[lindex $ring(latch_n) 4] + 1}] [lindex $ring(latch_n) 2]]

# TRIMS
# The stage's pins, the gap columns and the sense tracks leave some partners unequal. The
# lighter track runs on past its last pin to the x given here from the axis. The steering,
# xln and d entries match lengths. In the first row of the ABBA entries the inner device's
# track runs out to the outer one's ends, and the rest were set from the extracted
# capacitances: latchn runs on beside xp and xn in channel 6, so that each x node couples to
# latchn as its partner couples to latchp, and latchp in channel 5 makes up the totals.
set trims {
    steern 7 2000  steernb 7 4340  xln 8 4370  d 8 -4000
    gaten 3 3615  xp 4 -3220  xp 4 3220  latchn 4 -1775
    gaten 3 -11350  latchn 6 -5075  latchn 6 9100  xn 6 8550  latchp 5 -7300  latchp 5 7300
}
foreach {net channel offset} $trims {lappend extend [list $net $channel [expr {$axis + $offset}]]}

check_shared_tracks $logic_channels 2 $columns $extend
draw_wiring comparator_draft $columns $extend

# the stage's supply pins reach the through columns
load comparator_draft
foreach net {vss vdd} {
    set x [dict get $gap_columns $net]
    set y [dict get $stage_edge $net]
    rect m2 0 [expr {$y - $track_width / 2}] $x [expr {$y + $track_width / 2}]
    via2_at $x $y
}

# The latch_n ring's tie crosses xp's track on its way down to vss, so the ring is tied at its
# right end as well, across xn's, and joins a stub's via where one is near. The vss track
# above the ring holds only the dummies' drains and sources, so it is tied to the ring at
# both upper corners.
lassign $ring(latch_n) x1 y1 x2 y2 index
foreach {x y_ring channel} [list $x2 $y1 $index $x1 $y2 [expr {$index + 1}] $x2 $y2 [expr {$index + 1}]] {
    set y [track_of $channel vss]
    centred_box $x $y_ring 170 170
    sky130::mcon_draw vert
    rect m1 [expr {$x - 85}] $y [expr {$x + 85}] $y_ring
    set near {}
    foreach stub [stubs] {
        if {[lindex $stub 0] eq "vss" && [lindex $stub 4] == $channel && abs([lindex $stub 1] - $x) < 500} {
            set near [lindex $stub 1]
        }
    }
    if {$near eq ""} {
        via1_at $x $y
    } else {
        rect m1 [expr {min($x, $near) - 85}] [expr {$y - 165}] [expr {max($x, $near) + 85}] [expr {$y + 165}]
    }
}

# SENSE LENGTHS
# m1 stubs, m2 tracks and m3 columns of a net, in nm.
proc drawn_length {net columns extend} {
    global track_y
    set length 0
    set reach {}
    foreach stub [stubs] {
        lassign $stub stub_net x y1 y2 channel
        if {$stub_net ne $net} continue
        set length [expr {$length + abs($y2 - $y1)}]
        dict lappend reach $channel $x
    }
    foreach column $columns {
        lassign $column column_net x low high
        if {$column_net ne $net} continue
        set length [expr {$length + $high - $low - 400}]
        dict for {channel tracks} $track_y {
            if {[dict exists $tracks $net] && [dict get $tracks $net] >= $low && [dict get $tracks $net] <= $high} {
                dict lappend reach $channel $x
            }
        }
    }
    foreach item $extend {
        lassign $item item_net channel x
        if {$item_net eq $net} {dict lappend reach $channel $x}
    }
    dict for {channel xs} $reach {
        set length [expr {$length + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $length
}
set sense_lengths {}
foreach net {sensep sensen} {
    set length [drawn_length $net $columns $extend]
    puts "SENSE $net [expr {$length / 1000.0}] um"
    lappend sense_lengths $length
}
if {abs([lindex $sense_lengths 0] - [lindex $sense_lengths 1]) > 1000} {error "sense wires differ by more than 1 um"}

# PINS
foreach {net x} $gap_columns {
    if {$net in {vss vdd speed}} {
        edge_label $net $x 0 metal3
        edge_label $net $x $tile_height metal3
    }
}
foreach net {sensep sensen steerp steerpb steern steernb vss vdd} {
    edge_label $net 0 [dict get $stage_edge $net] metal2
}
edge_label latch $width [track_of 5 latch] metal2
edge_label d $width [track_of 8 d] metal2
edge_label db $width [track_of 8 db] metal2

puts "comparator $width x $tile_height nm"
write_layout comparator_draft comparator build/layout/comparator.gds
quit -noprompt
