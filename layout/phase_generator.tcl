drc off

# old output
if {[file exists phase_generator.mag]} {
    set old [open phase_generator.mag]
    foreach line [split [read $old] "\n"] {
        if {[lindex $line 0] eq "use"} {
            file delete -force [lindex $line 1].mag
        }
    }
    close $old
    file delete -force phase_generator.mag
}

# grid
set pitch 1.32
set lane_b 0.44
set lane_g 0.88
set track_pitch 0.48
set track_count 13

# rows, bottom to top
set vss_rail {2.0 3.0}
set ptap_diff {2.55 2.96}
set ptap_cut {2.67 2.84}
set port_via_low 3.35
set n_top 5.35
set n_gate [expr {$n_top + 0.275}]
set track_low [expr {$n_gate + 0.8}]
set track_high [expr {$track_low + ($track_count - 1) * $track_pitch}]
set p_gate [expr {$track_high + 0.6}]
set p_bottom [expr {$p_gate + 0.32}]
set port_via_high 17.05
set vdd_rail {17.45 18.5}
set ntap_diff {17.6 18.01}
set ntap_cut {17.72 17.89}
set nwell_box [list [expr {$p_bottom - 0.55}] 18.25]
set cell_top 18.5

# track of each net, counted down from the top
# clk_i has a track above clkb and one below it, because the transmission
# gates take the two clocks in both orders on their P and N gates; the lower
# one runs through the whole cell, and each synchroniser half has its own upper one.
# the arbiter nodes lie between pd and q1, and d2 and d1 between q1 and pd_hold,
# so that each net of a pair has the mirror image of the other's neighbours.
array set track {
    reset1_p 0  arbiter1_pull 0  arbiter2_pull 0  reset2_p 0
    pd 1
    arbiter1 2  high2 2
    high1 3  arbiter2 3  m1c 3  s1c 3
    m0c 4  q1 4  m1b 4  q2 4
    m0a 5  s0a 5  d2 5  reset2 5  m1a 5  s1a 5
    clk_i_hi 6  clk_ib 6  reset1 6  d1 6  clk_i_hi_right 6  en 6
    m0b 7  s0c 7  pd_hold 7
    clkb 8
    clk_i_lo 9
    clk 10
    enable1 11  hold1 11  grant1 11  grant2 11  hold2 11  enable2 11
    arbiter1_foot 12  arbiter2_foot 12
}

proc um {value} {
    return [format %.3fum $value]
}

proc track_y {net} {
    global track track_high track_pitch
    return [expr {$track_high - $track($net) * $track_pitch}]
}

proc has_track {net} {
    global track
    return [info exists track($net)]
}

# a lane of either arbiter node runs on past its own track to the other node's,
# so that the two nodes carry the same metal1 and cross the same tracks
array set lane_partner {arbiter1 arbiter2 arbiter2 arbiter1}

proc lane_end {net side} {
    global lane_partner
    set y [track_y $net]
    if {[info exists lane_partner($net)]} {
        set other [track_y $lane_partner($net)]
        set y [expr {$side eq "p" ? min($y, $other) : max($y, $other)}]
    }
    return $y
}

# every x below is drawn as given on the left and reflected on the right
set mirror 0

