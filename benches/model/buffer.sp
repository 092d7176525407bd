Wakquad model fit, block run: the input buffer, with the bias and the drawn core around it
* The fit's command (benches/model/bench.tcl) puts in the corner's header, the cells'
* netlist, the project's root and the run's folder in place of the names below; the
* run's nodeset is the project's, evaluated at the corner.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $RUN/nodeset.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11

* The buffer as the top level wires it, with the top level's estimated wire loads, so that
* the nodeset's names hold. Alone, with no core on VMIR and its outputs, its operating point
* does not converge at ff_cold, so the core stays on as its load, through two ammeters.
* The bias has a supply of its own, so that its current is known.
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

Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xdut lop lon ip in qp qn vcc vccb 0 fit_buffer
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f

* Floating 100 ohm LO source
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

* FROM THE LO PORT
ac lin 16 0.5g 8g
wrdata buffer_ac.dat v(lop_s) v(lon_s) v(lop) v(lon) v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln) v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)

* INTO THE BUFFER'S OUTPUTS, LO PORT AT REST: with the first run, the buffer's Thevenin
* source at its outputs
alter vlo ac = 0
alter @i.xdut.iload[acmag] = 1
ac lin 16 0.5g 8g
wrdata buffer_inject.dat v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
* far below the coupling capacitors' corner, where the bias resistors are seen
ac lin 1 10k 10k
wrdata buffer_bias.dat v(xdut.ppf_inp) v(xdut.ppf_inn) i(v.xdut.vload_p) i(v.xdut.vload_n)
alter @i.xdut.iload[acmag] = 0

* THE PAIR'S LAW: EMF of the LO source swept from rest far past the clip level, each way
dc vlo 0 2 0.05
wrdata buffer_dc_up.dat v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln)
dc vlo 0 -2 -0.05
wrdata buffer_dc_down.dat v(xdut.xbuffer.tapp) v(xdut.xbuffer.tapn) v(xdut.xbuffer.colp) v(xdut.xbuffer.coln)
.endc
.end
