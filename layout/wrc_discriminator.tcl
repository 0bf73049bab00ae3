# wrc_discriminator layout, drawn from the kit's device generators

# device groups: unit width and length in um, unit count
set pair       {w 1.25 l 1.0  n 4}
set tail       {w 2.0  l 4.0  n 10}
set mirror     {w 0.5  l 4.0  n 1}
set copy       {w 0.5  l 4.0  n 2}
set clamp      {w 1.68 l 0.3  n 1}
set stage      {w 1.68 l 0.3  n 4}
set limit      {w 0.42 l 0.5  n 1}
set regen      {w 0.42 l 0.3  n 1}
set regen_lim  {w 0.42 l 6.0  n 1}
set bias_n     {w 2.0  l 4.0  n 1}
set bias_p     {w 1.0  l 4.0  n 1}
set load       {w 1.0  l 4.0  n 4}
set restore_p  {w 1.0  l 4.0  n 2}
set restore_n  {w 1.0  l 0.15 n 1}
set out_p      {w 1.0  l 0.15 n 1}
set out_n      {w 0.42 l 0.15 n 1}
set enable     {w 0.42 l 0.15 n 1}
set thr        {w 0.5  l 8.0  n 2}
set resistor   {l 58 n 3}
set tail_cap   {w 5 l 5}
set decap      {w 7 l 7}

set cell wrc_discriminator
set pitch 0.6
set margin 0.5

source [file join [file dirname [info script]] draw.tcl]

proc load_top {} {
    global cell
    if {[cellname list self] ne $cell} {
        load $cell -quiet
    }
}

# unit cells
# Every unit has its own tap ring, and neighbours of one size abut so that
# their rings coincide. A unit that is placed rotated has its ring contacts
# on the sides that end up left and right, because its wires leave across the
# top and bottom of the ring.
proc unit {type group {nf 1} {rotated 0} {gate_side top}} {
    global cell geometry
    set w [dict get $group w]
    set l [dict get $group l]
    set name [string map {. p} ${cell}_${type}_${w}_${l}_${nf}_${rotated}_$gate_side]
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name -quiet
    set device sky130_fd_pr__${type}fet_01v8
    set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set ring_vias [expr {$rotated ? {viagt 100 viagb 100 viagl 0 viagr 0} : {viagt 0 viagb 0 viagl 100 viagr 100}}]
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf m 1 guard 1] $contacts $ring_vias]
    set ring [property FIXED_BBOX]
    set half_y [expr {[lindex $ring 3] * 0.005}]
    set finger [expr {$l + 0.29}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {($j - $nf / 2.0) * $finger}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i - ($nf - 1) / 2.0) * $finger}]
    }
    set inner [expr {$half_y - 0.3}]
    set geometry($name) [dict create rotated $rotated \
        half_x [expr {[lindex $ring 2] * 0.005}] half_y $half_y \
        strips $strips gates $gates \
        strip_y [probe_m1 [lindex $strips 0] $inner] \
        pad_y [probe_m1 [lindex $gates 0] $inner]]
    return $name
}

# The generator centres the whole device, contacts included, so strip and
# gate contact heights are read back from the drawn metal1.
proc probe_m1 {x limit} {
    box values [coord [expr {$x - 0.01}]]um [coord [expr {-$limit}]]um [coord [expr {$x + 0.01}]]um [coord $limit]um
    select clear
    select area m1
    set bounds [select bbox]
    select clear
    return [list [expr {[lindex $bounds 1] * 0.005}] [expr {[lindex $bounds 3] * 0.005}]]
}

proc passive {kind params {tag ""}} {
    global cell geometry ring
    set name ${cell}_${kind}$tag
    load $name -quiet
    set device sky130_fd_pr__$kind
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    set ring($name) {}
    foreach value [property FIXED_BBOX] {
        lappend ring($name) [expr {$value * 0.005}]
    }
    select top cell
    set geometry($name) {}
    foreach value [box values] {
        lappend geometry($name) [expr {$value * 0.005}]
    }
    return $name
}

# placement
# A rotated unit is turned a quarter clockwise: its first strip ends up on
# top, its gate contacts face right. Terminals come back as metal1 rectangles
# in the top cell.
proc size_of {name} {
    global geometry
    set g $geometry($name)
    if {[dict get $g rotated]} {
        return [list [dict get $g half_y] [dict get $g half_x]]
    }
    return [list [dict get $g half_x] [dict get $g half_y]]
}

