clock-phase driver switch on-resistance, each switch held on by its own drivers
.param vdd=1.8 vdda=3.3
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}

* three clock periods to release pd, then clk held low (phase 2 on) and high (phase 1 on)
vclock clock_source 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 17.5n 0 17.7n {vdd} 30n {vdd} 30.2n 0 42.5n 0 42.7n {vdd}
+ 55n {vdd} 55.2n 0 67.5n 0 67.7n {vdd} 130n {vdd} 130.2n 0)
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 10n 0 10.2n {vdd})
xpd pd_source pd vsource 0 core_inverter

* each pin ramped a little past both rails while its switch is on, so the whole 0 V to vdda span carries current
vvout vout 0 pwl(0 -0.1 75n -0.1 115n {vdda + 0.1} 185n {vdda + 0.1})
vvin vin_source 0 pwl(0 -0.1 140n -0.1 180n {vdda + 0.1})
rsource vin_source vin 50

xdut clk pd vin vout vdd vdda 0 clockphase

.save v(clk) v(pd) v(vdd) v(vdda) v(vin) v(vout) i(vvout) i(vvin)
.save v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p) v(xdut.vsamp)
.tran 10p 185n

.control
run
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
let vsamp = v(xdut.vsamp)
let i_vin = -i(vvin)
let i_vout = -i(vvout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ron.txt clk pd vdd vdda g1n g1p g2n g2p vin vsamp vout i_vin i_vout
.endc
.end
