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

proc drain_vias {name y1 y2} {
    global geometry
    set x [expr {[lindex $geometry($name) 0] + 0.395}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# device rows of both gate buffers: name type total_width fingers offset left_contacts right_contacts
proc buffer_devices {devices} {
    global left top ring_edge pitch geometry nfet pfet
    foreach {name type total nf offset glc grc} $devices {
        set w [expr {double($total) / $nf}]
        set x [expr {$left + $offset}]
        set half_width [expr {$nf * 0.395 + 0.815}]
        if {$type eq "n"} {
            set layout [magic::gencell_makecell $nfet w $w l 0.5 nf $nf topc 1 botc 0 glc $glc grc $grc]
            set y [expr {$ring_edge + $w / 2.0 + 0.955}]
            set diff_bottom [expr {$ring_edge + 0.8}]
            set diff_top [expr {$diff_bottom + $w}]
            set gate_y1 [expr {$diff_top + 0.16}]
            set gate_y2 [expr {$diff_top + 0.39}]
            set tie_y [expr {$ring_edge + 0.06}]
        } else {
            set layout [magic::gencell_makecell $pfet w $w l 0.5 nf $nf topc 0 botc 1 glc $glc grc $grc]
            set ring_top [expr {$top - $ring_edge}]
            set y [expr {$ring_top - $w / 2.0 - 0.98}]
            set diff_top [expr {$ring_top - 0.8}]
            set diff_bottom [expr {$diff_top - $w}]
            set gate_y1 [expr {$diff_bottom - 0.435}]
            set gate_y2 [expr {$diff_bottom - 0.205}]
            set tie_y [expr {$ring_top - 0.23}]
        }
        place $name $layout $x $y
        set geometry($name) [list $x $diff_bottom $diff_top $gate_y1 $gate_y2]

        # guard ring tie
        rect viali [expr {$x - $half_width + 0.3}] $tie_y [expr {$x + $half_width - 0.3}] [expr {$tie_y + 0.17}]

        # gate bar
        set pad [expr {($nf - 1) * $pitch / 2.0 + 0.23}]
        rect metal1 [expr {$x - $pad}] $gate_y1 [expr {$x + $pad}] $gate_y2

        # source and drain strips, sources run out to the rail
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$sx - 0.16}] $diff_bottom [expr {$sx + 0.16}] $diff_top
            if {$nf == 1} {
                set source [expr {$j == 0}]
            } else {
                set source [expr {$j % 2 == 0}]
            }
            if {$source} {
                if {$type eq "n"} {
                    rect metal1 [expr {$sx - 0.16}] 0 [expr {$sx + 0.16}] $diff_top
                } else {
                    rect metal1 [expr {$sx - 0.16}] $diff_bottom [expr {$sx + 0.16}] $top
                }
            }
        }
    }
}
