clock-phase driver held sample at 17 input levels from 0 V to vdda, then the hold feedthrough of a 1 V step
.param vdd=1.8 vdda=3.3 fclk=40e6
.param tmax=20p reltol=1e-4
.param period={1/fclk} start=5n
.param powerdown={start + 36.75*period}
.param tstop={powerdown + 100n}
.option reltol={reltol}
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

* pd is released before the first rising clk edge and set again in phase 2 after the last level
vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {0.5*period - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 1n 0 1.2n {vdd} {powerdown} {vdd} {powerdown + 200p} 0)
xpd pd_source pd vsource 0 core_inverter

* each level held for two periods from the start of the third, stepped while phase 1 is open; with pd
* high, vin is moved to vdda/2 - 0.5 V and stepped by 1 V
vvin generator 0 pwl(0 0 {start + 4*period} {0*vdda/16} {start + 4*period + 1n} {1*vdda/16}
+ {start + 6*period} {1*vdda/16} {start + 6*period + 1n} {2*vdda/16}
+ {start + 8*period} {2*vdda/16} {start + 8*period + 1n} {3*vdda/16}
+ {start + 10*period} {3*vdda/16} {start + 10*period + 1n} {4*vdda/16}
+ {start + 12*period} {4*vdda/16} {start + 12*period + 1n} {5*vdda/16}
+ {start + 14*period} {5*vdda/16} {start + 14*period + 1n} {6*vdda/16}
+ {start + 16*period} {6*vdda/16} {start + 16*period + 1n} {7*vdda/16}
+ {start + 18*period} {7*vdda/16} {start + 18*period + 1n} {8*vdda/16}
+ {start + 20*period} {8*vdda/16} {start + 20*period + 1n} {9*vdda/16}
+ {start + 22*period} {9*vdda/16} {start + 22*period + 1n} {10*vdda/16}
+ {start + 24*period} {10*vdda/16} {start + 24*period + 1n} {11*vdda/16}
+ {start + 26*period} {11*vdda/16} {start + 26*period + 1n} {12*vdda/16}
+ {start + 28*period} {12*vdda/16} {start + 28*period + 1n} {13*vdda/16}
+ {start + 30*period} {13*vdda/16} {start + 30*period + 1n} {14*vdda/16}
+ {start + 32*period} {14*vdda/16} {start + 32*period + 1n} {15*vdda/16}
+ {start + 34*period} {15*vdda/16} {start + 34*period + 1n} {16*vdda/16}
+ {powerdown + 10n} {vdda} {powerdown + 11n} {vdda/2 - 0.5}
+ {powerdown + 60n} {vdda/2 - 0.5} {powerdown + 61n} {vdda/2 + 0.5})
rsource generator vin 50

xdut clk pd vin vout vdd vdda 0 clockphase

vreset reset 0 pulse(0 {vdda} {start + 0.25*period} 200p 200p {0.2*period - 200p} {period})
vreset_b reset_b 0 pulse({vdda} 0 {start + 0.25*period} 200p 200p {0.2*period - 200p} {period})
xconverter vout vmid reset reset_b vdda 0 converter_reset

.save v(clk) v(pd) v(vdd) v(vdda) v(generator) v(vin) v(vout)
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
wrdata sampling_dc.txt clk pd vdd vdda g1n g1p g2n g2p generator vin vsamp vout
.endc
.end
