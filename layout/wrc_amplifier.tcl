# wrc_amplifier layout from the kit's device generators

# Device sizes in um (fingers share the device's W)
set XMS  {w 1    l 4   units 40 per_row 5}
set XMCP {w 12   l 0.5 fingers 4}
set XMCN {w 12   l 0.5 fingers 4}
set XMF  {w 3    l 0.25 fingers 1}
set XMG  {w 12   l 0.5 fingers 2}
set XMRS {w 0.42 l 8   fingers 1}
set XMRD {w 4    l 1   fingers 1}
set XMR  {w 0.5  l 20  fingers 1}
set XSWF {w 0.42 l 0.5 fingers 1}
set XC1  {w 6.6  l 6.6}
set XCF  {w 1.5  l 1.5}
set XCF2 {w 1.8  l 1.8}
set XCB  {w 5    l 5}

set top wrc_amplifier

source [file join [file dirname [info script]] draw.tcl]

# Bounding box in um of one layer's paint inside a window of the edit cell,
# empty when the window holds none
proc probe {layer x1 y1 x2 y2} {
    box values [coord $x1]um [coord $y1]um [coord $x2]um [coord $y2]um
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    set bounds [select bbox]
    select clear
    if {$found eq ""} {return {}}
    return [lmap value $bounds {expr {$value * 0.005}}]
}

# Device cells

# Each device is drawn at the origin of its own cell, and the geometry
# that the wiring needs is read back from the drawn layers.
proc build {name generator params} {
    global geometry
    set params [dict merge [sky130::${generator}_defaults] $params]
    set params [sky130::${generator}_check $params]
    load $name -silent
    units internal
    box values 0 0 0 0
    sky130::${generator}_draw $params

    # Columns are measured on a copy with full metal 1, because the drawn
    # device may cover only one end of each column.
    if {[dict exists $params viasrc] && ([dict get $params viasrc] != 100 || [dict get $params viadrn] != 100)} {
        load ${name}_measure -silent
        units internal
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge $params {viasrc 100 viadrn 100}]
    }
    set data [dict create]
    if {[string match *cap_mim* $generator]} {
        lassign [probe m3 -50 -50 50 50] x1 y1 x2 y2
        lassign [probe capm -50 -50 50 50] capm_x1 capm_y1 capm_x2 capm_y2
        dict set data m3 [list $x1 $y1 $x2 $y2]
        dict set data capm [list $capm_x1 $capm_y1 $capm_x2 $capm_y2]
        dict set data top_plate [probe m4 $x1 $y1 $capm_x2 $y2]
        dict set data bottom_contact [probe m4 [expr {$capm_x2 + 0.1}] $y1 $x2 $y2]
        set geometry($name) $data
        return
    }
    lassign [probe li -50 -50 50 50] lx1 ly1 lx2 ly2
    dict set data ring [list $lx1 $ly1 $lx2 $ly2]
    set inner_x1 [expr {$lx1 + 0.2}]
    set inner_x2 [expr {$lx2 - 0.2}]
    set fingers [dict get $params nf]

    # contact columns, one more than the fingers
    lassign [probe m1 $inner_x1 -0.005 $inner_x2 0.005] x_first - x_last -
    lassign [probe m1 $x_first -0.005 [expr {$x_first + 0.3}] 0.005] - - x_edge -
    set column_width [expr {$x_edge - $x_first}]
    set pitch [expr {($x_last - $x_first - $column_width) / $fingers}]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$x_first + $column_width / 2.0 + $i * $pitch}]
    }
    dict set data columns $columns
    set x0 [lindex $columns 0]
    lassign [probe m1 [expr {$x0 - 0.01}] [expr {$ly1 + 0.25}] [expr {$x0 + 0.01}] [expr {$ly2 - 0.25}]] - column_y1 - column_y2
    dict set data column_y [list $column_y1 $column_y2]

    # gate contact rows above and below the channel
    dict set data gate_top [probe m1 $inner_x1 [expr {$column_y2 + 0.01}] $inner_x2 [expr {$ly2 - 0.25}]]
    dict set data gate_bottom [probe m1 $inner_x1 [expr {$ly1 + 0.25}] $inner_x2 [expr {$column_y1 - 0.01}]]
    set geometry($name) $data
}

