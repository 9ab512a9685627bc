v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80.0 -100.0 80.0 100.0 {}
L 4 -100.0 -60.0 -80.0 -60.0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
T {clk} -75.0 -68.0 0 0 0.2 0.2 {}
L 4 -100.0 -20.0 -80.0 -20.0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in}
T {pd} -75.0 -28.0 0 0 0.2 0.2 {}
L 4 -100.0 20.0 -80.0 20.0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d1 dir=in}
T {d1} -75.0 12.0 0 0 0.2 0.2 {}
L 4 -100.0 60.0 -80.0 60.0 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d2 dir=in}
T {d2} -75.0 52.0 0 0 0.2 0.2 {}
L 4 100.0 -60.0 80.0 -60.0 {}
B 5 97.5 -62.5 102.5 -57.5 {name=drive1 dir=out}
T {drive1} 30.0 -68.0 0 0 0.2 0.2 {}
L 4 100.0 -20.0 80.0 -20.0 {}
B 5 97.5 -22.5 102.5 -17.5 {name=drive2 dir=out}
T {drive2} 30.0 -28.0 0 0 0.2 0.2 {}
L 4 -40.0 -120.0 -40.0 -100.0 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
T {vdd} -36.0 -98.0 0 0 0.2 0.2 {}
L 4 -40.0 120.0 -40.0 100.0 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {vss} -36.0 82.0 0 0 0.2 0.2 {}
T {@symname} -80.0 125.0 0 0 0.2 0.2 {}
T {@name} -80.0 -145.0 0 0 0.2 0.2 {}
