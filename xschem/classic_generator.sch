v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -1170 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 40 -1140 0 0 {name=p3 lab=drive1}
C {devices/opin.sym} 40 -1110 0 0 {name=p4 lab=drive2}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -900 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l3 lab=clkb}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -780 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l6 lab=vss}
T {2/1: the inverted clock for nand 2, sized as the clock buffer of phase_generator} 180 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -900 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 520 -930 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 520 -870 0 1 {name=l9 lab=pd_b}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -780 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 520 -810 0 1 {name=l11 lab=pd_b}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l12 lab=vss}
T {0.84/0.42: minimum, as pd is static} 480 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -400 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l15 lab=nand1}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -400 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l16 lab=drive2}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l18 lab=nand1}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -400 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l19 lab=pd_b}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l21 lab=nand1}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l22 lab=drive2}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l23 lab=nand1}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l24 lab=nand1_n0}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l26 lab=nand1_n0}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l27 lab=nand1_n1}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l28 lab=pd_b}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l29 lab=nand1_n1}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l30 lab=vss}
T {nand3, 0.84 pmos and 1/0.15 stack as in phase_generator: the other phase's drive sits next to the output} 200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -400 0 0 {name=M11 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l31 lab=nand1}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l33 lab=delay1_1}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -280 0 0 {name=M12 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l34 lab=nand1}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l35 lab=delay1_1}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -400 0 0 {name=M13 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l37 lab=delay1_1}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l39 lab=delay1_2}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -280 0 0 {name=M14 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l40 lab=delay1_1}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l41 lab=delay1_2}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -400 0 0 {name=M15 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l43 lab=delay1_2}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l45 lab=delay1_3}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -280 0 0 {name=M16 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l46 lab=delay1_2}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l47 lab=delay1_3}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -400 0 0 {name=M17 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l49 lab=delay1_3}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l51 lab=delay1_4}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -280 0 0 {name=M18 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l52 lab=delay1_3}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l53 lab=delay1_4}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l54 lab=vss}
T {0.84/0.72 and 0.42/0.72: four long-channel stages, whose length sets 1.03 ns of non-overlap at tt, equal to clockphase} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -400 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l55 lab=delay1_4}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l57 lab=e1}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -280 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l58 lab=delay1_4}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l59 lab=e1}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -400 0 0 {name=M21 W=4 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l61 lab=e1}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l63 lab=drive1}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -280 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l64 lab=e1}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l65 lab=drive1}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l66 lab=vss}
T {2/1 then 4/2: the last drives two shifters and the other nand, as the 4/2 inverter of phase_generator drives its two shifters} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 400 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l67 lab=clkb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l69 lab=nand2}
C {sky130_fd_pr/pfet3_01v8.sym} 340 400 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 400 0 0 {name=l70 lab=drive1}
C {devices/lab_pin.sym} 360 370 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 360 430 0 1 {name=l72 lab=nand2}
C {sky130_fd_pr/pfet3_01v8.sym} 480 400 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 400 0 0 {name=l73 lab=pd_b}
C {devices/lab_pin.sym} 500 370 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 500 430 0 1 {name=l75 lab=nand2}
C {sky130_fd_pr/nfet3_01v8.sym} 620 400 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 400 0 0 {name=l76 lab=drive1}
C {devices/lab_pin.sym} 640 370 0 1 {name=l77 lab=nand2}
C {devices/lab_pin.sym} 640 430 0 1 {name=l78 lab=nand2_n0}
C {sky130_fd_pr/nfet3_01v8.sym} 620 500 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 500 0 0 {name=l79 lab=clkb}
C {devices/lab_pin.sym} 640 470 0 1 {name=l80 lab=nand2_n0}
C {devices/lab_pin.sym} 640 530 0 1 {name=l81 lab=nand2_n1}
C {sky130_fd_pr/nfet3_01v8.sym} 620 600 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 600 0 0 {name=l82 lab=pd_b}
C {devices/lab_pin.sym} 640 570 0 1 {name=l83 lab=nand2_n1}
C {devices/lab_pin.sym} 640 630 0 1 {name=l84 lab=vss}
T {nand3, 0.84 pmos and 1/0.15 stack as in phase_generator: the other phase's drive sits next to the output} 200 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 900 400 0 0 {name=M29 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l85 lab=nand2}
C {devices/lab_pin.sym} 920 370 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 1 {name=l87 lab=delay2_1}
C {sky130_fd_pr/nfet3_01v8.sym} 900 520 0 0 {name=M30 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 520 0 0 {name=l88 lab=nand2}
C {devices/lab_pin.sym} 920 490 0 1 {name=l89 lab=delay2_1}
C {devices/lab_pin.sym} 920 550 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 400 0 0 {name=M31 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l91 lab=delay2_1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l93 lab=delay2_2}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 520 0 0 {name=M32 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l94 lab=delay2_1}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l95 lab=delay2_2}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 400 0 0 {name=M33 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l97 lab=delay2_2}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l99 lab=delay2_3}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 520 0 0 {name=M34 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l100 lab=delay2_2}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l101 lab=delay2_3}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 400 0 0 {name=M35 W=0.84 L=0.72 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l103 lab=delay2_3}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l105 lab=delay2_4}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 520 0 0 {name=M36 W=0.42 L=0.72 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l106 lab=delay2_3}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l107 lab=delay2_4}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l108 lab=vss}
T {0.84/0.72 and 0.42/0.72: four long-channel stages, whose length sets 1.03 ns of non-overlap at tt, equal to clockphase} 900 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 400 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l109 lab=delay2_4}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l111 lab=e2}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 520 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l112 lab=delay2_4}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l113 lab=e2}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 400 0 0 {name=M39 W=4 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l115 lab=e2}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l117 lab=drive2}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 520 0 0 {name=M40 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l118 lab=e2}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l119 lab=drive2}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l120 lab=vss}
T {2/1 then 4/2: the last drives two shifters and the other nand, as the 4/2 inverter of phase_generator drives its two shifters} 1700 740 0 0 0.2 0.2 {}
