clock-phase driver power-up with pd high and the request latches forced set, in both supply orders
.param vdd=1.8 vdda=3.3
.param tmax=20p
.param order=0 force=3
.param period=25n start=155n release={start + 2*period + 0.5n} tstop={start + 6*period}
.include $ROOT/benches/sources.spice

* order 0: vdd is up and vdda ramps from 0 V; order 1: vdda is up and vdd ramps from half its value.
* the request latches are set by .ic in the operating point. With vdd at half its value that point also
* holds the shifters flipped, which no ramp can reach, so the gates are judged once both supplies are in range.
.param vdd_start={order == 0 ? vdd : vdd/2}
.param vdda_start={order == 0 ? 0 : vdda}
.param core_set={order == 0 ? vdd : vdd/2}
vvdd vdd 0 pwl(0 {vdd_start} 50n {vdd_start} 150n {vdd})
vvsource vsource 0 pwl(0 {vdd_start} 50n {vdd_start} 150n {vdd})
vvdda vdda 0 pwl(0 {vdda_start} 50n {vdda_start} 150n {vdda})
emid vmid 0 vdda 0 0.5

* clk runs from start; pd is high from 0 and falls at release (both through core inverters)
vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {period/2 - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
xpd pd_source pd vsource 0 core_inverter
rsource vmid vin 50

xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.ic v(xdut.xgenerator.arbiter1)={(force == 1 || force == 3) ? 0 : core_set}
+ v(xdut.xgenerator.hold1)={(force == 1 || force == 3) ? core_set : 0}
+ v(xdut.xgenerator.arbiter2)={(force == 2 || force == 3) ? 0 : core_set}
+ v(xdut.xgenerator.hold2)={(force == 2 || force == 3) ? core_set : 0}

.save v(clk) v(pd) v(vdd) v(vdda) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
.save v(xdut.xgenerator.hold1) v(xdut.xgenerator.hold2)
.tran 20p {tstop} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
let request1 = v(xdut.xgenerator.hold1)
let request2 = v(xdut.xgenerator.hold2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.txt clk pd vdd vdda g1n g1p g2n g2p request1 request2
.endc
.end
