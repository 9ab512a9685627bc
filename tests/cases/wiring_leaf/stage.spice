.subckt stage a y vdd vss
XM1 mid a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29
XM2 mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 y mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM4 y mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM5 quiet y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
