set cell transmission_gate
file delete -force $cell.mag
drc off
load $cell
cellname delete (UNNAMED)

source [file join [file dirname [info script]] draw.tcl]

# frame
set top 12.8
set width 19.0
set rail 0.75
set ring_edge 0.4
set strap 1.2
set pitch 0.79

# devices, both with the gate contacts on top
# the generator takes the width of one finger, 10 um for both 60/6 and 120/12
set w 10
set nmos_x 3.585
set pmos_x 13.085
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $w l 0.5 nf 6 topc 1 botc 0]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $w l 0.5 nf 12 topc 1 botc 0]
set nmos_ring_top [expr {$top - $ring_edge}]
place M1 $nmos $nmos_x [expr {$nmos_ring_top - $w / 2.0 - 0.955}]
place M2 $pmos $pmos_x [expr {$ring_edge + $w / 2.0 + 0.98}]

set nmos_bottom [expr {$nmos_ring_top - 1.11 - $w}]
set nmos_gate [expr {$nmos_ring_top - 1.11 + 0.16}]
set pmos_bottom [expr {$ring_edge + 0.8}]
set pmos_gate [expr {$pmos_bottom + $w + 0.205}]

# nwell up to the right and bottom edges
set pmos_ring_left [expr {$pmos_x - 12 * 0.395 - 0.815}]
rect nwell [expr {$pmos_ring_left - 0.33}] 0 $width [expr {$ring_edge + $w + 1.96 + 0.33}]

# supply rails and guard ring ties
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$top - $rail}] $width $top
set half_width [expr {6 * 0.395 + 0.815}]
rect viali [expr {$nmos_x - $half_width + 0.3}] [expr {$nmos_ring_top - 0.23}] \
    [expr {$nmos_x + $half_width - 0.3}] [expr {$nmos_ring_top - 0.06}]
set half_width [expr {12 * 0.395 + 0.815}]
rect viali [expr {$pmos_x - $half_width + 0.3}] [expr {$ring_edge + 0.06}] \
    [expr {$pmos_x + $half_width - 0.3}] [expr {$ring_edge + 0.23}]

# a and b straps with interleaved metal2 teeth
set gap 0.4
rect metal2 0 0 $strap $top
rect metal2 [expr {$width - $strap}] 0 $width $top
set teeth {a 1.2 3.4 b 3.8 6.0 a 6.4 8.6 b 9.0 11.2}
foreach {net y1 y2} $teeth {
    if {$net eq "a"} {
        rect metal2 0 $y1 [expr {$width - $strap - $gap}] $y2
    } else {
        rect metal2 [expr {$strap + $gap}] $y1 $width $y2
    }
}

# source and drain strips, nmos starting on a and pmos ending on b
foreach {x nf bottom first} [list $nmos_x 6 $nmos_bottom a $pmos_x 12 $pmos_bottom b] {
    set other [expr {$first eq "a" ? "b" : "a"}]
    set diff_top [expr {$bottom + $w}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set net [expr {$j % 2 == 0 ? $first : $other}]
        rect metal1 [expr {$sx - 0.2}] $bottom [expr {$sx + 0.2}] $diff_top
        foreach {tooth y1 y2} $teeth {
            if {$tooth ne $net} continue
            set v1 [expr {max($y1 + 0.03, $bottom + 0.05)}]
            set v2 [expr {min($y2 - 0.03, $diff_top - 0.05)}]
            rect via1 [expr {$sx - 0.13}] $v1 [expr {$sx + 0.13}] $v2
        }
    }
}

# gate bars and their pads on the top edge
foreach {name x nf gate} [list gn $nmos_x 6 $nmos_gate gp $pmos_x 12 $pmos_gate] {
    set reach [expr {($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$x - $reach - 0.23}] $gate [expr {$x + $reach + 0.23}] [expr {$gate + 0.32}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x - $reach + $k * $pitch}]
        rect via1 [expr {$gx - 0.13}] [expr {$gate + 0.03}] [expr {$gx + 0.13}] [expr {$gate + 0.29}]
    }
    set pad($name) [list [expr {$x - $reach - 0.2}] $gate [expr {$x + $reach + 0.2}] $top]
    rect metal2 {*}$pad($name)
}

# ports
set ports [list \
    a    metal2 0 0 $strap $top \
    b    metal2 [expr {$width - $strap}] 0 $width $top \
    gn   metal2 {*}$pad(gn) \
    gp   metal2 {*}$pad(gp) \
    vdda metal1 0 0 $width $rail \
    vss  metal1 0 [expr {$top - $rail}] $width $top]
label_ports $ports

select top cell
writeall force
quit -noprompt
