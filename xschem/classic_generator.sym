v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80.0 -60.0 80.0 60.0 {}
L 4 -100.0 -20.0 -80.0 -20.0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
T {clk} -75.0 -28.0 0 0 0.2 0.2 {}
L 4 -100.0 20.0 -80.0 20.0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
T {pd} -75.0 12.0 0 0 0.2 0.2 {}
L 4 100.0 -20.0 80.0 -20.0 {}
B 5 97.5 -22.5 102.5 -17.5 {name=drive1 dir=out}
T {drive1} 30.0 -28.0 0 0 0.2 0.2 {}
L 4 100.0 20.0 80.0 20.0 {}
B 5 97.5 17.5 102.5 22.5 {name=drive2 dir=out}
T {drive2} 30.0 12.0 0 0 0.2 0.2 {}
L 4 -40.0 -80.0 -40.0 -60.0 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
T {vdd} -36.0 -58.0 0 0 0.2 0.2 {}
L 4 -40.0 80.0 -40.0 60.0 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {vss} -36.0 42.0 0 0 0.2 0.2 {}
T {@symname} -80.0 85.0 0 0 0.2 0.2 {}
T {@name} -80.0 -105.0 0 0 0.2 0.2 {}