# Places a device cell with its origin at (x, y), mirrored left to right if
# asked, and records its geometry in top-cell coordinates under the
# schematic's device name
proc place {device cell x y {mirrored 0}} {
    global geometry placed
    box values [coord $x]um [coord $y]um [coord $x]um [coord $y]um
    if {$mirrored} {
        getcell $cell h child 0 0
        set sign -1
    } else {
        getcell $cell child 0 0
        set sign 1
    }
    set x [coord $x]
    set y [coord $y]
    set data [dict create]
    dict for {key value} $geometry($cell) {
        switch $key {
            columns {dict set data $key [lmap column $value {expr {$x + $sign * $column}}]}
            column_y {dict set data $key [lmap edge $value {expr {$edge + $y}}]}
            default {
                if {[llength $value] == 4} {
                    lassign $value x1 y1 x2 y2
                    set value [list [expr {$x + min($sign * $x1, $sign * $x2)}] [expr {$y1 + $y}] \
                        [expr {$x + max($sign * $x1, $sign * $x2)}] [expr {$y2 + $y}]]
                }
                dict set data $key $value
            }
        }
    }
    set placed($device) $data
}

# Origin that puts a cell's guard ring (or plate) corner at (x, y)
proc origin_for {cell key corner x y} {
    global geometry
    lassign [dict get $geometry($cell) $key] x1 y1 x2 y2
    switch $corner {
        lower_left {return [list [expr {$x - $x1}] [expr {$y - $y1}]]}
        upper_left {return [list [expr {$x - $x1}] [expr {$y - $y2}]]}
        lower_right {return [list [expr {$x - $x2}] [expr {$y - $y1}]]}
    }
}

proc ring {device side} {
    global placed
    lassign [dict get $placed($device) ring] x1 y1 x2 y2
    switch $side {
        w {return [expr {$x1 + 0.085}]}
        e {return [expr {$x2 - 0.085}]}
        s {return [expr {$y1 + 0.085}]}
        n {return [expr {$y2 - 0.085}]}
    }
}

proc ring_edge {device side} {
    global placed
    lassign [dict get $placed($device) ring] x1 y1 x2 y2
    switch $side {
        w {return [expr {$x1 - 0.18}]}
        e {return [expr {$x2 + 0.18}]}
        s {return [expr {$y1 - 0.18}]}
        n {return [expr {$y2 + 0.18}]}
    }
}

# Height of a strap on its columns: upper for the even columns, lower for the odd
proc strap_y {device parity} {
    global placed
    lassign [dict get $placed($device) column_y] y1 y2
    if {$parity == 0} {return [expr {$y2 - 0.16}]}
    return [expr {$y1 + 0.16}]
}

# Metal 2 strap over every column of one parity, with a via on each, run out to x_end
proc strap {device parity x_end {y ""}} {
    global placed
    if {$y eq ""} {set y [strap_y $device $parity]}
    set columns [dict get $placed($device) columns]
    set xs {}
    for {set i $parity} {$i < [llength $columns]} {incr i 2} {
        set x [lindex $columns $i]
        via1 $x $y
        lappend xs $x
    }
    set x_min [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, $x_end)}]
    set x_max [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $x_end)}]
    hwire m2 $y $x_min $x_max 0.26
    return $y
}

# Joins the gate contacts in metal 1 and runs them out to x_end; returns
# the height of the top row
proc gate {device x_end} {
    global placed
    set rows {}
    foreach key {gate_top gate_bottom} {
        set bounds [dict get $placed($device) $key]
        if {$bounds eq ""} continue
        lassign $bounds x1 y1 x2 y2
        rect m1 [expr {min($x1, $x_end)}] $y1 [expr {max($x2, $x_end)}] $y2
        lappend rows [expr {($y1 + $y2) / 2.0}]
    }

    # interleaved contacts of short fingers meet outside the ring
    if {[llength $rows] == 2} {
        vwire m1 $x_end [lindex $rows 1] [lindex $rows 0] 0.3
    }
    return [lindex $rows 0]
}