proc place {name x y} {
    global geometry
    set g $geometry($name)
    set rotated [dict get $g rotated]
    load_top
    if {$rotated} {
        getcell $name 90 child 0 0 parent [coord $x]um [coord $y]um
    } else {
        getcell $name child 0 0 parent [coord $x]um [coord $y]um
    }
    lassign [dict get $g strip_y] strip_low strip_high
    lassign [dict get $g pad_y] pad_low pad_high
    set strips {}
    foreach offset [dict get $g strips] {
        if {$rotated} {
            lappend strips [list [expr {$x + $strip_low}] [expr {$y - $offset - 0.115}] \
                [expr {$x + $strip_high}] [expr {$y - $offset + 0.115}]]
        } else {
            lappend strips [list [expr {$x + $offset - 0.115}] [expr {$y + $strip_low}] \
                [expr {$x + $offset + 0.115}] [expr {$y + $strip_high}]]
        }
    }
    set pads {}
    foreach offset [dict get $g gates] {
        if {$rotated} {
            lappend pads [list [expr {$x + $pad_low}] [expr {$y - $offset - 0.115}] \
                [expr {$x + $pad_high}] [expr {$y - $offset + 0.115}]]
        } else {
            lappend pads [list [expr {$x + $offset - 0.115}] [expr {$y + $pad_low}] \
                [expr {$x + $offset + 0.115}] [expr {$y + $pad_high}]]
        }
    }
    lassign [size_of $name] half_x half_y
    return [dict create x $x y $y left [expr {$x - $half_x}] right [expr {$x + $half_x}] \
        bottom [expr {$y - $half_y}] top [expr {$y + $half_y}] strips $strips pads $pads]
}

# Units of one height abut. A unit of another height keeps a gap, because its
# ring contacts would fall off the neighbour's pitch. Align is the edge of
# the band that the units share, or center.
proc abut {names x y align} {
    set placed {}
    set previous ""
    foreach name $names {
        lassign [size_of $name] half_x half_y
        if {$previous ne "" && $previous != $half_y} {
            set x [expr {$x + 0.5}]
        }
        set previous $half_y
        switch $align {
            bottom {set center_y [expr {$y + $half_y}]}
            top {set center_y [expr {$y - $half_y}]}
            default {set center_y $y}
        }
        lappend placed [place $name [expr {$x + $half_x}] $center_y]
        set x [expr {$x + 2 * $half_x}]
    }
    return $placed
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc strip {unit index} {
    return [lindex [dict get $unit strips] $index]
}

proc pad {unit index} {
    return [lindex [dict get $unit pads] $index]
}

# nets and tracks
# A track is a horizontal metal2 wire at one height. Terminals reach it by a
# metal1 stub and a via.
proc track_point {net y x} {
    global tracks
    dict lappend tracks "$net $y" $x
}

proc stub {terminal net y} {
    global stubs
    lassign [center $terminal] x
    lassign $terminal x1 y1 x2 y2
    set from [expr {$y > $y2 ? $y2 - 0.1 : $y1 + 0.1}]
    vwire m1 $x $from $y 0.23
    via1 $x $y
    track_point $net $y $x
    lappend stubs [list $net $x [expr {min($from, $y)}] [expr {max($from, $y)}]]
}

# Stubs of two nets must not share a column where their spans overlap.
proc check_stubs {} {
    global stubs
    foreach first $stubs {
        lassign $first net x low high
        foreach second $stubs {
            lassign $second other other_x other_low other_high
            if {$net ne $other && abs($x - $other_x) < 0.46 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
                error "stubs of $net and $other collide at x = $x"
            }
        }
    }
}

# source or dummy terminal to the ring side at x
proc tie {terminal x} {
    lassign $terminal x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set width [expr {min(0.23, $y2 - $y1)}]
    hwire m1 $y [expr {($x1 + $x2) / 2.0}] $x $width
}

# diode: gate contact down to the strip below it, both of a rotated unit
proc diode {unit index} {
    lassign [pad $unit 0] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [strip $unit $index] strip_x1 strip_y1 strip_x2 strip_y2
    rect m1 $pad_x1 $strip_y1 $pad_x2 $pad_y2
    rect m1 [expr {($strip_x1 + $strip_x2) / 2.0}] $strip_y1 $pad_x2 $strip_y2
}

# a rotated unit with every terminal on its ring
proc dummy {unit} {
    tie [strip $unit 0] [dict get $unit left]
    tie [strip $unit 1] [dict get $unit left]
    tie [pad $unit 0] [dict get $unit right]
}

# gate bar: a metal2 wire across the gate contacts of rotated units
proc gate_bar {units net} {
    set xs {}
    foreach unit $units {
        lassign [center [pad $unit 0]] x y
        via1 $x $y
        lappend xs $x
    }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] 0.32
    return $y
}

