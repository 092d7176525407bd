Wakquad mismatch bench, 3 GHz
.include dut.inc
.include nodeset.inc
.param vdd=1.8
Vcc vcc 0 {vdd}
Vlo lop_s lon_s dc 0 ac 1
Rlo_p lop_s lop 50
Rlo_n lon_s lon 50
.save v(ip) v(in) v(qp) v(qn) i(vcc) v(xdut.vmir)

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op
let idd = i(vcc)
let vmir = v(xdut.vmir)
wrdata mismatch_op.dat idd vmir
ac lin 1 3g 3g
wrdata mismatch_ac.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
