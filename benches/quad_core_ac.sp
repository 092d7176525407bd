Quad core small-signal bench: PPF and drivers from a pre-EF-like source into mixer gates
.param vdd=1.8

* SOURCE, AS THE PRE-EFS AND THE PPF INPUT COUPLING DRIVE IT
Vcc vcc 0 {vdd}
Vlop lop 0 dc 0 ac 0.5
Vlon lon 0 dc 0 ac -0.5
Rsp lop emp 10
Rsn lon emn 10
XCP emp inp cap_cmim w=63.2u l=63.2u
XCN emn inn cap_cmim w=63.2u l=63.2u
XRBP vcc inp 0 rppd w=1u l=17.4u b=0
XRBN vcc inn 0 rppd w=1u l=17.4u b=0

* MIRROR REFERENCE, 0.5 MA INTO ONE EMITTER, SO EACH THREE-EMITTER SINK TAKES 1.5 MA
Iref vcc vmir 0.5m
XQref vmir vmir 0 0 npn13G2 Nx=1

Xcore inp inn ip in qp qn vcc 0 vmir quad_core

* MIXER GATES
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f

.control
op
echo "ppf_bias_v = $&v(inp)"
echo "output_bias_v = $&v(ip)"

ac lin 46 1.5e9 6e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ratio = vi / vq
let gain_i = db(vi)
let gain_q = db(vq)
let imbalance = abs(db(ratio))
let phase_error = abs(180 / pi * ph(ratio) - 90)
meas ac gain_i_6g find gain_i at=6e9
let gain_i_min = vecmin(gain_i)
let gain_q_min = vecmin(gain_q)
let imbalance_max = vecmax(imbalance)
let phase_error_max = vecmax(phase_error)
echo "gain_i_min_db = $&gain_i_min"
echo "gain_q_min_db = $&gain_q_min"
echo "gain_i_6g_db = $&gain_i_6g"
echo "imbalance_max_db = $&imbalance_max"
echo "phase_error_max_deg = $&phase_error_max"
.endc
.end
