clock-phase driver with pd pulses of 2 ns and 10 ns that end around both clock edges
.param vdd=1.8 vdda=3.3
.param tmax=20p
.include $ROOT/benches/sources.spice
.include $ROOT/benches/pulses_stimulus.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

xclock clock_invert clk vsource 0 core_inverter
xpd pd_invert pd vsource 0 core_inverter
rsource vmid vin 50

xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.save v(clk) v(pd) v(vdd) v(vdda) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
.tran 10p {tstop} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses.txt clk pd vdd vdda g1n g1p g2n g2p
.endc
.end
