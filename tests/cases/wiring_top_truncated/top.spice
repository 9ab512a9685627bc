.subckt pair a y vdd vss
* two stages and a load
xfirst a mid vdd vss stage
xsecond mid y vdd vss stage
