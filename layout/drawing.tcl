proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires by their centre line.
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A ring of the given width about the rectangle x1 y1 x2 y2.
proc ring {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    hwire $layer [expr {$x1 - $half}] [expr {$x2 + $half}] $y1 $width
    hwire $layer [expr {$x1 - $half}] [expr {$x2 + $half}] $y2 $width
    vwire $layer $x1 $y1 $y2 $width
    vwire $layer $x2 $y1 $y2 $width
}

proc cut {via x y} {
    square $via $x $y 0.2
}

# A via stack from metal bottom to metal top, with landing pads that meet the minimum area.
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        square m$level $x $y 0.4
        cut via$level $x $y
    }
    square m$top $x $y 0.4
}

proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc device {name type args} {
    set parameters [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $args]]
    cellname create $name
    load $name
    sg13g2::${type}_draw $parameters
    property gencell $type
    property library sg13g2
    property parameters $parameters
}

proc place {name x y {orientation 0}} {
    getcell $name $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}
