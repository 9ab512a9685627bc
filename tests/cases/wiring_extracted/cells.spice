* two stages, extracted
.subckt pair a y vdd vss
X0 xfirst_mid a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xfirst_mid a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 y xfirst_mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 y xfirst_mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 xfirst_quiet y vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a vss 1.5e-15
Cw1 a xfirst_mid 2e-16
Cw2 xfirst_mid vss 3.1f
Cw3 y vdd 4e-15
.ends