proc mx {x} {
    global mirror cell_width
    if {$mirror} {
        return [expr {$cell_width - $x}]
    }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    box [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc wire {x y1 y2} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc tap_via {net x} {
    global taps
    set y [track_y $net]
    via1 $x $y
    lappend taps($net) [mx $x]
}

# device cells, one per size
proc device_cell {model w l} {
    global device_cells
    set key "$model $w $l"
    if {![info exists device_cells($key)]} {
        if {$model eq "pfet"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
            w $w l $l nf 1 guard 0 viagate 0 {*}$contacts]
    }
    return $device_cells($key)
}

# left to right: one half of the synchroniser, phase 1, phase 2 and the other
# half, each right-hand part drawn reflected; the arbiters meet on the centre
# line, so that their cross-coupled nodes stay short
set sync_count 13
set phase_count 15
set left_start 2.7
set phase_start [expr {$left_start + $sync_count * $pitch}]
set cell_width [expr {2 * ($phase_start + $phase_count * $pitch) - $lane_b}]

proc phase_column_x {index} {
    global phase_start pitch
    return [expr {$phase_start + $index * $pitch}]
}

# the column table of one phase, with the nets of phase 1
# the reset AOI takes clkb in phase 1 and clk_i in phase 2, while the set
# enable takes clkb and clk, so its clock has a name of its own here
set phase_columns {
    0  {XM203 1.5 vdd - clkb}               {XM206 0.5 vss enable1 clkb}
    1  {XM204 1.5 - - clk_ib}               {XM207 0.5 - vss clk_ib}
    2  {XM205 1.5 - enable1 pd_hold}        {XM208 0.5 vss enable1 pd_hold}
    3  {XM54 2 reset1 - clkb_reset}         {XM56 1 reset1 - clkb_reset}
    4  {XM55 2 reset1_p reset1 high1}       {XM57 1 - vss high1}
    5  {XM53 2 reset1_p vdd pd_hold}        {XM58 0.5 vss reset1 pd_hold}
    6  {XM211 1 vdd - d2}                   {XM214 1.5 arbiter1 - d2}
    7  {XM212 1 arbiter1_pull vdd enable1}  {XM215 1.5 - arbiter1_foot enable1}
    8  {XM210 2 vdd arbiter1 reset1}        {XM217 1 - - reset1}
    9  {XM213 1 arbiter1_pull arbiter1 hold1} {XM216 1 - arbiter1 hold1}
    10 {XM219 1 vdd hold1 arbiter1}         {XM220 0.5 vss hold1 arbiter1}
    11 {XM223 4 vdd drive1 grant1}          {XM224 2 vss drive1 grant1}
    12 {XM43 0.84 vdd high1 d1}             {XM44 0.42 vss high1 d1}
    13 {XM209 2 vdd arbiter1 arbiter2}      {XM218 2 arbiter1_foot vss arbiter2}
    14 {XM221 2 grant1 arbiter2 arbiter1}   {XM222 1.5 grant1 vss arbiter1}
}
set phase_jumpers {
    p 0 1  p 1 2  p 3 4  p 6 7
    n 0 1  n 3 4  n 6 7  n 7 8  n 8 9
}
set drive_column 11
set sense_column 12

set phase_one_names {clkb_reset clkb}
set phase_two_names {
    XM203 XM225 XM206 XM228 XM204 XM226 XM207 XM229 XM205 XM227 XM208 XM230
    XM54 XM85 XM56 XM87 XM55 XM86 XM57 XM88 XM53 XM84 XM58 XM89
    XM211 XM233 XM214 XM236 XM212 XM234 XM215 XM237 XM210 XM232 XM217 XM239
    XM213 XM235 XM216 XM238 XM219 XM241 XM220 XM242 XM223 XM245 XM224 XM246
    XM43 XM74 XM44 XM75 XM209 XM231 XM218 XM240 XM221 XM243 XM222 XM244
    clkb clk clk_ib clk_i_lo clkb_reset clk_i_lo
    enable1 enable2 reset1 reset2 reset1_p reset2_p high1 high2 hold1 hold2
    arbiter1 arbiter2 arbiter2 arbiter1 arbiter1_pull arbiter2_pull arbiter1_foot arbiter2_foot
    grant1 grant2 drive1 drive2 d1 d2 d2 d1
}

# a column table with each word that the map names replaced by its image
proc rename {columns names} {
    lmap item $columns {
        lmap word $item {
            if {[dict exists $names $word]} {
                dict get $names $word
            } else {
                set word
            }
        }
    }
}

# synchroniser halves: the first flop and the clock buffers on the left, the
# second flop and the pd_hold gate on the right
set sync_left_columns {
    {XM6 0.42 pd m0a clk_i_hi}         {XM5 0.42 pd m0a clkb}
    {XM105 0.84 vdd - pd}              {XM106 0.42 vss m0b pd}
    {XM7 0.84 - m0b m0a}               {XM8 0.42 vss m0b m0a}
    {XM9 0.84 vdd m0c m0b}             {XM10 0.42 vss m0c m0b}
    {XM12 0.42 m0c m0a clkb}           {XM11 0.42 m0c m0a clk_i_lo}
    {XM14 0.42 m0b s0a clkb}           {XM13 0.42 m0b s0a clk_i_lo}
    {XM15 0.84 vdd q1 s0a}             {XM16 0.42 vss q1 s0a}
    {XM107 0.84 vdd - pd}              {XM108 0.42 vss s0c pd}
    {XM17 0.84 - s0c q1}               {XM18 0.42 vss s0c q1}
    {XM20 0.42 s0c s0a clk_i_hi}       {XM19 0.42 s0c s0a clkb}
    {XM1 2 vdd clkb clk}               {XM2 1 vss clkb clk}
    {XM3 2 vdd clk_i_hi+clk_i_lo clkb} {XM4 1 vss clk_i_hi+clk_i_lo clkb}
    {XM201 1 vdd clk_ib clk_i_lo}      {XM202 0.5 vss clk_ib clk_i_lo}
}
set sync_left_jumpers {
    p 1 2  p 7 8
}

# drawn reflected, outer column first
set sync_right_columns {
    {XM41 1 pd_hold vdd en}            {XM42 0.5 pd_hold vss en}
    {XM38 2 en - q2}                   {XM40 0.5 vss - q2}
    {XM37 2 - vdd pd}                  {XM39 0.5 en vss pd}
    {XM36 0.42 s1a s1c clk_i_hi_right} {XM35 0.42 s1a s1c clkb}
    {XM33 0.84 s1c - q2}               {XM34 0.42 s1c vss q2}
    {XM111 0.84 - vdd pd}              {XM112 0.42 s1c vss pd}
    {XM31 0.84 q2 vdd s1a}             {XM32 0.42 q2 vss s1a}
    {XM30 0.42 s1a m1b clkb}           {XM29 0.42 s1a m1b clk_i_lo}
    {XM28 0.42 m1a m1c clkb}           {XM27 0.42 m1a m1c clk_i_lo}
    {XM25 0.84 m1c vdd m1b}            {XM26 0.42 m1c vss m1b}
    {XM23 0.84 m1b - m1a}              {XM24 0.42 m1b vss m1a}
    {XM109 0.84 - vdd pd}              {XM110 0.42 m1b vss pd}
    {XM22 0.42 m1a q1 clk_i_hi_right}  {XM21 0.42 m1a q1 clkb}
}
set sync_right_jumpers {
    p 1 2  p 4 5  p 10 11
    n 1 2
}

# one lane, P terminal above and N terminal below
proc lane {x p_net p_kind n_net n_kind} {
    global p_bottom p_gate n_top n_gate track
    set p_y [expr {$p_kind eq "gate" ? $p_gate + 0.145 : $p_bottom + 0.1}]
    set n_y [expr {$n_kind eq "gate" ? $n_gate - 0.145 : $n_top - 0.1}]

    if {$p_net ne "" && $p_net eq $n_net && $p_net ni {vdd vss -}} {
        wire $x $p_y $n_y
        foreach net [split $p_net +] {
            if {[has_track $net]} {
                tap_via $net $x
            }
        }
        return
    }
    if {$p_net ni {"" vdd vss -} && [has_track $p_net]} {
        wire $x $p_y [lane_end $p_net p]
        tap_via $p_net $x
    }
    if {$n_net ni {"" vdd vss -} && [has_track $n_net]} {
        wire $x $n_y [lane_end $n_net n]
        tap_via $n_net $x
    }
    if {$p_net ni {"" vdd vss -} && $n_net ni {"" vdd vss -} && $p_net ne $n_net} {
        if {![has_track $p_net] || ![has_track $n_net] || $track($p_net) >= $track($n_net)} {
            error "lane at $x: $p_net over $n_net"
        }
    }
}

proc place {inst model w l x y} {
    set cell [device_cell $model $w $l]
    set px [mx $x]
    box [um $px] [um $y] [um $px] [um $y]
    getcell $cell child 0 0 parent [um $px] [um $y]
    identify $inst
}

# one column of devices, x being its left lane
proc column {x p n} {
    global p_bottom p_gate n_top n_gate vdd_rail vss_rail lane_b lane_g
    set centre [expr {$x + 0.22}]
    set gate_x [expr {$x + $lane_g}]
    if {[llength $p]} {
        lassign $p inst w a b g
        place $inst pfet $w 0.15 $centre [expr {$p_bottom + $w / 2.0 - 0.18}]
        rect locali $centre [expr {$p_gate - 0.085}] [expr {$gate_x + 0.085}] [expr {$p_gate + 0.085}]
        rect mcon [expr {$gate_x - 0.085}] [expr {$p_gate - 0.085}] [expr {$gate_x + 0.085}] [expr {$p_gate + 0.085}]
        rect metal1 [expr {$gate_x - 0.115}] [expr {$p_gate - 0.145}] [expr {$gate_x + 0.115}] [expr {$p_gate + 0.145}]
        foreach net [list $a $b] lx [list $x [expr {$x + $lane_b}]] {
            if {$net eq "vdd"} {
                wire $lx [expr {$p_bottom + $w - 0.1}] [lindex $vdd_rail 0]
            }
        }
    } else {
        lassign {"" "" "" "" ""} inst w a b g
    }
    set pa $a
    set pb $b
    set pg $g
    if {[llength $n]} {
        lassign $n inst w a b g
        place $inst nfet $w 0.15 $centre [expr {$n_top - $w / 2.0 + 0.155}]
        rect locali $centre [expr {$n_gate - 0.085}] [expr {$gate_x + 0.085}] [expr {$n_gate + 0.085}]
        rect mcon [expr {$gate_x - 0.085}] [expr {$n_gate - 0.085}] [expr {$gate_x + 0.085}] [expr {$n_gate + 0.085}]
        rect metal1 [expr {$gate_x - 0.115}] [expr {$n_gate - 0.145}] [expr {$gate_x + 0.115}] [expr {$n_gate + 0.145}]
        foreach net [list $a $b] lx [list $x [expr {$x + $lane_b}]] {
            if {$net eq "vss"} {
                wire $lx [expr {$n_top - $w + 0.1}] [lindex $vss_rail 1]
            }
        }
    } else {
        lassign {"" "" "" "" ""} inst w a b g
    }
    lane $x $pa sd $a sd
    lane [expr {$x + $lane_b}] $pb sd $b sd
    lane $gate_x $pg gate $g gate
}

proc jumper {row x1 x2} {
    global p_bottom n_top
    if {$row eq "p"} {
        set y1 [expr {$p_bottom + 0.1}]
    } else {
        set y1 [expr {$n_top - 0.33}]
    }
    rect metal1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] [expr {$y1 + 0.23}]
}

# two tracks of one net tied on a lane that is free between the rows
proc joint {x upper lower} {
    wire $x [track_y $upper] [track_y $lower]
    tap_via $upper $x
    tap_via $lower $x
}

proc draw_columns {columns jumpers start} {
    global pitch lane_b
    set x $start
    foreach {p n} $columns {
        column $x $p $n
        set x [expr {$x + $pitch}]
    }
    foreach {row from to} $jumpers {
        jumper $row [expr {$start + $from * $pitch + $lane_b}] [expr {$start + $to * $pitch}]
    }
}

proc phase {columns} {
    global phase_jumpers lane_b
    foreach {index p n} $columns {
        column [phase_column_x $index] $p $n
    }
    foreach {row from to} $phase_jumpers {
        jumper $row [expr {[phase_column_x $from] + $lane_b}] [phase_column_x $to]
    }
}

# device cells
foreach {index p n} $phase_columns {
    device_cell pfet [lindex $p 1] 0.15
    device_cell nfet [lindex $n 1] 0.15
}
foreach {p n} [concat $sync_left_columns $sync_right_columns] {
    device_cell pfet [lindex $p 1] 0.15
    device_cell nfet [lindex $n 1] 0.15
}

load phase_generator
box 0 0 0 0

# both phases, the second reflected
set mirror 0
phase [rename $phase_columns $phase_one_names]
set mirror 1
phase [rename $phase_columns $phase_two_names]
set mirror 0

# synchroniser halves
draw_columns $sync_left_columns $sync_left_jumpers $left_start
set mirror 1
draw_columns $sync_right_columns $sync_right_jumpers $left_start
joint [expr {$left_start + 11 * $pitch + $lane_b}] clk_i_hi_right clk_i_lo
set mirror 0

# tracks
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set y [track_y $net]
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {[lindex $xs end] + 0.16}]
    box [um $x1] [um [expr {$y - 0.13}]] [um $x2] [um [expr {$y + 0.13}]]
    paint metal2
    lappend spans($track($net)) [list $x1 $x2 $net]
}
foreach index [array names spans] {
    set last -1
    foreach span [lsort -real -index 0 $spans($index)] {
        if {[lindex $span 0] < $last + 0.14} {
            error "track $index: [lindex $span 2] overlaps"
        }
        set last [lindex $span 1]
    }
}

