source [file join [file dirname [info script]] common.tcl]
source build/layout/stage_edge.tcl

proc nmos {w l gate drain source {side top}} {return [list nfet_01v8 $w $l $gate $drain $source $side]}
proc pmos {w l gate drain source {side top}} {return [list pfet_01v8 $w $l $gate $drain $source $side]}
proc plvt {w l gate drain source {side top}} {return [list pfet_01v8_lvt $w $l $gate $drain $source $side]}
proc bar {l top bottom} {return [list res_high_po_0p35 0.35 $l $top $bottom -]}
proc row {name kind x units} {return [dict create name $name kind $kind x $x units $units]}

# TWO STACKS
# The sense loads stand in their own stack at the left, beside the stack of the latch and its
# logic, because their bars are taller than the other rows together. The second stack's rows
# and channels follow the first's in the tables that common.tcl draws from.
proc stack_pair {rows_a channels_a y_a rows_b channels_b y_b} {
    global placed track_y
    set top_a [stack_rows $rows_a $channels_a $y_a]
    set placed_a $placed
    set tracks_a $track_y
    set top_b [stack_rows $rows_b $channels_b $y_b]
    set offset [expr {[llength $rows_a] + 1}]
    set merged $placed_a
    foreach row $placed {
        dict set row index [expr {[dict get $row index] + $offset}]
        lappend merged $row
    }
    set placed $merged
    dict for {channel tracks} $track_y {dict set tracks_a [expr {$channel + $offset}] $tracks}
    set track_y $tracks_a
    return [list $top_a $top_b]
}

# LEFT MARGIN AND GAP
# vdd, vss and speed run through the gap between the stacks, so that no track of either stack
# crosses the other's channels to reach them.
set load_x 2000
set gap_columns {xlp 9500 xln 10500 vss 11500 vdd 12500 speed 13500 sensep 14500 sensen 15500}
set logic_x 17000
set unit_pitch 1030     ;# a unit of l = 0.15 and its gap
set samplers_dx 2250
set latch_n_dx 2060   ;# each latch_n unit under its latch_p partner, past two reset units

# SENSE LOADS
# XRp and XRn are one bar each. XRlp and XRln are three bars in series each, because one bar of
# 193 um would be taller than the tile.
set bar_l 64.33
set loads [list [bar $bar_l b2p vdd] [bar $bar_l b2p b1p] [bar $bar_l xlp b1p] [bar 64 xlp sensep] \
    [bar 64 xln sensen] [bar $bar_l xln b1n] [bar $bar_l b2n b1n] [bar $bar_l b2n vdd]]

# SAMPLERS AND FIRE DELAY, gates down
set samplers [list [pmos 0.84 0.15 latch latchb vdd bottom] \
    [plvt 0.42 0.35 latch gatep sensep bottom] [plvt 0.42 0.35 latch sensen gaten bottom] \
    [pmos 1.68 0.15 latchb fire vdd bottom]]

# INPUT PAIR, gates down
# Common centroid: the tail's two units on the axis, the pair as ABBA around them, the lift
# capacitors beside the pair and dummies at its ends.
set input [list [nmos 4 0.5 vss vss vss bottom] [nmos 1 0.5 gatep fire fire bottom] \
    [nmos 4 0.5 gaten xp tail bottom] [nmos 4 0.5 gatep xn tail bottom] \
    [nmos 2 0.15 fire vss tail bottom] [nmos 2 0.15 fire tail vss bottom] \
    [nmos 4 0.5 gatep tail xn bottom] [nmos 4 0.5 gaten tail xp bottom] \
    [nmos 1 0.5 gaten fire fire bottom] [nmos 4 0.5 vss vss vss bottom] \
    [nmos 0.42 0.15 latch latchb vss bottom] [nmos 0.84 0.15 latchb fire vss bottom]]

# LATCH PAIRS
# Each latch device is two units of half its width, ABBA.
set latch_n [list [nmos 2 0.6 vss vss vss bottom] [nmos 2 0.6 latchn latchp xp bottom] \
    [nmos 2 0.6 latchp latchn xn bottom] [nmos 2 0.6 latchp xn latchn bottom] [nmos 2 0.6 latchn xp latchp bottom] \
    [nmos 2 0.6 vss vss vss bottom]]
set latch_p [list [pmos 0.42 0.15 latch xp vdd bottom] [pmos 0.42 0.15 latch latchp vdd bottom] \
    [pmos 2 0.6 vdd vdd vdd bottom] [pmos 2 0.6 latchn latchp vdd bottom] [pmos 2 0.6 latchp vdd latchn bottom] \
    [pmos 2 0.6 latchp latchn vdd bottom] [pmos 2 0.6 latchn vdd latchp bottom] [pmos 2 0.6 vdd vdd vdd bottom] \
    [pmos 0.42 0.15 latch latchn vdd bottom] [pmos 0.42 0.15 latch xn vdd bottom]]

