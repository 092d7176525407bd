Input buffer, small-signal gain, input match and operating point
.include $ROOT/circuits/input_buffer.sp

* SUPPLY AND BIAS STAND-IN
VCC vcc 0 {vdd}
VBP vb_pair 0 {vdd - 0.43}
* The bias block's unit current follows 1/R of rppd, so the stand-in does too. Its gate
* line is the bias block's own, with MNR's drain held at the pair's emitter potential.
IREF 0 gc {110u * 260 / rsh_rppd}
XQNC gc vb_pair nr 0 npn13G2 Nx=1
XMNR nr vgn 0 0 sg13_hv_nmos w=5u l=0.5u ng=1
XRSH gc vgn 0 rppd w=0.5u l=59.3u b=0
XRGB vgn 0 0 rppd w=0.5u l=240u b=0

* FLOATING 100 OHM SOURCE
* An AC magnitude of 2 puts 1 V of available voltage across a matched load.
VLO srcp srcn dc 0 ac 2
RSP srcp lop 50
RSN srcn lon 50

XBUF lop lon outp outn vcc 0 vgn vb_pair input_buffer

* PPF INPUT STAND-IN
RLP outp 0 1k
CLP outp 0 0.6p
RLN outn 0 1k
CLN outn 0 0.6p

.control
save v(lop) v(lon) v(srcp) v(srcn) v(outp) v(outn) v(vgn) v(vb_pair)
+ v(xbuf.colp) v(xbuf.coln) v(xbuf.emitp) v(xbuf.emitn) v(xbuf.basep) v(xbuf.basen)
+ v(xbuf.efp) v(xbuf.efn) v(vcc) v(gc) v(nr) i(vcc) i(vbp)
+ @q.xbuf.xqp.qnpn13g2[ic] @q.xbuf.xqn.qnpn13g2[ic] @q.xbuf.xefp.qnpn13g2[ie]
op

* OPERATING POINT
let vce_qp = v(xbuf.coln) - v(xbuf.emitp)
let vce_qn = v(xbuf.colp) - v(xbuf.emitn)
let vds_sinkp = v(xbuf.emitp)
let vds_sinkn = v(xbuf.emitn)
let vce_efp = v(vcc) - v(xbuf.efp)
let vce_efn = v(vcc) - v(xbuf.efn)
let vds_efsinkp = v(xbuf.efp)
let vds_efsinkn = v(xbuf.efn)
let vce_ref = v(gc) - v(nr)
let i_pair_ma = 1000 * @q.xbuf.xqp.qnpn13g2[ic]
let i_pair_ma_n = 1000 * @q.xbuf.xqn.qnpn13g2[ic]
let i_ef_ma = -1000 * @q.xbuf.xefp.qnpn13g2[ie]
* The PPF bias resistors pass about 0.6 mA into the stand-in's 1 kohm, and idd_ma includes it.
let idd_ma = -1000 * i(vcc)
let ib_pair_ua = -1e6 * i(vbp)
let base_ef_drop = v(vcc) - v(xbuf.basep)
let vcc_minus_col = v(vcc) - v(xbuf.colp)
let vce_all = vector(5)
let vce_all[0] = vce_qp
let vce_all[1] = vce_qn
let vce_all[2] = vce_efp
let vce_all[3] = vce_efn
let vce_all[4] = vce_ref
let vce_min = vecmin(vce_all)
let vce_max = vecmax(vce_all)
echo "vce_qp = $&vce_qp"
echo "vce_qn = $&vce_qn"
echo "vds_sinkp = $&vds_sinkp"
echo "vds_sinkn = $&vds_sinkn"
echo "vce_efp = $&vce_efp"
echo "vce_efn = $&vce_efn"
echo "vds_efsinkp = $&vds_efsinkp"
echo "vds_efsinkn = $&vds_efsinkn"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "vce_ref = $&vce_ref"
echo "i_pair_ma = $&i_pair_ma"
echo "i_pair_n_ma = $&i_pair_ma_n"
echo "i_ef_ma = $&i_ef_ma"
echo "idd_ma = $&idd_ma"
echo "ib_pair_ua = $&ib_pair_ua"
echo "vcc_minus_ef_base = $&base_ef_drop"
echo "vcc_minus_collector = $&vcc_minus_col"

* GAIN AND MATCH
ac lin 46 1.5e9 6e9
let vin = v(lop) - v(lon)
let iin = (v(srcp) - v(lop)) / 50
let zin = vin / iin
let gamma = (zin - 100) / (zin + 100)
let vswr = (1 + mag(gamma)) / (1 - mag(gamma))
let gain_col = db(v(xbuf.colp) - v(xbuf.coln))
let gain_out = db(v(outp) - v(outn))
let gain_col_min = vecmin(gain_col)
let gain_out_min = vecmin(gain_out)
let vswr_max = vecmax(vswr)
let zin_re_min = vecmin(real(zin))
let zin_re_max = vecmax(real(zin))
meas ac gain_col_6g find gain_col at=6e9
meas ac gain_out_6g find gain_out at=6e9
meas ac gain_col_1g5 find gain_col at=1.5e9
meas ac gain_out_1g5 find gain_out at=1.5e9
echo "gain_col_min_db = $&gain_col_min"
echo "gain_out_min_db = $&gain_out_min"
echo "gain_col_6g_db = $&gain_col_6g"
echo "gain_out_6g_db = $&gain_out_6g"
echo "gain_col_1g5_db = $&gain_col_1g5"
echo "gain_out_1g5_db = $&gain_out_1g5"
echo "vswr_max = $&vswr_max"
echo "zin_re_min_ohm = $&zin_re_min"
echo "zin_re_max_ohm = $&zin_re_max"
.endc
.end
