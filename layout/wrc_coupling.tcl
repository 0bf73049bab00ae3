# wrc_coupling: coupling MIM, subthreshold bias row, settle switch and settle row

source [file join [file dirname [info script]] draw.tcl]

# Device sizes
set cap_w 10 ; set cap_l 10
set unit_w 0.42 ; set unit_l 2 ; set bias_units 5 ; set settle_units 8
set switch_w 0.42 ; set switch_l 0.5

set cell wrc_coupling

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc place {generated x y} {
    getcell $generated child 0 0 parent [coord $x]um [coord $y]um
}

# Kit rules that fix the generators' pitch
foreach key {gate_to_diffcont gate_to_polycont diff_extension diff_spacing
             diff_gate_space diff_surround contact_size poly_surround} {
    set $key [dict get $sky130::ruleset $key]
}
set pad_half 0.115

proc device_width {l} {
    global diff_extension
    return [expr {$l + 2 * $diff_extension}]
}
proc device_height {w} {
    global gate_to_polycont contact_size poly_surround
    return [expr {$w + 2 * ($gate_to_polycont + $contact_size / 2.0 + $poly_surround)}]
}
proc ring_width {core} {
    global diff_spacing diff_surround contact_size
    return [expr {$core + 2 * ($diff_spacing + $diff_surround) + $contact_size}]
}
proc ring_height {core} {
    global diff_gate_space diff_surround contact_size
    return [expr {$core + 2 * ($diff_gate_space + $diff_surround) + $contact_size}]
}

# Start from an empty cell even if an old .mag lies in the folder
cellname create $cell
load $cell

# Generated cells
# Both rows are the same unit with a dummy at each end, so that the settle
# units match the bias units.
set bias_fingers [expr {$bias_units + 2}]
set settle_fingers [expr {$settle_units + 2}]
set row [list w $unit_w l $unit_l doverlap 0 guard 1 topc 1 botc 1 viagl 100 viagr 100 viagt 0 viagb 0]
set bias_cell [device sky130_fd_pr__nfet_01v8 {*}$row nf $bias_fingers]
set settle_cell [device sky130_fd_pr__nfet_01v8 {*}$row nf $settle_fingers]
set switch_cell [device sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 \
    guard 1 topc 0 botc 1 viagl 0 viagr 100 viagt 0 viagb 0]
