Input buffer, input 1 dB compression at 6 GHz
.include $ROOT/circuits/input_buffer.sp
.param pin = -20
.param ramp = 1n
.options noinit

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
* Open-circuit peak is twice the available voltage, sqrt(800 P) for P in watts.
BLO srcp srcn v = {sqrt(0.8 * pow(10, pin / 10))} * sin(2 * pi * 6e9 * time)
+ * min(time / {ramp}, 1)
RSP srcp lop 50
RSN srcn lon 50

XBUF lop lon outp outn vcc 0 vgn vb_pair input_buffer

* PPF INPUT STAND-IN
RLP outp 0 1k
CLP outp 0 0.6p
RLN outn 0 1k
CLN outn 0 0.6p

.control
save v(outp) v(outn) v(vcc) v(xbuf.colp) v(xbuf.coln) v(xbuf.emitp) v(xbuf.emitn)
+ v(xbuf.efp) v(xbuf.efn) @q.xbuf.xefp.qnpn13g2[ie] @q.xbuf.xefn.qnpn13g2[ie]
set found = 0
set index = 0
foreach level -20 -10 -6 -4 -2 0 1 2 3 4
  alterparam pin = $level
  reset
  * Settle for 1.5 ns after the ramp, then take exactly 12 periods.
  tran 1p 4.5n 2.5n 1p
  linearize
  let points = length(time) - 1
  let t = time[0, points - 1]
  let wt = 2 * pi * 6e9 * t
  let vo = v(outp)[0, points - 1] - v(outn)[0, points - 1]
  let vc = v(xbuf.colp)[0, points - 1] - v(xbuf.coln)[0, points - 1]
  let avail = sqrt(0.8 * 10 ^ ($level / 10)) / 2
  let out_re = 2 * mean(vo * cos(wt))
  let out_im = 2 * mean(vo * sin(wt))
  let col_re = 2 * mean(vc * cos(wt))
  let col_im = 2 * mean(vc * sin(wt))
  let gain_db = 20 * log10(sqrt(out_re ^ 2 + out_im ^ 2) / avail)
  let gain_col_db = 20 * log10(sqrt(col_re ^ 2 + col_im ^ 2) / avail)

  * Vce over the window, every HBT
  let vce_qp = v(xbuf.coln) - v(xbuf.emitp)
  let vce_qn = v(xbuf.colp) - v(xbuf.emitn)
  let vce_efp = v(vcc) - v(xbuf.efp)
  let vce_efn = v(vcc) - v(xbuf.efn)
  let pair_highs = vector(2)
  let pair_highs[0] = vecmax(vce_qp)
  let pair_highs[1] = vecmax(vce_qn)
  let ef_highs = vector(2)
  let ef_highs[0] = vecmax(vce_efp)
  let ef_highs[1] = vecmax(vce_efn)
  let lows = vector(4)
  let lows[0] = vecmin(vce_qp)
  let lows[1] = vecmin(vce_qn)
  let lows[2] = vecmin(vce_efp)
  let lows[3] = vecmin(vce_efn)

  * Vds of the NMOS sinks, apart from the HBTs
  let sink_lows = vector(4)
  let sink_lows[0] = vecmin(v(xbuf.emitp))
  let sink_lows[1] = vecmin(v(xbuf.emitn))
  let sink_lows[2] = vecmin(v(xbuf.efp))
  let sink_lows[3] = vecmin(v(xbuf.efn))
  let sink_vds_min = vecmin(sink_lows)
  let vce_pair_max = vecmax(pair_highs)
  let vce_ef_max = vecmax(ef_highs)
  let vce_min = vecmin(lows)
  let ie_efp = -1000 * @q.xbuf.xefp.qnpn13g2[ie]
  let ie_efn = -1000 * @q.xbuf.xefn.qnpn13g2[ie]
  let ef_lows = vector(2)
  let ef_lows[0] = vecmin(ie_efp)
  let ef_lows[1] = vecmin(ie_efn)
  let ef_current_min = vecmin(ef_lows)

  echo "pin_dbm = $level"
  echo "gain_db = $&gain_db"
  echo "gain_col_db = $&gain_col_db"
  echo "vce_pair_max_v = $&vce_pair_max"
  echo "vce_ef_max_v = $&vce_ef_max"
  echo "vce_min_v = $&vce_min"
  echo "sink_vds_min_v = $&sink_vds_min"
  echo "ef_current_min_ma = $&ef_current_min"

  * Interpolate between the steps around 1 dB of compression
  if $index = 0
    set reference = $&gain_db
    set previous_drop = 0
  else
    let drop = $reference - gain_db
    if ($found = 0) & (drop >= 1)
      let p1 = $previous_pin + ($level - $previous_pin) * (1 - $previous_drop) / (drop - $previous_drop)
      set p1db = $&p1
      set found = 1
    end
    set previous_drop = $&drop
  end
  set previous_pin = $level
  let next = $index + 1
  set index = $&next
end
if $found = 1
  echo "input_p1db_dbm = $p1db"
else
  echo "Error: the gain fell by less than 1 dB up to 4 dBm, so the P1dB search failed"
end
.endc
.end
