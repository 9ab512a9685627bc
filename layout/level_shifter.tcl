set cell level_shifter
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

# latch shapes are drawn for the left half and reflected about the centre line
proc mirror {x} {
    global center
    return [expr {2 * $center - $x}]
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc both_via {x y} {
    via $x $y
    via [mirror $x] $y
}

# frame, rails at the same heights as in down_shifter
set width 11.8
set top 21.4
set center [expr {$width / 2.0}]
set vdda_rail {0 0.75}
set vss_rail {14.5 15.7}
set vdd_rail {20.7 21.4}

# columns: pull-up and limiter, input nmos, and the capacitors on the centre line
# the limiter and the input nmos have the same length, so their inner strips line up
set xp [expr {$center - 3.3}]
set xn $xp

# rows, as device origins (the generator centres each guard ring on its origin)
# the limiter ring overlaps the top side of the pull-up ring, which has no contacts of its own
set pullup_w 2
set limiter_w 1.2
set y_pullup [expr {1.35 + $pullup_w / 2.0}]
set y_limiter [expr {$y_pullup + $pullup_w / 2.0 + 1.67 + $limiter_w / 2.0}]
set well_top [expr {$y_limiter + $limiter_w / 2.0 + 1.31}]
set y_pcap 2.1
set y_input 11.635
set y_ncap 12.885
set y_core_n 16.365
set y_core_p 19.8

# devices
set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
set pullup [magic::gencell_makecell $pfet w $pullup_w l 0.5 nf 1 topc 0 botc 1 gtc 0 viagb 100]
set limiter [magic::gencell_makecell $pfet w $limiter_w l 0.5 nf 1 topc 1 botc 0]
set input [magic::gencell_makecell $nfet w 4.5 l 0.5 nf 1 topc 0 botc 1 viagt 100]
set pcap [magic::gencell_makecell $pfet w 1.5 l 1.5 nf 1 topc 1 botc 0 viagb 100]
set ncap [magic::gencell_makecell $nfet w 2 l 1.5 nf 1 topc 0 botc 1 viagt 100]
set core_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 \
    topc 0 botc 1 viagb 100]
set core_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 \
    topc 1 botc 0 viagt 100]

place M1 $core_n $center $y_core_n
place M2 $core_p $center $y_core_p
place M3 $pullup $xp $y_pullup
place M4 $pullup [mirror $xp] $y_pullup
place M5 $limiter $xp $y_limiter
place M6 $limiter [mirror $xp] $y_limiter
place M7 $input $xn $y_input
place M8 $input [mirror $xn] $y_input
place M9 $pcap $center $y_pcap
place M10 $ncap $center $y_ncap

# one n-well over the vdda devices, down to the bottom edge where the gate buffer well joins it
rect nwell [expr {$xp - 1.54}] 0 [expr {[mirror $xp] + 1.54}] $well_top

# rails
foreach rail [list $vdda_rail $vss_rail $vdd_rail] {
    rect metal1 0 [lindex $rail 0] $width [lindex $rail 1]
}

# sources and capacitor terminals tied to the guard rings in li
both locali [expr {$xp + 0.31}] [expr {$y_pullup - $pullup_w / 2.0 + 0.3}] [expr {$xp + 1.15}] [expr {$y_pullup + $pullup_w / 2.0 + 0.06}]
both locali [expr {$xn - 1.15}] [expr {$y_input - 1.5}] [expr {$xn - 0.31}] [expr {$y_input + 1.5}]
both locali [expr {$center - 1.65}] [expr {$y_pcap - 0.8}] [expr {$center - 0.81}] [expr {$y_pcap + 0.45}]
both locali [expr {$center - 1.65}] [expr {$y_ncap - 0.7}] [expr {$center - 0.81}] [expr {$y_ncap + 1.0}]
rect locali [expr {$center - 0.875}] $y_core_n [expr {$center - 0.135}] [expr {$y_core_n + 0.31}]
rect locali [expr {$center - 0.875}] [expr {$y_core_p - 0.5}] [expr {$center - 0.135}] [expr {$y_core_p + 0.15}]

# stack node between pull-up and limiter
both metal1 [expr {$xp - 0.51}] [expr {$y_pullup + $pullup_w / 2.0 + 0.18}] [expr {$xp - 0.28}] [expr {$y_limiter - $limiter_w / 2.0 - 0.18}]

# out_b and out columns from limiter drain to input nmos drain
set drain_x [expr {$xp + 0.395}]
set limiter_drain [expr {$y_limiter - 0.18}]
set input_drain [expr {$y_input - 1.845}]
both_via $drain_x $limiter_drain
both_via $drain_x $input_drain
both metal2 [expr {$drain_x - 0.13}] $limiter_drain [expr {$drain_x + 0.13}] $input_drain

