Wakquad compression bench, 6 GHz
.include dut.inc
.include nodeset.inc
.include lo.inc
.include hbt_probes.inc
.param vdd=1.8 freq=6g pin_dbm=-10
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
wrdata p1db_op.dat vb_attached vb_detached
alter rlo_p = 50
alter rlo_n = 50

* 15 NS TO SETTLE, THEN 30 PERIODS AT 64 POINTS A PERIOD, FOR EACH LEVEL
* Every level keeps its HBT probes, because the level nearest above the compression
* point is known only once the sweep is done.
foreach level -20 -10 -6 -3 -1 0 1 2 3 4 5 6 7 8
  alterparam pin_dbm = $level
  reset
  tran 2.604167p 20n 15n 2.604167p
  linearize
  wrdata p1db_level_{$level}.dat all
end
.endc
.end
