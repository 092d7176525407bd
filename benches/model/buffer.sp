Wakquad model fit, block run: the input buffer, with the bias and the drawn core around it
* The bench replaces the names that begin with $ before the run, so ngspice cannot read
* this deck as it stands.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $RUN/nodeset.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11

* Buffer as the top level wires it
* The core stays on as the buffer's load, through two ammeters, because the buffer alone
* does not converge at ff_cold.
.subckt fit_buffer LOP LON IP IN QP QN VCC VCCB VSS
xbias VCCB VSS vmir vb_pair vgn bias
xbuffer LOP LON ppf_inp ppf_inn VCC VSS vgn vb_pair input_buffer
xcore core_inp core_inn IP IN QP QN VCC VSS vmir quad_core
Vload_p ppf_inp core_inp dc 0
Vload_n ppf_inn core_inn dc 0
Iload ppf_inn ppf_inp dc 0 ac 0
xwire_inp ppf_inp VSS cparasitic c=5f
xwire_inn ppf_inn VSS cparasitic c=5f
xwire_mir vmir VSS cparasitic c=30f
xwire_vb vb_pair VSS cparasitic c=10f
.ends fit_buffer

* Bias on its own supply
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xdut lop lon ip in qp qn vcc vccb 0 fit_buffer

* MIXER GATES
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f

* Floating 100 ohm LO port
Vlo lop_s lon_s dc 0 ac 1
Rlo_p lop_s lop 50
Rlo_n lon_s lon 50

.control
set wr_singlescale
set wr_vecnames
save v(vcc) v(lop) v(lon) v(lop_s) v(lon_s) v(xdut.vb_pair)
+ v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln)
+ v(xdut.ppf_inp) v(xdut.ppf_inn) i(vcc) i(vccb) i(v.xdut.vload_p) i(v.xdut.vload_n)

* OPERATING POINT
op
let supply_a = -i(vcc)
let bias_a = -i(vccb)
let vcc_v = v(vcc)
let colp_v = v(xdut.xbuffer.colp)
let coln_v = v(xdut.xbuffer.coln)
let vb_pair_v = v(xdut.vb_pair)
wrdata buffer_op.dat vcc_v colp_v coln_v vb_pair_v supply_a bias_a

* TERMINATION AT 10 KHZ
ac lin 1 10k 10k
wrdata buffer_rest.dat v(lop_s) v(lon_s) v(lop) v(lon)

* FROM THE LO PORT
* No point between the band's ends is simulated, because the rows judge the model there.
ac lin 3 0.5g 1.5g
wrdata buffer_ac.dat v(lop_s) v(lon_s) v(lop) v(lon) v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln) v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
set appendwrite
unset wr_vecnames
ac lin 5 6g 8g
wrdata buffer_ac.dat v(lop_s) v(lon_s) v(lop) v(lon) v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln) v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
unset appendwrite
set wr_vecnames

* INTO THE BUFFER'S OUTPUTS
alter vlo ac = 0
alter @i.xdut.iload[acmag] = 1
* Each end of the band is a run of its own, because ngspice 45 gives a single point for
* ac lin 2.
ac lin 1 1.5g 1.5g
wrdata buffer_inject.dat v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
set appendwrite
unset wr_vecnames
ac lin 1 6g 6g
wrdata buffer_inject.dat v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
unset appendwrite
set wr_vecnames

* PPF BIAS AT 10 KHZ
ac lin 1 10k 10k
wrdata buffer_bias.dat v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
alter @i.xdut.iload[acmag] = 0

* PAIR LAW
* Each half starts from rest, because a sweep from -2 V fails at its first point.
dc vlo 0 2 0.05
wrdata buffer_dc_up.dat v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln)
dc vlo 0 -2 -0.05
wrdata buffer_dc_down.dat v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln)
.endc
.end
