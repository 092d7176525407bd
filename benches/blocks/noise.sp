Wakquad additive noise at 3 GHz and the carrier at a 0 dBm LO
.include $ROOT/benches/dut.inc
.include $ROOT/benches/nodeset.inc
.param freq=3g pin_dbm=0 lo_start=1n
.param lo_emf={2*sqrt(200*1e-3*pwr(10, pin_dbm/10))}
Vcc vcc 0 {vdd}

* KLU has no noise analysis, so the solver is named here.
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11 sparse

* LO PORT, FLOATING 100 OHM
* Vlo is the input of the noise analysis and Blo repeats the drive of lo.inc. Both legs are held
* at 290 K through dtemp, because ngspice 45 gives a resistor with temp=T the noise of T + 27 K.
Vlo lop_s lo_mid dc 0 ac 1
Blo lo_mid lon_s v={lo_emf} * min(1, max(0, (time - lo_start) / 2n)) * sin(2 * pi * freq * (time - lo_start))
Rlo_p lop_s lop 50 dtemp={16.85 - tnode}
Rlo_n lon_s lon 50 dtemp={16.85 - tnode}

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
op

* NOISE OF EACH OUTPUT PAIR
noise v(ip,in) vlo lin 1 3g 3g 1
print all > noise_i.txt
noise v(qp,qn) vlo lin 1 3g 3g 1
print all > noise_q.txt

* CARRIER, 20 NS TO SETTLE, THEN 10 NS AT 64 POINTS A PERIOD
save v(ip) v(in) v(qp) v(qn)
tran 5.208333p 30n 20n 5.208333p
linearize v(ip) v(in) v(qp) v(qn)
wrdata noise_tran.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