# Middle of a device's gate contact row
proc row_center {device} {
    global placed
    lassign [dict get $placed($device) gate_top] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

# Generator parameters

proc mos {sizes extra} {
    set fingers [dict get $sizes fingers]
    set width [expr {[dict get $sizes w] / $fingers}]
    return [dict merge [dict create w $width l [dict get $sizes l] nf $fingers botc 0] $extra]
}

set per_row [dict get $XMS per_row]
set units [dict get $XMS units]
set rows [expr {($units + $per_row - 1) / $per_row}]
set last_row [expr {$units - ($rows - 1) * $per_row}]
set source_row [dict create w [dict get $XMS w] l [dict get $XMS l] botc 0 viagr 100]

build ${top}_xms sky130_fd_pr__pfet_01v8 [dict merge $source_row [dict create nf $per_row]]
if {$last_row != $per_row} {
    build ${top}_xms_last sky130_fd_pr__pfet_01v8 [dict merge $source_row [dict create nf $last_row]]
}
build ${top}_xmrs sky130_fd_pr__pfet_01v8 [mos $XMRS {viagt 100}]

# Metal 1 covers only the end of each column where its strap runs, which
# keeps AOUT and the drain of XMG clear of the neighbouring columns. The
# generator's drain columns are the even ones.
build ${top}_xmcp sky130_fd_pr__pfet_01v8 [mos $XMCP {viagt 100 viadrn -25 viasrc +25}]
build ${top}_xmcn sky130_fd_pr__nfet_01v8 [mos $XMCN {viagr 100 viadrn -25 viasrc +25}]
build ${top}_xmf sky130_fd_pr__nfet_01v8 [mos $XMF {viagr 100}]
build ${top}_xmg sky130_fd_pr__nfet_01v8 [mos $XMG {viagr 100 viadrn +40 viasrc +40}]
build ${top}_xmrd sky130_fd_pr__nfet_01v8 [mos $XMRD {viagb 100}]
build ${top}_xmr sky130_fd_pr__nfet_01v8 [mos $XMR {viagb 100}]

# The switch's ring has no metal 1, so RANGE and GN leave across it, and it
# reaches VSS through the gain device's ring.
build ${top}_xswf sky130_fd_pr__nfet_01v8 [mos $XSWF {viagr 0}]

# The generator's check raises a MIM under 2 um to 2 um, so its minimum is
# lowered to the 1 um of capm.1 to keep XCF at the schematic's size.
build ${top}_xc1 sky130_fd_pr__cap_mim_m3_1 [dict merge $XC1 {wmin 1.0 lmin 1.0}]
build ${top}_xcf sky130_fd_pr__cap_mim_m3_1 [dict merge $XCF {wmin 1.0 lmin 1.0}]
build ${top}_xcf2 sky130_fd_pr__cap_mim_m3_1 [dict merge $XCF2 {wmin 1.0 lmin 1.0}]
build ${top}_xcb sky130_fd_pr__cap_mim_m3_1 $XCB

load $top -silent
units internal

# Left column: source rows, XMRS above them, XMRD and XMR below

# Neighbouring rows share their guard rings, so the row pitch is one ring
# width less than the ring's outer height.
lassign [dict get $geometry(${top}_xms) ring] - ring_y1 - ring_y2
set row_pitch [expr {$ring_y2 - $ring_y1 - 0.17}]
set source_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set cell ${top}_xms
    if {$row == $rows - 1 && $last_row != $per_row} {set cell ${top}_xms_last}
    place XMS_$row $cell {*}[origin_for $cell ring lower_left 0 [expr {$row * $row_pitch}]]
    lappend source_rows XMS_$row
}
set source_top [expr {$rows * $row_pitch + 0.17}]
place XMRS ${top}_xmrs {*}[origin_for ${top}_xmrs ring lower_left 0 [expr {$source_top + 0.4}]]

set nmos_top [expr {-0.18 - 0.6 - 0.18}]
lassign [dict get $geometry(${top}_xmrd) ring] rd_x1 rd_y1 rd_x2 rd_y2
set nmos_bottom [expr {$nmos_top - ($rd_y2 - $rd_y1)}]
place XMRD ${top}_xmrd {*}[origin_for ${top}_xmrd ring lower_left 0 $nmos_bottom]
place XMR ${top}_xmr {*}[origin_for ${top}_xmr ring lower_left [expr {$rd_x2 - $rd_x1 + 0.4}] $nmos_bottom]

