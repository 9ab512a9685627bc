set cell gate_buffer_p
file delete -force $cell.mag
drc off
load $cell
cellname delete (UNNAMED)

source [file join [file dirname [info script]] draw.tcl]

# frame, the same in both gate buffers so that the pair abuts with rails and wells in line
set left 0.33
set top 20.7
set width 11.45
set rail 0.9
set ring_edge 0.4
set well_bottom 8.76
set pitch 0.79

# devices, nmos gates on top and pmos gates below
# neighbours share a guard ring side, overlapped by 0.27 um rather than the full 0.29 um
# to keep the n tip implants 0.7 um apart. only one of the two keeps its side contacts,
# because magic refuses contacts that partly overlap between subcells.
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
set devices {
    M1 n 2.2 1 1.21  1 1
    M3 n 12  2 4.545 1 1
    M2 p 3   1 1.21  1 0
    M4 p 26  4 4.545 1 1
}

buffer_devices $devices

# power-up capacitor in a column of its own, gate on first, drain and source on vss
set cap_w 3.0
set cap_l 1.0
set cap_x [expr {$left + 8.51}]
set cap_diff_bottom [expr {$ring_edge + 0.8}]
set cap_diff_top [expr {$cap_diff_bottom + $cap_w}]
set cap_gate_y1 [expr {$cap_diff_top + 0.16}]
set cap_gate_y2 [expr {$cap_diff_top + 0.39}]
set cap_half_width [expr {$cap_l / 2.0 + 0.22 + 0.16 + 0.815}]
set layout [magic::gencell_makecell $nfet w $cap_w l $cap_l nf 1 topc 1 botc 0 glc 1 grc 1]
place M5 $layout $cap_x [expr {$ring_edge + $cap_w / 2.0 + 0.955}]
rect viali [expr {$cap_x - $cap_half_width + 0.3}] [expr {$ring_edge + 0.06}] \
    [expr {$cap_x + $cap_half_width - 0.3}] [expr {$ring_edge + 0.23}]
foreach dx [list [expr {-$cap_l / 2.0 - 0.22}] [expr {$cap_l / 2.0 + 0.22}]] {
    set sx [expr {$cap_x + $dx}]
    rect metal1 [expr {$sx - 0.16}] 0 [expr {$sx + 0.16}] $cap_diff_top
}
rect metal1 [expr {$cap_x - 0.23}] $cap_gate_y1 [expr {$cap_x + 0.23}] $cap_gate_y2

# nwell over the pmos row, out to the cell edges
rect nwell 0 $well_bottom $width $top

# supply rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$top - $rail}] $width $top

# stage 1: in to first
lassign $geometry(M1) x1 bottom1 top1 gate1 gate1_top
lassign $geometry(M2) x2 bottom2 top2 gate2 gate2_top
set link_x1 [expr {$x1 - 0.23}]
set link_x2 [expr {$x1 + 0.23}]
rect metal1 $link_x1 $gate1 $link_x2 $gate2_top
set in_x [expr {$x1 - 0.395}]
set in_y 15.8
rect metal1 [expr {$in_x - 0.2}] $in_y $link_x2 [expr {$in_y + 0.42}]
rect via1 [expr {$in_x - 0.13}] [expr {$in_y + 0.08}] [expr {$in_x + 0.13}] [expr {$in_y + 0.34}]
rect metal2 [expr {$in_x - 0.25}] $in_y [expr {$in_x + 0.25}] $top

set first_x [expr {$x1 + 0.395}]
drain_vias M1 [expr {$bottom1 + 0.08}] [expr {$top1 - 0.08}]
drain_vias M2 [expr {$bottom2 + 0.1}] [expr {$top2 - 0.1}]
rect metal2 [expr {$first_x - 0.15}] $bottom1 [expr {$first_x + 0.15}] [expr {$top2 - 0.07}]

# stage 2: first to out
lassign $geometry(M3) x3 bottom3 top3 gate3 gate3_top
lassign $geometry(M4) x4 bottom4 top4 gate4 gate4_top
rect metal1 [expr {$x4 - 0.625}] $gate3 [expr {$x4 + 0.625}] $gate4_top

# first over to the power-up capacitor's gate, clear of the output stage's drain strips
rect metal1 [expr {$cap_x - 0.23}] $cap_gate_y1 [expr {$cap_x + 0.23}] [expr {$gate3 + 0.23}]
rect metal1 [expr {$x4 + 0.625}] $gate3 [expr {$cap_x + 0.23}] [expr {$gate3 + 0.23}]
set via_x [expr {$x4 - 1.305}]
set via_y [expr {$gate4_top - 0.32}]
rect metal1 [expr {$via_x - 0.16}] $via_y [expr {$via_x + 0.16}] $gate4_top
rect via1 [expr {$via_x - 0.13}] [expr {$via_y + 0.03}] [expr {$via_x + 0.13}] [expr {$via_y + 0.29}]
rect metal2 [expr {$first_x - 0.15}] $via_y [expr {$via_x + 0.13}] $gate4_top

# output strap over the last stage drains
rect via1 [expr {$x3 - 0.13}] [expr {$bottom3 + 0.1}] [expr {$x3 + 0.13}] [expr {$top3 - 0.1}]
foreach dx {-0.79 0.79} {
    set x [expr {$x4 + $dx}]
    rect via1 [expr {$x - 0.13}] [expr {$bottom4 + 0.1}] [expr {$x + 0.13}] [expr {$top4 - 0.1}]
}
rect metal2 [expr {$x4 - 1.0}] 0 [expr {$x4 + 1.0}] [expr {$top4 - 0.07}]

# ports
set ports [list \
    in    metal2 [expr {$in_x - 0.25}] [expr {$top - 0.5}] [expr {$in_x + 0.25}] $top \
    out   metal2 [expr {$x4 - 1.0}] 0 [expr {$x4 + 1.0}] 0.5 \
    vdda  metal1 0 [expr {$top - $rail}] $width $top \
    vss   metal1 0 0 $width $rail]
label_ports $ports

select top cell
writeall force
quit -noprompt
