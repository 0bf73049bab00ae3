# wrc_coupling: coupling MIM, subthreshold bias row, settle switch and resistor

# Device sizes
set cap_w 10 ; set cap_l 10
set bias_w 0.42 ; set bias_l 2 ; set bias_units 5
set switch_w 0.42 ; set switch_l 0.5
set settle_w 0.42 ; set settle_l 17 ; set settle_units 4

set cell wrc_coupling

# Helpers
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# m1 to m2, both metals stretched vertically for the end enclosure
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m4 stack
proc via2_3 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc place {generated x y} {
    getcell $generated child 0 0 parent [um $x] [um $y]
}

# Kit rules that fix the generators' pitch
foreach key {gate_to_diffcont gate_to_polycont diff_extension diff_spacing poly_spacing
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
set fingers [expr {$bias_units + 2}]
set bias_cell [device sky130_fd_pr__nfet_01v8 w $bias_w l $bias_l nf $fingers \
    doverlap 0 guard 1 topc 1 botc 1 viagl 100 viagr 100 viagt 0 viagb 0]
set switch_cell [device sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 \
    guard 1 topc 0 botc 1 viagl 0 viagr 100 viagt 0 viagb 0]
set settle_cell [device sky130_fd_pr__nfet_01v8 w $settle_w l $settle_l m $settle_units \
    poverlap 0 guard 1 topc 1 botc 1 polycov 50 viagate 50 viagl 100 viagr 100 viagt 0 viagb 0]
set cap_cell [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
foreach part {bias switch settle cap} {
    cellname rename [set ${part}_cell] ${cell}_$part
    set ${part}_cell ${cell}_$part
}

# A top gate contact on the switch would crowd its drain via, so it has only the
# bottom one and its channel sits above the cell's centre. We measure the shift
# to line the channel up with the stack's first unit.
load $switch_cell
select top cell
select area ndiffusion
lassign [select bbox] - channel_low - channel_high
set switch_shift [expr {($channel_low + $channel_high) * 0.0025}]
select clear
load $cell

# Bias row geometry
set bias_pitch [expr {[device_width $bias_l] + $diff_spacing}]
set bias_core [expr {($fingers - 1) * $bias_pitch + [device_width $bias_l]}]
set bias_ring_x [ring_width $bias_core]
set bias_ring_y [ring_height [device_height $bias_w]]
set bias_pad [expr {$bias_l / 2.0 + $gate_to_diffcont}]
set bias_gate [expr {$bias_w / 2.0 + $gate_to_polycont}]

# Settle stack geometry
set settle_pitch [expr {[device_height $settle_w] + $poly_spacing}]
set settle_core [expr {($settle_units - 1) * $settle_pitch + [device_height $settle_w]}]
set settle_ring_x [ring_width [device_width $settle_l]]
set settle_ring_y [ring_height $settle_core]
set settle_pad [expr {$settle_l / 2.0 + $gate_to_diffcont}]
set settle_gate [expr {$settle_w / 2.0 + $gate_to_polycont}]

# Switch geometry
set switch_ring_x [ring_width [device_width $switch_l]]
set switch_pad [expr {$switch_l / 2.0 + $gate_to_diffcont}]
set switch_gate [expr {$switch_w / 2.0 + $gate_to_polycont}]

# Floorplan
set rail_y 0.45
set ring_gap 1.8
set settle_y [expr {$rail_y + 1.1 + $settle_ring_y / 2.0}]
set bias_y [expr {$settle_y + $settle_ring_y / 2.0 + $ring_gap + $bias_ring_y / 2.0}]
set gap_y [expr {$settle_y + $settle_ring_y / 2.0 + $ring_gap / 2.0}]
set top_y [expr {$bias_y + $bias_ring_y / 2.0 + 1.2}]

# Coupling capacitor, bottom-plate contact facing AOUT on the left
set cap_y [expr {$top_y / 2.0}]
set cap_instance [getcell $cap_cell h child 0 0 parent 0 [um $cap_y]]
set cap_shift [expr {0.6 - [lindex [box values] 0] * 0.005}]
select cell $cap_instance
move e [um $cap_shift]
set cap_box [lmap v [box values] {expr {$v * 0.005}}]
set cap_left [lindex $cap_box 0]
set cap_right [lindex $cap_box 2]

# Bias row right of the capacitor, settle stack under it with its DIN pad aligned
proc finger_x {index} {
    global bias_x bias_pitch fingers
    return [expr {$bias_x + ($index - ($fingers - 1) / 2.0) * $bias_pitch}]
}
set bias_x [expr {$cap_right + 1.6 + $bias_ring_x / 2.0}]
set din_x [expr {[finger_x 1] - $bias_pad}]
set settle_x [expr {$din_x + $settle_pad}]
place $bias_cell $bias_x $bias_y
place $settle_cell $settle_x $settle_y

proc settle_y_of {index} {
    global settle_y settle_pitch settle_units
    return [expr {$settle_y + (($settle_units - 1) / 2.0 - $index) * $settle_pitch}]
}

# Switch left of the stack, level with its first unit and under the DIN route
set settle_ring_left [expr {$settle_x - $settle_ring_x / 2.0}]
set switch_ring_right [expr {$settle_ring_left - 0.8}]
set switch_x [expr {$switch_ring_right - $switch_ring_x / 2.0}]
set channel_y [settle_y_of 0]
set switch_y [expr {$channel_y - $switch_shift}]
set switch_drain_x [expr {$switch_x - $switch_pad}]
set switch_source_x [expr {$switch_x + $switch_pad}]
place $switch_cell $switch_x $switch_y

# Series links of the bias row
for {set i 1} {$i < $bias_units} {incr i} {
    set left [expr {[finger_x $i] + $bias_pad - $pad_half}]
    set right [expr {[finger_x [expr {$i + 1}]] - $bias_pad + $pad_half}]
    rect m1 $left [expr {$bias_y - 0.21}] $right [expr {$bias_y + 0.21}]
}

# VB_CPL gate bar
set bar_left [expr {[finger_x 1] - $bias_l / 2.0 + 0.02}]
set bar_right [expr {[finger_x $bias_units] + $bias_l / 2.0 - 0.02}]
set bar_y [expr {$bias_y + $bias_gate}]
rect m1 $bar_left [expr {$bar_y - 0.115}] $bar_right [expr {$bar_y + 0.115}]
set vb_x [finger_x [expr {($bias_units + 1) / 2}]]
via1 $vb_x $bar_y
rect m2 [expr {$vb_x - 0.13}] $bar_y [expr {$vb_x + 0.13}] $top_y
label_port VB_CPL m2 [expr {$vb_x - 0.13}] [expr {$top_y - 0.4}] [expr {$vb_x + 0.13}] $top_y

# Row-end dummies, every terminal on the guard ring
set bias_ring_left [expr {$bias_x - $bias_ring_x / 2.0}]
set bias_ring_right [expr {$bias_x + $bias_ring_x / 2.0}]
foreach index [list 0 [expr {$fingers - 1}]] side {left right} {
    set x [finger_x $index]
    set half_x [expr {$bias_pad + $pad_half}]
    set half_y [expr {$bias_gate + 0.115}]
    rect m1 [expr {$x - $half_x}] [expr {$bias_y - $half_y}] [expr {$x + $half_x}] [expr {$bias_y + $half_y}]
    if {$side eq "left"} {
        rect m1 $bias_ring_left [expr {$bias_y - 0.21}] [expr {$x - $half_x}] [expr {$bias_y + 0.21}]
    } else {
        rect m1 [expr {$x + $half_x}] [expr {$bias_y - 0.21}] $bias_ring_right [expr {$bias_y + 0.21}]
    }
}

# Series links of the settle stack, alternating ends
set settle_end [expr {$settle_units - 1}]
for {set k 0} {$k < $settle_units - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    set x [expr {$settle_x + $side * $settle_pad}]
    rect m1 [expr {$x - $pad_half}] [expr {[settle_y_of [expr {$k + 1}]] - 0.21}] \
        [expr {$x + $pad_half}] [expr {[settle_y_of $k] + 0.21}]
}

# Stack gate bar to the VDD rail. The m2 goes straight over the bias row
# because DIN and VREF_D already hold m2 at both ends of the gap.
set settle_bottom [expr {[settle_y_of $settle_end] - $settle_gate - 0.115}]
rect m1 [expr {$settle_x - 0.15}] $settle_bottom [expr {$settle_x + 0.15}] $gap_y
via1 $settle_x $gap_y
set vdd_y [expr {$top_y - 0.25}]
rect m2 [expr {$settle_x - 0.13}] $gap_y [expr {$settle_x + 0.13}] $vdd_y
via1 $settle_x $vdd_y

# SETTLE on the switch gate, out at the bottom edge
set switch_bottom [expr {$channel_y - $switch_gate + 0.115}]
rect m1 [expr {$switch_x - 0.15}] 0 [expr {$switch_x + 0.15}] $switch_bottom
label_port SETTLE m1 [expr {$switch_x - 0.15}] 0 [expr {$switch_x + 0.15}] 0.4

# SETTLE0: switch source to the first stack unit, over both rings on m2
via1 $switch_source_x $channel_y
via1 $din_x $channel_y
rect m2 $switch_source_x [expr {$channel_y - 0.13}] $din_x [expr {$channel_y + 0.13}]

# DIN: first bias unit, switch drain and the top plate
via1 $din_x $bias_y
rect m2 [expr {$din_x - 0.13}] $gap_y [expr {$din_x + 0.13}] $bias_y
via2_3 $din_x $gap_y
via1 $switch_drain_x $channel_y
rect m2 [expr {$switch_drain_x - 0.13}] $channel_y [expr {$switch_drain_x + 0.13}] $gap_y
via2_3 $switch_drain_x $gap_y
set plate_low [expr {[lindex $cap_box 1] + 1.0}]
set plate_high [expr {[lindex $cap_box 3] - 1.0}]
set exit_y [expr {min(max($gap_y, $plate_low), $plate_high)}]
set turn_x [expr {$cap_right + 0.8}]
rect m4 [expr {$cap_right - 1.2}] [expr {$exit_y - 0.3}] [expr {$turn_x + 0.3}] [expr {$exit_y + 0.3}]
rect m4 [expr {$turn_x - 0.3}] [expr {min($exit_y, $gap_y) - 0.3}] [expr {$turn_x + 0.3}] [expr {max($exit_y, $gap_y) + 0.3}]
rect m4 [expr {$turn_x - 0.3}] [expr {$gap_y - 0.3}] [expr {$din_x + 0.165}] [expr {$gap_y + 0.3}]
label_port DIN m4 [expr {$cap_right - 1.2}] [expr {$exit_y - 0.3}] [expr {$cap_right - 0.6}] [expr {$exit_y + 0.3}]

# VREF_D: last bias unit and last settle unit down to a rail
set vref_bias_x [expr {[finger_x $bias_units] + $bias_pad}]
set vref_settle_x [expr {$settle_x + ($settle_units % 2 == 0 ? -1 : 1) * $settle_pad}]
via1 $vref_bias_x $bias_y
via1 $vref_settle_x [settle_y_of $settle_end]
rect m2 [expr {$vref_bias_x - 0.13}] [expr {$rail_y - 0.2}] [expr {$vref_bias_x + 0.13}] $bias_y
rect m2 [expr {$vref_settle_x - 0.13}] [expr {$rail_y - 0.2}] [expr {$vref_settle_x + 0.13}] [settle_y_of $settle_end]
set rail_left [expr {min($vref_bias_x, $vref_settle_x) - 0.13}]
set rail_right [expr {max($vref_bias_x, $vref_settle_x) + 0.13}]
label_port VREF_D m2 $rail_left [expr {$rail_y - 0.2}] $rail_right [expr {$rail_y + 0.2}]

# VSS: join both guard rings at their right sides
set settle_ring_right [expr {$settle_x + $settle_ring_x / 2.0}]
rect m1 [expr {$bias_ring_right - 0.115}] $gap_y [expr {$bias_ring_right + 0.115}] $bias_y
rect m1 [expr {$settle_ring_right - 0.115}] $settle_y [expr {$settle_ring_right + 0.115}] $gap_y
set join_left [expr {min($bias_ring_right, $settle_ring_right) - 0.115}]
set join_right [expr {max($bias_ring_right, $settle_ring_right) + 0.115}]
label_port VSS m1 $join_left [expr {$gap_y - 0.15}] $join_right [expr {$gap_y + 0.15}]

# Switch ring to the stack ring, below the SETTLE0 crossing
set strap_y [expr {$switch_y - 0.5}]
rect m1 [expr {$switch_ring_right - 0.115}] [expr {$strap_y - 0.15}] \
    [expr {$settle_ring_left + 0.115}] [expr {$strap_y + 0.15}]

# AOUT on the bottom-plate contact strip
label_port AOUT m4 0 [expr {$cap_y - 1.0}] [expr {$cap_left + 0.5}] [expr {$cap_y + 1.0}]

# VDD rail
set right_edge [expr {max($bias_ring_right, $settle_ring_right) + 0.5}]
label_port VDD m1 0 [expr {$top_y - 0.5}] $right_edge $top_y

# Output
select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] left bottom right top
puts [format "%s is %.2f um x %.2f um" $cell [expr {$right - $left}] [expr {$top - $bottom}]]
gds write $cell
quit -noprompt
