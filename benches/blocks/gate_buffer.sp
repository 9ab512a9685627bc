gate buffers of one phase, loaded by the transmission gate and its gate wiring
.param vdd=1.8 vdda=3.3 vin={vdda/2}
.include $ROOT/build/netlist/gate_buffer_n.spice
.include $ROOT/build/netlist/gate_buffer_p.spice
.include $ROOT/build/netlist/transmission_gate.spice

* level shifter stand-in with a quick fall and a slow, current-limited rise
.subckt shifter_standin in out vdda vss
xnfirst middle in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
xpfirst middle in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
xnsecond out middle vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5
xpsecond out middle vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.7
.ends

* supplies (vdd feeds nothing here, but every corner sets it)
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vbuffers buffers 0 {vdda}
vlevel level 0 {vin}

* a low request turns the switch on
vrequest request 0 pulse({vdda} 0 2n 150p 600p 12.5n 25n)
xshifter request in vdda 0 shifter_standin

xn in gkn buffers 0 gate_buffer_n
xp in gkp buffers 0 gate_buffer_p

* switch load with gate wiring
vsensen gkn gate_n 0
vsensep gkp gate_p 0
cwiren gate_n 0 20f
cwirep gate_p 0 20f
xswitch level level gate_n gate_p vdda 0 transmission_gate

.control
set num_threads=1
tran 2p 52n

let supply = mean(v(vdda))
let share_in = v(in)/v(vdda)
let share_n = v(gkn)/v(vdda)
let share_p = v(gkp)/v(vdda)

* crossings in the second period
meas tran in_on when share_in=0.5 fall=2
meas tran in_off when share_in=0.5 rise=2
meas tran gkn_on when share_n=0.5 rise=2
meas tran gkn_off when share_n=0.5 fall=2
meas tran gkp_on when share_p=0.5 fall=2
meas tran gkp_off when share_p=0.5 rise=2

let delay_n_on_ns = (gkn_on - in_on)*1e9
let delay_n_off_ns = (gkn_off - in_off)*1e9
let delay_p_on_ns = (gkp_on - in_on)*1e9
let delay_p_off_ns = (gkp_off - in_off)*1e9
let skew_on_ps = (gkn_on - gkp_on)*1e12
let skew_off_ps = (gkn_off - gkp_off)*1e12
print delay_n_on_ns delay_n_off_ns delay_p_on_ns delay_p_off_ns skew_on_ps skew_off_ps

* edges, 10 to 90 %
meas tran in_fall trig share_in val=0.9 fall=2 targ share_in val=0.1 fall=2
meas tran in_rise trig share_in val=0.1 rise=2 targ share_in val=0.9 rise=2
meas tran gkn_rise trig share_n val=0.1 rise=2 targ share_n val=0.9 rise=2
meas tran gkn_fall trig share_n val=0.9 fall=2 targ share_n val=0.1 fall=2
meas tran gkp_rise trig share_p val=0.1 rise=2 targ share_p val=0.9 rise=2
meas tran gkp_fall trig share_p val=0.9 fall=2 targ share_p val=0.1 fall=2
let in_fall_ps = in_fall*1e12
let in_rise_ps = in_rise*1e12
let gkn_rise_ps = gkn_rise*1e12
let gkn_fall_ps = gkn_fall*1e12
let gkp_rise_ps = gkp_rise*1e12
let gkp_fall_ps = gkp_fall*1e12
print in_fall_ps in_rise_ps gkn_rise_ps gkn_fall_ps gkp_rise_ps gkp_fall_ps

* power over one period
* gate_uw is the part that charges the switch gates and their wiring.
meas tran buffer_charge integ i(vbuffers) from=25n to=50n
meas tran gate_n_charge integ i(vsensen) from=25n to=37n
meas tran gate_p_charge integ i(vsensep) from=37n to=50n
let power_uw = -buffer_charge*supply/25n*1e6
let gate_uw = (gate_n_charge + gate_p_charge)*supply/25n*1e6
print power_uw gate_uw
.endc
.end
