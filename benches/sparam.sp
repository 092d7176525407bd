Wakquad small-signal bench
.include dut.inc
.include nodeset.inc
.param vdd=1.8
Vcc vcc 0 {vdd}

* LO PORT, FLOATING 100 OHM
* The attach resistors are opened once to see how far the source moves VB_PAIR.
Vlo lop_s lon_s dc 0 ac 1 portnum 1 z0 100
Rattach_p lop_s lop 1m
Rattach_n lon_s lon 1m
* A second port is needed by the sp analysis. At 1 Mohm it loads nothing.
Vsense ip in dc 0 ac 0 portnum 2 z0 1meg

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op
let vb_attached = v(xdut.vb_pair)
alter rattach_p = 1e12
alter rattach_n = 1e12
op
let vb_detached = v(xdut.vb_pair)
let vb_attached = op1.vb_attached
wrdata sparam_op.dat vb_attached vb_detached
alter rattach_p = 1m
alter rattach_n = 1m

ac lin 46 1.5g 6g
wrdata sparam_ac.dat v(ip) v(in) v(qp) v(qn) v(xdut.xcore.ppf_ip) v(xdut.xcore.ppf_in) v(xdut.xcore.ppf_qp) v(xdut.xcore.ppf_qn) v(xdut.ppf_inp) v(xdut.ppf_inn) v(xdut.xbuffer.efp) v(xdut.xbuffer.efn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln) v(lop) v(lon)

sp lin 46 1.5g 6g
wrdata sparam_sp.dat s_1_1
.endc
.end
