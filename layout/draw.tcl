# Drawing procedures shared by the block scripts, in um

# snapped to Magic's 5 nm grid
proc coord {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [coord [expr {min($x1, $x2)}]]um [coord [expr {min($y1, $y2)}]]um \
        [coord [expr {max($x1, $x2)}]]um [coord [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc centred {layer x y half_x {half_y ""}} {
    if {$half_y eq ""} {
        set half_y $half_x
    }
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# vias
# Magic's contact layers include their minimum enclosure. The pads add the
# wider enclosure that the kit asks for on one pair of sides.
proc via1 {x y} {
    centred m1 $x $y 0.16
    centred m2 $x $y 0.16
    centred via1 $x $y 0.13
}

proc via2 {x y} {
    centred m2 $x $y 0.2 0.16
    centred m3 $x $y 0.2
    centred via2 $x $y 0.14
}

proc via3 {x y} {
    centred m3 $x $y 0.2
    centred m4 $x $y 0.2
    centred via3 $x $y 0.16
}

# Vias from one metal up to another at one point. A metal 3 pad between two
# vias is widened to 0.5 um, because a lone 0.4 um square is under the
# minimum area of metal 3 (m3.6).
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
    if {$from < 3 && $to > 3} {
        centred m3 $x $y 0.25
    }
}

# labels
# A label is a 0.2 um square on metal that is already drawn.
proc net_label {name layer x y} {
    box values [coord [expr {$x - 0.1}]]um [coord [expr {$y - 0.1}]]um \
        [coord [expr {$x + 0.1}]]um [coord [expr {$y + 0.1}]]um
    label $name c $layer
}

proc port_label {name index layer x y} {
    net_label $name $layer $x $y
    port make $index
}