# metal1 strip down to metal3, for a source that leaves under its own gates
proc drop {terminal y} {
    lassign [center $terminal] x
    set top [expr {[lindex $terminal 1] + 0.45}]
    via1 $x $top
    via2 $x $top
    vwire m3 $x $top $y 0.4
    via2 $x $y
}

proc repeat {count unit} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units $unit
    }
    return $units
}

# Matched units are split evenly around a centre unit.
proc around {units centre} {
    set half [expr {[llength $units] / 2}]
    return [concat [lrange $units 0 [expr {$half - 1}]] [list $centre] [lrange $units $half end]]
}

set tracks [dict create]
set stubs {}
load_top

# resistors
set resistor_cell [passive res_high_po_0p35 [list l [dict get $resistor l]]]
load_top
set resistor_pitch [expr {2 * [lindex $ring($resistor_cell) 2]}]
set resistor_half [lindex $ring($resistor_cell) 3]
set resistor_end [expr {$resistor_half - 1.0}]
set resistor_count [dict get $resistor n]

set vref_track $margin
set resistor_y0 [expr {$vref_track + $margin + $resistor_pitch / 2.0}]
for {set i 0} {$i < $resistor_count} {incr i} {
    set y [expr {$resistor_y0 + $i * $resistor_pitch}]
    getcell $resistor_cell 90 child 0 0 parent [coord $resistor_half]um [coord $y]um
}

# The chain runs from VREF_D at the bottom resistor's right end to THRESHOLD
# at the top one's left end and turns at alternate ends.
set resistor_left [expr {$resistor_half - $resistor_end}]
set resistor_right [expr {$resistor_half + $resistor_end}]
set vref_end [expr {$resistor_count % 2 ? $resistor_right : $resistor_left}]
vwire m1 $vref_end $resistor_y0 $vref_track 0.26
via1 $vref_end $vref_track
track_point VREF_D $vref_track $vref_end
for {set i 0} {$i < $resistor_count - 1} {incr i} {
    set end [expr {($resistor_count - $i) % 2 ? $resistor_left : $resistor_right}]
    vwire m1 $end [expr {$resistor_y0 + $i * $resistor_pitch}] \
        [expr {$resistor_y0 + ($i + 1) * $resistor_pitch}] 0.26
}
set threshold_y [expr {$resistor_y0 + ($resistor_count - 1) * $resistor_pitch}]
set resistor_top [expr {$threshold_y + $resistor_pitch / 2.0}]

# left column: threshold decoupling and threshold current
# The column holds the THRESHOLD and VSS trunks on its right, and the core of
# the block starts beside them.
set thr_cell [unit p $thr 1 1]
set decap_cell [passive cap_mim_m3_1 [list w [dict get $decap w] l [dict get $decap l]] _decap]
load_top
lassign $geometry($decap_cell) decap_left decap_bottom decap_right decap_top
set decap_x [expr {1.0 - $decap_left}]
set decap_y [expr {$resistor_top + 1.0 - $decap_bottom}]
getcell $decap_cell 180 child 0 0 parent [coord $decap_x]um [coord $decap_y]um
set column_right [expr {$decap_x + $decap_right}]
set threshold_x [expr {$column_right + 1.4}]
set vss_x [expr {$threshold_x + 1.0}]
set core_x [expr {$vss_x + 0.7}]

# tail row
# The dummies of the tail, mirror and load rows are not in the schematic. All
# their terminals sit on the supply, so LVS drops them as shorted devices.
set tail_cell [unit n $tail 1 1]
set bias_n_cell [unit n $bias_n 1 1]
set tail_names [concat [list $tail_cell] \
    [around [repeat [dict get $tail n] $tail_cell] $bias_n_cell] [list $tail_cell]]