set cap_cell [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
foreach part {bias settle switch cap} {
    cellname rename [set ${part}_cell] ${cell}_$part
    set ${part}_cell ${cell}_$part
}

# A top gate contact on the switch would crowd its drain via, so it has only the
# bottom one and its channel sits above the cell's centre. We measure the shift
# to line the channel up with the settle row.
load $switch_cell
select top cell
select area ndiffusion
lassign [select bbox] - channel_low - channel_high
set switch_shift [expr {($channel_low + $channel_high) * 0.0025}]
select clear
load $cell

# Row geometry
set pitch [expr {[device_width $unit_l] + $diff_spacing}]
set ring_y [ring_height [device_height $unit_w]]
set unit_pad [expr {$unit_l / 2.0 + $gate_to_diffcont}]
set unit_gate [expr {$unit_w / 2.0 + $gate_to_polycont}]
foreach part {bias settle} {
    set fingers [set ${part}_fingers]
    set ${part}_ring_x [ring_width [expr {($fingers - 1) * $pitch + [device_width $unit_l]}]]
}

# Switch geometry
set switch_ring_x [ring_width [device_width $switch_l]]
set switch_pad [expr {$switch_l / 2.0 + $gate_to_diffcont}]
set switch_gate [expr {$switch_w / 2.0 + $gate_to_polycont}]

# Floorplan, from the bottom: SETTLE0 line, settle row, gap with VREF_D and
# DIN, bias row, VDD rail
set settle0_y 0.45
set ring_gap 1.8
set settle_y [expr {$settle0_y + 1.1 + $ring_y / 2.0}]
set gap_y [expr {$settle_y + $ring_y / 2.0 + $ring_gap / 2.0}]
set bias_y [expr {$settle_y + $ring_y + $ring_gap}]
set top_y [expr {$bias_y + $ring_y / 2.0 + 1.2}]

# Coupling capacitor, bottom-plate contact facing AOUT on the left
set cap_y [expr {$top_y / 2.0}]
set cap_instance [getcell $cap_cell h child 0 0 parent 0 [coord $cap_y]um]
set cap_shift [expr {0.6 - [lindex [box values] 0] * 0.005}]
select cell $cap_instance
move e [coord $cap_shift]um
set cap_box [lmap v [box values] {expr {$v * 0.005}}]
set cap_left [lindex $cap_box 0]
set cap_right [lindex $cap_box 2]

# Bias row right of the capacitor. The settle row sits one pitch further
# right, so that its gates line up with the bias row's and the switch fits
# at its left end.
set bias_x [expr {$cap_right + 1.6 + $bias_ring_x / 2.0}]
set bias_left [expr {$bias_x - $bias_ring_x / 2.0}]
set settle_x [expr {$bias_left + $pitch + $settle_ring_x / 2.0}]
place $bias_cell $bias_x $bias_y
place $settle_cell $settle_x $settle_y

proc finger_x {part index} {
    global ${part}_x ${part}_fingers pitch
    return [expr {[set ${part}_x] + ($index - ([set ${part}_fingers] - 1) / 2.0) * $pitch}]
}

# m1 link from the right pad of one finger to the left pad of the next
proc link {part index y} {
    global unit_pad pad_half
    rect m1 [expr {[finger_x $part $index] + $unit_pad - $pad_half}] [expr {$y - 0.21}] \
        [expr {[finger_x $part [expr {$index + 1}]] - $unit_pad + $pad_half}] [expr {$y + 0.21}]
    return [expr {([finger_x $part $index] + [finger_x $part [expr {$index + 1}]]) / 2.0}]
}

# m1 bar across the top gate contacts of the units between the dummies
proc gate_bar {part y} {
    global unit_l unit_gate ${part}_fingers
    set left [expr {[finger_x $part 1] - $unit_l / 2.0 + 0.02}]
    set right [expr {[finger_x $part [expr {[set ${part}_fingers] - 2}]] + $unit_l / 2.0 - 0.02}]
    hwire m1 [expr {$y + $unit_gate}] $left $right 0.23
    return [expr {$y + $unit_gate}]
}

# Row-end dummies, every terminal on the guard ring
proc dummies {part y} {
    global ${part}_x ${part}_ring_x ${part}_fingers unit_pad unit_gate pad_half
    set ring_left [expr {[set ${part}_x] - [set ${part}_ring_x] / 2.0}]
    set ring_right [expr {[set ${part}_x] + [set ${part}_ring_x] / 2.0}]
    set half_x [expr {$unit_pad + $pad_half}]
    foreach index [list 0 [expr {[set ${part}_fingers] - 1}]] edge [list $ring_left $ring_right] {
        set x [finger_x $part $index]
        centred m1 $x $y $half_x [expr {$unit_gate + 0.115}]
        hwire m1 $y $x $edge 0.42
    }
    return [list $ring_left $ring_right]
}

# Switch left of the settle row, level with it and under the DIN route
lassign [dummies settle $settle_y] settle_ring_left settle_ring_right
set switch_ring_right [expr {$settle_ring_left - 0.8}]
set switch_x [expr {$switch_ring_right - $switch_ring_x / 2.0}]
set switch_y [expr {$settle_y - $switch_shift}]
set switch_drain_x [expr {$switch_x - $switch_pad}]
set switch_source_x [expr {$switch_x + $switch_pad}]
place $switch_cell $switch_x $switch_y

# Bias row: series links, VB_CPL gate bar out at the top
lassign [dummies bias $bias_y] bias_ring_left bias_ring_right
for {set i 1} {$i < $bias_units} {incr i} {
    link bias $i $bias_y
}
set bar_y [gate_bar bias $bias_y]
set vb_x [finger_x bias [expr {($bias_units + 1) / 2}]]
via1 $vb_x $bar_y
vwire m2 $vb_x $bar_y $top_y 0.26

# Settle row: units face alternately, so that neighbouring pads share a net
# and every link is either SETTLE0 or VREF_D.
set settle0_points [list [expr {[finger_x settle 1] - $unit_pad}] \
    [expr {[finger_x settle $settle_units] + $unit_pad}]]
set vref_points {}
for {set i 1} {$i < $settle_units} {incr i} {
    if {$i % 2} {
        lappend vref_points [link settle $i $settle_y]
    } else {
        lappend settle0_points [link settle $i $settle_y]
    }
}
set settle_bar_y [gate_bar settle $settle_y]

# SETTLE0 drops to its line below the row, VREF_D rises into the gap
foreach x $settle0_points {
    via1 $x $settle_y
    vwire m2 $x $settle0_y $settle_y 0.26
}
hwire m2 $settle0_y $switch_source_x [tcl::mathfunc::max {*}$settle0_points] 0.26
foreach x $vref_points {
    via1 $x $settle_y
    vwire m2 $x $settle_y $gap_y 0.26
}

# The last bias unit's source joins the VREF_D line in the gap
set vref_bias_x [expr {[finger_x bias $bias_units] + $unit_pad}]
via1 $vref_bias_x $bias_y
vwire m2 $vref_bias_x $gap_y $bias_y 0.26
set vref_points [lsort -real [concat $vref_points $vref_bias_x]]
set vref_left [expr {[lindex $vref_points 0] - 0.13}]
set vref_right [expr {[lindex $vref_points end] + 0.13}]
hwire m2 $gap_y $vref_left $vref_right 0.26

# VB_CPL reaches the settle row's gate bar from a bottom gate contact of the
# bias row, where the two rows' gates line up.
set vb_link_x [finger_x bias 3]
vwire m1 $vb_link_x $settle_bar_y [expr {$bias_y - $unit_gate}] 0.23

# SETTLE on the switch gate, out at the bottom edge
set channel_y $settle_y
set switch_bottom [expr {$channel_y - $switch_gate + 0.115}]
rect m1 [expr {$switch_x - 0.15}] 0 [expr {$switch_x + 0.15}] $switch_bottom

# SETTLE0 leaves the switch source down to its line
via1 $switch_source_x $channel_y
vwire m2 $switch_source_x $settle0_y $channel_y 0.26

# DIN: first bias unit, switch drain and the top plate
set din_x [expr {[finger_x bias 1] - $unit_pad}]
via1 $din_x $bias_y
vwire m2 $din_x $gap_y $bias_y 0.26
stack $din_x $gap_y 2 4
via1 $switch_drain_x $channel_y
vwire m2 $switch_drain_x $channel_y $gap_y 0.26
stack $switch_drain_x $gap_y 2 4
set plate_low [expr {[lindex $cap_box 1] + 1.0}]
set plate_high [expr {[lindex $cap_box 3] - 1.0}]
set exit_y [expr {min(max($gap_y, $plate_low), $plate_high)}]
set turn_x [expr {$cap_right + 0.8}]
rect m4 [expr {$cap_right - 1.2}] [expr {$exit_y - 0.3}] [expr {$turn_x + 0.3}] [expr {$exit_y + 0.3}]
rect m4 [expr {$turn_x - 0.3}] [expr {min($exit_y, $gap_y) - 0.3}] [expr {$turn_x + 0.3}] [expr {max($exit_y, $gap_y) + 0.3}]
rect m4 [expr {$turn_x - 0.3}] [expr {$gap_y - 0.3}] [expr {$din_x + 0.25}] [expr {$gap_y + 0.3}]

# VSS: both rows' rings meet in the gap, the switch ring joins the settle
# ring below its SETTLE0 crossing
vwire m1 $bias_ring_right $gap_y $bias_y 0.23
vwire m1 $settle_ring_right $settle_y $gap_y 0.23
hwire m1 $gap_y [expr {min($bias_ring_right, $settle_ring_right) - 0.115}] \
    [expr {max($bias_ring_right, $settle_ring_right) + 0.115}] 0.3
set strap_y [expr {$switch_y - 0.5}]
hwire m1 $strap_y [expr {$switch_ring_right - 0.115}] [expr {$settle_ring_left + 0.115}] 0.3

# VDD rail over the rows. No device of the block uses it, and it stays for
# the level above. It stops short of the capacitor, which stands higher.
set right_edge [expr {max($bias_ring_right, $settle_ring_right) + 0.5}]
hwire m1 [expr {$top_y - 0.25}] [expr {$cap_right + 0.3}] $right_edge 0.5

# Ports, AOUT on a piece of metal 4 over the bottom-plate contact
centred m4 [expr {$cap_left + 0.25}] $cap_y 0.2 1.0
port_label AOUT 1 m4 [expr {$cap_left + 0.25}] $cap_y
port_label DIN 2 m4 [expr {$cap_right - 0.9}] $exit_y
port_label VREF_D 3 m2 [expr {$vref_right - 0.13}] $gap_y
port_label VB_CPL 4 m2 $vb_x [expr {$top_y - 0.2}]
port_label SETTLE 5 m1 $switch_x 0.2
port_label VDD 6 m1 [expr {$cap_right + 0.6}] [expr {$top_y - 0.25}]
port_label VSS 7 m1 $settle_ring_right $gap_y
net_label SETTLE0 m2 [expr {$switch_source_x + 0.5}] $settle0_y

# Output
select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] left bottom right top
puts [format "%s is %.2f um x %.2f um" $cell [expr {$right - $left}] [expr {$top - $bottom}]]
gds write $cell
quit -noprompt
