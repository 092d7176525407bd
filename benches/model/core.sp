Wakquad model fit, block run: the bias and the drawn core, driven at the PPF input
* The fit's command (benches/model/bench.tcl) puts in the corner's header, the cells'
* netlist, the project's root and the run's folder in place of the names below; the
* run's nodeset is the project's, evaluated at the corner.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $RUN/nodeset.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11

* The core as the top level wires it, with the bias on a supply of its own
.subckt fit_core INP INN IP IN QP QN VCC VCCB VSS
xbias VCCB VSS vmir vb_pair vgn bias
xcore INP INN IP IN QP QN VCC VSS vmir quad_core
xwire_mir vmir VSS cparasitic c=30f
xwire_vb vb_pair VSS cparasitic c=10f
.ends fit_core

Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xdut inp inn ip in qp qn vcc vccb 0 fit_core

* The PPF input's DC comes through the buffer's bias resistors (its XRPP and XRPN), and
* its signal from a low impedance; the fit reads only node voltages, so the source's own
* impedance does not enter the figures.
Vsig_p sigp 0 dc 0 ac 0.5
Vsig_n sign 0 dc 0 ac -0.5
Rsig_p sigp cplp 10
Rsig_n sign cpln 10
Csig_p cplp inp 6p
Csig_n cpln inn 6p
XRBP vcc inp 0 rppd w=1u l=19.1u b=0
XRBN vcc inn 0 rppd w=1u l=19.1u b=0

* MIXER GATES, as every bench loads the outputs
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f
* The output current source measures the drivers' output impedance
Iout in ip dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vcc) v(inp) v(inn) v(ip) v(in) v(qp) v(qn)
+ v(xdut.xcore.xppf_ip3) v(xdut.xcore.xppf_qp3) v(xdut.xcore.ppf_ip) v(xdut.xcore.ppf_in)
+ v(xdut.xcore.ppf_qp) v(xdut.xcore.ppf_qn) i(vcc) i(vccb)

* OPERATING POINT
op
let core_a = -i(vcc)
let bias_a = -i(vccb)
let vcc_v = v(vcc)
let ppf_dc_v = v(xdut.xcore.ppf_ip)
let out_dc_v = v(ip)
wrdata core_op.dat vcc_v ppf_dc_v out_dc_v core_a bias_a

* FROM THE PPF INPUT
ac lin 16 0.5g 8g
wrdata core_ac.dat v(inp) v(inn) v(xdut.xcore.xppf_ip3) v(xdut.xcore.xppf_qp3) v(xdut.xcore.ppf_ip) v(xdut.xcore.ppf_in) v(xdut.xcore.ppf_qp) v(xdut.xcore.ppf_qn) v(ip) v(in) v(qp) v(qn)

* INTO THE I OUTPUTS, INPUT AT REST
alter vsig_p ac = 0
alter vsig_n ac = 0
alter iout ac = 1
ac lin 16 0.5g 8g
wrdata core_zout.dat v(ip) v(in)
.endc
.end
