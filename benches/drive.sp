Wakquad drive bench, 0 dBm LO at 1.5, 3 and 6 GHz
.include dut.inc
.include nodeset.inc
.include lo.inc
.include hbt_probes.inc
.param vdd=1.8 freq=3g pin_dbm=0
Vcc vcc 0 {vdd}
.save v(ip) v(in) v(qp) v(qn) i(vcc) v(xdut.vb_pair)

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op
let vb_attached = v(xdut.vb_pair)
alter rlo_p = 1e12
alter rlo_n = 1e12
op
let vb_detached = v(xdut.vb_pair)
let vb_attached = op1.vb_attached
wrdata drive_op.dat vb_attached vb_detached
alter rlo_p = 50
alter rlo_n = 50

* IDLE, NO LO
alterparam pin_dbm = -300
reset
tran 10p 10n 5n 10p
linearize
wrdata drive_idle.dat all

* 0 DBM, 20 NS TO SETTLE, THEN 10 NS AT 64 POINTS A PERIOD
alterparam pin_dbm = 0
alterparam freq = 1.5g
reset
tran 10.41667p 30n 20n 10.41667p
linearize
wrdata drive_1g5.dat all

alterparam freq = 3g
reset
tran 5.208333p 30n 20n 5.208333p
linearize
wrdata drive_3g.dat all

alterparam freq = 6g
reset
tran 2.604167p 30n 20n 2.604167p
linearize
wrdata drive_6g.dat all
.endc
.end
