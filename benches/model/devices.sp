Wakquad model fit, block run: the pair's collector load and the PPF's devices
* The bench replaces the names that begin with $ before the run, so ngspice cannot read
* this deck as it stands.
.include $SIGNOFF_HEADER
.include $RUN/devices.inc
.options reltol=1e-4

* RESISTORS
Vrc rc 0 dc 1
XRC rc 0 0 rppd w={rc_w} l={rc_l} b=0
Vr1 r1 0 dc 1
Vr2 r2 0 dc 1
Vr3 r3 0 dc 1
Vr4 r4 0 dc 1
XR1 r1 0 0 rppd w={r1_w} l={r1_l} b=0
XR2 r2 0 0 rppd w={r2_w} l={r2_l} b=0
XR3 r3 0 0 rppd w={r3_w} l={r3_l} b=0
XR4 r4 0 0 rppd w={r4_w} l={r4_l} b=0

* CAPACITORS
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
Vc3 c3 0 dc 0 ac 1
Vc4 c4 0 dc 0 ac 1
XC1 c1 0 cap_cmim w={c1_w} l={c1_l}
XC2 c2 0 cap_cmim w={c2_w} l={c2_l}
XC3 c3 0 cap_cmim w={c3_w} l={c3_l}
XC4 c4 0 cap_cmim w={c4_w} l={c4_l}

.control
set wr_singlescale
set wr_vecnames
op
let rc_a = -i(vrc)
let r1_a = -i(vr1)
let r2_a = -i(vr2)
let r3_a = -i(vr3)
let r4_a = -i(vr4)
wrdata devices_op.dat rc_a r1_a r2_a r3_a r4_a
* Each end of the band is a run of its own, because ngspice 45 gives a single point for
* ac lin 2.
ac lin 1 1.5g 1.5g
wrdata devices_ac.dat i(vc1) i(vc2) i(vc3) i(vc4)
set appendwrite
unset wr_vecnames
ac lin 1 6g 6g
wrdata devices_ac.dat i(vc1) i(vc2) i(vc3) i(vc4)
unset appendwrite
set wr_vecnames
.endc
.end
