.subckt core_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core_inverter

* the converter's input: 1 pF of mim and 100 kohm of high poly to mid-supply
.subckt converter_load vout vmid vss
xhold vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xbleed vout vmid vss sky130_fd_pr__res_high_po w=0.35 l=107 mult=1
.ends converter_load

* the phase generator's last chain stage, for benches that drive a shifter without it
.subckt core_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_driver

* the converter's input reset to mid-supply in every phase 1, so that it keeps no memory of the last
* sample; the reset switch is half the size of the driver's, for a time constant near 0.3 ns
.subckt converter_reset vout vmid reset reset_b vdda vss
xhold vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xn vout reset vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp vout reset_b vmid vdda sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends converter_reset
