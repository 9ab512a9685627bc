v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -40 -20 40 20 {}
L 4 -40 20 40 -20 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=gn dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=gp dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=vdda dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
L 4 40 -60 40 -40 {}
L 4 40 40 40 60 {}
T {a} -55 -15 0 0 0.2 0.2 {}
T {b} 45 -15 0 0 0.2 0.2 {}
T {gn} 5 -58 0 0 0.2 0.2 {}
T {gp} 5 45 0 0 0.2 0.2 {}
T {vdda} 45 -58 0 0 0.2 0.2 {}
T {vss} 45 45 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
