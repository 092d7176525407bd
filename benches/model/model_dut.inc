Vcc vcc 0 {vdd}
Nwakquad lop lon ip in qp qn vcc 0 wakquad_fit

* MIXER GATES
Cip ip 0 150f
Cin in 0 150f
Cqp qp 0 150f
Cqn qn 0 150f
