v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -30 20 -10 20 {}
L 4 -10 20 -10 -20 {}
L 4 -10 -20 30 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -15 0 0 0.2 0.2 {}
T {out} 40 -15 0 0 0.2 0.2 {}
T {vdd} -45 -75 0 0 0.2 0.2 {}
T {vdda} 25 -75 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
