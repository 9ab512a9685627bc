v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3/0.5: with M3, gkp turns on with gkn} 340 -350 0 0 0.25 0.25 {}
T {2.2/0.5: its current sets how fast gkp rises, just ahead of gkn's fall} 340 -170 0 0 0.25 0.25 {}
T {26/0.5 in four fingers: more width loads the first stage and sharpens nothing} 1240 -350 0 0 0.25 0.25 {}
T {12/0.5 in two fingers: gkp falls as gkn rises at turn-on} 1240 -170 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -430 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -400 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} 60 -370 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -160 0 0 {name=M1 W=2.2 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=first}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -340 0 0 {name=M2 W=3 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l6 lab=first}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -160 0 0 {name=M3 W=12 L=0.5 nf=2 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l8 lab=out}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 -340 0 0 {name=M4 W=26 L=0.5 nf=4 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l10 lab=first}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l12 lab=out}
T {3/1 mos capacitor: holds first low while vdda ramps, so the output pmos keeps gkp off the switch} 2140 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2100 -160 0 0 {name=M5 W=3 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l15 lab=vss}
