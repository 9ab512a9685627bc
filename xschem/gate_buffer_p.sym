v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 25 0 {}
L 4 -30 25 25 0 {}
L 4 25 0 60 0 {}
L 4 0 -60 0 -12 {}
L 4 0 12 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -15 0 0 0.2 0.2 {}
T {out} 40 -15 0 0 0.2 0.2 {}
T {vdda} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
