Input buffer, pair gain against t 2 R_C / (R_deg + 2 r')
.include $ROOT/circuits/input_buffer.sp

* SUPPLY AND BIAS STAND-IN
* The bias block's unit current follows 1/R of rppd, so the stand-in does too. Its gate
* line is the bias block's own, with MNR's drain held at the pair's emitter potential.
VCC vcc 0 {vdd}
VBP vb_pair 0 {vdd - 0.43}
IREF 0 gc {110u * 260 / rsh_rppd}
XQNC gc vb_pair nr 0 npn13G2 Nx=1
XMNR nr vgn 0 0 sg13_hv_nmos w=5u l=0.5u ng=1
XRSH gc vgn 0 rppd w=0.5u l=59.3u b=0
XRGB vgn 0 0 rppd w=0.5u l=240u b=0

* FLOATING 100 OHM SOURCE
VLO srcp srcn dc 0 ac 2
RSP srcp lop 50
RSN srcn lon 50

XBUF lop lon outp outn vcc 0 vgn vb_pair input_buffer

* PPF INPUT STAND-IN
RLP outp 0 1k
CLP outp 0 0.6p
RLN outn 0 1k
CLN outn 0 0.6p

* CARD VALUES
* The card's emitter resistance of the Nx = 8 pair at 27 C, and the ambient.
BRE re_nominal 0 v = {7.13 * 4 / 8 * vbic_re}
BTEMP ambient 0 v = temper

.control
save v(lop) v(lon) v(srcp) v(xbuf.colp) v(xbuf.coln) v(xbuf.xqp.t) v(re_nominal) v(ambient)
op

* EMITTER TERM FROM THE OPERATING POINT
let gm = @q.xbuf.xqp.qnpn13g2[gm]
let junction = v(ambient) + 273.15 + v(xbuf.xqp.t)
let re_card = v(re_nominal) * (junction / 300.15) ^ (-0.42)
let r_emitter = 1 / gm + re_card
let r_c = @n.xbuf.xrcp.nr1[r_dc]
let r_deg = @n.xbuf.xrdeg.nr1[r_dc]
let r_bias = @n.xbuf.xrbp.nr1[r_dc]
let pair_formula = 0.5 * 2 * r_c / (r_deg + 2 * r_emitter)
let pair_formula_db = 20 * log10(pair_formula)
let collector_load_db = 20 * log10(r_bias / (r_bias + r_c))
let inv_gm = 1 / gm
let junction_c = junction - 273.15
echo "junction_c = $&junction_c"
echo "inv_gm_ohm = $&inv_gm"
echo "re_card_ohm = $&re_card"
echo "r_emitter_ohm = $&r_emitter"
echo "r_c_ohm = $&r_c"
echo "r_deg_ohm = $&r_deg"
echo "pair_formula_db = $&pair_formula_db"
echo "collector_load_db = $&collector_load_db"

* MEASURED GAIN, AVAILABLE VOLTAGE TO THE COLLECTORS
* The source's AC magnitude of 2 makes the available voltage 1 V.
ac dec 20 1e8 6e9
let zin = (v(lop) - v(lon)) / ((v(srcp) - v(lop)) / 50)
let termination = db(2 * zin / (zin + 100))
let gain_col = db(v(xbuf.colp) - v(xbuf.coln))
meas ac termination_db find termination at=1e8
meas ac gain_col_100m find gain_col at=1e8
meas ac gain_col_1g5 find gain_col at=1.5e9
meas ac gain_col_6g find gain_col at=6e9
let predicted = op1.pair_formula_db + op1.collector_load_db + termination_db
let error_100m = gain_col_100m - predicted
echo "termination_db = $&termination_db"
echo "predicted_col_db = $&predicted"
echo "gain_col_100m_db = $&gain_col_100m"
echo "gain_col_1g5_db = $&gain_col_1g5"
echo "gain_col_6g_db = $&gain_col_6g"
echo "error_100m_db = $&error_100m"
.endc
.end
