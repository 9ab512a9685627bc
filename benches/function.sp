clock-phase driver sampling one period of a full-swing sine over 64 clock periods
.param vdd=1.8 vdda=3.3 fclk=40e6 duty=0.5
.param tmax=20p
.param period={1/fclk} start=5n
.param sine_start={start + 4*period}
.param tstop={sine_start + 64*period + 0.5n}
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {duty*period - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 10n 0 10.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

* 0 V to vdda, starting at its minimum after two idle periods of sampling
vvin vin_source 0 sin({vdda/2} {vdda/2} {fclk/64} {sine_start} 0 -90)
rsource vin_source vin 50

xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.save v(clk) v(pd) v(vdd) v(vdda) v(vin) v(vout)
.save v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p) v(xdut.vsamp)
.tran 10p {tstop} 0 {tmax}

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
let vsamp = v(xdut.vsamp)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata function.txt clk pd vdd vdda g1n g1p g2n g2p vin vsamp vout
.endc
.end
