source [file join [file dirname [info script]] common.tcl]

# Common-centroid order of M1 and M2: A and B are M1 of the p and n sides, C and D are M2,
# and the middle place is a dummy, so every device has its centroid at the row's centre.
set mirror_pattern "CCADBDDBABDCA.CDCCADDCBBCAD"

foreach {letter count} {A 5 B 5 C 8 D 8} {
    if {[regexp -all $letter $mirror_pattern] != $count} {
        error "mirror_pattern has [regexp -all $letter $mirror_pattern] of $letter, not $count"
    }
}

proc lvt {w l gate drain source {side top}} {return [list nfet_01v8_lvt $w $l $gate $drain $source $side]}
proc nmos {w l gate drain source {side top}} {return [list nfet_01v8 $w $l $gate $drain $source $side]}
proc plvt {w l gate drain source {side top}} {return [list pfet_01v8_lvt $w $l $gate $drain $source $side]}
proc repeat {count unit} {return [lrepeat $count $unit]}

# LEFT MARGIN
# Supplies and bias lines run through the cell on m3 at the left, and continue into the
# stages above and below.
set through {vss 700 vdd 1700 vnc 2700 vnb 3700 vpb 4700 vpc 5700}
set row_x 9000

# COPY CASCODES, gates down
set copy_cascodes [list [lvt 2 0.5 vss vss vss bottom] \
    [lvt 2 0.5 vnc gcm dcp bottom] \
    [lvt 2 0.5 vnc sensep dsp bottom] [lvt 2 0.5 vnc sensen dsn bottom] \
    [lvt 2 0.5 vnc sensen dsn bottom] [lvt 2 0.5 vnc sensep dsp bottom] \
    [lvt 2 0.5 vnc gcm dcn bottom] [lvt 2 0.5 vss vss vss bottom]]

# COPIES, gates up onto the hold gates
set copy [list 1.35 4.4]
set copies [list [lvt {*}$copy vss vss vss] [lvt 2 1 g2p dcp vss]]
foreach side {p n n p p n n p} {lappend copies [lvt {*}$copy g2$side ds$side vss]}
lappend copies [lvt 2 1 g2n dcn vss] [lvt {*}$copy vss vss vss]

# MIRROR ROW
# The hold switches and their half-size dummies stand at the array's ends, gates up, with
# input and hold gate on the tracks below.
set mirror [list [lvt 2 0.15 trackb g2p g2p] [lvt 4 0.15 track inp g2p] [lvt 2 1 vss vss vss bottom]]
foreach letter [split $mirror_pattern ""] {
    lappend mirror [dict get {
        A {nfet_01v8_lvt 2 1 inp dm1p vss bottom}
        B {nfet_01v8_lvt 2 1 inn dm1n vss bottom}
        C {nfet_01v8_lvt 2 1 g2p dm2p vss bottom}
        D {nfet_01v8_lvt 2 1 g2n dm2n vss bottom}
        . {nfet_01v8_lvt 2 1 vss vss vss bottom}
    } $letter]
}
lappend mirror [lvt 2 1 vss vss vss bottom] [lvt 4 0.15 track inn g2n] [lvt 2 0.15 trackb g2n g2n]

# CASCODE ROW, gates down
# The held mirrors' cascodes drive the opposite outputs, which crosses the outputs.
set cascodes [list {*}[repeat 8 [lvt 2 0.5 vnc outp dm2n bottom]] \
    {*}[repeat 5 [lvt 2 0.5 vnc inp dm1p bottom]] \
    {*}[repeat 5 [lvt 2 0.5 vnc inn dm1n bottom]] \
    {*}[repeat 8 [lvt 2 0.5 vnc outn dm2p bottom]]]

# REFERENCE ROW, at the right next to the comparator's steering drivers
set reference [list [nmos 0.5 0.15 track trackb vss] \
    [lvt 2 1 vnb dra vss] [lvt 2 1 vnb drb vss] [lvt 2 1 vnb drb vss] [lvt 2 1 vnb dra vss] \
    [nmos 5 0.5 vnc cra dra] [nmos 5 0.5 vnc crb drb] [nmos 5 0.5 vnc crb drb] [nmos 5 0.5 vnc cra dra] \
    [lvt 1.5 0.15 steerp outp cra] [lvt 1.5 0.15 steerpb outn cra] \
    [lvt 1.5 0.15 steern outn crb] [lvt 1.5 0.15 steernb outp crb]]

# SOURCE ROW, gates down
set sources [list [plvt 2 1 vdd vdd vdd bottom] \
    {*}[repeat 7 [plvt 2 1 vpb spp vdd bottom]] {*}[repeat 8 [plvt 2 1 gcm spp vdd bottom]] \
    {*}[repeat 2 [plvt 2 1 gcm dpd vdd bottom]] \
    {*}[repeat 8 [plvt 2 1 gcm spn vdd bottom]] {*}[repeat 7 [plvt 2 1 vpb spn vdd bottom]] \
    [plvt 2 1 vdd vdd vdd bottom] [list pfet_01v8 1 0.15 track trackb vdd bottom]]

