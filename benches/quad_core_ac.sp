Quad core small-signal bench: PPF and drivers from a pre-EF-like source into mixer gates
.param vdd=1.8

* SOURCE, AS THE PRE-EFS AND THE PPF INPUT COUPLING DRIVE IT
Vcc vcc 0 {vdd}
Vlop lop 0 dc 0 ac 0.5
Vlon lon 0 dc 0 ac -0.5
Rsp lop emp 10
Rsn lon emn 10
XCP emp inp cap_cmim w=81.6u l=81.6u
XCN emn inn cap_cmim w=81.6u l=81.6u
XRBP vcc inp 0 rppd w=1u l=19.1u b=0 ; the buffer's XRPP, 5 kohm
XRBN vcc inn 0 rppd w=1u l=19.1u b=0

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

set wr_singlescale
set wr_vecnames
ac lin 46 1.5e9 6e9
wrdata quad_core_ac.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
