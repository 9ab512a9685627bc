down-shifter delay, loaded by two request-latch inputs
.param vdda=3.3 vdd=1.8
.include $ROOT/build/netlist/down_shifter.spice
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vgate gate 0 pulse(0 {vdda} 1n 400p 400p 5n 10n)
xdut gate seen vdd 0 down_shifter
cload seen 0 6f
.control
tran 2p 12n
meas tran seen_high trig v(gate) val=1.65 rise=1 targ v(seen) val=0.9 fall=1
meas tran seen_low trig v(gate) val=1.65 fall=1 targ v(seen) val=0.9 rise=1
let seen_high_ps = seen_high * 1e12
let seen_low_ps = seen_low * 1e12
print seen_high_ps seen_low_ps
.endc
.end
