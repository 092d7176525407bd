Wakquad model fit: the whole IP as transistors, small-signal gain from the LO port
* The bench replaces the names that begin with $ before the run, so ngspice cannot read
* this deck as it stands.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $RUN/dut.inc
.include $RUN/nodeset.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11
Vcc vcc 0 {vdd}

* Floating 100 ohm LO port, 1 V EMF
Vlo lop_s lon_s dc 0 ac 1
Rlo_p lop_s lop 50
Rlo_n lon_s lon 50

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(lop) v(lon) i(vcc)
op
let idd_a = -i(vcc)
wrdata reference_op.dat idd_a
ac lin 19 1.5g 6g
wrdata reference_ac.dat v(ip) v(in) v(qp) v(qn) v(lop) v(lon)
.endc
.end
