* bias start-up from a supply ramp, 100 ns and 1 ms
.include $ROOT/circuits/bias.sp
.param ramp=100n

Vsupply vcc live pwl(0 0 {ramp} {vdd})
Vlive live 0 0
Vload vccl vcc 0
xbias vcc 0 vmir vb_pair vgn bias

.include $ROOT/benches/blocks/bias_load.inc

* The default trapezoidal method stalls on the HBT thermal nodes during the ramp.
.options method=gear reltol=1e-4

.control
save i(Vsupply) i(Vload) v(vmir) v(xbias.vbg) v(vcc)

* 100 NS RAMP
* Steps are fixed at 1 ns, and the settling time counts from the end of the ramp.
tran 1n 3.12u 0 1n
let tr = 100n
let tail = time ge 2.8u
let after = time ge tr
let idd = -i(Vsupply)
let idd_bias = -i(Vsupply) + i(Vload)
let fast_idd_ma = mean(idd * tail) / mean(tail) * 1k
let fast_idd_bias_ma = mean(idd_bias * tail) / mean(tail) * 1k
let fast_vmir = mean(v(vmir) * tail) / mean(tail)
let fast_vbg = mean(v(xbias.vbg) * tail) / mean(tail)
let outside = abs(idd * 1k - fast_idd_ma) gt (0.01 * fast_idd_ma)
let fast_settle_ns = vecmax(time * outside * after) * 1e9 - 100
if fast_settle_ns < 0
  let fast_settle_ns = 0
end
let outside_bias = abs(idd_bias * 1k - fast_idd_bias_ma) gt (0.01 * fast_idd_bias_ma)
let fast_settle_bias_ns = vecmax(time * outside_bias * after) * 1e9 - 100
if fast_settle_bias_ns < 0
  let fast_settle_bias_ns = 0
end
let fast_vbg_overshoot_mv = (vecmax(v(xbias.vbg) * after) - fast_vbg) * 1k
let fast_vmir_overshoot_mv = (vecmax(v(vmir) * after) - fast_vmir) * 1k
let fast_vmir_tail_pp_mv = (vecmax(v(vmir) * tail) - vecmin(v(vmir) * tail + 10 * (1 - tail))) * 1k
* Ringing shows as an undershoot after the highest point of the settling.
let peak = vecmax(v(xbias.vbg) * after)
let past = time ge vecmin(time + 1 - (v(xbias.vbg) ge peak) * after)
let fast_vbg_undershoot_mv = (fast_vbg - vecmin(v(xbias.vbg) + 10 * (1 - past))) * 1k
let peak = vecmax(v(vmir) * after)
let past = time ge vecmin(time + 1 - (v(vmir) ge peak) * after)
let fast_vmir_undershoot_mv = (fast_vmir - vecmin(v(vmir) + 10 * (1 - past))) * 1k
let fast_idd_peak_ma = vecmax(idd) * 1k
print fast_settle_ns fast_settle_bias_ns fast_idd_ma fast_idd_bias_ma fast_vmir fast_vbg
print fast_vbg_overshoot_mv fast_vmir_overshoot_mv fast_vmir_tail_pp_mv fast_idd_peak_ma
print fast_vbg_undershoot_mv fast_vmir_undershoot_mv
let vdd_live = v(vcc)[length(v(vcc)) - 1]
set vdd_live = $&vdd_live

* 1 MS RAMP
* The solver stalls where the core snaps on and where QC leaves saturation on this
* ramp, unless gmin is lower, the truncation error looser and the steps 10 ns.
alterparam ramp = 1m
reset
option gmin=1e-15 trtol=1
tran 10n 1.2m 0 10n
let tr = 1m
let tail = time ge 1.15m
let after = time ge tr
let idd = -i(Vsupply)
let idd_bias = -i(Vsupply) + i(Vload)
let slow_idd_ma = mean(idd * tail) / mean(tail) * 1k
let slow_idd_bias_ma = mean(idd_bias * tail) / mean(tail) * 1k
let slow_vmir = mean(v(vmir) * tail) / mean(tail)
let slow_vbg = mean(v(xbias.vbg) * tail) / mean(tail)
let outside = abs(idd * 1k - slow_idd_ma) gt (0.01 * slow_idd_ma)
let slow_settle_ns = vecmax(time * outside * after) * 1e9 - 1e6
if slow_settle_ns < 0
  let slow_settle_ns = 0
end
let slow_vbg_overshoot_mv = (vecmax(v(xbias.vbg) * after) - slow_vbg) * 1k
let slow_vmir_overshoot_mv = (vecmax(v(vmir) * after) - slow_vmir) * 1k
print slow_settle_ns slow_idd_ma slow_idd_bias_ma slow_vmir slow_vbg
print slow_vbg_overshoot_mv slow_vmir_overshoot_mv

* LIVE STATE
* Newton alone does not always find the live point from the nodesets, so the
* operating point comes from ngspice's own pseudo-transient, which ramps Vlive over 1 us.
alter @Vsupply[pwl] = [ 0 0 1 0 ]
alter Vlive dc = $vdd_live
option gmin=1e-12 trtol=7
optran 1 0 0 0.1n 2u 1u
op
let op_idd_ma = -i(Vsupply) * 1k
let op_idd_bias_ma = (-i(Vsupply) + i(Vload)) * 1k
let op_vmir = v(vmir)
let fast_idd_ratio = tran1.fast_idd_ma / op_idd_ma
let fast_vmir_ratio = tran1.fast_vmir / op_vmir
let slow_idd_ratio = tran2.slow_idd_ma / op_idd_ma
let slow_vmir_ratio = tran2.slow_vmir / op_vmir
print op_idd_ma op_idd_bias_ma op_vmir
print fast_idd_ratio fast_vmir_ratio slow_idd_ratio slow_vmir_ratio
.endc
.end