lappend tail_names [unit n $regen_lim 1 1]
set tail_half_y 0
foreach name $tail_names {
    set tail_half_y [expr {max($tail_half_y, [lindex [size_of $name] 1])}]
}
set tail_y [expr {$resistor_top + 1.5 + $tail_half_y}]
set tail_units [abut $tail_names $core_x $tail_y center]
set tail_dummies [list [lindex $tail_units 0] [lindex $tail_units end-1]]
set tail_sources [lrange $tail_units 1 end-2]
set bias_n_unit [lindex $tail_sources [expr {[dict get $tail n] / 2}]]
set regen_lim_unit [lindex $tail_units end]
set tail_top [expr {$tail_y + $tail_half_y}]
set tail_bottom [expr {$tail_y - $tail_half_y}]

foreach unit $tail_dummies {
    dummy $unit
}
foreach unit [concat $tail_sources [list $regen_lim_unit]] {
    tie [strip $unit 1] [dict get $unit left]
}
hwire m1 $tail_y [dict get [lindex $tail_units end-1] right] [dict get $regen_lim_unit left] 0.23
set vb_disc_y [gate_bar [concat $tail_sources [list $regen_lim_unit]] VB_DISC]

# lower channel, from the tail row up
set bias_track [expr {$tail_top + $margin}]
set tail_track [expr {$bias_track + $pitch}]
set regen_track [expr {$tail_track + $pitch}]
set threshold_track [expr {$regen_track + $pitch}]
set din_track [expr {$threshold_track + $pitch}]
set nmos_bottom [expr {$din_track + $margin}]

foreach unit $tail_sources {
    if {$unit eq $bias_n_unit} {
        stub [strip $unit 0] BIAS_P $bias_track
    } else {
        stub [strip $unit 0] TAIL $tail_track
    }
}
stub [strip $regen_lim_unit 0] REGEN $regen_track

# input row
# One diffusion holds the pair, interdigitated ABBA ABBA, so that unlike
# neighbours share a TAIL strip and like ones a drain strip. A dummy in a ring
# of its own closes each end.
set pair_gates {}
for {set i 0} {$i < [dict get $pair n]} {incr i} {
    if {$i % 2} {
        lappend pair_gates THRESHOLD DIN
    } else {
        lappend pair_gates DIN THRESHOLD
    }
}
set drain_of [dict create DIN OUT1 THRESHOLD MIRROR]
set pair_strips [list [dict get $drain_of [lindex $pair_gates 0]]]
foreach left [lrange $pair_gates 0 end-1] right [lrange $pair_gates 1 end] {
    lappend pair_strips [expr {$left eq $right ? [dict get $drain_of $left] : "TAIL"}]
}
lappend pair_strips [dict get $drain_of [lindex $pair_gates end]]

set pair_cell [unit n $pair [llength $pair_gates] 0 bottom]
set pair_dummy_cell [unit n $pair 1 0 bottom]
lassign [size_of $pair_cell] pair_half_x pair_half_y
set nmos_top [expr {$nmos_bottom + 2 * $pair_half_y}]
lassign [abut [list $pair_dummy_cell $pair_cell $pair_dummy_cell] $core_x $nmos_top top] \
    left_dummy pair_unit right_dummy

# upper channel, from the NMOS row up
set out1_track [expr {$nmos_top + $margin}]
set mirror_track [expr {$out1_track + $pitch}]
set enable_b_track $mirror_track
set out2_track [expr {$mirror_track + $pitch}]
set out2_b_track [expr {$out2_track + $pitch}]
set dout_track [expr {$out2_b_track + $pitch}]
set enable_track [expr {$dout_track + $pitch}]
set pmos_bottom [expr {$enable_track + $margin}]
set track_of [dict create OUT1 $out1_track MIRROR $mirror_track]

