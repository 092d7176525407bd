Wakquad loop gain of the base-line helper, broken at VLOOP_HELPER by Tian's method
.include dut.inc
.include nodeset.inc
.param vdd=1.8
* The op point and the .ac runs take supply_start at vdd, a steady supply. The ramp then starts from 0 V.
.param supply_start={vdd} ramp=100n
Vcc vcc 0 dc {vdd} pwl(0 {supply_start} 10n {supply_start} {10n + ramp} {vdd})
Rlo lop lon 100

* CURRENT PROBE
* Injects into VMIR, the forward side of the break (QR, the sinks, CM and CV). VLOOP_HELPER
* runs from mpo, MPO's drain and the return side, to VMIR, so its current flows from the
* return side to the forward side.
Iprobe 0 xdut.vmir dc 0 ac 0

.save v(xdut.xbias.x) v(xdut.xbias.vbg) v(xdut.xbias.c) v(xdut.xbias.mpo) v(xdut.vmir) i(v.xdut.xbias.vloop_helper)

.control
set loopbreak = xdut.xbias.vloop_helper
set forwardnode = xdut.vmir
set returnnode = xdut.xbias.mpo
.endc
.include loopgain.inc
.end
