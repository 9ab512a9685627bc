v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60/0.5 in six fingers: with the pmos, below 300 ohm mid-scale at 3.0 V, ss, 85 C} 340 -170 0 0 0.25 0.25 {}
T {120/0.5 in twelve fingers: twice the nmos width for its lower mobility} 340 -350 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -460 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 60 -430 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 -400 0 0 {name=p3 lab=gn}
C {devices/ipin.sym} 60 -370 0 0 {name=p4 lab=gp}
C {devices/iopin.sym} 60 -340 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 60 -310 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -160 0 0 {name=M1 W=60 L=0.5 nf=6 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=gn}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -340 0 0 {name=M2 W=120 L=0.5 nf=12 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=gp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l6 lab=b}