# rails, taps and n-well
rect metal1 0 [lindex $vss_rail 0] $cell_width [lindex $vss_rail 1]
rect psubdiff 0.3 [lindex $ptap_diff 0] [expr {$cell_width - 0.3}] [lindex $ptap_diff 1]
rect psc 0.4 [lindex $ptap_cut 0] [expr {$cell_width - 0.4}] [lindex $ptap_cut 1]
rect locali 0.32 [lindex $ptap_cut 0] [expr {$cell_width - 0.32}] [lindex $ptap_cut 1]
rect mcon 0.4 [lindex $ptap_cut 0] [expr {$cell_width - 0.4}] [lindex $ptap_cut 1]
rect metal1 0 [lindex $vdd_rail 0] $cell_width [lindex $vdd_rail 1]
rect nwell 0 [lindex $nwell_box 0] $cell_width [lindex $nwell_box 1]
rect nsubdiff 0.3 [lindex $ntap_diff 0] [expr {$cell_width - 0.3}] [lindex $ntap_diff 1]
rect nsc 0.4 [lindex $ntap_cut 0] [expr {$cell_width - 0.4}] [lindex $ntap_cut 1]
rect locali 0.32 [lindex $ntap_cut 0] [expr {$cell_width - 0.32}] [lindex $ntap_cut 1]
rect mcon 0.4 [lindex $ntap_cut 0] [expr {$cell_width - 0.4}] [lindex $ntap_cut 1]

