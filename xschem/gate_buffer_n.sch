v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.5/0.5: prompt turn-on edge, sized with M3 to match gkp's turn-on} 340 -350 0 0 0.25 0.25 {}
T {0.8/0.5: the second stage's gate holds it back, so gkn falls after gkp at turn-off} 340 -170 0 0 0.25 0.25 {}
T {12/0.5 in two fingers: drives M5 at turn-off, and its gate is the load on M1 that keeps gkn last} 1240 -350 0 0 0.25 0.25 {}
T {4/0.5: paces the rise of gkn to the fall of gkp} 1240 -170 0 0 0.25 0.25 {}
T {18/0.5 in two fingers: gkn rises in 0.15 to 0.25 ns} 2140 -350 0 0 0.25 0.25 {}
T {24/0.5 in four fingers: a 0.1 ns fall, so the switch's channel charge at low vin moves gkn little} 2140 -170 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -430 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -400 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} 60 -370 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -160 0 0 {name=M1 W=0.8 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=first}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -340 0 0 {name=M2 W=2.5 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l6 lab=first}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -160 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l8 lab=second}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 -340 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l10 lab=first}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l12 lab=second}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2100 -160 0 0 {name=M5 W=24 L=0.5 nf=4 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l13 lab=second}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2100 -340 0 0 {name=M6 W=18 L=0.5 nf=2 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -340 0 0 {name=l16 lab=second}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l18 lab=out}
