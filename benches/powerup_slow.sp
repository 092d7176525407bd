Wakquad power-up bench with a 1 ms supply ramp, which no capacitor can kick into life
.include dut.inc
.include nodeset.inc
.param vdd=1.8
* The op point is taken with supply_start at vdd, a steady supply. The ramps then start from 0 V.
.param supply_start={vdd} ramp=1m
Vcc vcc 0 dc {vdd} pwl(0 {supply_start} 10n {supply_start} {10n + ramp} {vdd})
Rlo lop lon 100
.save i(vcc) v(xdut.vmir)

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

* Every accepted step is written, at most 10 ns apart, so that a narrow peak on the
* way up is not lost between output points.
tran 1u 1.01m 0 10n
wrdata powerup_slow.dat i(vcc) v(xdut.vmir)
.endc
.end
