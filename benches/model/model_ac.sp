Wakquad model: small-signal gain from the LO port
* The bench replaces the names that begin with $ before the run, so ngspice cannot read
* this deck as it stands.
.include $RUN/model.inc
.include $ROOT/benches/model/model_dut.inc

* Floating 100 ohm LO port, 1 V EMF
Vlo lop_s lon_s dc 0 ac 1
Rlo_p lop_s lop 50
Rlo_n lon_s lon 50

.control
set wr_singlescale
set wr_vecnames
op
let idd_a = -i(vcc)
wrdata model_op.dat idd_a
ac lin 19 1.5g 6g
wrdata model_ac.dat v(ip) v(in) v(qp) v(qn) v(lop) v(lon)
.endc
.end
