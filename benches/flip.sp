level shifters with their core drivers and buffers, core supply stepped from 1.05 V to 1.35 V in 10 mV
.param vdda=3.3 core=1800
.param vcore={core/1000}
.include $ROOT/benches/sources.spice
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/build/netlist/gate_buffer_n.spice
.include $ROOT/build/netlist/gate_buffer_p.spice
.include $ROOT/build/netlist/transmission_gate.spice

vvdda vdda 0 {vdda}

* one core supply a shifter, stepped together
vcore1n core1n 0 {vcore}
vcore1p core1p 0 {vcore}
vcore2n core2n 0 {vcore}
vcore2p core2p 0 {vcore}

* input low turns the phase on, so the output falls first, then rises
vsource1n source1n 0 pulse({vcore} 0 2n 200p 200p 10n 25n)
vsource1p source1p 0 pulse({vcore} 0 2n 200p 200p 10n 25n)
vsource2n source2n 0 pulse({vcore} 0 2n 200p 200p 10n 25n)
vsource2p source2p 0 pulse({vcore} 0 2n 200p 200p 10n 25n)
xinvert1n source1n drive1n core1n 0 core_inverter
xinvert1p source1p drive1p core1p 0 core_inverter
xinvert2n source2n drive2n core2n 0 core_inverter
xinvert2p source2p drive2p core2p 0 core_inverter
xdriver1n drive1n in_1n core1n 0 core_driver
xdriver1p drive1p in_1p core1p 0 core_driver
xdriver2n drive2n in_2n core2n 0 core_driver
xdriver2p drive2p in_2p core2p 0 core_driver

xshift1n in_1n out_1n core1n vdda 0 level_shifter
xshift1p in_1p out_1p core1p vdda 0 level_shifter
xshift2n in_2n out_2n core2n vdda 0 level_shifter
xshift2p in_2p out_2p core2p vdda 0 level_shifter
xbuffer1n out_1n g1n vdda 0 gate_buffer_n
xbuffer1p out_1p g1p vdda 0 gate_buffer_p
xbuffer2n out_2n g2n vdda 0 gate_buffer_n
xbuffer2p out_2p g2p vdda 0 gate_buffer_p
xswitch1 vmid vmid g1n g1p vdda 0 transmission_gate
xswitch2 vmid vmid g2n g2p vdda 0 transmission_gate
vvmid vmid 0 {vdda/2}

* a device on fixed bias alone, whose threshold moves between steps only if reset drew new mismatch;
* the switch nmos moved by up to 0.09 mV with the operating point that each step ends in
xprobe vdda vdda 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(core1n) v(vdda) v(in_1n) v(out_1n) v(in_1p) v(out_1p) v(in_2n) v(out_2n) v(in_2p) v(out_2p)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach step 1050 1060 1070 1080 1090 1100 1110 1120 1130 1140 1150 1160 1170 1180 1190 1200 1210 1220 1230 1240 1250 1260 1270 1280 1290 1300 1310 1320 1330 1340 1350
  alterparam core = $step
  reset
  tran 10p 24n 0 30p
  let vdd = v(core1n)
  wrdata flip_{$step}.txt vdd vdda in_1n out_1n in_1p out_1p in_2n out_2n in_2p out_2p
  let threshold = @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vth]
  echo $step $&threshold >> probe.txt
  destroy all
end
.endc
.end