set left_right 0
foreach device [concat $source_rows XMRS] {
    set left_right [expr {max($left_right, [ring_edge $device e])}]
}
set x_ps [expr {$left_right + 0.6}]

# Capacitors, switch, cascode pair and follower

# XC1 sits beside the far end of XMR with nothing of another net under or
# over either plate. XCF stands on top of it, so the two bottom plates (GN)
# join directly, and its top plate reaches up to the AOUT strap between
# XMCP and XMCN.
lassign [dict get $geometry(${top}_xc1) m3] c1_x1 c1_y1 c1_x2 c1_y2
lassign [dict get $geometry(${top}_xcf) m3] cf_x1 cf_y1 cf_x2 cf_y2
lassign [dict get $geometry(${top}_xcf) top_plate] cft_x1 - cft_x2 -
lassign [dict get $geometry(${top}_xcf2) m3] cf2_x1 cf2_y1 cf2_x2 cf2_y2
lassign [dict get $geometry(${top}_xcf2) capm] cf2_capm_x1
lassign [dict get $geometry(${top}_xmcp) ring] cp_x1 - cp_x2 -
set x_c1 [expr {max($x_ps + 1.5, [ring_edge XMR e] + 0.8)}]
set y_c1 [expr {$nmos_bottom + 1.0}]
place XC1 ${top}_xc1 {*}[origin_for ${top}_xc1 m3 lower_left $x_c1 $y_c1]

# gain device east of XC1, level with XMR
place XMG ${top}_xmg {*}[origin_for ${top}_xmg ring lower_left [expr {$x_c1 + ($c1_x2 - $c1_x1) + 1.0 + 0.18}] $nmos_bottom]

# The switch stands on the gain device, its GN column over the end of the
# gain device's gate row.
lassign [dict get $placed(XMG) gate_top] - - g_row_x2 -
lassign [dict get $geometry(${top}_xswf) ring] - sw_y1
set x_sw_gn [expr {$g_row_x2 - 0.115}]
set x_sw [expr {$x_sw_gn - [lindex [dict get $geometry(${top}_xswf) columns] 1]}]
place XSWF ${top}_xswf $x_sw [expr {[ring XMG n] + 0.085 + 0.4 - $sw_y1}]

# XCF2's bottom plate (FX) is metal 3 of another net beside XCF and above
# XC1, so the capm of each keeps 1.34 um from the other's plate (capm.11).
# XCF is mirrored, which turns its bottom-plate contact to the west and its
# top plate toward XCF2's, and the contact end of XCF2 lies over the switch.
set capm_gap 1.7
set y_cf [expr {$y_c1 + ($c1_y2 - $c1_y1) - 0.4 + $capm_gap}]
set y_devices [expr {$y_cf + max($cf_y2 - $cf_y1, $cf2_y2 - $cf2_y1) + 0.8}]
set x_aout [expr {$x_c1 + 0.18 + ($cp_x2 - $cp_x1) + 0.18 + 0.05}]
place XCF ${top}_xcf [expr {$x_aout + ($cft_x1 + $cft_x2) / 2.0}] [expr {$y_cf - $cf_y1}] 1
set x_fx [lindex [dict get $placed(XSWF) columns] 0]
lassign [dict get $placed(XCF) m3] - - f_x2 -
set x_cf2 [expr {max($f_x2 + 1.4 - $cf2_capm_x1, $x_fx + 0.2 - $cf2_x2)}]
place XCF2 ${top}_xcf2 $x_cf2 [expr {$y_cf - $cf2_y1}]
place XMCP ${top}_xmcp {*}[origin_for ${top}_xmcp ring lower_left [expr {$x_c1 + 0.18}] [expr {$y_devices + 0.18}]]

