Wakquad power-up bench, no LO
.include dut.inc
.include nodeset.inc
.include hbt_probes.inc
.param vdd=1.8
* The op point is taken with supply_start at vdd, a steady supply. The ramps then start from 0 V.
.param supply_start={vdd} ramp=100n
Vcc vcc 0 dc {vdd} pwl(0 {supply_start} 10n {supply_start} {10n + ramp} {vdd})
Rlo lop lon 100
.save i(vcc) v(ip) v(in) v(qp) v(qn) v(xdut.vmir) v(xdut.vb_pair)

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op
let idd = i(vcc)
let vmir = v(xdut.vmir)
wrdata powerup_op.dat idd vmir
alterparam supply_start = 0
reset

* 100 NS RAMP
* The run goes on 3 us past the ramp, so that the ripple window after settling holds
* a dozen periods of the core loop's 8 MHz crossing.
tran 100p 3.11u 0 1n
wrdata powerup_fast.dat i(vcc) v(ip) v(in) v(qp) v(qn) v(xdut.vmir) v(xdut.vb_pair)
.endc
.end
