* bias operating point with the pair on the NMOS sinks and the four drivers on VMIR
.include $ROOT/circuits/bias.sp

Vsupply vcc 0 pwl(0 0 100n {vdd})
Vload vccl 0 pwl(0 0 100n {vdd})
xbias vcc 0 vmir vb_pair vgn bias

.include $ROOT/benches/blocks/bias_load.inc

* R_L REPLICA
* Same units as R_L, so that the reference current reads as VBG over R_L.
Vreplica rep 0 1.0
xrep1 rep rep1 0 rppd w=0.5u l=3.58u b=0
xrep2 rep1 rep2 0 rppd w=0.5u l=3.58u b=0
xrep3 rep2 rep3 0 rppd w=0.5u l=3.58u b=0
xrep4 rep3 rep4 0 rppd w=0.5u l=3.58u b=0
xrep5 rep4 rep5 0 rppd w=0.5u l=3.58u b=0
xrep6 rep5 0 0 rppd w=1u l=3.58u b=0

* The default trapezoidal method stalls on the HBT thermal nodes during the ramp.
.options method=gear reltol=1e-4

.control
* Neither Newton nor ngspice's optran finds this point at every corner, so the
* operating point is read at the end of a 3 us settle after the ramp.
save all @n.xbias.xmncl.nsg13_hv_nmos[ids]
tran 1n 3.1u 0 1n
let last = length(time) - 1
let before = last - 200
let vmir_drift_uv = (v(vmir)[last] - v(vmir)[before]) * 1e6
let vbg = v(xbias.vbg)[last]
let rl_kohm = 1.0 / (-i(Vreplica)[last]) / 1k
let iref_ua = vbg / rl_kohm * 1k
let vmir_v = v(vmir)[last]
let vb_pair_v = v(vb_pair)[last]
let vcc_minus_vb_pair = v(vcc)[last] - v(vb_pair)[last]
let iq_rc_p = v(vccl)[last] - v(colp)[last]
let iq_rc_n = v(vccl)[last] - v(coln)[last]
let irc_driver = (4*v(vccl)[last] - v(top1)[last] - v(top2)[last] - v(top3)[last] - v(top4)[last]) / 4
let vce_q1 = v(xbias.x)[last] - v(xbias.e1)[last]
let vce_q2 = v(xbias.d2)[last] - v(xbias.e)[last]
let vce_qr = v(xbias.cr)[last]
let vce_qc = v(xbias.c)[last] - v(xbias.cr)[last]
let vce_qvb = v(xbias.vbx)[last]
let vce_sink_pair = v(emitp)[last]
let vce_pair = v(colp)[last] - v(emitp)[last]
let vce_sink_driver = v(xdriver1.out)[last]
let leak_clamp_na = @n.xbias.xmncl.nsg13_hv_nmos[ids][last] * 1e9
let vbc_q2 = v(xbias.vbg)[last] - v(xbias.d2)[last]
let idd_bias_ma = -i(Vsupply)[last] * 1k
let idd_load_ma = -i(Vload)[last] * 1k
print vbg rl_kohm iref_ua vmir_v vb_pair_v vcc_minus_vb_pair
print iq_rc_p iq_rc_n irc_driver
print vce_q1 vce_q2 vce_qr vce_qc vce_qvb vce_sink_pair vce_pair vce_sink_driver vbc_q2
print idd_bias_ma idd_load_ma vmir_drift_uv leak_clamp_na
.endc
.end
