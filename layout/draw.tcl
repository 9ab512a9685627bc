proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a cell's (0, 0) lands on x, y; a cell mirrored with h extends to the left of x
proc place {name cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# ports in the schematic's order, as name layer x1 y1 x2 y2
proc label_ports {ports} {
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        incr index
    }
}
