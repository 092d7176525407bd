* whole circuit, supply swept from 0 to 1.95 V and back
.include $ROOT/benches/dut.inc
.include $ROOT/benches/nodeset.inc
.options reltol=1e-4 method=gear rshunt=1e10 gmin=1e-11

* The supply moves at 10 mV/us both ways, slowly enough that every point is a settled
* operating point, and rests 5 us at the top.
Vcc vcc 0 pwl(0 0 195u 1.95 200u 1.95 395u 0)
Rlo lop lon 100

.control
* nodeset at the corner's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames
save i(vcc) v(vcc) v(xdut.vmir)
tran 1u 395u 0 10n
wrdata sweep.dat i(vcc) v(vcc) v(xdut.vmir)
.endc
.end
