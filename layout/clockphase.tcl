drc off
file delete -force clockphase.mag
load clockphase
cellname delete (UNNAMED)

source [file join [file dirname [info script]] draw.tcl]

# phase 1 is drawn at negative x, and phase 2 as its mirror image about x = 0
proc mirror {x1 x2} {
    return [list [expr {-$x2}] [expr {-$x1}]]
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lassign [mirror $x1 $x2] m1 m2
    rect $layer $m1 $y1 $m2 $y2
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# via stacks from metal2 up, each cut area at least 0.32 um square
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# floorplan, in um: switches at the bottom with the capacitor between them, then the gate
# buffers, the shifters and, on top, the phase generator
set switch_inner 14.0
set switch_width 19.0
set switch_height 12.8
set switch_outer [expr {$switch_inner + $switch_width}]
set buffer_bottom $switch_height
set buffer_height 20.7
set buffer_n_width 9.75
set buffer_p_width 11.45
set buffer_n_left [expr {-$switch_outer - 1.5}]
set buffer_p_left [expr {$buffer_n_left + $buffer_n_width}]
set shifter_bottom [expr {$buffer_bottom + $buffer_height}]
set shifter_height 21.4
set shifter_width 11.8
set sense_width 5.1
# the two shifter outputs sit 1.025 um either side of their buffer inputs, so both bridges match
set shifter_n_left -36.38
set shifter_p_left [expr {$shifter_n_left + $shifter_width}]
set sense_left [expr {$shifter_p_left + $shifter_width}]
set shifter_top [expr {$shifter_bottom + $shifter_height}]
set generator_width 78.88
set generator_height 18.5
set generator_bottom [expr {$shifter_top + 2.8}]
set generator_left [expr {-$generator_width / 2.0}]
set generator_top [expr {$generator_bottom + $generator_height}]

# switches and buffers
place xswitch1 transmission_gate [expr {-$switch_outer}] 0
place xswitch2 transmission_gate $switch_outer 0 h
place xbuffer1n gate_buffer_n $buffer_n_left $buffer_bottom
place xbuffer1p gate_buffer_p $buffer_p_left $buffer_bottom
place xbuffer2n gate_buffer_n [expr {-$buffer_n_left}] $buffer_bottom h
place xbuffer2p gate_buffer_p [expr {-$buffer_p_left}] $buffer_bottom h

# shifters and down-shifters
place xshift1n level_shifter $shifter_n_left $shifter_bottom
place xshift1p level_shifter $shifter_p_left $shifter_bottom
place xsense1 down_shifter $sense_left $shifter_bottom
place xshift2n level_shifter [expr {-$shifter_n_left}] $shifter_bottom h
place xshift2p level_shifter [expr {-$shifter_p_left}] $shifter_bottom h
place xsense2 down_shifter [expr {-$sense_left}] $shifter_bottom h

# phase generator
place xgenerator phase_generator $generator_left $generator_bottom

# sampling capacitor, turned so that its bottom-plate contact strip runs along the top
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
set capacitor_y 12.33
place xsample $capacitor 0 $capacitor_y 90

# vsamp: each switch's inner strap up to the top plate on metal4
set plate_reach 10.0
foreach side {-1 1} {
    set strap_outer [expr {$side * ($switch_inner + 1.2)}]
    set strap_inner [expr {$side * $switch_inner}]
    set x1 [expr {min($strap_outer, $strap_inner)}]
    set x2 [expr {max($strap_outer, $strap_inner)}]
    rect metal2 $x1 5.4 $x2 7.6
    rect via2 [expr {$x1 + 0.2}] 5.6 [expr {$x2 - 0.2}] 7.4
    rect metal3 $x1 5.4 $x2 7.6
    rect via3 [expr {$x1 + 0.2}] 5.6 [expr {$x2 - 0.2}] 7.4
    rect metal4 [expr {min($x1, $side * $plate_reach)}] 5.4 [expr {max($x2, $side * $plate_reach)}] 7.6
}
label_on vsamp metal4 -12.0 5.4 -11.5 7.6

# capacitor bottom plate to the vss bar, beside each side of the plate
both metal3 -13.3 11.95 -11.2 12.9
both via2 -13.1 12.15 -12.5 12.7
both metal2 -13.3 11.95 -12.3 12.9
both via1 -13.1 12.15 -12.5 12.7
both metal1 -13.3 11.95 -12.3 12.9

# vss: bar under the capacitor between the switch rails, spine up to the generator
rect metal1 [expr {-$switch_inner}] 12.05 $switch_inner 12.8
set sense_right [expr {$sense_left + $sense_width}]
set shifter_vss_low [expr {$shifter_bottom + 14.5}]
set shifter_vss_high [expr {$shifter_bottom + 15.7}]
rect metal1 $sense_right $shifter_vss_low [expr {-$sense_right}] $shifter_vss_high
set generator_vss_high [expr {$generator_bottom + 3.0}]
label_on vss metal1 -1.0 12.05 1.0 $generator_vss_high

# vdda: bar under the capacitor and a strap up each outer side to the buffers' top rail
rect metal1 [expr {-$switch_inner}] 0 $switch_inner 0.75
set vdda_strap_left [expr {$buffer_n_left - 2.1}]
set vdda_strap_right [expr {$buffer_n_left - 1.1}]
both metal1 $vdda_strap_left 0 [expr {-$switch_outer}] 0.75
both metal1 $vdda_strap_left [expr {$shifter_bottom - 0.7}] $buffer_n_left $shifter_bottom
both metal1 $vdda_strap_left 0 $vdda_strap_right $shifter_bottom
label_on vdda metal1 $vdda_strap_left 2.0 $vdda_strap_right 4.0

# vdd: strap up each outer side from the shifters' top rail to the generator's
set vdd_strap_left [expr {$generator_left - 1.74}]
set vdd_strap_right [expr {$generator_left - 0.74}]
both metal1 $vdd_strap_left [expr {$shifter_top - 0.6}] $shifter_n_left $shifter_top
both metal1 $vdd_strap_left [expr {$generator_top - 1.05}] $generator_left $generator_top
both metal1 $vdd_strap_left [expr {$shifter_top - 0.6}] $vdd_strap_right $generator_top
label_on vdd metal1 $vdd_strap_left [expr {$generator_top - 4.0}] $vdd_strap_right [expr {$generator_top - 2.0}]

# drive: generator output over the sense route and down to both shifter inputs of its phase
set drive_pad [expr {$generator_left + 34.57}]
set shift_in 5.05
set drive_track [expr {$shifter_top + 1.6}]
both metal2 $drive_pad $drive_track [expr {$drive_pad + 0.5}] [expr {$generator_bottom + 0.1}]
both metal2 [expr {$shifter_n_left + $shift_in}] $drive_track [expr {$drive_pad + 0.5}] [expr {$drive_track + 0.5}]
foreach left [list $shifter_n_left $shifter_p_left] {
    both metal2 [expr {$left + $shift_in}] [expr {$shifter_top - 0.2}] [expr {$left + $shift_in + 0.5}] [expr {$drive_track + 0.5}]
}

# d: down-shifter output up to the generator's sense input
set sense_out [expr {$sense_left + 2.695}]
set sense_pad [expr {$generator_left + 36.33}]
set sense_track [expr {$shifter_top + 0.6}]
both metal2 $sense_out [expr {$shifter_top - 0.2}] [expr {$sense_out + 0.5}] [expr {$sense_track + 0.5}]
both metal2 $sense_out $sense_track [expr {$sense_pad + 0.5}] [expr {$sense_track + 0.5}]
both metal2 $sense_pad $sense_track [expr {$sense_pad + 0.5}] [expr {$generator_bottom + 0.1}]

# x: shifter outputs down to the buffer inputs, just under the shared vdda rail
set shift_out 1.75
set bridge_low [expr {$shifter_bottom - 0.55}]
set bridge_high [expr {$shifter_bottom - 0.05}]
foreach {shifter buffer} [list $shifter_n_left $buffer_n_left $shifter_p_left $buffer_p_left] {
    set out_x [expr {$shifter + $shift_out}]
    set in_x [expr {$buffer + 0.895}]
    both metal2 [expr {min($in_x, $out_x)}] $bridge_low [expr {max($in_x, $out_x) + 0.5}] $bridge_high
    both metal2 $out_x $bridge_low [expr {$out_x + 0.5}] [expr {$shifter_bottom + 0.3}]
}

# g: nmos gate up to its down-shifter over the buffers on metal3
set gate_strap [expr {$buffer_n_left + 7.025}]
set sense_in [expr {$sense_left + 2.2}]
set gate_track 30.5
foreach side {-1 1} {
    via2_at [expr {$side * $gate_strap}] $gate_track
    via2_at [expr {$side * ($sense_in + 0.25)}] $gate_track
}
both metal3 [expr {$gate_strap - 0.3}] [expr {$gate_track - 0.3}] [expr {$sense_in + 0.55}] [expr {$gate_track + 0.3}]
both metal2 $sense_in $gate_track [expr {$sense_in + 0.5}] [expr {$shifter_bottom + 0.3}]

# guard ring of substrate taps around the thick-oxide part, tied to the vss spine
set ring_left -42.4
set ring_bottom -2.2
set ring_top [expr {$shifter_top + 1.15}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom [expr {-$ring_left}] [expr {$ring_bottom + 0.6}] \
        $ring_left [expr {$ring_top - 0.6}] [expr {-$ring_left}] $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
        [expr {-$ring_left - 0.6}] $ring_bottom [expr {-$ring_left}] $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}
rect viali -0.4 [expr {$ring_top - 0.47}] 0.4 [expr {$ring_top - 0.13}]

# ports and probed nets
label_on g1n metal2 [expr {$gate_strap - 1.0}] 14.0 [expr {$gate_strap + 1.0}] 16.0
label_on g2n metal2 [expr {-$gate_strap - 1.0}] 14.0 [expr {-$gate_strap + 1.0}] 16.0
set pmos_strap [expr {$buffer_p_left + 4.875}]
label_on g1p metal2 [expr {$pmos_strap - 1.0}] 14.0 [expr {$pmos_strap + 1.0}] 16.0
label_on g2p metal2 [expr {-$pmos_strap - 1.0}] 14.0 [expr {-$pmos_strap + 1.0}] 16.0
label_on vin metal2 [expr {-$switch_outer}] 9.0 [expr {-$switch_outer + 1.2}] $switch_height
label_on vout metal2 [expr {$switch_outer - 1.2}] 9.0 $switch_outer $switch_height
label_on clk metal2 [expr {$generator_left + 16.53}] [expr {$generator_top - 0.5}] [expr {$generator_left + 17.03}] $generator_top
label_on pd metal2 [expr {$generator_left + 2.45}] [expr {$generator_top - 0.5}] [expr {$generator_left + 2.95}] $generator_top
set index 1
foreach {name class} {clk input pd input vin inout vout inout vdd inout vdda inout vss inout} {
    findlabel $name
    port make $index
    port class $class
    incr index
}

# save only the top and the capacitor: writing the leaf cells again from here rounds their device cells
# to a coarser grid
select top cell
writeall force clockphase $capacitor
quit -noprompt
