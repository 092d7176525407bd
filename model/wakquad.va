// Every parameter is fitted at the corner being judged from block runs of the transistors
// (benches/model/bench.tcl); the defaults are round design values and stand for no corner.
// Continuous-time only, because OpenVAF gives wrong results for cross, timer, transition,
// idtmod and absdelay.
`include "constants.vams"
`include "disciplines.vams"

// One RC-CR stage of the polyphase filter. Each output takes its R from the same phase
// and its C from the phase that lags it by 90 degrees (ip from qp, qp from in, in from qn,
// qn from ip), and each output node carries cn to VSS.
`define STAGE(ip0, qp0, in0, qn0, ip1, qp1, in1, qn1, r, c, cn) \
    I(ip0, ip1) <+ V(ip0, ip1) / (r); \
    I(qp0, qp1) <+ V(qp0, qp1) / (r); \
    I(in0, in1) <+ V(in0, in1) / (r); \
    I(qn0, qn1) <+ V(qn0, qn1) / (r); \
    I(qp0, ip1) <+ (c) * ddt(V(qp0, ip1)); \
    I(in0, qp1) <+ (c) * ddt(V(in0, qp1)); \
    I(qn0, in1) <+ (c) * ddt(V(qn0, in1)); \
    I(ip0, qn1) <+ (c) * ddt(V(ip0, qn1)); \
    I(ip1, VSS) <+ (cn) * ddt(V(ip1, VSS)); \
    I(qp1, VSS) <+ (cn) * ddt(V(qp1, VSS)); \
    I(in1, VSS) <+ (cn) * ddt(V(in1, VSS)); \
    I(qn1, VSS) <+ (cn) * ddt(V(qn1, VSS));

// One emitter follower with its sink's current limit: the load current from VCC into out
// for the drive d of its Thevenin source, with i = sink (exp(V(w)) - 1)
`define FOLLOWER(w, out, d, r, sink) \
    I(w) <+ nvt * V(w) + ((r) - nvt / (sink)) * (sink) * (limexp(V(w)) - 1) - (d); \
    I(VCC, out) <+ (sink) * (limexp(V(w)) - 1);

