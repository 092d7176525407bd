Wakquad model: small-signal gain and balance from 0.5 to 8 GHz
.include $FITS/model.inc
.include $ROOT/benches/model/model_dut.inc

* Floating 100 ohm LO port with an EMF of 1 V, as in the fit's reference run
Vlo lop_s lon_s dc 0 ac 1
Rlo_p lop_s lop 50
Rlo_n lon_s lon 50

.control
set wr_singlescale
set wr_vecnames
op
ac lin 31 0.5g 8g
wrdata frequency.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
