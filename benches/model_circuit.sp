clock-phase driver, whole circuit at one clock frequency and duty, for the comparison with the model
.param vdd=1.8 vdda=3.3 fclk=40e6 duty=0.5
.param tmax=20p
.param period={1/fclk} start=5n
.param tstop={start + 5*period + 0.5n}

* the script that runs this deck includes the corner and the extracted top
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

* clk and pd as in the phases bench, so the phases start after the second rising edge
vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {duty*period - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 1n 0 1.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

rsource vmid vin 50
xdut clk pd vin vout vdd vdda 0 clockphase
xload vout vmid 0 converter_load

.save v(clk) v(vdd) v(vdda) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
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
wrdata circuit.txt clk vdd vdda g1n g1p g2n g2p
.endc
.end
