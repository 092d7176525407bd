Wakquad model: drive sweep at one LO frequency
.include $FITS/model.inc
.include $ROOT/benches/lo.inc
.param freq=$FREQUENCY pin_dbm=-20
.include $ROOT/benches/model/model_dut.inc

.control
set wr_singlescale
set wr_vecnames

* The envelope is complete at 3 ns and the model settles within 1 ns of that, so each
* level keeps 5 to 9 ns at 64 points a period.
foreach level $LEVELS
  alterparam pin_dbm = $level
  reset
  tran $STEP 9n 5n $STEP
  linearize v(ip) v(in) v(qp) v(qn)
  wrdata drive_{$level}.dat v(ip) v(in) v(qp) v(qn)
end
.endc
.end