for {set j 0} {$j < [llength $pair_strips]} {incr j} {
    set net [lindex $pair_strips $j]
    if {$net eq "TAIL"} {
        drop [strip $pair_unit $j] $tail_track
        track_point TAIL $tail_track [lindex [center [strip $pair_unit $j]] 0]
    } else {
        stub [strip $pair_unit $j] $net [dict get $track_of $net]
    }
}
set threshold_points {}
for {set i 0} {$i < [llength $pair_gates]} {incr i} {
    set net [lindex $pair_gates $i]
    if {$net eq "DIN"} {
        stub [pad $pair_unit $i] DIN $din_track
    } else {
        lassign [center [pad $pair_unit $i]] x
        vwire m1 $x [lindex [pad $pair_unit $i] 3] $threshold_track 0.23
        lappend threshold_points $x
    }
}

# input row dummies, strips and gate tied to the ring
foreach unit [list $left_dummy $right_dummy] side {left right} {
    tie [strip $unit 0] [dict get $unit left]
    tie [strip $unit 1] [dict get $unit right]
    tie [pad $unit 0] [dict get $unit $side]
}

# THRESHOLD leaves the row on a metal1 bar and a metal2 track to its trunk.
set threshold_left [expr {[tcl::mathfunc::min {*}$threshold_points] - 0.115}]
hwire m1 $threshold_track $threshold_left [expr {[tcl::mathfunc::max {*}$threshold_points] + 0.115}] 0.23
set threshold_via [expr {$threshold_left - 0.4}]
hwire m1 $threshold_track $threshold_via $threshold_left 0.23
via1 $threshold_via $threshold_track
hwire m2 $threshold_track $threshold_x $threshold_via 0.32
via2 $threshold_x $threshold_track

# second stage
# The clamp is the first finger of the stage's diffusion: its drain strip is
# OUT1 and feeds the joined gates below, the other fingers drain into OUT2.
if {[dict get $clamp w] != [dict get $stage w] || [dict get $clamp l] != [dict get $stage l] \
        || [dict get $clamp n] != 1} {
    error "the clamp shares the stage diffusion, so it must be one unit of the stage size"
}
set stage_cell [unit n $stage [expr {[dict get $stage n] + 1}] 0 bottom]
set regen_cell [unit n $regen 1 1]
set limit_cell [unit n $limit 1 1]
set off_n_cell [unit n $enable 1 1]
set restore_n_cell [unit n $restore_n 1 1]
set stage_x [expr {[dict get $right_dummy right] + 0.5}]
lassign [abut [list $regen_cell $stage_cell $limit_cell $off_n_cell $restore_n_cell] \
    $stage_x $nmos_top top] regen_unit stage_unit limit_unit off_n_unit restore_n_unit

stub [strip $regen_unit 0] OUT1 $out1_track
stub [pad $regen_unit 0] OUT2 $out2_track
stub [strip $regen_unit 1] REGEN $regen_track

set stage_strips [dict get $stage_unit strips]
set stage_pads [dict get $stage_unit pads]
stub [lindex $stage_strips 0] OUT1 $out1_track
for {set j 1} {$j < [llength $stage_strips]} {incr j} {
    if {$j % 2} {
        drop [lindex $stage_strips $j] $tail_track
        track_point TAIL $tail_track [lindex [center [lindex $stage_strips $j]] 0]
    } else {
        stub [lindex $stage_strips $j] OUT2 $out2_track
    }
}

# clamp drain down to the joined gates
lassign [lindex $stage_strips 0] x1 y1 x2
lassign [lindex $stage_pads 0] - pad_y1 - pad_y2
lassign [lindex $stage_pads end] - - last_x2
rect m1 $x1 [expr {$pad_y1 - 0.3}] $x2 $y1
rect m1 $x1 [expr {$pad_y1 - 0.3}] $last_x2 $pad_y2

stub [strip $limit_unit 0] OUT2 $out2_track
stub [pad $limit_unit 0] OUT2 $out2_track
stub [strip $limit_unit 1] TAIL $tail_track

# level restore, NMOS side
stub [strip $off_n_unit 0] OUT2 $out2_track
stub [pad $off_n_unit 0] EN_B $din_track
stub [strip $restore_n_unit 0] OUT2_B $out2_b_track
stub [pad $restore_n_unit 0] OUT2 $out2_track
foreach unit [list $off_n_unit $restore_n_unit] {
    tie [strip $unit 1] [dict get $unit left]
}

