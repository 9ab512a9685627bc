block delays of the clock-phase driver for the model, with the loop cut at the phase generator's sensing inputs
.param vdd=1.8 vdda=3.3
.param tmax=20p
.param period=25n start=5n edge=400p
.param off_delay=3n on_delay=6n late=1n
.param tstop=116n

* the script that runs this deck includes the corner, the schematic cells and the extracted top cut
* behind its down-shifters (clockphase_cut), and sets wire_d1 and wire_d2 from the same extraction
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
vvmid vmid 0 {vdda/2}

* clk and pd as in the whole-circuit benches; pd is released before the first rising edge and set
* again at 112 ns while phase 1 is on
vclock clock_source 0 pulse({vdd} 0 {start} 200p 200p {period/2 - 200p} {period})
xclock clock_source clk vsource 0 core_inverter
vpd pd_source 0 pwl(0 0 1n 0 1.2n {vdd} 112n {vdd} 112.2n 0)
xpd pd_source pd vsource 0 core_inverter

* stand-in nmos gates that the generator senses. Each falls off_delay after the clock edge that
* ends its phase and rises on_delay after the edge that starts it. gate1 rises late, after the
* falling edge at 92.5 ns, and gate2 after the rising edge at 105 ns, so that each request is
* withdrawn by its own gate once.
vgate1 gate1 0 pwl(0 0
+ {start + 1*period + on_delay} 0 {start + 1*period + on_delay + edge} {vdda}
+ {start + 1.5*period + off_delay} {vdda} {start + 1.5*period + off_delay + edge} 0
+ {start + 2*period + on_delay} 0 {start + 2*period + on_delay + edge} {vdda}
+ {start + 2.5*period + off_delay} {vdda} {start + 2.5*period + off_delay + edge} 0
+ {start + 3.5*period + late} 0 {start + 3.5*period + late + edge} {vdda}
+ {start + 3.5*period + off_delay + late} {vdda} {start + 3.5*period + off_delay + late + edge} 0
+ {start + 4*period + on_delay} 0 {start + 4*period + on_delay + edge} {vdda})
vgate2 gate2 0 pwl(0 0
+ {start + 1.5*period + on_delay} 0 {start + 1.5*period + on_delay + edge} {vdda}
+ {start + 2*period + off_delay} {vdda} {start + 2*period + off_delay + edge} 0
+ {start + 2.5*period + on_delay} 0 {start + 2.5*period + on_delay + edge} {vdda}
+ {start + 3*period + off_delay} {vdda} {start + 3*period + off_delay + edge} 0
+ {start + 4*period + late} 0 {start + 4*period + late + edge} {vdda}
+ {start + 4*period + off_delay + late} {vdda} {start + 4*period + off_delay + late + edge} 0)
xseen1 gate1 sense1 vdd 0 down_shifter
xseen2 gate2 sense2 vdd 0 down_shifter

* the extracted top: its generator senses the stand-ins with the wiring of d1 and d2, and its real
* down-shifters drive d1 and d2
xdut clk pd vin vout vdd vdda 0 sense1 sense2 d1 d2 clockphase_cut
rsource vmid vin 50
xload vout vmid 0 converter_load

* d1 and d2 drive a second generator and their wiring, which stand for the inputs that they drive in
* the top
xlistener clk pd d1 d2 heard1 heard2 vdd 0 phase_generator
cwire_d1 d1 0 {wire_d1}
cwire_d2 d2 0 {wire_d2}

* the generator's inner nodes, which the script names for the kind of generator that it finds
.save v(clk) v(pd) v(vdd) v(vdda) v(sense1) v(sense2) v(d1) v(d2) v(xdut.drive1) v(xdut.drive2)
.save v(xdut.x1n) v(xdut.x1p) v(xdut.x2n) v(xdut.x2p) v(xdut.g1n) v(xdut.g1p) v(xdut.g2n) v(xdut.g2p)
$GENERATOR_SAVES
.tran 10p {tstop} 0 {tmax}

.control
run
let drive1 = v(xdut.drive1)
let drive2 = v(xdut.drive2)
let x1n = v(xdut.x1n)
let x1p = v(xdut.x1p)
let x2n = v(xdut.x2n)
let x2p = v(xdut.x2p)
let g1n = v(xdut.g1n)
let g1p = v(xdut.g1p)
let g2n = v(xdut.g2n)
let g2p = v(xdut.g2p)
$GENERATOR_PROBES
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata blocks.txt clk pd vdd vdda sense1 sense2 d1 d2 drive1 drive2 x1n x1p x2n x2p g1n g1p g2n g2p $GENERATOR_COLUMNS
.endc
.end