# deep n-well east of XMCP, XMCN in its west p-well and XMF in its east one
set dnwell_x1 [expr {[ring_edge XMCP e] + 0.1}]
set well_y1 [expr {$y_devices - 0.35}]
set west_well_x1 [expr {$dnwell_x1 + 1.03}]
place XMCN ${top}_xmcn {*}[origin_for ${top}_xmcn ring lower_left [expr {$west_well_x1 + 0.53 + 0.18}] [expr {$y_devices + 0.18}]]
set west_well_x2 [expr {[ring_edge XMCN e] + 0.53}]
set east_well_x1 [expr {$west_well_x2 + 0.84}]
place XMF ${top}_xmf {*}[origin_for ${top}_xmf ring lower_left [expr {$east_well_x1 + 0.53 + 0.18}] [expr {$y_devices + 0.18}]]
set east_well_x2 [expr {[ring_edge XMF e] + 0.53}]
set well_y2 [expr {max([ring_edge XMCN n], [ring_edge XMF n]) + 0.53}]
set dnwell_x2 [expr {$east_well_x2 + 1.03}]
set dnwell_y1 [expr {$well_y1 - 1.03}]
set dnwell_y2 [expr {$well_y2 + 1.03}]

set x_ns [expr {max([ring_edge XMG e], $dnwell_x2 + 0.4) + 0.6}]
set rail_vdd [expr {[ring_edge XMRS n] + 0.4}]
set rail_vss [expr {min([ring_edge XMG s], [ring_edge XMRD s], [ring_edge XMR s]) - 0.4}]
set x_left -2.0
set x_right [expr {$x_ns + 0.6}]

# XCB fills the corner above the follower, under the VDD rail. The NS line
# comes up into its plate from below, and RG reaches its top plate in metal 4
# from the top of the RG line.
lassign [dict get $geometry(${top}_xcb) m3] cb_x1 cb_y1 cb_x2 cb_y2
place XCB ${top}_xcb [expr {$x_ns + 0.2 - $cb_x2}] [expr {$rail_vdd + 0.6 - $cb_y2}]

# Wells

rect nwell [ring_edge XMS_0 w] [ring_edge XMS_0 s] $left_right [ring_edge XMRS n]
rect nwell [expr {$left_right - 0.5}] [ring_edge XMCP s] [ring_edge XMCP w] [ring_edge XMCP n]
rect dnwell $dnwell_x1 $dnwell_y1 $dnwell_x2 $dnwell_y2
rect nwell [ring_edge XMCP w] [expr {$dnwell_y1 - 0.4}] [expr {$dnwell_x2 + 0.4}] [expr {max([ring_edge XMCP n], $dnwell_y2 + 0.4)}]

# the isolated p-wells are the deep n-well less its ring and the strip between them
foreach {x1 x2} [list $west_well_x1 $west_well_x2 $east_well_x1 $east_well_x2] {
    box values [coord $x1]um [coord $well_y1]um [coord $x2]um [coord $well_y2]um
    erase nwell
}

# Supply rails

hwire m1 [expr {$rail_vdd + 0.3}] $x_left $x_right 0.6
hwire m1 [expr {$rail_vss - 0.3}] $x_left $x_right 0.6
set y_ns_rail [expr {$rail_vss - 0.3}]

# Source rows and VB_AMP

set x_bias -0.5
set x_rg -1.4
set x_vdd [ring XMS_0 e]
set gate_rows {}
set ps_rows {}
foreach device $source_rows {
    lappend gate_rows [gate $device $x_bias]
    via1 $x_vdd [strap $device 0 $x_vdd]
    set y [strap $device 1 $x_ps]
    via2 $x_ps $y
    lappend ps_rows $y
}
vwire m1 $x_vdd [ring XMS_0 s] [expr {$rail_vdd + 0.3}] 0.3

# XMRS feeds RG
set y_rs_gate [gate XMRS $x_bias]
set y_rs_rg [strap XMRS 0 $x_rg]
via2 $x_rg $y_rs_rg
via1 $x_vdd [strap XMRS 1 $x_vdd]
lassign [dict get $placed(XMRS) ring] rs_x1 - rs_x2 -
vwire m1 [expr {($rs_x1 + $rs_x2) / 2.0}] [ring XMRS n] [expr {$rail_vdd + 0.3}] 0.3
vwire m1 $x_bias [expr {[tcl::mathfunc::min {*}$gate_rows] - 0.115}] [expr {$y_rs_gate + 0.115}] 0.3

# Cascode pair and AOUT

