.subckt clockphase clk pd vin vout vdd vdda vss

* requests, released by the other phase's nmos gate as seen through its down-shifter
xgenerator clk pd d1 d2 drive1 drive2 vdd vss phase_generator

* phase 1: vin to vsamp while clk is high
xshift1n drive1 x1n vdd vdda vss level_shifter
xshift1p drive1 x1p vdd vdda vss level_shifter
xbuffer1n x1n g1n vdda vss gate_buffer_n
xbuffer1p x1p g1p vdda vss gate_buffer_p
xsense1 g1n d1 vdd vss down_shifter
xswitch1 vin vsamp g1n g1p vdda vss transmission_gate

* phase 2: vsamp to vout while clk is low, drawn as the mirror image of phase 1
xshift2n drive2 x2n vdd vdda vss level_shifter
xshift2p drive2 x2p vdd vdda vss level_shifter
xbuffer2n x2n g2n vdda vss gate_buffer_n
xbuffer2p x2p g2p vdda vss gate_buffer_p
xsense2 g2n d2 vdd vss down_shifter
xswitch2 vout vsamp g2n g2p vdda vss transmission_gate

* sampling capacitor, 1 pF with the kit's 0.15 um edge allowance
xsample vsamp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.ends clockphase
