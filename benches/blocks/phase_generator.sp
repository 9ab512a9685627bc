phase generator with its shifters as load, the loop closed through bench stand-ins for the gate buffers
.param vdd=1.8 vdda=3.3
.param period=25n start=5n
.include $ROOT/benches/sources.spice
.include $ROOT/build/netlist/phase_generator.spice
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/build/netlist/down_shifter.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}

vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {period/2 - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 10n 0 10.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

xdut clk pd d1 d2 drive1 drive2 vdd 0 phase_generator
xshift1n drive1 x1n vdd vdda 0 level_shifter
xshift1p drive1 x1p vdd vdda 0 level_shifter
xshift2n drive2 x2n vdd vdda 0 level_shifter
xshift2p drive2 x2p vdd vdda 0 level_shifter

* stand-in for the nmos-gate buffers: an inverting amplifier into the 130 fF of a switch gate through 2 kohm
egate1 gate1_ideal 0 vdda x1n 1
egate2 gate2_ideal 0 vdda x2n 1
rgate1 gate1_ideal g1n 2k
rgate2 gate2_ideal g2n 2k
cgate1 g1n 0 130f
cgate2 g2n 0 130f
xsense1 g1n d1 vdd 0 down_shifter
xsense2 g2n d2 vdd 0 down_shifter

.tran 10p 155n

.control
run
meas tran start when v(drive1)=0.9 fall=1
* the rest are taken once the loop runs, after the third rising clock edge
meas tran release trig v(d2) val=0.9 rise=1 td=80n targ v(drive1) val=0.9 fall=1 td=80n
meas tran handover_rising trig v(g2n) val=1.65 fall=1 td=80n targ v(g1n) val=1.65 rise=1 td=80n
meas tran handover_falling trig v(g1n) val=1.65 fall=1 td=80n targ v(g2n) val=1.65 rise=1 td=80n
meas tran clock_to_drive trig v(clk) val=0.9 fall=1 td=80n targ v(drive1) val=0.9 rise=1 td=80n
let start_ns = start * 1e9
let release_ps = release * 1e12
let handover_rising_ps = handover_rising * 1e12
let handover_falling_ps = handover_falling * 1e12
let clock_to_drive_ps = clock_to_drive * 1e12
print start_ns release_ps handover_rising_ps handover_falling_ps clock_to_drive_ps
.endc
.end
