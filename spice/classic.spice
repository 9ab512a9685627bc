.subckt classic clk pd vin vout vdd vdda vss

* cross-coupled nands, each fed back from the other's core-side drive
xgenerator clk pd drive1 drive2 vdd vss classic_generator

* phase 1: vin to vsamp while clk is high
xshift1n drive1 x1n vdd vdda vss level_shifter
xshift1p drive1 x1p vdd vdda vss level_shifter
xbuffer1n x1n g1n vdda vss gate_buffer_n
xbuffer1p x1p g1p vdda vss gate_buffer_p
xswitch1 vin vsamp g1n g1p vdda vss transmission_gate

* phase 2: vsamp to vout while clk is low
xshift2n drive2 x2n vdd vdda vss level_shifter
xshift2p drive2 x2p vdd vdda vss level_shifter
xbuffer2n x2n g2n vdda vss gate_buffer_n
xbuffer2p x2p g2p vdda vss gate_buffer_p
xswitch2 vout vsamp g2n g2p vdda vss transmission_gate

* sampling capacitor, 1 pF with the kit's 0.15 um edge allowance
xsample vsamp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.ends classic
