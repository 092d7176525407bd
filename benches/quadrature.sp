Wakquad quadrature bench, 3 GHz at -10 dBm
.include dut.inc
.include nodeset.inc
.include lo.inc
.param vdd=1.8 freq=3g pin_dbm=-10
Vcc vcc 0 {vdd}
.save v(ip) v(in) v(qp) v(qn) v(xdut.vb_pair)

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
wrdata quadrature_op.dat vb_attached vb_detached
alter rlo_p = 50
alter rlo_n = 50

* 20 ns to settle, then 30 periods at 64 points a period
tran 5.208333p 30n 20n 5.208333p
linearize v(ip) v(in) v(qp) v(qn)
wrdata quadrature_tran.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
