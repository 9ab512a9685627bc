clock-phase driver sampling a coherent sine: 64 held samples after twelve periods of release and settling
.param vdd=1.8 vdda=3.3 fclk=40e6 bins=31
.param tmax=20p reltol=1e-4
.param period={1/fclk} start=5n
.param tstop={start + 77*period + 0.5n}
.option reltol={reltol}
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {0.5*period - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 1n 0 1.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

* 0.1 V to vdda - 0.1 V, bins whole cycles in 64 clock periods
vvin generator 0 sin({vdda/2} {vdda/2 - 0.1} {bins*fclk/64})
rsource generator vin 50

xdut clk pd vin vout vdd vdda 0 clockphase

* converter stand-in, reset from a quarter to 0.45 of each period, after phase 2 has opened
vreset reset 0 pulse(0 {vdda} {start + 0.25*period} 200p 200p {0.2*period - 200p} {period})
vreset_b reset_b 0 pulse({vdda} 0 {start + 0.25*period} 200p 200p {0.2*period - 200p} {period})
xconverter vout vmid reset reset_b vdda 0 converter_reset

.save v(clk) v(vdd) v(vdda) v(generator) v(vin) v(vout) v(reset)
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
wrdata sampling.txt clk vdd vdda g1n g1p g2n g2p generator vin vsamp vout reset
.endc
.end
