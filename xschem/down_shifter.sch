v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thick oxide: the gate swings to vdda} 340 -380 0 0 0.25 0.25 {}
T {3/0.5: pulls up against a 3.3 V nmos as the gate falls through its threshold} 340 -350 0 0 0.25 0.25 {}
T {1/0.5: fires early on a rising gate, late on a falling one} 340 -170 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -430 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -370 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -160 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -340 0 0 {name=M2 W=3 L=0.5 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l6 lab=out}
