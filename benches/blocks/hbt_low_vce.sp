Wakquad HBT at low Vce, pair and sink at the 0 dBm peak
* Emitter currents forced at the pair's peak (6 mA, Nx=8) and a sink's (3 mA, Nx=6),
* emitters bypassed for AC. Each collector is taken down through the card's lower Vce
* bound of 0.4 V to 0.30 V, below the 0.328 V that the pair reaches at ff_hot, and the
* collector current and |h21| at 6 GHz at the dip are compared with their values at 0.8 V,
* where the device is plainly forward-active.
.param vcp=1.0 vcs=1.0
Vbp bp 0 1.0 ac 1
XQP cp bp ep 0 npn13G2 Nx=8
Iep ep 0 6m
Cep ep 0 1
Vcp cp 0 {vcp}
Vbs bs 0 1.0 ac 1
XQS cs bs es 0 npn13G2 Nx=6
Ies es 0 3m
Ces es 0 1
Vcs cs 0 {vcs}
.control
foreach vce 0.8 0.38 0.36 0.33 0.30
  op
  let vc_p = v(ep) + $vce
  let vc_s = v(es) + $vce
  alterparam vcp = $&vc_p
  alterparam vcs = $&vc_s
  reset
  op
  let pair_vce = v(cp) - v(ep)
  let pair_ic = -i(vcp)
  let sink_vce = v(cs) - v(es)
  let sink_ic = -i(vcs)
  print pair_vce pair_ic sink_vce sink_ic
  ac lin 1 6g 6g
  let pair_h21 = mag(i(vcp) / i(vbp))
  let sink_h21 = mag(i(vcs) / i(vbs))
  print pair_h21 sink_h21
end
.endc
.end
