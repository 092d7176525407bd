PPF block, small-signal loss and I/Q balance
.include $ROOT/circuits/ppf.sp
.param cload=8f

* SOURCE AND BUFFER STAND-IN
VCC vcc 0 {vdd}
VLOP lop 0 dc 0 ac 0.5
VLON lon 0 dc 0 ac -0.5
RSP lop emp 10
RSN lon emn 10
CCP emp inp 10p
CCN emn inn 10p
RBP vcc inp 5k
RBN vcc inn 5k

XPPF inp inn ip qp in qn 0 ppf

* DRIVER INPUT AND WIRING
CLIP ip 0 {cload}
CLQP qp 0 {cload}
CLIN in 0 {cload}
CLQN qn 0 {cload}

.control
save v(inp) v(inn) v(ip) v(in) v(qp) v(qn) v(lop) v(lon)
foreach load 8 12
  alterparam cload = {$load}f
  reset
  ac lin 451 1.5e9 6e9
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let ratio = vi / vq
  let gain = db(vi / (v(inp) - v(inn)))
  let gain_source = db(vi / (v(lop) - v(lon)))
  let lag = 180 / pi * ph(vq / vi)
  let imbalance = abs(db(ratio))
  let phase_error = abs(180 / pi * ph(ratio) - 90)
  meas ac loss_6g find gain at=6e9
  meas ac loss_source_6g find gain_source at=6e9
  meas ac q_lag_3g find lag at=3e9
  let imbalance_max = vecmax(imbalance)
  let phase_error_max = vecmax(phase_error)
  echo "load_ff = $load"
  echo "ppf_gain_6g_db = $&loss_6g"
  echo "source_gain_6g_db = $&loss_source_6g"
  echo "q_minus_i_3g_deg = $&q_lag_3g"
  echo "imbalance_max_db = $&imbalance_max"
  echo "phase_error_max_deg = $&phase_error_max"
end
.endc
.end
