Wakquad loop gain of the bias core, broken at VLOOP_CORE by Tian's method
.include dut.inc
.include nodeset.inc
.param vdd=1.8
* The op point and the .ac runs take supply_start at vdd, a steady supply. The ramp then starts from 0 V.
.param supply_start={vdd} ramp=100n
Vcc vcc 0 dc {vdd} pwl(0 {supply_start} 10n {supply_start} {10n + ramp} {vdd})
Rlo lop lon 100

* CURRENT PROBE
* Injects into x, the forward side of the break (M3, MR and CC). VLOOP_CORE runs from
* xq, the return side, to x, so its current flows from the return side to the forward side.
Iprobe 0 xdut.xbias.x dc 0 ac 0

.save v(xdut.xbias.x) v(xdut.xbias.xq) v(xdut.xbias.vbg) v(xdut.xbias.c) v(xdut.vmir) i(v.xdut.xbias.vloop_core)

.control
set loopbreak = xdut.xbias.vloop_core
set forwardnode = xdut.xbias.x
set returnnode = xdut.xbias.xq
.endc
.include loopgain.inc
.end
