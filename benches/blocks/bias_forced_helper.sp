* whole circuit forced into a wrong state with the helper off (c at VCC, q at 0 V), at 1.71 and 1.89 V
.include $ROOT/benches/dut.inc
.include $ROOT/benches/nodeset.inc

* FORCED NODES
Bforce1 xdut.xbias.c 0 i = v(hold) * (v(xdut.xbias.c) - v(vcc)) / 10
Bforce2 xdut.xbias.q 0 i = v(hold) * v(xdut.xbias.q) / 10

.control
set state = helper
.endc
.include $ROOT/benches/blocks/bias_forced.inc
.end
