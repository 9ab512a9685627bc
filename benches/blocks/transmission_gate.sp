transmission gate on-resistance over the input range, gates held on at the rails
.param vdd=1.8 vdda=3.3
.include $ROOT/build/netlist/transmission_gate.spice
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vgn gn 0 {vdda}
vgp gp 0 0

* input swept as a share of vdda, the sampled side held 10 mV below it
vshare share 0 0
ea a 0 share 0 {vdda}
eb b_ideal 0 a 0 1
vdrop b b_ideal -10m
xdut a b gn gp vdda 0 transmission_gate
xsample b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.control
dc vshare 0 1 0.01
let ron = 0.01 / abs(i(vdrop))
meas dc ron_max max ron
meas dc ron_low find ron at=0
meas dc ron_middle find ron at=0.5
meas dc ron_high find ron at=1

.endc
.end
