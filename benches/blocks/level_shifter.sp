level shifter delay, power and power-up, loaded by one gate buffer input
.param vdd=1.8 vdda=3.3
.include $ROOT/build/netlist/level_shifter.spice

* stand-ins
.subckt core_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt buffer_input a y vdda vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* switching
* the driver and the load have sources of their own, so vvdd and vvdda carry the shifter's current alone
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vdriver vdd_driver 0 {vdd}
vbuffer vdda_buffer 0 {vdda}
vclock request 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xdriver request in vdd_driver 0 core_driver
xdut in out vdd vdda 0 level_shifter
xload out buffered vdda_buffer 0 buffer_input
cwire out 0 5f

* power-up
vramp vdda_ramp 0 pwl(0 0 1u {vdda})
vcore vdd_up 0 {vdd}

* core supply down
xdut_core_off 0 out_core_off 0 vdda_ramp 0 level_shifter
xload_core_off out_core_off buffered_core_off vdda_ramp 0 buffer_input
cwire_core_off out_core_off 0 5f

* core up, in high
xdut_in_high vdd_up out_in_high vdd_up vdda_ramp 0 level_shifter
xload_in_high out_in_high buffered_in_high vdda_ramp 0 buffer_input
cwire_in_high out_in_high 0 5f

.control
set num_threads=1
op
let static_na = -(i(vvdda) + i(vvdd)) * 1e9
print static_na

tran 2p 52n

let core_half = v(vdd)[0] / 2
let analog_half = v(vdda)[0] / 2
meas tran fall_delay trig v(in) val=$&core_half fall=2 targ v(out) val=$&analog_half fall=2
meas tran rise_delay trig v(in) val=$&core_half rise=2 targ v(out) val=$&analog_half rise=2
meas tran vdda_current avg i(vvdda) from=27n to=52n
meas tran vdd_current avg i(vvdd) from=27n to=52n
let fall_ns = fall_delay * 1e9
let rise_ns = rise_delay * 1e9
let power_uw = -(vdda_current * v(vdda)[0] + vdd_current * v(vdd)[0]) * 1e6
print fall_ns rise_ns power_uw

tran 1n 1.2u
meas tran powerup_out_v find v(out_core_off) at=1.2u
meas tran powerup_in_high_out_v find v(out_in_high) at=1.2u
.endc
.end
