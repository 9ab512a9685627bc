block delays of the clock-phase driver for the model, with the loop cut at the phase generator's sensing inputs
.param vdd=1.8 vdda=3.3
.param tmax=20p
.param period=25n start=5n edge=400p
.param off_delay=3n on_delay=6n late=0.5n
.param tstop=116n

* the script that runs this deck includes the corner and the leaf cells, each annotated with the
* extracted wiring of its drawn instance, and sets the wire_* parameters from the same extraction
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
xseen1 gate1 sense1 vdd 0 down_shifter__xsense1
xseen2 gate2 sense2 vdd 0 down_shifter__xsense2

* the generator and both phase paths, connected as in the top
xgenerator clk pd sense1 sense2 drive1 drive2 vdd 0 phase_generator__xgenerator
xshift1n drive1 x1n vdd vdda 0 level_shifter__xshift1n
xshift1p drive1 x1p vdd vdda 0 level_shifter__xshift1p
xbuffer1n x1n g1n vdda 0 gate_buffer_n__xbuffer1n
xbuffer1p x1p g1p vdda 0 gate_buffer_p__xbuffer1p
xsense1 g1n d1 vdd 0 down_shifter__xsense1
xswitch1 vin vsamp g1n g1p vdda 0 transmission_gate__xswitch1
xshift2n drive2 x2n vdd vdda 0 level_shifter__xshift2n
xshift2p drive2 x2p vdd vdda 0 level_shifter__xshift2p
xbuffer2n x2n g2n vdda 0 gate_buffer_n__xbuffer2n
xbuffer2p x2p g2p vdda 0 gate_buffer_p__xbuffer2p
xsense2 g2n d2 vdd 0 down_shifter__xsense2
xswitch2 vout vsamp g2n g2p vdda 0 transmission_gate__xswitch2
xsample vsamp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
rsource vmid vin 50
xload vout vmid 0 converter_load

* the real down-shifters drive a second generator, which stands for the inputs that they drive in
* the top
xlistener clk pd d1 d2 heard1 heard2 vdd 0 phase_generator__xgenerator

* wiring of the top's nets; the sensing inputs take the wiring of d1 and d2
cwire_clk clk 0 {wire_clk}
cwire_pd pd 0 {wire_pd}
cwire_sense1 sense1 0 {wire_d1}
cwire_sense2 sense2 0 {wire_d2}
cwire_d1 d1 0 {wire_d1}
cwire_d2 d2 0 {wire_d2}
cwire_drive1 drive1 0 {wire_drive1}
cwire_drive2 drive2 0 {wire_drive2}
cwire_x1n x1n 0 {wire_x1n}
cwire_x1p x1p 0 {wire_x1p}
cwire_x2n x2n 0 {wire_x2n}
cwire_x2p x2p 0 {wire_x2p}
cwire_g1n g1n 0 {wire_g1n}
cwire_g1p g1p 0 {wire_g1p}
cwire_g2n g2n 0 {wire_g2n}
cwire_g2p g2p 0 {wire_g2p}
cwire_vin vin 0 {wire_vin}
cwire_vout vout 0 {wire_vout}
cwire_vsamp vsamp 0 {wire_vsamp}

.save v(clk) v(pd) v(vdd) v(vdda) v(sense1) v(sense2) v(d1) v(d2) v(drive1) v(drive2)
.save v(x1n) v(x1p) v(x2n) v(x2p) v(g1n) v(g1p) v(g2n) v(g2p)
.save v(xgenerator.clk_i) v(xgenerator.r1) v(xgenerator.r2)
.tran 10p {tstop} 0 {tmax}

.control
run
let clock = v(xgenerator.clk_i)
let request1 = v(xgenerator.r1)
let request2 = v(xgenerator.r2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata blocks.txt clk pd vdd vdda clock request1 request2 sense1 sense2 d1 d2 drive1 drive2 x1n x1p x2n x2p g1n g1p g2n g2p
.endc
.end
