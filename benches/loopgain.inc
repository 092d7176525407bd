* Tian's loop-gain run, shared by both loop benches. Each deck sets loopbreak (the loop's 0 V
* source), forwardnode and returnnode (the nodes on either side of it) before including this.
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
alter @v.{$loopbreak}[acmag] = 1
ac dec 40 100 20g
let fwd = v($forwardnode)
let ret = v($returnnode)
alter @v.{$loopbreak}[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 20g
let fwd = ac1.fwd
let ret = ac1.ret
let iloop = i(v.$loopbreak)
wrdata loopgain_ac.dat fwd ret iloop

* 100 NS RAMP
alterparam supply_start = 0
reset
tran 100p 2.11u 2.1u 1n
wrdata loopgain_ramp.dat v(xdut.xbias.x) v(xdut.xbias.vbg) v(xdut.xbias.c) v(xdut.vmir)
.endc
