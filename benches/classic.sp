classic clock-phase generator, three judged clock periods with vin stepped through 0 V, mid-supply and vdda
.param vdd=1.8 vdda=3.3 fclk=40e6 duty=0.5
.param tmax=20p
.param period={1/fclk} start=5n
.param tstop={start + 5*period + 0.5n}
.include $ROOT/benches/sources.spice

* supplies: the bench's own drivers sit on vsource so that they are not counted as the driver's power
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

* core clock and pd through core inverters, 200 ps source edges. The classic generator has no
* release synchroniser, so phase 2 starts as pd falls. The measurement skips the same two periods
* as for clockphase, and both designs are judged over the same clock edges.
vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {duty*period - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 1n 0 1.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

* vin through 50 ohm: one judged period at each level, stepped while phase 1 is open
vvin vin_source 0 pwl(0 0 {start + 2.85*period} 0 {start + 2.85*period + 1n} {vdda/2}
+ {start + 3.85*period} {vdda/2} {start + 3.85*period + 1n} {vdda})
rsource vin_source vin 50

xdut clk pd vin vout vdd vdda 0 classic
xload vout vmid 0 converter_load

.save v(clk) v(pd) v(vdd) v(vdda) v(vin) v(vout) i(vvdd) i(vvdda)
.save v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p) v(xdut.vsamp)
.tran 10p {tstop} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
let vsamp = v(xdut.vsamp)
let idd = -i(vvdd)
let idda = -i(vvdda)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phases.txt clk pd vdd vdda g1n g1p g2n g2p vin vsamp vout idd idda
.endc
.end