set y_vcasp [gate XMCP [row_center XMCP]]
set y_cp_ps [strap XMCP 0 $x_ps]
via2 $x_ps $y_cp_ps
set y_aout [strap XMCP 1 $x_aout]
lassign [dict get $placed(XMCP) ring] cp_x1 - cp_x2 -
vwire m1 [expr {($cp_x1 + $cp_x2) / 2.0}] [ring XMCP n] [expr {$rail_vdd + 0.3}] 0.3

set y_vcasn [gate XMCN [row_center XMCN]]
strap XMCN 1 $x_aout $y_aout
stack $x_aout $y_aout 2 4

lassign [dict get $placed(XCF) top_plate] - cft_y1 cft_x2 cft_y2
vwire m4 $x_aout [expr {$cft_y2 - 0.2}] $y_aout 0.4
lassign [dict get $placed(XCF2) top_plate] cf2t_x1
hwire m4 [expr {($cft_y1 + $cft_y2) / 2.0}] [expr {$cft_x2 - 0.2}] [expr {$cf2t_x1 + 0.2}] 0.4

# Follower and Y

set x_y [expr {($west_well_x2 + $east_well_x1) / 2.0}]
set y_cn_y [strap XMCN 0 $x_y]
via1 [ring XMCN e] $y_cn_y
set y_in [gate XMF [expr {[row_center XMF] + 0.3}]]
set y_f_y [strap XMF 0 $x_y [strap_y XMF 1]]
vwire m2 $x_y $y_f_y $y_cn_y 0.26
set y_f_ns [strap XMF 1 $x_ns [strap_y XMF 0]]
via1 [ring XMF e] $y_f_ns
via2 $x_ns $y_f_ns

# Gain device

set x_c1_via [expr {$x_c1 + ($c1_x2 - $c1_x1) - 1.1}]
set y_gn_gate [gate XMG $x_c1_via]
stack $x_c1_via $y_gn_gate 1 3
set y_g_vss [strap_y XMG 1]
via1 [ring XMG e] [strap XMG 0 [ring XMG e] $y_g_vss]
set y_g_ns [strap XMG 1 $x_ns [expr {$y_g_vss + 0.6}]]
via2 $x_ns $y_g_ns
vwire m1 [ring XMG e] [expr {$rail_vss - 0.3}] [ring XMG n] 0.3

# Range switch

# GN drops straight onto the gain device's gate row, and the switch's ring
# joins the gain device's ring in local interconnect at its far corner.
lassign [dict get $placed(XSWF) column_y] sw_col_y1 sw_col_y2
vwire m1 $x_sw_gn $y_gn_gate [expr {$sw_col_y1 + 0.1}] 0.23
lassign [dict get $placed(XSWF) ring] sw_x1
rect li $sw_x1 [ring XMG n] [expr {$sw_x1 + 0.4}] [ring XSWF s]

# FX rises from the drain column into XCF2's plate above it
set y_fx [expr {($sw_col_y1 + $sw_col_y2) / 2.0}]
stack $x_fx $y_fx 1 3
lassign [dict get $placed(XCF2) m3] - cf2_plate_y1 - -
vwire m3 $x_fx [expr {$y_fx - 0.2}] [expr {$cf2_plate_y1 + 0.05}] 0.4

# RANGE leaves over the top of the ring and runs east, away from GN and IN
lassign [dict get $placed(XSWF) gate_top] range_x1 range_y1 range_x2 -
set x_range [expr {($range_x1 + $range_x2) / 2.0}]
set y_range [expr {[ring XSWF n] + 0.5}]
vwire m1 $x_range $range_y1 [expr {$y_range + 0.115}] 0.23
hwire m1 $y_range [expr {$x_range - 0.115}] $x_right 0.23

# Pseudo-resistor: XMRD is a diode on RG, XMR runs from NS to GN

set y_rg [gate XMR [ring XMR w]]
via1 [ring XMR w] $y_rg
set x_rd0 [lindex [dict get $placed(XMRD) columns] 0]
set x_rd1 [lindex [dict get $placed(XMRD) columns] 1]
set y_rd_gate [gate XMRD $x_rd0]
vwire m1 $x_rd0 [lindex [dict get $placed(XMRD) column_y] 1] $y_rd_gate 0.23
via1 $x_rd0 $y_rg
hwire m2 $y_rg $x_rg [ring XMR w] 0.26
via2 $x_rg $y_rg
vwire m3 $x_rg [expr {$y_rg - 0.2}] [expr {$y_rs_rg + 0.2}] 0.4

