clock-phase driver power-up from 0 V with pd high, in either supply order, then pd released
.param vdd=1.8 vdda=3.3
.param tmax=20p
.param order=0
.param period=25n start=605n release={start + 2*period + 0.5n} tstop={start + 8*period}
.include $ROOT/benches/sources.spice

* order 0: vdd ramps first; order 1: vdda ramps first
.param first_ramp=20n second_ramp=320n
.param vdd_ramp={order == 0 ? first_ramp : second_ramp}
.param vdda_ramp={order == 0 ? second_ramp : first_ramp}
vvdd vdd 0 pwl(0 0 {vdd_ramp} 0 {vdd_ramp + 200n} {vdd})
vvsource vsource 0 pwl(0 0 {vdd_ramp} 0 {vdd_ramp + 200n} {vdd})
vvdda vdda 0 pwl(0 0 {vdda_ramp} 0 {vdda_ramp + 200n} {vdda})
emid vmid 0 vdda 0 0.5

vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {period/2 - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
xpd pd_source pd vsource 0 core_inverter
rsource vmid vin 50

xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.save v(clk) v(pd) v(vdd) v(vdda) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
.tran 20p {tstop} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.txt clk pd vdd vdda g1n g1p g2n g2p
.endc
.end
