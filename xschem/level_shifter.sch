v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum size, it drives one input gate and one limiter gate} 420 -170 0 0 0.25 0.25 {}
T {twice the nmos width for equal in_b edges} 420 -350 0 0 0.25 0.25 {}
T {2/0.5: wider than the limiter, so the limiter sets the current and this device turns on fast for the rise} 1320 -530 0 0 0.25 0.25 {}
T {same as the other latch device, the two sides are equal} 2220 -530 0 0 0.25 0.25 {}
T {1.2/0.5: gate on the core input, so it is weak while the input nmos pulls down and fully on for the rise} 1320 -350 0 0 0.25 0.25 {}
T {1.2/0.5: same as the other limiter, its current sets the rise of out inside the non-overlap loop} 2220 -350 0 0 0.25 0.25 {}
T {4.5/0.5: twice the pull-up current needs twice the strength to flip at low core supply} 1320 -170 0 0 0.25 0.25 {}
T {same as the other input nmos, short for a light load on the core driver} 2220 -170 0 0 0.25 0.25 {}
T {mos capacitor that lifts out with vdda at power-up, no dc path} 3120 -530 0 0 0.25 0.25 {}
T {mos capacitor that holds out_b low at power-up against the ground load on out} 3120 -170 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -760 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -730 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -700 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -670 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 60 -640 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -160 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=in_b}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -340 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l6 lab=in_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 -520 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l9 lab=stack_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2100 -520 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l10 lab=out_b}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l12 lab=stack}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 -340 0 0 {name=M5 W=1.2 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l14 lab=stack_b}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l15 lab=out_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2100 -340 0 0 {name=M6 W=1.2 L=0.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -340 0 0 {name=l16 lab=in_b}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l17 lab=stack}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l18 lab=out}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -160 0 0 {name=M7 W=4.5 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l20 lab=out_b}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2100 -160 0 0 {name=M8 W=4.5 L=0.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l22 lab=in_b}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3000 -520 0 0 {name=M9 W=1.5 L=1.5 nf=1 mult=1 body=vdda model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -520 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 3020 -550 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 3020 -490 0 1 {name=l27 lab=vdda}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3000 -160 0 0 {name=M10 W=2 L=1.5 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l28 lab=out_b}
C {devices/lab_pin.sym} 3020 -190 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l30 lab=vss}
