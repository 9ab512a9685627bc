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

# a and b straps
rect metal2 0 0 $strap $top
rect metal2 [expr {$width - $strap}] 0 $width $top

# a is collected by a metal2 bus below the devices and b by a metal3 bus across them, so that only
# the narrow metal3 bus passes over strips of the other net. Metal2 teeth across the strips coupled
# vin to vsamp by 34 fF. The b bus keeps clear of the via stack that the top drops onto the b strap
# at 5.4 to 7.6 um, because via2 areas of two cells that overlap give cuts that fail DRC.
# the a vias sit between the vdda rail and the lowest b strip end (1.2 um)
set a_via_low 0.92
set a_via_high 1.18
set b_bus_y 4.5
set b_bus_low [expr {$b_bus_y - 0.5}]
set b_bus_high [expr {$b_bus_y + 0.5}]
rect metal2 0 0.2 [expr {$pmos_x + 5 * $pitch + 0.3}] $a_via_high
rect metal3 [expr {$nmos_x - 2 * $pitch - 0.3}] $b_bus_low $width $b_bus_high
rect via2 [expr {$width - $strap + 0.3}] [expr {$b_bus_y - 0.35}] [expr {$width - 0.3}] [expr {$b_bus_y + 0.35}]

# source and drain strips, nmos starting on a and pmos ending on b
# the devices' own metal1 carries each strip, and only the vias get pads
foreach {x nf bottom first} [list $nmos_x 6 $nmos_bottom a $pmos_x 12 $pmos_bottom b] {
    set other [expr {$first eq "a" ? "b" : "a"}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set net [expr {$j % 2 == 0 ? $first : $other}]
        if {$net eq "a"} {
            rect metal1 [expr {$sx - 0.13}] [expr {$a_via_low - 0.03}] [expr {$sx + 0.13}] [expr {$bottom + 0.1}]
            rect via1 [expr {$sx - 0.13}] $a_via_low [expr {$sx + 0.13}] $a_via_high
        } else {
            set y1 [expr {$b_bus_y - 0.45}]
            set y2 [expr {$b_bus_y + 0.45}]
            rect metal1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
            rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.03}] [expr {$sx + 0.13}] [expr {$y2 - 0.03}]
            rect metal2 [expr {$sx - 0.17}] $y1 [expr {$sx + 0.17}] $y2
            rect via2 [expr {$sx - 0.14}] [expr {$b_bus_y - 0.35}] [expr {$sx + 0.14}] [expr {$b_bus_y + 0.35}]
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
