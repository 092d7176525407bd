PPF and drivers, 6 GHz transient at full swing
.include $ROOT/circuits/ppf.sp
.include $ROOT/circuits/driver.sp
.param frequency=6e9 amplitude=0.25

* SOURCE AND BUFFER STAND-IN
* The LO is ramped in over 1 ns to keep the 10 pF couplings from taking a step.
VCC vcc 0 {vdd}
BLOP lop 0 v = amplitude * sin(2 * pi * frequency * time) * min(time / 1n, 1)
BLON lon 0 v = -amplitude * sin(2 * pi * frequency * time) * min(time / 1n, 1)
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
save v(vcc) v(ppf_ip) v(ppf_in) v(ppf_qp) v(ppf_qn) v(ip) v(in) v(qp) v(qn)
save @q.xdriveri.xqfp.qnpn13g2[ie] @q.xdriveri.xqfn.qnpn13g2[ie]
save @q.xdriverq.xqfp.qnpn13g2[ie] @q.xdriverq.xqfn.qnpn13g2[ie]
tran 0.5p 5n 3n 0.5p

* The window from 3 to 5 ns holds twelve settled cycles.
let swing_ppf_i = v(ppf_ip) - v(ppf_in)
let swing_ppf_q = v(ppf_qp) - v(ppf_qn)
let swing_out_i = v(ip) - v(in)
let swing_out_q = v(qp) - v(qn)
let peak_ppf_i = vecmax(abs(swing_ppf_i))
let peak_ppf_q = vecmax(abs(swing_ppf_q))
let peak_out_i = vecmax(abs(swing_out_i))
let peak_out_q = vecmax(abs(swing_out_q))
echo "ppf_output_peak_i_v = $&peak_ppf_i"
echo "ppf_output_peak_q_v = $&peak_ppf_q"
echo "driver_output_peak_i_v = $&peak_out_i"
echo "driver_output_peak_q_v = $&peak_out_q"

* LEAST FOLLOWER CURRENT
let ie_ip = -1e3 * @q.xdriveri.xqfp.qnpn13g2[ie]
let ie_in = -1e3 * @q.xdriveri.xqfn.qnpn13g2[ie]
let ie_qp = -1e3 * @q.xdriverq.xqfp.qnpn13g2[ie]
let ie_qn = -1e3 * @q.xdriverq.xqfn.qnpn13g2[ie]
let ie_min_ip = vecmin(ie_ip)
let ie_min_in = vecmin(ie_in)
let ie_min_qp = vecmin(ie_qp)
let ie_min_qn = vecmin(ie_qn)
let ie_max_ip = vecmax(ie_ip)
let ie_max_in = vecmax(ie_in)
let ie_max_qp = vecmax(ie_qp)
let ie_max_qn = vecmax(ie_qn)
echo "ie_min_follower_ip_ma = $&ie_min_ip"
echo "ie_min_follower_in_ma = $&ie_min_in"
echo "ie_min_follower_qp_ma = $&ie_min_qp"
echo "ie_min_follower_qn_ma = $&ie_min_qn"
echo "ie_max_follower_ip_ma = $&ie_max_ip"
echo "ie_max_follower_in_ma = $&ie_max_in"
echo "ie_max_follower_qp_ma = $&ie_max_qp"
echo "ie_max_follower_qn_ma = $&ie_max_qn"

* VCE OVER THE CYCLE
foreach node ip in qp qn
  let vce_follower = v(vcc) - v($node)
  let vce_follower_min = vecmin(vce_follower)
  let vce_follower_max = vecmax(vce_follower)
  let vce_sink_min = vecmin(v($node))
  let vce_sink_max = vecmax(v($node))
  echo "vce_follower_{$node}_min_v = $&vce_follower_min"
  echo "vce_follower_{$node}_max_v = $&vce_follower_max"
  echo "vce_sink_{$node}_min_v = $&vce_sink_min"
  echo "vce_sink_{$node}_max_v = $&vce_sink_max"
end
.endc
.end
