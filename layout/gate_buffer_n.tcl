set cell gate_buffer_n
file delete -force $cell.mag
drc off
load $cell
cellname delete (UNNAMED)

source [file join [file dirname [info script]] draw.tcl]

# frame, the same in both gate buffers so that the pair abuts with rails and wells in line
set left 0.33
set top 20.7
set width 9.75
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
    M1 n 0.8  1 1.21  1 0
    M3 n 4    1 3.36  1 0
    M5 n 24   4 6.695 1 1
    M2 p 2.5  1 1.21  1 0
    M4 p 12   2 3.755 1 1
    M6 p 18   2 6.695 0 1
}

buffer_devices $devices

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

# stage 2: first to second
lassign $geometry(M3) x3 bottom3 top3 gate3 gate3_top
lassign $geometry(M4) x4 bottom4 top4 gate4 gate4_top
rect metal1 [expr {$x3 - 0.23}] $gate3 [expr {$x3 + 0.23}] $gate4_top
set first_y 6.0
set via_x [expr {$x3 - 0.04}]
rect via1 [expr {$via_x - 0.13}] $first_y [expr {$via_x + 0.13}] [expr {$first_y + 0.26}]
rect metal2 [expr {$first_x - 0.15}] [expr {$first_y - 0.03}] [expr {$via_x + 0.13}] [expr {$first_y + 0.29}]

set second_x $x4
drain_vias M3 [expr {$bottom3 + 0.1}] [expr {$top3 - 0.1}]
rect via1 [expr {$second_x - 0.13}] [expr {$bottom4 + 0.1}] [expr {$second_x + 0.13}] [expr {$top4 - 0.1}]
rect metal2 [expr {$second_x - 0.15}] [expr {$bottom3 + 0.07}] [expr {$second_x + 0.15}] [expr {$top4 - 0.07}]

# stage 3: second to out
lassign $geometry(M5) x5 bottom5 top5 gate5 gate5_top
lassign $geometry(M6) x6 bottom6 top6 gate6 gate6_top
rect metal1 [expr {$x6 - 0.625}] $gate5 [expr {$x6 + 0.625}] $gate6_top
set via_x [expr {$x5 - 1.305}]
rect metal1 [expr {$via_x - 0.16}] $gate5 [expr {$via_x + 0.16}] [expr {$gate5 + 0.32}]
rect via1 [expr {$via_x - 0.13}] [expr {$gate5 + 0.03}] [expr {$via_x + 0.13}] [expr {$gate5 + 0.29}]
rect metal2 [expr {$second_x - 0.15}] $gate5 [expr {$via_x + 0.13}] [expr {$gate5 + 0.32}]

# output strap over the last stage drains
foreach dx {-0.79 0.79} {
    set x [expr {$x5 + $dx}]
    rect via1 [expr {$x - 0.13}] [expr {$bottom5 + 0.1}] [expr {$x + 0.13}] [expr {$top5 - 0.1}]
}
rect via1 [expr {$x6 - 0.13}] [expr {$bottom6 + 0.1}] [expr {$x6 + 0.13}] [expr {$top6 - 0.1}]
rect metal2 [expr {$x5 - 1.0}] 0 [expr {$x5 + 1.0}] [expr {$top6 - 0.07}]

# ports
set ports [list \
    in    metal2 [expr {$in_x - 0.25}] [expr {$top - 0.5}] [expr {$in_x + 0.25}] $top \
    out   metal2 [expr {$x5 - 1.0}] 0 [expr {$x5 + 1.0}] 0.5 \
    vdda  metal1 0 [expr {$top - $rail}] $width $top \
    vss   metal1 0 0 $width $rail]
label_ports $ports

select top cell
writeall force
quit -noprompt
