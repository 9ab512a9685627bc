clock-phase driver with single clk pulses from a settled level, high and low, 0.2 ns to 10 ns wide
.param vdd=1.8 vdda=3.3
.param tmax=20p
* kind 0 runs the coarse sweep, 1 the fine sweep of high pulses, 2 that of low pulses and 3 a short
* sweep of high pulses from 1.6 to 4 ns. A fine sweep steps its widths by 1 ps about centre.
.param kind=0 centre=2.41n
.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock_pulses_stimulus.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

* pd falls at 1 ns, before the first rising clk edge
xclock clock_invert clk vsource 0 core_inverter
vpd pd_invert 0 pwl(0 0 1n 0 1.2n {vdd})
xpd pd_invert pd vsource 0 core_inverter
rsource vmid vin 50

xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.save v(clk) v(pd) v(vdd) v(vdda) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
* stop off the 10 ps grid: the quiet tail steps along it, and a stop on it left a last step of 2.5e-23 s
* at ss_cold, which ngspice refuses
.tran 10p {tstop + 3.7p} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock_pulses.txt clk pd vdd vdda g1n g1p g2n g2p
.endc
.end