# STEERING AND SR LATCH
# Each n unit stands under its p partner, drain under drain, so that their stubs meet on one
# track and the sources go to the outer tracks.
set logic_n [list [nmos 0.42 0.15 speed speedb vss bottom] \
    [nmos 1.5 0.15 latchn steerpb vss bottom] [nmos 1.5 0.15 steerpb steerp vss bottom] \
    [nmos 0.42 0.15 steerpb d vss bottom] [nmos 0.42 0.15 db d vss bottom] \
    [nmos 0.42 0.15 d db vss bottom] [nmos 0.42 0.15 steernb db vss bottom] \
    [nmos 1.5 0.15 steernb steern vss bottom] [nmos 1.5 0.15 latchp steernb vss bottom]]
set logic_p [list [pmos 1 0.15 speedb xlp vdd bottom] [pmos 0.84 0.15 speed speedb vdd] \
    [pmos 0.84 0.15 latchn steerpb vdd] [pmos 3 0.15 steerpb steerp vdd] \
    [pmos 0.84 0.15 steerpb vdd dn] [pmos 0.84 0.15 db d dn] \
    [pmos 0.84 0.15 d db bn] [pmos 0.84 0.15 steernb vdd bn] \
    [pmos 3 0.15 steernb steern vdd] [pmos 0.84 0.15 latchp steernb vdd] [pmos 1 0.15 speedb xln vdd bottom]]

# CHANNELS, each from the bottom up
# The sense tracks lie at the stage's sense pins, and the steering tracks at its steering pins.
set load_channels {
    {sensep sensen b1p b1n vdd vss}
    {xlp xln b2p b2n}
}
set logic_channels {
    {vdd latch latchb}
    {vdd sensep sensen gatep gaten fire latchb latch vss}
    {fire tail latchb xp xn vss latchp latchn}
    {vss xp xn latchp latchn latch vdd}
    {xp xn vdd latchp latchn speed steerpb steernb d db vss}
    {vss speedb steerp steerpb steern steernb d db dn bn vdd}
    {steerpb steernb db d speed latchn latchp xlp xln vdd}
}
set load_rows [list [row loads n $load_x $loads]]
set logic_rows [list [row samplers p [expr {$logic_x + $samplers_dx}] $samplers] [row input n $logic_x $input] \
    [row latch_n n [expr {$logic_x + $latch_n_dx}] $latch_n] [row latch_p p [expr {$logic_x + $latch_n_dx - 2 * $unit_pitch}] $latch_p] \
    [row logic_n n [expr {$logic_x + $unit_pitch}] $logic_n] [row logic_p p $logic_x $logic_p]]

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
proc span {net first last} {return [list [expr {[track_of $first $net] - 200}] [expr {[track_of $last $net] + 200}]]}
set columns {}
foreach {net x} $gap_columns {
    if {$net in {vss vdd speed}} {lappend columns [list $net $x 0 $tile_height]}
}
foreach {net first last} {xlp 1 8 xln 1 8 sensep 0 3 sensen 0 3} {
    lappend columns [list $net [dict get $gap_columns $net] {*}[span $net $first $last]]
}
foreach {net x first last} {
    steerpb 19500 6 8  xp 20500 4 6  latchb 22500 2 4  fire 23500 3 4  latchp 24500 4 8
    latchn 25500 4 8  xn 26500 4 6  steernb 27500 6 8  d 28500 6 8  db 29500 6 8  latch 31500 2 5
} {
    lappend columns [list $net $x {*}[span $net $first $last]]
}

# EDGES
# Both sense tracks of the logic stack run on to one x, so that the two sense wires are
# equally long.
set sense_end [tcl::mathfunc::max {*}[lmap stub [stubs] {
    expr {[lindex $stub 0] in {sensep sensen} && [lindex $stub 4] == 3 ? [lindex $stub 1] : 0}}]]
set extend [list {sensep 0 0} {sensen 0 0} [list sensep 3 $sense_end] [list sensen 3 $sense_end] \
    [list latch 5 $width] [list d 7 $width] [list db 7 $width]]
foreach net {steerp steerpb steern steernb} {lappend extend [list $net $steer_channel 0]}

draw_wiring comparator_draft $columns $extend

# the stage's supply pins reach the through columns
load comparator_draft
foreach net {vss vdd} {
    set x [dict get $gap_columns $net]
    set y [dict get $stage_edge $net]
    rect m2 0 [expr {$y - $track_width / 2}] $x [expr {$y + $track_width / 2}]
    via2_at $x $y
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
edge_label d $width [track_of 7 d] metal2
edge_label db $width [track_of 7 db] metal2

puts "comparator $width x $tile_height nm"
write_layout comparator_draft comparator build/layout/comparator.gds
quit -noprompt