# OUTPUT CASCODE ROW
set output_cascodes [list {*}[repeat 15 [plvt 4 0.5 vpc outp spp]] {*}[repeat 2 [plvt 4 0.5 vpc gcm dpd]] \
    {*}[repeat 15 [plvt 4 0.5 vpc outn spn]]]

# CHANNELS, each from the bottom up
# The hold gates lie beside the other side's input, so that the input swing reaches each hold
# gate through the track as it does through the other switch, and cancels in the difference.
set channels {
    {vss vnc}
    {gcm sensep sensen dcp dsp dsn dcn vss}
    {g2p inn vss inp g2n}
    {trackb track vss dm2p dm1p dm1n dm2n vnc}
    {dm2n inp dm1p inn outp dm1n outn dm2p vss trackb dra drb cra crb}
    {vnb vnc vss steerp steerpb steern steernb track vdd gcm vpb}
    {trackb vdd spp dpd spn gcm outp outn}
    {vpc vdd}
}

proc row {name kind x units {mirrored 0}} {
    set row [dict create name $name kind $kind x $x units $units]
    if {$mirrored} {dict set row mirrored 1}
    return $row
}
set reference_x 58700
set cascode_x 20400
set copy_cascode_x 9000
set copies_x 9200
set rows [list \
    [row copy_cascodes n $copy_cascode_x $copy_cascodes] \
    [row copies n $copies_x $copies] \
    [row mirror n $row_x $mirror] \
    [row cascodes n $cascode_x $cascodes 1] \
    [row reference n $reference_x $reference] \
    [row sources p $row_x $sources] \
    [row output_cascodes p [expr {$row_x + 7600}] $output_cascodes 1]]
set height [stack_rows $rows $channels 0]
set width [expr {[tcl::mathfunc::max {*}[lmap row $placed {lindex [dict get $row ring] 2}]] + 1500}]

# ARRAY CENTRE
# The residue enters at the bottom and leaves at the top on the same two columns, beside the
# array's centre.
set mirror_row [lindex $placed 2]
set centre [expr {([lindex [dict get $mirror_row instances] 0 1] + [lindex [dict get $mirror_row instances] end 1]) / 2}]
set centre [expr {($centre / 10) * 10}]
set input_x [dict create p [expr {$centre - 1200}] n [expr {$centre + 1200}]]

# HOLD CAPACITORS
# At the bottom on each side of the residue columns: the bottom plate sits on the lowest vss
# track, and the top plate reaches its hold gate's track through m4 and a column. The kit's
# bottom plate reaches past the top plate on the right, where its via to vss goes.
set mim_side 8.0
load stage_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $mim_side l $mim_side]]
lassign [selected_bbox m3] plate_x1 plate_y1 plate_x2 plate_y2
lassign [selected_bbox capm] top_x1 top_y1 top_x2 top_y2
set mim_y [expr {300 - $plate_y1}]
set mim_x [dict create p [expr {$centre - 2900 - $plate_x2}] n [expr {$centre + 2900 - $plate_x1}]]
set riser_y [expr {$mim_y + $plate_y2 + 1600}]
set plate_via_x [expr {($top_x2 + $plate_x2) / 2 - 200}]

# COLUMNS
set columns {}
dict for {net x} $through {lappend columns [list $net $x 0 $height]}
foreach side {p n} {
    set x [dict get $input_x $side]
    lappend columns [list in$side $x 0 [expr {[track_of 4 in$side] + 200}]]
    lappend columns [list out$side $x [expr {[track_of 4 out$side] - 200}] $height]
    lappend columns [list g2$side [dict get $mim_x $side] [expr {$riser_y - 200}] [expr {[track_of 2 g2$side] + 200}]]
}
# the cascodes' sources rise to them at the middle of each group
set cascode_row [lindex $placed 3]
foreach {net first last} {dm2n 0 7 dm1p 8 12 dm1n 13 17 dm2p 18 25} {
    set x [expr {([lindex [dict get $cascode_row instances] $first 1] + [lindex [dict get $cascode_row instances] $last 1]) / 2}]
    lappend columns [list $net [expr {($x / 10) * 10}] [expr {[track_of 3 $net] - 200}] [expr {[track_of 4 $net] + 200}]]
}
set switch_x [expr {$reference_x - 2500}]
lappend columns [list track $switch_x [expr {[track_of 3 track] - 200}] [expr {[track_of 5 track] + 200}]] \
    [list trackb [expr {$switch_x + 1000}] [expr {[track_of 3 trackb] - 200}] [expr {[track_of 6 trackb] + 200}]] \
    [list gcm [expr {$row_x + 3000}] [expr {[track_of 1 gcm] - 200}] [expr {[track_of 6 gcm] + 200}]]