# in and in_b columns to the limiter and input nmos gates
set gate_x [expr {$xp - 0.1}]
set limiter_gate [expr {$y_limiter + $limiter_w / 2.0 + 0.14}]
set input_gate [expr {$y_input - 2.37}]
set gate_link 15.1
both_via $gate_x $limiter_gate
both_via $gate_x $input_gate
set in_b_link 17.9
rect metal2 [expr {$gate_x - 0.13}] [expr {$limiter_gate - 0.16}] [expr {$gate_x + 0.13}] [expr {$gate_link + 0.13}]
rect metal2 [expr {[mirror $gate_x] - 0.13}] [expr {$limiter_gate - 0.16}] [expr {[mirror $gate_x] + 0.13}] [expr {$in_b_link + 0.16}]

# cross-coupled pull-up gates, out on the lower track and out_b on the upper
# both tracks have the same length, and each drop ends on the far pull-up gate
set drop_x [expr {$xp - 0.6}]
set pullup_gate [expr {$y_pullup - $pullup_w / 2.0 - 0.14}]
set out_track 7.1
set out_b_track 8.2
both metal1 [expr {$drop_x - 0.16}] [expr {$pullup_gate - 0.13}] [expr {$xp + 0.23}] [expr {$pullup_gate + 0.13}]
both_via $drop_x $pullup_gate
rect metal1 [expr {$drop_x - 0.16}] [expr {$out_track - 0.16}] [expr {[mirror $drain_x] + 0.16}] [expr {$out_track + 0.16}]
via $drop_x $out_track
via [mirror $drain_x] $out_track
rect metal2 [expr {$drop_x - 0.13}] 0 [expr {$drop_x + 0.13}] $out_track
rect metal1 [expr {$drain_x - 0.16}] [expr {$out_b_track - 0.16}] [expr {[mirror $drop_x] + 0.16}] [expr {$out_b_track + 0.16}]
via $drain_x $out_b_track
via [mirror $drop_x] $out_b_track
rect metal2 [expr {[mirror $drop_x] - 0.13}] $pullup_gate [expr {[mirror $drop_x] + 0.13}] $out_b_track

# capacitor gates from the tracks on the centre line
set pcap_gate [expr {$y_pcap + 0.89}]
set ncap_gate [expr {$y_ncap - 1.12}]
via $center $pcap_gate
via $center $out_track
rect metal2 [expr {$center - 0.13}] $pcap_gate [expr {$center + 0.13}] $out_track
via $center $out_b_track
via $center $ncap_gate
rect metal2 [expr {$center - 0.13}] $out_b_track [expr {$center + 0.13}] $ncap_gate

# core inverter, in down the left of the centre line and in_b across to the right column
set in_x [expr {$center - 0.6}]
set core_n_gate [expr {$y_core_n - 0.33}]
set core_p_gate [expr {$y_core_p + 0.56}]
foreach gate [list $core_n_gate $core_p_gate] {
    rect metal1 [expr {$in_x - 0.16}] [expr {$gate - 0.13}] [expr {$center + 0.145}] [expr {$gate + 0.13}]
    via $in_x $gate
}
rect metal2 [expr {$in_x - 0.13}] [expr {$gate_link - 0.13}] [expr {$in_x + 0.13}] $top
rect metal2 [expr {$gate_x - 0.13}] [expr {$gate_link - 0.13}] [expr {$in_x + 0.13}] [expr {$gate_link + 0.13}]
rect metal1 [expr {$center + 0.105}] [expr {$y_core_n + 0.365}] [expr {$center + 0.335}] [expr {$y_core_p - 0.6}]
rect metal1 [expr {$center + 0.105}] [expr {$in_b_link - 0.13}] [expr {[mirror $gate_x] + 0.16}] [expr {$in_b_link + 0.13}]
via [mirror $gate_x] $in_b_link

# pads
set in_pad [list [expr {$in_x - 0.25}] [expr {$top - 0.5}] [expr {$in_x + 0.25}] $top]
set out_pad [list [expr {$drop_x - 0.25}] 0 [expr {$drop_x + 0.25}] 0.5]
rect metal2 {*}$in_pad
rect metal2 {*}$out_pad

# ports
set ports [list \
    in   metal2 {*}$in_pad \
    out  metal2 {*}$out_pad \
    vdd  metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] \
    vdda metal1 0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1] \
    vss  metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]]
label_ports $ports

select top cell
writeall force
quit -noprompt
