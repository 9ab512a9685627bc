v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -1170 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} 40 -1140 0 0 {name=p3 lab=d1}
C {devices/ipin.sym} 40 -1110 0 0 {name=p4 lab=d2}
C {devices/opin.sym} 40 -1080 0 0 {name=p5 lab=drive1}
C {devices/opin.sym} 40 -1050 0 0 {name=p6 lab=drive2}
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=vss}
T {clock buffers, 1/0.15 and 2/0.15: drive both latches and the synchroniser} 200 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -900 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l3 lab=clkb}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -780 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -900 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -900 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 380 -930 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 380 -870 0 1 {name=l9 lab=clk_i}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -780 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -780 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 380 -810 0 1 {name=l11 lab=clk_i}
C {devices/lab_pin.sym} 380 -750 0 1 {name=l12 lab=vss}
T {pd release synchroniser, two flops on rising clk, minimum size: timing is not critical here} 600 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -780 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 620 -810 0 1 {name=l14 lab=m0a}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l15 lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -900 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l16 lab=clk_i}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l17 lab=pd}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l18 lab=m0a}
C {sky130_fd_pr/pfet3_01v8.sym} 740 -900 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -900 0 0 {name=l19 lab=m0a}
C {devices/lab_pin.sym} 760 -930 0 1 {name=l20 lab=m0b_p}
C {devices/lab_pin.sym} 760 -870 0 1 {name=l21 lab=m0b}
C {sky130_fd_pr/nfet3_01v8.sym} 740 -780 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -780 0 0 {name=l22 lab=m0a}
C {devices/lab_pin.sym} 760 -810 0 1 {name=l23 lab=m0b}
C {devices/lab_pin.sym} 760 -750 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -900 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -900 0 0 {name=l25 lab=m0b}
C {devices/lab_pin.sym} 900 -930 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 900 -870 0 1 {name=l27 lab=m0c}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -780 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -780 0 0 {name=l28 lab=m0b}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l29 lab=m0c}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 -780 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l31 lab=clk_i}
C {devices/lab_pin.sym} 1040 -810 0 1 {name=l32 lab=m0a}
C {devices/lab_pin.sym} 1040 -750 0 1 {name=l33 lab=m0c}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -900 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l34 lab=clkb}
C {devices/lab_pin.sym} 1040 -930 0 1 {name=l35 lab=m0c}
C {devices/lab_pin.sym} 1040 -870 0 1 {name=l36 lab=m0a}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -780 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -780 0 0 {name=l37 lab=clk_i}
C {devices/lab_pin.sym} 1180 -810 0 1 {name=l38 lab=s0a}
C {devices/lab_pin.sym} 1180 -750 0 1 {name=l39 lab=m0b}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -900 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -900 0 0 {name=l40 lab=clkb}
C {devices/lab_pin.sym} 1180 -930 0 1 {name=l41 lab=m0b}
C {devices/lab_pin.sym} 1180 -870 0 1 {name=l42 lab=s0a}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -900 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l43 lab=s0a}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l45 lab=q1}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -780 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -780 0 0 {name=l46 lab=s0a}
C {devices/lab_pin.sym} 1320 -810 0 1 {name=l47 lab=q1}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l49 lab=q1}
C {devices/lab_pin.sym} 1460 -630 0 1 {name=l50 lab=s0c_p}
C {devices/lab_pin.sym} 1460 -570 0 1 {name=l51 lab=s0c}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 -480 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l52 lab=q1}
C {devices/lab_pin.sym} 1460 -510 0 1 {name=l53 lab=s0c}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -480 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l55 lab=clkb}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l56 lab=s0a}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l57 lab=s0c}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -600 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l58 lab=clk_i}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l59 lab=s0c}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l60 lab=s0a}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -780 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l61 lab=clkb}
C {devices/lab_pin.sym} 1520 -810 0 1 {name=l62 lab=m1a}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l63 lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -900 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l64 lab=clk_i}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l65 lab=q1}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l66 lab=m1a}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -900 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l67 lab=m1a}
C {devices/lab_pin.sym} 1660 -930 0 1 {name=l68 lab=m1b_p}
C {devices/lab_pin.sym} 1660 -870 0 1 {name=l69 lab=m1b}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 -780 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l70 lab=m1a}
C {devices/lab_pin.sym} 1660 -810 0 1 {name=l71 lab=m1b}
C {devices/lab_pin.sym} 1660 -750 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 -900 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -900 0 0 {name=l73 lab=m1b}
C {devices/lab_pin.sym} 1800 -930 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1800 -870 0 1 {name=l75 lab=m1c}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 -780 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -780 0 0 {name=l76 lab=m1b}
C {devices/lab_pin.sym} 1800 -810 0 1 {name=l77 lab=m1c}
C {devices/lab_pin.sym} 1800 -750 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 -780 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -780 0 0 {name=l79 lab=clk_i}
C {devices/lab_pin.sym} 1940 -810 0 1 {name=l80 lab=m1a}
C {devices/lab_pin.sym} 1940 -750 0 1 {name=l81 lab=m1c}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -900 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -900 0 0 {name=l82 lab=clkb}
C {devices/lab_pin.sym} 1940 -930 0 1 {name=l83 lab=m1c}
C {devices/lab_pin.sym} 1940 -870 0 1 {name=l84 lab=m1a}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -780 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -780 0 0 {name=l85 lab=clk_i}
C {devices/lab_pin.sym} 2080 -810 0 1 {name=l86 lab=s1a}
C {devices/lab_pin.sym} 2080 -750 0 1 {name=l87 lab=m1b}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 -900 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l88 lab=clkb}
C {devices/lab_pin.sym} 2080 -930 0 1 {name=l89 lab=m1b}
C {devices/lab_pin.sym} 2080 -870 0 1 {name=l90 lab=s1a}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -900 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l91 lab=s1a}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l93 lab=q2}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -780 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -780 0 0 {name=l94 lab=s1a}
C {devices/lab_pin.sym} 2220 -810 0 1 {name=l95 lab=q2}
C {devices/lab_pin.sym} 2220 -750 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 -600 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l97 lab=q2}
C {devices/lab_pin.sym} 2360 -630 0 1 {name=l98 lab=s1c_p}
C {devices/lab_pin.sym} 2360 -570 0 1 {name=l99 lab=s1c}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 -480 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l100 lab=q2}
C {devices/lab_pin.sym} 2360 -510 0 1 {name=l101 lab=s1c}
C {devices/lab_pin.sym} 2360 -450 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -480 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -480 0 0 {name=l103 lab=clkb}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=l104 lab=s1a}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l105 lab=s1c}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -600 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l106 lab=clk_i}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l107 lab=s1c}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l108 lab=s1a}
T {asserted at once, released after two rising clk edges, so request 1 sets first} 2500 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -900 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l109 lab=pd}
C {devices/lab_pin.sym} 2520 -930 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2520 -870 0 1 {name=l111 lab=en_p}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -800 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l112 lab=q2}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l113 lab=en_p}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l114 lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -680 0 0 {name=M39 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -680 0 0 {name=l115 lab=pd}
C {devices/lab_pin.sym} 2520 -710 0 1 {name=l116 lab=en}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 -680 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -680 0 0 {name=l118 lab=q2}
C {devices/lab_pin.sym} 2660 -710 0 1 {name=l119 lab=en}
C {devices/lab_pin.sym} 2660 -650 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -900 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l121 lab=en}
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l123 lab=pd_hold}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -780 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -780 0 0 {name=l124 lab=en}
C {devices/lab_pin.sym} 2820 -810 0 1 {name=l125 lab=pd_hold}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=l126 lab=vss}
T {request 1: set while clk is high once g2n is seen low, granted by the arbiter, held until g1n is seen high} 200 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -300 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l127 lab=d1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l129 lab=high1}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -180 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l130 lab=d1}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l131 lab=high1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -300 0 0 {name=M53 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l157 lab=pd_hold}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l159 lab=reset1_p}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -200 0 0 {name=M54 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l160 lab=clkb}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l161 lab=reset1_p}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l162 lab=reset1}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -200 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l163 lab=high1}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l164 lab=reset1_p}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l165 lab=reset1}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -80 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l166 lab=clkb}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l167 lab=reset1}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l168 lab=reset1_n}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 20 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l169 lab=high1}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l170 lab=reset1_n}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -80 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l172 lab=pd_hold}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l173 lab=reset1}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l174 lab=vss}
T {aoi21: pd clears the request over its hold and its clock} 1100 120 0 0 0.2 0.2 {}
T {request 2: set while clk is low once g1n is seen low, granted by the arbiter, held until g2n is seen high} 200 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 600 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l223 lab=d2}
C {devices/lab_pin.sym} 220 570 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l225 lab=high2}
C {sky130_fd_pr/nfet3_01v8.sym} 200 720 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l226 lab=d2}
C {devices/lab_pin.sym} 220 690 0 1 {name=l227 lab=high2}
C {devices/lab_pin.sym} 220 750 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 600 0 0 {name=M84 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l253 lab=pd_hold}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l255 lab=reset2_p}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 700 0 0 {name=M85 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l256 lab=clk_i}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l257 lab=reset2_p}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l258 lab=reset2}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 700 0 0 {name=M86 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l259 lab=high2}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l260 lab=reset2_p}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l261 lab=reset2}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 820 0 0 {name=M87 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l262 lab=clk_i}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l263 lab=reset2}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l264 lab=reset2_n}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 920 0 0 {name=M88 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l265 lab=high2}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l266 lab=reset2_n}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 820 0 0 {name=M89 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l268 lab=pd_hold}
C {devices/lab_pin.sym} 1260 790 0 1 {name=l269 lab=reset2}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l270 lab=vss}
T {aoi21: pd clears the request over its hold and its clock} 1100 1020 0 0 0.2 0.2 {}
T {pd sets both flops at once: each flop's forward and feedback inverter is a nor2 with pd, so every release waits two rising clk edges} 200 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 1500 0 0 {name=M105 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l319 lab=pd}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l321 lab=m0b_p}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1620 0 0 {name=M106 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l322 lab=pd}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l323 lab=m0b}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1500 0 0 {name=M107 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l325 lab=pd}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l327 lab=s0c_p}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1620 0 0 {name=M108 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1620 0 0 {name=l328 lab=pd}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l329 lab=s0c}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1500 0 0 {name=M109 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l331 lab=pd}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l333 lab=m1b_p}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1620 0 0 {name=M110 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1620 0 0 {name=l334 lab=pd}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l335 lab=m1b}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 1500 0 0 {name=M111 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l337 lab=pd}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l339 lab=s1c_p}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1620 0 0 {name=M112 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1620 0 0 {name=l340 lab=pd}
C {devices/lab_pin.sym} 1120 1590 0 1 {name=l341 lab=s1c}
C {devices/lab_pin.sym} 1120 1650 0 1 {name=l342 lab=vss}
T {0.5/0.15 and 1/0.15 inverter: the inverted buffered clock for the phase 2 set enable} 480 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -900 0 0 {name=M201 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l1001 lab=clk_i}
C {devices/lab_pin.sym} 540 -930 0 1 {name=l1002 lab=vdd}
C {devices/lab_pin.sym} 540 -870 0 1 {name=l1003 lab=clk_ib}
C {sky130_fd_pr/nfet3_01v8.sym} 520 -780 0 0 {name=M202 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -780 0 0 {name=l1004 lab=clk_i}
C {devices/lab_pin.sym} 540 -810 0 1 {name=l1005 lab=clk_ib}
C {devices/lab_pin.sym} 540 -750 0 1 {name=l1006 lab=vss}
T {nor3, 1.5/0.15 pull-up stack: each set enable needs the clock and the buffered clock at its level, so the two enables are never open together} 400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -300 0 0 {name=M203 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l1007 lab=clkb}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l1008 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1009 lab=enable1_a}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 0 {name=M204 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1010 lab=clk_ib}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1011 lab=enable1_a}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l1012 lab=enable1_b}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -100 0 0 {name=M205 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l1013 lab=pd_hold}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l1014 lab=enable1_b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l1015 lab=enable1}
C {sky130_fd_pr/nfet3_01v8.sym} 540 20 0 0 {name=M206 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l1016 lab=clkb}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l1017 lab=enable1}
C {devices/lab_pin.sym} 560 50 0 1 {name=l1018 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 680 20 0 0 {name=M207 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 20 0 0 {name=l1019 lab=clk_ib}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l1020 lab=enable1}
C {devices/lab_pin.sym} 700 50 0 1 {name=l1021 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 820 20 0 0 {name=M208 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 20 0 0 {name=l1022 lab=pd_hold}
C {devices/lab_pin.sym} 840 -10 0 1 {name=l1023 lab=enable1}
C {devices/lab_pin.sym} 840 50 0 1 {name=l1024 lab=vss}
T {arbiter, low for a granted request: the other side's node sits at the foot of the stack and on a 2/0.15 pull-up, so a held request keeps the other off, and the loop input d sits next to the output} 1500 180 0 0 0.2 0.2 {}
T {the reset pulls the node up through one 2/0.15 device, because that edge starts the turn-off of this phase} 1500 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -300 0 0 {name=M209 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l1025 lab=arbiter2}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l1026 lab=vdd}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l1027 lab=arbiter1}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -300 0 0 {name=M210 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l1028 lab=reset1}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=l1029 lab=vdd}
C {devices/lab_pin.sym} 1660 -270 0 1 {name=l1030 lab=arbiter1}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 -300 0 0 {name=M211 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l1031 lab=d2}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l1032 lab=vdd}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l1033 lab=arbiter1_pull}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -300 0 0 {name=M212 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l1034 lab=enable1}
C {devices/lab_pin.sym} 1940 -330 0 1 {name=l1035 lab=vdd}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l1036 lab=arbiter1_pull}
C {sky130_fd_pr/pfet3_01v8.sym} 1850 -200 0 0 {name=M213 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l1037 lab=hold1}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l1038 lab=arbiter1_pull}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l1039 lab=arbiter1}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -80 0 0 {name=M214 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l1040 lab=d2}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l1041 lab=arbiter1}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l1042 lab=arbiter1_set}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 20 0 0 {name=M215 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l1043 lab=enable1}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l1044 lab=arbiter1_set}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l1045 lab=arbiter1_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 -80 0 0 {name=M216 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l1046 lab=hold1}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l1047 lab=arbiter1}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l1048 lab=arbiter1_hold}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 20 0 0 {name=M217 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l1049 lab=reset1}
C {devices/lab_pin.sym} 1660 -10 0 1 {name=l1050 lab=arbiter1_hold}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l1051 lab=arbiter1_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 1570 120 0 0 {name=M218 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1550 120 0 0 {name=l1052 lab=arbiter2}
C {devices/lab_pin.sym} 1590 90 0 1 {name=l1053 lab=arbiter1_foot}
C {devices/lab_pin.sym} 1590 150 0 1 {name=l1054 lab=vss}
T {hold inverter, 0.5/0.15 and 1/0.15, latches the request on its own gain, apart from the filter} 2200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -300 0 0 {name=M219 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l1055 lab=arbiter1}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l1056 lab=vdd}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l1057 lab=hold1}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -180 0 0 {name=M220 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l1058 lab=arbiter1}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l1059 lab=hold1}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l1060 lab=vss}
T {filter: an inverter of this node supplied from the other node, so no grant passes while the two are within a threshold of each other} 2500 180 0 0 0.2 0.2 {}
T {4/2 inverter from the grant drives both shifters, because every delay here adds to the loop that limits the clock rate} 2500 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -300 0 0 {name=M221 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l1061 lab=arbiter1}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l1062 lab=arbiter2}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l1063 lab=grant1}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -180 0 0 {name=M222 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -180 0 0 {name=l1064 lab=arbiter1}
C {devices/lab_pin.sym} 2520 -210 0 1 {name=l1065 lab=grant1}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l1066 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 -300 0 0 {name=M223 W=4 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -300 0 0 {name=l1067 lab=grant1}
C {devices/lab_pin.sym} 2780 -330 0 1 {name=l1068 lab=vdd}
C {devices/lab_pin.sym} 2780 -270 0 1 {name=l1069 lab=drive1}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 -180 0 0 {name=M224 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -180 0 0 {name=l1070 lab=grant1}
C {devices/lab_pin.sym} 2780 -210 0 1 {name=l1071 lab=drive1}
C {devices/lab_pin.sym} 2780 -150 0 1 {name=l1072 lab=vss}
T {nor3, 1.5/0.15 pull-up stack: each set enable needs the clock and the buffered clock at its level, so the two enables are never open together} 400 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 600 0 0 {name=M225 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l1073 lab=clk}
C {devices/lab_pin.sym} 420 570 0 1 {name=l1074 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l1075 lab=enable2_a}
C {sky130_fd_pr/pfet3_01v8.sym} 400 700 0 0 {name=M226 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 700 0 0 {name=l1076 lab=clk_i}
C {devices/lab_pin.sym} 420 670 0 1 {name=l1077 lab=enable2_a}
C {devices/lab_pin.sym} 420 730 0 1 {name=l1078 lab=enable2_b}
C {sky130_fd_pr/pfet3_01v8.sym} 400 800 0 0 {name=M227 W=1.5 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l1079 lab=pd_hold}
C {devices/lab_pin.sym} 420 770 0 1 {name=l1080 lab=enable2_b}
C {devices/lab_pin.sym} 420 830 0 1 {name=l1081 lab=enable2}
C {sky130_fd_pr/nfet3_01v8.sym} 540 920 0 0 {name=M228 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 920 0 0 {name=l1082 lab=clk}
C {devices/lab_pin.sym} 560 890 0 1 {name=l1083 lab=enable2}
C {devices/lab_pin.sym} 560 950 0 1 {name=l1084 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 680 920 0 0 {name=M229 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 920 0 0 {name=l1085 lab=clk_i}
C {devices/lab_pin.sym} 700 890 0 1 {name=l1086 lab=enable2}
C {devices/lab_pin.sym} 700 950 0 1 {name=l1087 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 820 920 0 0 {name=M230 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 920 0 0 {name=l1088 lab=pd_hold}
C {devices/lab_pin.sym} 840 890 0 1 {name=l1089 lab=enable2}
C {devices/lab_pin.sym} 840 950 0 1 {name=l1090 lab=vss}
T {arbiter, low for a granted request: the other side's node sits at the foot of the stack and on a 2/0.15 pull-up, so a held request keeps the other off, and the loop input d sits next to the output} 1500 1080 0 0 0.2 0.2 {}
T {the reset pulls the node up through one 2/0.15 device, because that edge starts the turn-off of this phase} 1500 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 600 0 0 {name=M231 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l1091 lab=arbiter1}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l1092 lab=vdd}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l1093 lab=arbiter2}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 600 0 0 {name=M232 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l1094 lab=reset2}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l1095 lab=vdd}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l1096 lab=arbiter2}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 600 0 0 {name=M233 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l1097 lab=d1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l1098 lab=vdd}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l1099 lab=arbiter2_pull}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 600 0 0 {name=M234 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l1100 lab=enable2}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l1101 lab=vdd}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l1102 lab=arbiter2_pull}
C {sky130_fd_pr/pfet3_01v8.sym} 1850 700 0 0 {name=M235 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1830 700 0 0 {name=l1103 lab=hold2}
C {devices/lab_pin.sym} 1870 670 0 1 {name=l1104 lab=arbiter2_pull}
C {devices/lab_pin.sym} 1870 730 0 1 {name=l1105 lab=arbiter2}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 820 0 0 {name=M236 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 820 0 0 {name=l1106 lab=d1}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l1107 lab=arbiter2}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l1108 lab=arbiter2_set}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 920 0 0 {name=M237 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l1109 lab=enable2}
C {devices/lab_pin.sym} 1520 890 0 1 {name=l1110 lab=arbiter2_set}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l1111 lab=arbiter2_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 820 0 0 {name=M238 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l1112 lab=hold2}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l1113 lab=arbiter2}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l1114 lab=arbiter2_hold}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 920 0 0 {name=M239 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l1115 lab=reset2}
C {devices/lab_pin.sym} 1660 890 0 1 {name=l1116 lab=arbiter2_hold}
C {devices/lab_pin.sym} 1660 950 0 1 {name=l1117 lab=arbiter2_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 1570 1020 0 0 {name=M240 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1550 1020 0 0 {name=l1118 lab=arbiter1}
C {devices/lab_pin.sym} 1590 990 0 1 {name=l1119 lab=arbiter2_foot}
C {devices/lab_pin.sym} 1590 1050 0 1 {name=l1120 lab=vss}
T {hold inverter, 0.5/0.15 and 1/0.15, latches the request on its own gain, apart from the filter} 2200 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 600 0 0 {name=M241 W=1 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l1121 lab=arbiter2}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l1122 lab=vdd}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l1123 lab=hold2}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 720 0 0 {name=M242 W=0.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l1124 lab=arbiter2}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l1125 lab=hold2}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l1126 lab=vss}
T {filter: an inverter of this node supplied from the other node, so no grant passes while the two are within a threshold of each other} 2500 1080 0 0 0.2 0.2 {}
T {4/2 inverter from the grant drives both shifters, because every delay here adds to the loop that limits the clock rate} 2500 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 600 0 0 {name=M243 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l1127 lab=arbiter2}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l1128 lab=arbiter1}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l1129 lab=grant2}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 720 0 0 {name=M244 W=1.5 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 720 0 0 {name=l1130 lab=arbiter2}
C {devices/lab_pin.sym} 2520 690 0 1 {name=l1131 lab=grant2}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l1132 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 600 0 0 {name=M245 W=4 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l1133 lab=grant2}
C {devices/lab_pin.sym} 2780 570 0 1 {name=l1134 lab=vdd}
C {devices/lab_pin.sym} 2780 630 0 1 {name=l1135 lab=drive2}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 720 0 0 {name=M246 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 720 0 0 {name=l1136 lab=grant2}
C {devices/lab_pin.sym} 2780 690 0 1 {name=l1137 lab=drive2}
C {devices/lab_pin.sym} 2780 750 0 1 {name=l1138 lab=vss}
