* bias supply sweep from 0 to 1.95 V
.include $ROOT/circuits/bias.sp

* ngspice's DC sweep does not converge on this block, so the supply rises at
* 10 mV/us instead, slowly enough that every point is a settled operating point.
Vsupply vcc 0 pwl(0 0 195u 1.95)
Vload vccl vcc 0
xbias vcc 0 vmir vb_pair vgn bias

.include $ROOT/benches/blocks/bias_load.inc

* R_L REPLICA
Vreplica rep 0 1.0
xrep1 rep rep1 0 rppd w=0.5u l=3.58u b=0
xrep2 rep1 rep2 0 rppd w=0.5u l=3.58u b=0
xrep3 rep2 rep3 0 rppd w=0.5u l=3.58u b=0
xrep4 rep3 rep4 0 rppd w=0.5u l=3.58u b=0
xrep5 rep4 rep5 0 rppd w=0.5u l=3.58u b=0
xrep6 rep5 0 0 rppd w=1u l=3.58u b=0

* The solver stalls where the core snaps on and where QC leaves saturation, unless
* the method is gear, gmin lower and the truncation error looser.
.options method=gear reltol=1e-4 gmin=1e-15 trtol=1

.control
save v(vcc) i(Vsupply) i(Vreplica) v(colp) v(emitp) v(xbias.vbg) v(xbias.x) v(xbias.e1) v(xbias.d2) v(xbias.e) v(xbias.c) v(xbias.cr) v(xbias.vbx) v(vmir) v(vb_pair)
tran 10n 195u 0 10n
let iref_ua = v(xbias.vbg) * (-i(Vreplica)) * 1e6
let iq_rc = v(vcc) - v(colp)
let vce_q1 = v(xbias.x) - v(xbias.e1)
let vce_q2 = v(xbias.d2) - v(xbias.e)
let vce_qr = v(xbias.cr)
let vce_qc = v(xbias.c) - v(xbias.cr)
let vce_qvb = v(xbias.vbx)
let vce_sink_pair = v(emitp)
let vcc_minus_vb_pair = v(vcc) - v(vb_pair)
let idd_ma = -i(Vsupply) * 1k

* SAMPLES
* Each sample is the average over the 0.2 us before the supply reaches the point,
* and its name ends in that supply in units of 10 mV.
foreach point 120 140 150 160 171 180 189 195
  let window = (time gt ($point * 1e-6 - 0.2e-6)) * (time le $point * 1e-6)
  foreach name iref_ua iq_rc vce_q1 vce_q2 vce_qr vce_qc vce_qvb vce_sink_pair vcc_minus_vb_pair idd_ma
    let value = mean({$name} * window) / mean(window)
    echo "{$name}_at_{$point} = $&value"
  end
end

* START-UP THRESHOLD
* Supply at which the reference first reaches 90 % of its value at 1.8 V
let at_nominal = mean(iref_ua * ((time gt 179.8u) * (time le 180u))) / mean((time gt 179.8u) * (time le 180u))
let below = iref_ua lt (0.9 * at_nominal)
let startup_supply_v = vecmax(v(vcc) * below * (time lt 180u))
print startup_supply_v
.endc
.end
