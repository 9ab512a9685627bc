clock-phase driver power-down: both supply orders, pd released over the clock period and set mid-phase
.param vdd=1.8 vdda=3.3
.param tmax=30p
.include $ROOT/benches/sources.spice
.include $ROOT/benches/powerdown_stimulus.spice

xclock clock_invert clk vsource 0 core_inverter
xpd pd_invert pd vsource 0 core_inverter
* mid-supply follows vdda through its ramps
emid vmid 0 vdda 0 0.5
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
