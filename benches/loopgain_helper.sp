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
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op
let op_x = v(xdut.xbias.x)
let op_vbg = v(xdut.xbias.vbg)
let op_c = v(xdut.xbias.c)
let op_vmir = v(xdut.vmir)
wrdata loopgain_op.dat op_x op_vbg op_c op_vmir

* VOLTAGE INJECTION, THEN CURRENT INJECTION
alter @v.xdut.xbias.vloop_helper[acmag] = 1
ac dec 40 100 20g
let fwd = v(xdut.vmir)
let ret = v(xdut.xbias.mpo)
alter @v.xdut.xbias.vloop_helper[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 20g
let fwd = ac1.fwd
let ret = ac1.ret
let iloop = i(v.xdut.xbias.vloop_helper)
wrdata loopgain_ac.dat fwd ret iloop

* 100 NS RAMP
alterparam supply_start = 0
reset
tran 100p 2.11u 2.1u 1n
wrdata loopgain_ramp.dat v(xdut.xbias.x) v(xdut.xbias.vbg) v(xdut.xbias.c) v(xdut.vmir)
.endc
.end
