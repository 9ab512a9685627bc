.subckt pair a y vdd vss
* two stages and a load
xfirst a mid vdd vss stage
xsecond mid y vdd vss stage
xload y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
.ends pair