set x_r0 [lindex [dict get $placed(XMR) columns] 0]
set x_r1 [lindex [dict get $placed(XMR) columns] 1]
set y_r_ns [strap XMR 0 $x_rd1]
via1 $x_rd1 $y_r_ns
stack $x_r0 $y_r_ns 2 4
vwire m4 $x_r0 $y_ns_rail $y_r_ns 0.4
foreach device {XMRD XMR} {
    lassign [dict get $placed($device) ring] x1 - x2 -
    vwire m1 [expr {($x1 + $x2) / 2.0}] [expr {$rail_vss - 0.3}] [ring $device s] 0.3
}

# XMR drain to the west edge of XC1's bottom plate
lassign [dict get $placed(XMR) column_y] r_y1 r_y2
set y_r_gn [expr {($r_y1 + $r_y2) / 2.0}]
set x_gn [expr {$x_c1 - 0.35}]
hwire m1 $y_r_gn $x_r1 $x_gn 0.26
stack $x_gn $y_r_gn 1 3
rect m3 [expr {$x_gn - 0.25}] [expr {$y_r_gn - 0.25}] [expr {$x_c1 + 0.1}] [expr {max($y_r_gn + 0.25, $y_c1 + 0.5)}]

# Bottom plates joined across the capm gap
lassign [dict get $placed(XCF) m3] f_x1 f_y1 f_x2 -
lassign [dict get $placed(XC1) m3] - - - c_y2
rect m3 $f_x1 [expr {$c_y2 - 0.05}] $f_x2 [expr {$f_y1 + 0.05}]

# XC1's top plate and XMR's source join the NS line in metal 4 along VSS,
# which comes up the east edge to XMG and XMF
lassign [dict get $placed(XC1) top_plate] t_x1 t_y1 t_x2 -
set x_c1_ns [expr {($t_x1 + $t_x2) / 2.0}]
vwire m4 $x_c1_ns $y_ns_rail [expr {$t_y1 + 0.2}] 0.4
hwire m4 $y_ns_rail [expr {$x_r0 - 0.2}] [expr {$x_ns + 0.25}] 0.4
via3 $x_ns $y_ns_rail
lassign [dict get $placed(XCB) m3] - cb_plate_y1 - -
vwire m3 $x_ns $y_ns_rail [expr {$cb_plate_y1 + 0.3}] 0.4

# RG line's top to XCB's top plate
via3 $x_rg $y_rs_rg
lassign [dict get $placed(XCB) top_plate] cbt_x1
hwire m4 $y_rs_rg [expr {$x_rg - 0.2}] [expr {$cbt_x1 + 0.3}] 0.4

# PS line
set ps_ends [concat $ps_rows $y_cp_ps]
vwire m3 $x_ps [expr {[tcl::mathfunc::min {*}$ps_ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$ps_ends] + 0.2}] 0.4

# Labels

port_label IN 1 m1 [row_center XMF] $y_in
port_label AOUT 2 m3 $x_aout $y_aout
port_label VB_AMP 3 m1 $x_bias $y_rs_gate
port_label VCASP 4 m1 [row_center XMCP] $y_vcasp
port_label VCASN 5 m1 [row_center XMCN] $y_vcasn
port_label RANGE 6 m1 [expr {$x_right - 0.2}] $y_range
port_label VDD 7 m1 [expr {$x_left + 0.3}] [expr {$rail_vdd + 0.3}]
port_label VSS 8 m1 [expr {$x_left + 0.3}] [expr {$rail_vss - 0.3}]
net_label PS m3 $x_ps $y_cp_ps
net_label GN m3 $x_gn $y_r_gn
net_label NS m3 $x_ns $y_g_ns
net_label Y m2 $x_y [expr {($y_f_y + $y_cn_y) / 2.0}]
net_label RG m3 $x_rg $y_rg
net_label FX m3 $x_fx [expr {$y_fx + 0.3}]

select top cell
set bounds [lmap value [select bbox] {expr {$value * 0.005}}]
puts "$top size [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
gds write $top.gds
quit -noprompt
