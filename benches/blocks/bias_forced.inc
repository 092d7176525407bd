.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11
.param supply=1.71
Vcc vcc 0 {supply}
Rlo lop lon 100

* FORCING
* Newton finds no op point with these nodes held, so the run starts live. A 10 ohm pull,
* faded in over 100 ns so that the solver can follow, drags each node over from 20 ns,
* holds it to 2 us and fades out by 2.1 us. Each deck names the nodes it pulls and sets
* state before including this.
Vhold hold 0 pwl(0 0 20n 0 120n 1 2u 1 2.1u 0)

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
save i(vcc) v(xdut.vmir) v(xdut.xbias.x) v(xdut.xbias.c) v(xdut.xbias.q)
foreach level 1.71 1.89
  alterparam supply = $level
  alterparam vdd = $level
  reset

  * live op point from the nodeset
  op
  let live_idd = -i(vcc) * 1k
  let live_vmir = v(xdut.vmir)
  set live_idd_text = "$&live_idd"
  set live_vmir_text = "$&live_vmir"

  tran 1n 12u 0 1n
  let last = length(time) - 1
  let held = time le 2u
  let forced_vmir = vecmax(v(xdut.vmir) * held * (time ge 1.9u))
  let forced_x = vecmax(v(xdut.xbias.x) * held * (time ge 1.9u))
  let forced_c = vecmax(v(xdut.xbias.c) * held * (time ge 1.9u))
  let forced_q = vecmax(v(xdut.xbias.q) * held * (time ge 1.9u))
  let forced_idd = vecmax(-i(vcc) * held * (time ge 1.9u)) * 1k
  let end_idd = -i(vcc)[last] * 1k
  let end_vmir = v(xdut.vmir)[last]
  let idd_error = abs(end_idd / $live_idd_text - 1) * 100
  let vmir_error = abs(end_vmir / $live_vmir_text - 1) * 100
  let error_pct = idd_error
  if vmir_error > idd_error
    let error_pct = vmir_error
  end
  let verdict = error_pct le 5
  let outside = abs(-i(vcc) * 1k / $live_idd_text - 1) gt 0.05
  let recovered_ns = vecmax(time * outside) * 1e9 - 2100
  echo "forced $state at $level V: held at VMIR $&forced_vmir x $&forced_x c $&forced_c q $&forced_q, $&forced_idd mA"
  echo "forced $state at $level V: end $&end_idd mA and VMIR $&end_vmir against live $live_idd_text mA and $live_vmir_text, error_pct = $&error_pct, within 5 % = $&verdict, $&recovered_ns ns after release"
end
.endc
