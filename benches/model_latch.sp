set pulses of swept width on the phase generator alone, between stand-ins for its gates
.param vdd=1.8 vdda=3.3
.param tmax=20p

* the script that runs this deck includes the corner, the schematic cells, the generator
* (phase_generator__xgenerator, drawn or from its schematic) and the races (races.spice, which sets
* tstop), and sets the wire_* parameters from the extraction
.include $ROOT/benches/sources.spice

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvsource vsource 0 {vdd}
xclock clock_source clk vsource 0 core_inverter
xpd pd_source pd vsource 0 core_inverter

* the races' stand-in nmos gates, seen through down-shifters
xseen1 gate1 sense1 vdd 0 down_shifter
xseen2 gate2 sense2 vdd 0 down_shifter

* the generator with its shifters as load and the wiring of the top's nets on its ports
xgenerator clk pd sense1 sense2 drive1 drive2 vdd 0 phase_generator__xgenerator
xshift1n drive1 x1n vdd vdda 0 level_shifter
xshift1p drive1 x1p vdd vdda 0 level_shifter
xshift2n drive2 x2n vdd vdda 0 level_shifter
xshift2p drive2 x2p vdd vdda 0 level_shifter
cwire_clk clk 0 {wire_clk}
cwire_pd pd 0 {wire_pd}
cwire_sense1 sense1 0 {wire_d1}
cwire_sense2 sense2 0 {wire_d2}
cwire_drive1 drive1 0 {wire_drive1}
cwire_drive2 drive2 0 {wire_drive2}

.save v(clk) v(vdd) v(sense1) v(sense2)
$GENERATOR_SAVES
.tran 10p {tstop} 0 {tmax}

.control
run
$GENERATOR_PROBES
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata races.txt clk vdd sense1 sense2 $GENERATOR_COLUMNS
.endc
.end
