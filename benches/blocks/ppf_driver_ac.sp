PPF and drivers, small-signal gain, I/Q balance and operating point
.include $ROOT/circuits/ppf.sp
.include $ROOT/circuits/driver.sp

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

* BIAS STAND-IN
IREF vcc vmir 0.5m
XQREF vmir vmir 0 0 npn13G2 Nx=1

XPPF inp inn ppf_ip ppf_qp ppf_in ppf_qn 0 ppf

* The feed from each PPF output to its driver base is estimated at 2 fF.
XWIP ppf_ip 0 cparasitic c=2f
XWQP ppf_qp 0 cparasitic c=2f
XWIN ppf_in 0 cparasitic c=2f
XWQN ppf_qn 0 cparasitic c=2f

XDRIVERI ppf_ip ppf_in ip in vcc 0 vmir driver
XDRIVERQ ppf_qp ppf_qn qp qn vcc 0 vmir driver

* MIXER GATES
CLIP ip 0 150f
CLIN in 0 150f
CLQP qp 0 150f
CLQN qn 0 150f

.control
save v(vcc) v(vmir) v(inp) v(inn) v(ppf_ip) v(ppf_in) v(ppf_qp) v(ppf_qn) v(ip) v(in) v(qp) v(qn)
save @q.xdriveri.xqfp.qnpn13g2[ie] @q.xdriveri.xqfn.qnpn13g2[ie]
save @q.xdriverq.xqfp.qnpn13g2[ie] @q.xdriverq.xqfn.qnpn13g2[ie]
save @q.xqref.qnpn13g2[ic]

* OPERATING POINT
op
let vce_follower_ip = v(vcc) - v(ip)
let vce_follower_in = v(vcc) - v(in)
let vce_follower_qp = v(vcc) - v(qp)
let vce_follower_qn = v(vcc) - v(qn)
let ie_follower_ip_ma = -1e3 * @q.xdriveri.xqfp.qnpn13g2[ie]
let ie_follower_in_ma = -1e3 * @q.xdriveri.xqfn.qnpn13g2[ie]
let ie_follower_qp_ma = -1e3 * @q.xdriverq.xqfp.qnpn13g2[ie]
let ie_follower_qn_ma = -1e3 * @q.xdriverq.xqfn.qnpn13g2[ie]
echo "vdd_v = $&v(vcc)"
echo "ppf_input_v = $&v(inp)"
echo "ppf_output_v = $&v(ppf_ip)"
echo "vmir_v = $&v(vmir)"
echo "vce_reference_v = $&v(vmir)"
echo "vce_follower_ip_v = $&vce_follower_ip"
echo "vce_follower_in_v = $&vce_follower_in"
echo "vce_follower_qp_v = $&vce_follower_qp"
echo "vce_follower_qn_v = $&vce_follower_qn"
echo "vce_sink_ip_v = $&v(ip)"
echo "vce_sink_in_v = $&v(in)"
echo "vce_sink_qp_v = $&v(qp)"
echo "vce_sink_qn_v = $&v(qn)"
echo "ie_follower_ip_ma = $&ie_follower_ip_ma"
echo "ie_follower_in_ma = $&ie_follower_in_ma"
echo "ie_follower_qp_ma = $&ie_follower_qp_ma"
echo "ie_follower_qn_ma = $&ie_follower_qn_ma"

* SMALL SIGNAL
ac lin 451 1.5e9 6e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vin = v(inp) - v(inn)
let gain_i = db(vi / vin)
let gain_q = db(vq / vin)
let gain_follower = db(vi / (v(ppf_ip) - v(ppf_in)))
let ratio = vi / vq
let lag = 180 / pi * ph(vq / vi)
let imbalance = abs(db(ratio))
let phase_error = abs(180 / pi * ph(ratio) - 90)
meas ac gain_i_6g find gain_i at=6e9
meas ac gain_follower_6g find gain_follower at=6e9
meas ac q_lag_3g find lag at=3e9
let gain_i_min = vecmin(gain_i)
let gain_q_min = vecmin(gain_q)
let imbalance_max = vecmax(imbalance)
let phase_error_max = vecmax(phase_error)
echo "gain_i_min_db = $&gain_i_min"
echo "gain_q_min_db = $&gain_q_min"
echo "gain_i_6g_db = $&gain_i_6g"
echo "follower_gain_6g_db = $&gain_follower_6g"
echo "q_minus_i_3g_deg = $&q_lag_3g"
echo "imbalance_max_db = $&imbalance_max"
echo "phase_error_max_deg = $&phase_error_max"
.endc
.end
