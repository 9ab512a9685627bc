sampling switch 1 held on into the 1 pF capacitor, output noise integrated at vsamp
.param vdda=3.3 nmos=1 share=0.5
.include $ROOT/build/netlist/transmission_gate.spice

vvdda vdda 0 {vdda}

* nmos=0 holds the nmos gate low, so the pmos conducts alone
vgn gn 0 {nmos*vdda}
vgp gp 0 0

* vin through 50 ohm, as a share of vdda
vvin vin_source 0 {share*vdda} ac 1
rsource vin_source vin 50

xswitch vin vsamp gn gp vdda 0 transmission_gate
xsample vsamp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

* a test current for the capacitance wired straight to vsamp, idle during the noise run
iprobe 0 vsamp dc 0 ac 0

.control
set sqrnoise
op
echo "vsamp_v = $&v(vsamp)"
echo "mim_f = $&@c.xsample.c1[capacitance]"

* at 1 PHz every capacitance behind a series resistance of the device model has dropped out, so
* the figure must equal the mim; only then is kT/C of the mim the equipartition value of this network
alter vvin acmag=0
alter iprobe acmag=1
ac lin 1 1e15 1e15
let node_f = imag(1 / v(vsamp)) / (2 * pi * 1e15)
echo "node_f = $&node_f"
alter vvin acmag=1
alter iprobe acmag=0

* the device's internal nodes carry noise up to about 10 THz, so the band ends at 1 PHz; the last
* decade adds less than 0.1 %. The summary count only makes ngspice keep each device's share.
noise v(vsamp) vvin dec 20 1 1e15 10000
setplot noise2
echo "noise_power_v2 = $&onoise_total"
echo "source_power_v2 = $&onoise_total_rsource"
.endc
.end