# ports
proc port_pad {name index class x y1 y2 pad_y1 pad_y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal2 [expr {$x - 0.25}] $pad_y1 [expr {$x + 0.25}] $pad_y2
    set a [mx [expr {$x - 0.25}]]
    set b [mx [expr {$x + 0.25}]]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    box [um $a] [um $pad_y1] [um $b] [um $pad_y2]
    label $name center metal2
    port make $index
    port class $class
    port use signal
}

set clk_x [expr {$left_start + 10 * $pitch + $lane_g}]
wire $clk_x $p_gate $port_via_high
via1 $clk_x $port_via_high
port_pad clk 1 input $clk_x [expr {$port_via_high - 0.16}] $cell_top [expr {$cell_top - 0.5}] $cell_top

set pd_x $left_start
wire $pd_x $p_bottom $port_via_high
via1 $pd_x $port_via_high
port_pad pd 2 input $pd_x [expr {$port_via_high - 0.16}] $cell_top [expr {$cell_top - 0.5}] $cell_top

foreach mirror {0 1} d {d1 d2} drive {drive1 drive2} {
    set d_x [expr {[phase_column_x $sense_column] + $lane_g}]
    wire $d_x $n_gate $port_via_low
    via1 $d_x $port_via_low
    port_pad $d [expr {3 + $mirror}] input $d_x 0 [expr {$port_via_low + 0.16}] 0 0.5

    set drive_x [expr {[phase_column_x $drive_column] + $lane_b}]
    wire $drive_x $n_top $port_via_low
    via1 $drive_x $port_via_low
    port_pad $drive [expr {5 + $mirror}] output $drive_x 0 [expr {$port_via_low + 0.16}] 0 0.5
}
set mirror 0

box 0um [um [lindex $vdd_rail 0]] 0.5um [um [lindex $vdd_rail 1]]
label vdd center metal1
port make 7
port class inout
port use power
box 0um [um [lindex $vss_rail 0]] 0.5um [um [lindex $vss_rail 1]]
label vss center metal1
port make 8
port class inout
port use ground

cellname delete (UNNAMED)
writeall force
quit -noprompt