# PMOS mirror, above the input row
set mirror_cell [unit p $mirror 1 1]
set copy_cell [unit p $copy 1 1]
set mirror_names [concat [list $copy_cell] \
    [around [repeat [dict get $copy n] $copy_cell] $mirror_cell] [list $copy_cell]]
set mirror_width 0
foreach name $mirror_names {
    set mirror_width [expr {$mirror_width + 2 * [lindex [size_of $name] 0]}]
}
set mirror_x [expr {[dict get $pair_unit x] - $mirror_width / 2.0}]
set mirror_units [abut $mirror_names $mirror_x [expr {$mirror_track + $margin}] bottom]
set mirror_inner [lrange $mirror_units 1 end-1]
set mirror_unit [lindex $mirror_inner [expr {[dict get $copy n] / 2}]]
dummy [lindex $mirror_units 0]
dummy [lindex $mirror_units end]
foreach unit $mirror_inner {
    tie [strip $unit 0] [dict get $unit left]
    if {$unit eq $mirror_unit} {
        diode $unit 1
        stub [strip $unit 1] MIRROR $mirror_track
    } else {
        stub [strip $unit 1] OUT1 $out1_track
    }
}
gate_bar $mirror_inner MIRROR

# second stage load and restore pull-up
set load_cell [unit p $load 1 1]
set bias_p_cell [unit p $bias_p 1 1]
set restore_p_cell [unit p $restore_p 1 1]
set load_names [concat [list $load_cell] \
    [around [repeat [dict get $load n] $load_cell] $bias_p_cell] \
    [repeat [dict get $restore_p n] $restore_p_cell] [list $load_cell]]
set load_pitch [expr {2 * [lindex [size_of $load_cell] 0]}]
set load_x [expr {max([dict get [lindex $mirror_units end] right] + 0.5, \
    [dict get $stage_unit x] - (1.5 + [dict get $load n] / 2) * $load_pitch)}]
set load_units [abut $load_names $load_x [expr {$out2_b_track + $margin}] bottom]
set load_count [dict get $load n]
set load_inner [lrange $load_units 1 [expr {$load_count + [dict get $restore_p n] + 1}]]
set bias_p_unit [lindex $load_inner [expr {$load_count / 2}]]
dummy [lindex $load_units 0]
dummy [lindex $load_units end]
set position 0
foreach unit $load_inner {
    tie [strip $unit 0] [dict get $unit left]
    if {$unit eq $bias_p_unit} {
        diode $unit 1
    } elseif {$position <= $load_count} {
        stub [strip $unit 1] OUT2 $out2_track
    } else {
        stub [strip $unit 1] OUT2_B $out2_b_track
    }
    incr position
}
set bias_p_y [gate_bar $load_inner BIAS_P]

# output devices
# The PMOS output devices stand clear of the NMOS row below them, and the NMOS
# output devices clear of the PMOS row in turn, so that no stub that rises to
# a high track crosses one that falls to a low track.
set out_p_cell [unit p $out_p 1 1]
set enable_p_cell [unit p $enable 1 1]
set logic_x [expr {max([dict get [lindex $load_units end] right], [dict get $restore_n_unit right]) + 0.5}]
set logic_units [abut [list $enable_p_cell $out_p_cell $enable_p_cell] $logic_x $pmos_bottom bottom]
lassign $logic_units off_p_unit out_p_unit enable_p_unit
stub [strip $off_p_unit 1] OUT2_B $out2_b_track
stub [pad $off_p_unit 0] EN $enable_track
stub [strip $out_p_unit 1] DOUT $dout_track
stub [pad $out_p_unit 0] OUT2_B $out2_b_track
stub [strip $enable_p_unit 1] EN_B $enable_b_track
stub [pad $enable_p_unit 0] EN $enable_track
foreach unit $logic_units {
    tie [strip $unit 0] [dict get $unit left]
}

set out_n_cell [unit n $out_n 1 1]
set enable_n_cell [unit n $enable 1 1]
lassign [abut [list $out_n_cell $enable_n_cell] [expr {[dict get $enable_p_unit right] + 0.5}] $nmos_top top] \
    out_n_unit enable_n_unit
stub [strip $out_n_unit 0] DOUT $dout_track
stub [pad $out_n_unit 0] OUT2_B $out2_b_track
stub [strip $enable_n_unit 0] EN_B $enable_b_track
stub [pad $enable_n_unit 0] EN $enable_track
foreach unit [list $out_n_unit $enable_n_unit] {
    tie [strip $unit 1] [dict get $unit left]
}
set nmos_right [dict get $enable_n_unit right]

