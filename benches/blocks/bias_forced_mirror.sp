* whole circuit forced into a wrong state with the base line dead (VMIR at 0 V) and the core off (x at VCC), at 1.71 and 1.89 V
.include $ROOT/benches/dut.inc
.include $ROOT/benches/nodeset.inc

* FORCED NODES
Bforce1 xdut.vmir 0 i = v(hold) * v(xdut.vmir) / 10
Bforce2 xdut.xbias.x 0 i = v(hold) * (v(xdut.xbias.x) - v(vcc)) / 10

.control
set state = mirror
.endc
.include $ROOT/benches/blocks/bias_forced.inc
.end