# EDGES
# Pins on the right edge, each on its track in the channel given, facing the comparator's.
set right_pins {sensep 1 sensen 1 steerp 5 steerpb 5 steern 5 steernb 5 vss 4 vdd 6}

# The sense tracks run from their devices to the comparator, the one with the shorter stubs
# starting further out, so that both wires are equally long.
set placed_stubs [stubs]
set sense_start {}
set sense_stubs {}
foreach stub $placed_stubs {
    lassign $stub net x y1 y2
    if {$net ni {sensep sensen}} continue
    dict lappend sense_start $net $x
    dict incr sense_stubs $net [expr {abs($y2 - $y1)}]
}
set start [tcl::mathfunc::min {*}[dict get $sense_start sensep] {*}[dict get $sense_start sensen]]
set extend [list {track 3 0}]
foreach net {sensep sensen} other {sensen sensep} {
    set shorter [expr {max(0, [dict get $sense_stubs $other] - [dict get $sense_stubs $net])}]
    set from [expr {$start - $shorter}]
    lappend extend [list $net 1 $from]
    puts "SENSE $net [expr {($width - $from + [dict get $sense_stubs $net]) / 1000.0}] um"
}

# COUPLING OF THE HOLD GATES
# While a stage holds, its inputs follow the next sample. Each hold gate's track lies beside
# the other side's input track over most of the array, and a short line of its own input,
# on the other input's level where that track leaves room, makes the two terms equal so that
# the difference of the next sample cancels. The lengths were set on the extracted residue.
set own_line_p 4500             ;# inp beside g2p, left of inn's first pin
set own_line_n 6500             ;# inn beside g2n, right of inp's last pin
proc pin_xs {stubs net channel} {
    return [lmap stub $stubs {if {[lindex $stub 0] eq $net && [lindex $stub 4] == $channel} {lindex $stub 1} else continue}]
}
set own_to_p [expr {[tcl::mathfunc::min {*}[pin_xs $placed_stubs inn 2]] - 700}]
set own_from_n [expr {[tcl::mathfunc::max {*}[pin_xs $placed_stubs inp 2]] + 700}]
set own_lines [list \
    inp [track_of 2 inn] [expr {$own_to_p - $own_line_p}] $own_to_p [expr {$own_to_p - $own_line_p + 250}] \
    inn [track_of 2 inp] $own_from_n [expr {$own_from_n + $own_line_n}] [expr {$own_from_n + $own_line_n - 250}]]
lappend extend [list inp 2 [lindex $own_lines 4]] [list inn 2 [lindex $own_lines end]] [list g2n 2 [expr {$own_from_n + $own_line_n + 300}]]

foreach {net channel} $right_pins {
    lappend extend [list $net $channel $width]
}
lappend extend [list vss 5 [expr {$width - 1000}]]
foreach side {p n} {lappend extend [list vss 0 [expr {[dict get $mim_x $side] + $plate_via_x}]]}

draw_wiring stage_draft $columns $extend

# hold capacitors and their plates' wiring
load stage_draft
foreach side {p n} {
    set x [dict get $mim_x $side]
    box values [um $x] [um $mim_y] [um $x] [um $mim_y]
    getcell stage_mim child 0 0
    via2_at [expr {$x + $plate_via_x}] [track_of 0 vss]
    rect m4 [expr {$x - 300}] $mim_y [expr {$x + 300}] [expr {$riser_y + 200}]
    via3_at $x $riser_y
}

# own lines, each joined to its net's track by an m3 jog over the vss track
set half [expr {$track_width / 2}]
foreach {net level from to jog} $own_lines {
    rect m2 $from [expr {$level - $half}] $to [expr {$level + $half}]
    set net_y [track_of 2 $net]
    via2_at $jog $level
    via2_at $jog $net_y
    rect m3 [expr {$jog - 200}] [expr {min($level, $net_y) - 200}] [expr {$jog + 200}] [expr {max($level, $net_y) + 200}]
}

# PINS
dict for {net x} $through {
    edge_label $net $x 0 metal3
    edge_label $net $x $height metal3
}
foreach side {p n} {
    edge_label in$side [dict get $input_x $side] 0 metal3
    edge_label out$side [dict get $input_x $side] $height metal3
}
edge_label track 0 [track_of 3 track] metal2
foreach {net channel} $right_pins {
    edge_label $net $width [track_of $channel $net] metal2
}

# the comparator takes the tile's height and the right edge's pins
file mkdir build/layout
set handle [open build/layout/stage_edge.tcl w]
puts $handle "# written by layout/stage.tcl: the stage's height and the y of each pin on its right edge, in nm"
puts $handle "set tile_height $height"
puts $handle "set stage_width $width"
foreach {net channel} $right_pins {
    puts $handle "dict set stage_edge $net [track_of $channel $net]"
}
close $handle
puts "stage $width x $height nm"

write_layout stage_draft stage build/layout/stage.gds
quit -noprompt