# EN_B reaches the OUT2 pull-down under the NMOS row, by a metal3 link past
# the output devices, to keep the enable wire away from OUT2 and OUT2_B.
set enable_b_x [expr {$nmos_right + 0.8}]
foreach y [list $enable_b_track $din_track] {
    via2 $enable_b_x $y
    track_point EN_B $y $enable_b_x
}
vwire m3 $enable_b_x $enable_b_track $din_track 0.4

# Rings that stand apart are joined across their gaps, because a source tied
# only through the substrate is open to LVS. The ring contacts of a small unit
# stop short of its corners, so the link sits at the middle of the shorter one.
set nmos_units [list $right_dummy $regen_unit $stage_unit $limit_unit $off_n_unit \
    $restore_n_unit $out_n_unit $enable_n_unit]
foreach left [lrange $nmos_units 0 end-1] right [lrange $nmos_units 1 end] {
    set y [expr {max([dict get $left y], [dict get $right y])}]
    hwire m1 $y [dict get $left right] [dict get $right left] 0.23
}

# BIAS_P runs from the load gates past the output devices and down a metal3
# trunk to the bias device in the tail row.
set bias_x [expr {max($enable_b_x, [dict get $enable_p_unit right]) + 0.8}]
hwire m2 $bias_p_y [lindex [center [pad $bias_p_unit 0]] 0] $bias_x 0.32
via2 $bias_x $bias_p_y
vwire m3 $bias_x $bias_p_y $bias_track 0.4
via2 $bias_x $bias_track
track_point BIAS_P $bias_track $bias_x

# supply rails
# Every PMOS ring side reaches the VDD rail on top. The NMOS rings meet the
# VSS trunk at the left, and the p-taps join through the substrate as well.
set pmos_top 0
set pmos_units [concat $mirror_units $load_units $logic_units]
foreach unit $pmos_units {
    set pmos_top [expr {max($pmos_top, [dict get $unit top])}]
}
set vdd_track [expr {$pmos_top + $margin}]

# The PMOS groups sit just above the highest track that they use. Their wells
# are joined up to the common top, so that the steps between groups of
# unequal rings leave no well spacing to check.
foreach group [list $mirror_units $load_units $logic_units] next [list $load_units $logic_units {}] {
    set right [expr {$next eq "" ? [dict get [lindex $group end] right] : [dict get [lindex $next 0] left]}]
    rect nwell [expr {[dict get [lindex $group 0] left] - 0.265}] [expr {[dict get [lindex $group 0] bottom] - 0.265}] \
        [expr {$right + 0.265}] [expr {$pmos_top + 0.265}]
}
foreach unit $pmos_units {
    foreach side {left right} {
        set x [dict get $unit $side]
        vwire m1 $x [expr {[dict get $unit top] - 0.5}] $vdd_track 0.23
        via1 $x $vdd_track
        track_point VDD $vdd_track $x
    }
}

set vss_top [dict get $left_dummy y]
foreach unit [list $left_dummy [lindex $tail_units 0]] {
    hwire m1 [dict get $unit y] [dict get $unit left] $vss_x 0.3
    via1 $vss_x [dict get $unit y]
    via2 $vss_x [dict get $unit y]
}

# threshold current, beside the core above the decoupling capacitor
lassign [size_of $thr_cell] thr_half_x thr_half_y
set thr_names [repeat [dict get $thr n] $thr_cell]
set thr_width [expr {2 * $thr_half_x * [llength $thr_names]}]
set thr_units [abut $thr_names [expr {$column_right - $thr_width}] [expr {$vdd_track - $margin}] top]
foreach unit $thr_units {
    tie [strip $unit 0] [dict get $unit left]
    lassign [center [strip $unit 1]] x y
    set below [expr {[dict get $unit bottom] - $margin}]
    vwire m1 $x [expr {$y - 0.1}] $below 0.23
    via1 $x $below
    track_point THRESHOLD $below $x
    foreach side {left right} {
        set x [dict get $unit $side]
        vwire m1 $x [expr {[dict get $unit top] - 0.5}] $vdd_track 0.23
        via1 $x $vdd_track
        track_point VDD $vdd_track $x
    }
}
set vb_thr_y [gate_bar $thr_units VB_THR]
set thr_bottom [expr {[dict get [lindex $thr_units 0] bottom] - $margin}]
via2 $threshold_x $thr_bottom
track_point THRESHOLD $thr_bottom $threshold_x