module wakquad(LOP, LON, IP, IN, QP, QN, VCC, VSS);
    inout LOP, LON, IP, IN, QP, QN, VCC, VSS;
    electrical LOP, LON, IP, IN, QP, QN, VCC, VSS;
    electrical tapp, tapn, centre;   // termination taps (the pair's bases) and centre tap
    electrical u;                    // state of the pair: x = tanh(V(u))
    electrical colp, coln;           // pair collectors; colp is in phase with LOP
    electrical efp, efn;             // pre-EF emitters
    electrical inp, inn;             // PPF input, after the coupling capacitors
    electrical ip1, qp1, in1, qn1, ip2, qp2, in2, qn2, ip3, qp3, in3, qn3;
    electrical pip, pqp, pin, pqn;   // PPF outputs, the driver bases
    electrical wp, wn, wip, win, wqp, wqn;  // state of each follower

    // INPUT
    parameter real r_term = 25 from (0:inf);     // each of the four termination resistors, ohm
    parameter real c_lo = 0 from [0:inf);        // each LO pin to VSS, F
    parameter real c_tap = 0 from [0:inf);       // each tap to VSS (pair base), F
    parameter real v_bias = 0.35;                // centre tap (VB_PAIR) below VCC, V

    // PAIR: the input across the taps is v = v_lin x + v_nl atanh(x), and the collectors
    // carry i_q (1 - x) and i_q (1 + x) into r_c and c_c, one pole
    parameter real i_q = 3m from (0:inf);        // each sink, A
    parameter real r_c = 140 from (0:inf);       // each collector load, ohm
    parameter real c_c = 0 from [0:inf);         // each collector to AC ground, F
    parameter real v_lin = 0.19 from (0:inf);    // i_q R', R' = R_deg plus both emitter resistances, V
    parameter real v_nl = 0.052 from (0:inf);    // 2 n V_T, V

    // PRE-EFS: a_pre times the collector swing behind r_pre, through c_pre into the PPF,
    // whose input is held r_pbias from its DC level v_pdrop below VCC. An emitter can sink no
    // more than its own sink's current i_pre: the load current i for a drive d obeys
    // d = n V_T ln(1 + i / i_pre) + (r_pre - n V_T / i_pre) i, with the pair's n V_T (v_nl / 2),
    // which is d / r_pre in small signal.
    parameter real a_pre = 0.95 from (0:inf);
    parameter real r_pre = 15 from (0:inf);      // ohm
    parameter real i_pre = 6m from (0:inf);      // A
    parameter real c_pre = 6p from (0:inf);      // F
    parameter real r_pbias = 5k from (0:inf);    // ohm
    parameter real v_pdrop = 0.03;               // V
    parameter real c_in = 0 from [0:inf);        // each PPF input to VSS, wiring, F

    // PPF: four RC-CR stages, I and Q inputs tied
    parameter real r1 = 500 from (0:inf);
    parameter real r2 = 700 from (0:inf);
    parameter real r3 = 980 from (0:inf);
    parameter real r4 = 1370 from (0:inf);
    parameter real c1 = 255f from (0:inf);
    parameter real c2 = 102f from (0:inf);
    parameter real c3 = 40f from (0:inf);
    parameter real c4 = 16f from (0:inf);
    parameter real cn1 = 0 from [0:inf);         // each stage-1 node to VSS, wiring, F
    parameter real cn2 = 0 from [0:inf);
    parameter real cn3 = 0 from [0:inf);

    // DRIVERS: each PPF output carries c_out to VSS (wiring and the EF's base-collector
    // capacitance) and c_pi to its own output (the EF's base-emitter capacitance, bootstrapped
    // by the follower, whose lag gives the negative input conductance of a follower into a
    // capacitance); each output is a_drv times its base swing behind r_drv, v_odrop below VCC
    parameter real c_out = 5f from [0:inf);      // F
    parameter real c_pi = 0 from [0:inf);        // F
    parameter real a_drv = 0.95 from (0:inf);
    parameter real r_drv = 30 from (0:inf);      // ohm
    parameter real i_drv = 1.5m from (0:inf);    // A, each sink, limiting as i_pre does
    parameter real v_odrop = 0.9;                // V

    // SUPPLY
    parameter real i_dd = 25.5m from [0:inf);    // A, at rest

    real x, nvt;


    analog begin
        // INPUT
        I(LOP, tapp) <+ V(LOP, tapp) / r_term;
        I(tapp, centre) <+ V(tapp, centre) / r_term;
        I(centre, tapn) <+ V(centre, tapn) / r_term;
        I(tapn, LON) <+ V(tapn, LON) / r_term;
        V(VCC, centre) <+ v_bias;
        I(LOP, VSS) <+ c_lo * ddt(V(LOP, VSS));
        I(LON, VSS) <+ c_lo * ddt(V(LON, VSS));
        I(tapp, VSS) <+ c_tap * ddt(V(tapp, VSS));
        I(tapn, VSS) <+ c_tap * ddt(V(tapn, VSS));

        // PAIR: the current through u is zero only where the law holds, so the solver
        // keeps V(u) = atanh(x); x = tanh(V(u)) stays within -1 and 1 at any drive
        x = tanh(V(u));
        nvt = v_nl / 2;
        I(u) <+ v_lin * x + v_nl * V(u) - V(tapp, tapn);
        I(VCC, colp) <+ V(VCC, colp) / r_c + c_c * ddt(V(VCC, colp));
        I(VCC, coln) <+ V(VCC, coln) / r_c + c_c * ddt(V(VCC, coln));
        I(colp, VSS) <+ i_q * (1 - x);
        I(coln, VSS) <+ i_q * (1 + x);

        // PRE-EFS AND PPF INPUT COUPLING
        `FOLLOWER(wp, efp, a_pre * V(colp, VCC) - V(efp, VCC), r_pre, i_pre)
        `FOLLOWER(wn, efn, a_pre * V(coln, VCC) - V(efn, VCC), r_pre, i_pre)
        I(efp, inp) <+ c_pre * ddt(V(efp, inp));
        I(efn, inn) <+ c_pre * ddt(V(efn, inn));
        I(inp, VCC) <+ (V(inp, VCC) + v_pdrop) / r_pbias;
        I(inn, VCC) <+ (V(inn, VCC) + v_pdrop) / r_pbias;
        I(inp, VSS) <+ c_in * ddt(V(inp, VSS));
        I(inn, VSS) <+ c_in * ddt(V(inn, VSS));

        // PPF
        `STAGE(inp, inp, inn, inn, ip1, qp1, in1, qn1, r1, c1, cn1)
        `STAGE(ip1, qp1, in1, qn1, ip2, qp2, in2, qn2, r2, c2, cn2)
        `STAGE(ip2, qp2, in2, qn2, ip3, qp3, in3, qn3, r3, c3, cn3)
        `STAGE(ip3, qp3, in3, qn3, pip, pqp, pin, pqn, r4, c4, c_out)

        // DRIVERS
        I(pip, IP) <+ c_pi * ddt(V(pip, IP));
        I(pin, IN) <+ c_pi * ddt(V(pin, IN));
        I(pqp, QP) <+ c_pi * ddt(V(pqp, QP));
        I(pqn, QN) <+ c_pi * ddt(V(pqn, QN));
        `FOLLOWER(wip, IP, a_drv * (V(pip, VCC) + v_pdrop) - V(IP, VCC) - v_odrop, r_drv, i_drv)
        `FOLLOWER(win, IN, a_drv * (V(pin, VCC) + v_pdrop) - V(IN, VCC) - v_odrop, r_drv, i_drv)
        `FOLLOWER(wqp, QP, a_drv * (V(pqp, VCC) + v_pdrop) - V(QP, VCC) - v_odrop, r_drv, i_drv)
        `FOLLOWER(wqn, QN, a_drv * (V(pqn, VCC) + v_pdrop) - V(QN, VCC) - v_odrop, r_drv, i_drv)

        // SUPPLY: the pair's 2 i_q already flows from VCC through r_c, and the followers'
        // signal currents from VCC into their loads
        I(VCC, VSS) <+ i_dd - 2 * i_q;
    end
endmodule
