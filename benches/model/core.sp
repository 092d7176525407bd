Wakquad model fit, block run: the bias and the drawn core, driven at the PPF input
* The bench replaces the names that begin with $ before the run, so ngspice cannot read
* this deck as it stands.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $RUN/nodeset.inc
.include $RUN/devices.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11

* Core with its own bias supply
.subckt fit_core INP INN IP IN QP QN VCC VCCB VSS
xbias VCCB VSS vmir vb_pair vgn bias
xcore INP INN IP IN QP QN VCC VSS vmir quad_core
xwire_mir vmir VSS cparasitic c=30f
xwire_vb vb_pair VSS cparasitic c=10f
.ends fit_core

Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xdut inp inn ip in qp qn vcc vccb 0 fit_core

* Buffer's PPF input coupling and bias
* The fit reads node voltages alone, so the 10 ohm source does not enter the figures.
Vsig_p sigp 0 dc 0 ac 0.5
Vsig_n sign 0 dc 0 ac -0.5
Rsig_p sigp cplp 10
Rsig_n sign cpln 10
XCPP inp cplp cap_cmim w={coupling_w} l={coupling_l}
XCPN inn cpln cap_cmim w={coupling_w} l={coupling_l}
XRPP vcc inp 0 rppd w={pbias_w} l={pbias_l} b=0
XRPN vcc inn 0 rppd w={pbias_w} l={pbias_l} b=0

* MIXER GATES
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f
* Drivers' output impedance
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
* Each end of the band is a run of its own, because ngspice 45 gives a single point for
* ac lin 2.
ac lin 1 1.5g 1.5g
wrdata core_ac.dat v(inp) v(inn) v(xdut.xcore.xppf_ip3) v(xdut.xcore.xppf_qp3) v(xdut.xcore.ppf_ip) v(xdut.xcore.ppf_in) v(xdut.xcore.ppf_qp) v(xdut.xcore.ppf_qn) v(ip) v(in) v(qp) v(qn)
set appendwrite
unset wr_vecnames
ac lin 1 6g 6g
wrdata core_ac.dat v(inp) v(inn) v(xdut.xcore.xppf_ip3) v(xdut.xcore.xppf_qp3) v(xdut.xcore.ppf_ip) v(xdut.xcore.ppf_in) v(xdut.xcore.ppf_qp) v(xdut.xcore.ppf_qn) v(ip) v(in) v(qp) v(qn)
unset appendwrite
set wr_vecnames

* INTO THE I OUTPUTS, INPUT AT REST
alter vsig_p ac = 0
alter vsig_n ac = 0
alter iout ac = 1
ac lin 1 1.5g 1.5g
wrdata core_zout.dat v(ip) v(in)
set appendwrite
unset wr_vecnames
ac lin 1 6g 6g
wrdata core_zout.dat v(ip) v(in)
unset appendwrite
set wr_vecnames
.endc
.end