# THRESHOLD trunk from the current source to the resistor chain
set threshold_end [expr {$resistor_left}]
vwire m1 $threshold_end $threshold_y $resistor_top 0.26
via1 $threshold_end $resistor_top
hwire m2 $resistor_top $threshold_end $threshold_x 0.32
via2 $threshold_x $resistor_top
vwire m3 $threshold_x $resistor_top $thr_bottom 0.4

# capacitors
# The generator brings each bottom plate up to a metal4 strip on one side.
# Both capacitors are turned round so that this side faces left, where the
# bottom plates leave on metal3, and the top plates leave on metal4 to the right
# or upwards.
hwire m4 $decap_y $decap_x [expr {$threshold_x - 0.2}] 0.4
via3 $threshold_x $decap_y
set decap_wire [expr {$decap_x + $decap_left - 0.7}]
hwire m3 $decap_y [expr {$decap_wire - 0.2}] [expr {$decap_x + $decap_left + 0.3}] 0.6
vwire m3 $decap_wire $decap_y $vref_track 0.4
via2 $decap_wire $vref_track
track_point VREF_D $vref_track $decap_wire

# The tail capacitor lies over the tail row, its bottom plate joined to the
# VSS trunk and its top plate straight up to the TAIL track.
set tail_cap_cell [passive cap_mim_m3_1 [list w [dict get $tail_cap w] l [dict get $tail_cap l]] _tail_cap]
load_top
lassign $geometry($tail_cap_cell) cap_left cap_bottom cap_right cap_top
set cap_x [expr {$vss_x + 0.6 - $cap_left}]
set cap_y [expr {($tail_bottom + $tail_top) / 2.0}]
getcell $tail_cap_cell 180 child 0 0 parent [coord $cap_x]um [coord $cap_y]um
hwire m3 [expr {$cap_y - 1.0}] [expr {$vss_x - 0.2}] [expr {$cap_x + $cap_left + 0.2}] 0.6
set cap_via_x [expr {$cap_x + ($cap_left + $cap_right) / 2.0}]
vwire m4 $cap_via_x $cap_y [expr {$tail_track}] 0.4
via3 $cap_via_x $tail_track
via2 $cap_via_x $tail_track
rect m3 [expr {$cap_via_x - 0.3}] [expr {$tail_track - 0.3}] [expr {$cap_via_x + 0.3}] [expr {$tail_track + 0.3}]
track_point TAIL $tail_track $cap_via_x

# VSS trunk from the resistor ring to the top of the NMOS row
vwire m3 $vss_x [expr {$cap_y - 1.3}] $vss_top 0.4

check_stubs

# tracks
# Vias of one net that come closer than the metal1 spacing are merged.
dict for {key points} $tracks {
    lassign $key net y
    set points [lsort -real $points]
    hwire m2 $y [expr {[lindex $points 0] - 0.16}] [expr {[lindex $points end] + 0.16}] 0.32
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        if {$right - $left < 0.6} {
            hwire m1 $y $left $right 0.32
        }
    }
}

# ports
proc track_start {net} {
    global tracks
    dict for {key points} $tracks {
        if {[lindex $key 0] eq $net} {
            return [list [tcl::mathfunc::min {*}$points] [lindex $key 1]]
        }
    }
}

set index 1
foreach name {DIN VREF_D VB_DISC VB_THR EN DOUT VDD VSS} {
    switch $name {
        VB_DISC {port_label $name $index m2 [lindex [center [pad [lindex $tail_sources 0] 0]] 0] $vb_disc_y}
        VB_THR {port_label $name $index m2 [lindex [center [pad [lindex $thr_units 0] 0]] 0] $vb_thr_y}
        VSS {port_label $name $index m3 $vss_x $vss_top}
        default {port_label $name $index m2 {*}[track_start $name]}
    }
    incr index
}

load $cell
select top cell
puts "size [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write $cell.gds
quit -noprompt
