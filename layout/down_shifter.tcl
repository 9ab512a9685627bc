set cell down_shifter
file delete -force $cell.mag
drc off
load $cell
cellname delete (UNNAMED)

source [file join [file dirname [info script]] draw.tcl]

# via1 with its metal1 pad widened along x and its metal2 pad along y
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# frame, rails at the same heights as in level_shifter
# nothing is drawn in metal1 over the vdda band (y 0 to 0.75), which the top cell uses for a vdda strap
set width 5.1
set top 21.4
set center [expr {$width / 2.0}]
set vss_rail {14.5 15.7}
set vdd_rail {20.7 21.4}

# devices, both with the gate contact below and the guard ring tied on top
# the pmos well starts just over 0.7 um above the thick oxide around the nmos ring (hvi.5)
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
set nmos [magic::gencell_makecell $nfet w 1 l 0.5 nf 1 topc 0 botc 1 viagt 100]
set pmos [magic::gencell_makecell $pfet w 3 l 0.5 nf 1 topc 0 botc 1 viagt 100]
set y_nmos 13.385
set y_pmos 18.56
place M1 $nmos $center $y_nmos
place M2 $pmos $center $y_pmos

# rails
foreach rail [list $vss_rail $vdd_rail] {
    rect metal1 0 [lindex $rail 0] $width [lindex $rail 1]
}

# sources tied to the guard rings in li
rect locali [expr {$center - 1.15}] [expr {$y_nmos - 0.2}] [expr {$center - 0.31}] [expr {$y_nmos + 0.5}]
rect locali [expr {$center - 1.15}] [expr {$y_pmos - 1.1}] [expr {$center - 0.31}] [expr {$y_pmos + 1.4}]

# in from the bottom edge to both gates
set in_x [expr {$center - 0.1}]
set nmos_gate [expr {$y_nmos - 0.62}]
set pmos_gate [expr {$y_pmos - 1.64}]
via $in_x $nmos_gate
via $in_x $pmos_gate
rect metal2 [expr {$in_x - 0.13}] 0 [expr {$in_x + 0.13}] $pmos_gate

# out from both drains to the top edge
set out_x [expr {$center + 0.395}]
set nmos_drain [expr {$y_nmos + 0.155}]
via $out_x $nmos_drain
via $out_x $y_pmos
rect metal2 [expr {$out_x - 0.13}] $nmos_drain [expr {$out_x + 0.13}] $top

# pads
set in_pad [list [expr {$in_x - 0.25}] 0 [expr {$in_x + 0.25}] 0.5]
set out_pad [list [expr {$out_x - 0.25}] [expr {$top - 0.5}] [expr {$out_x + 0.25}] $top]
rect metal2 {*}$in_pad
rect metal2 {*}$out_pad

# ports
set ports [list \
    in  metal2 {*}$in_pad \
    out metal2 {*}$out_pad \
    vdd metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] \
    vss metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]]
label_ports $ports

select top cell
writeall force
quit -noprompt
