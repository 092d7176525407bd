`include "constants.vams"
`include "disciplines.vams"

// One RC-CR stage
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

// Emitter follower with sink limit
// The load current is i = sink (exp(V(w)) - 1), and the state w solves
// d = n V_T ln(1 + i / sink) + (r - n V_T / sink) i for the drive d. The emitter then sinks
// no more than its own sink's current, and in small signal i is d / r.
`define FOLLOWER(w, out, d, r, sink) \
    I(w) <+ nvt * V(w) + ((r) - nvt / (sink)) * (sink) * (limexp(V(w)) - 1) - (d); \
    I(VCC, out) <+ (sink) * (limexp(V(w)) - 1);

module wakquad(LOP, LON, IP, IN, QP, QN, VCC, VSS);
    inout LOP, LON, IP, IN, QP, QN, VCC, VSS;
    electrical LOP, LON, IP, IN, QP, QN, VCC, VSS;
    electrical tapp, tapn, centre;   // termination taps and centre tap
    electrical u;                    // pair state, x = tanh(V(u))
    electrical colp, coln;           // collectors, colp in phase with LOP
    electrical efp, efn;             // pre-EF emitters
    electrical inp, inn;             // PPF input
    electrical ip1, qp1, in1, qn1, ip2, qp2, in2, qn2, ip3, qp3, in3, qn3;
    electrical pip, pqp, pin, pqn;   // PPF outputs, driver bases
    electrical wp, wn, wip, win, wqp, wqn;  // follower states

    // INPUT
    parameter real r_term = 25 from (0:inf);     // ohm, each of four
    parameter real c_lo = 0 from [0:inf);        // F, each LO pin to VSS
    parameter real c_tap = 0 from [0:inf);       // F, each tap to VSS
    parameter real v_bias = 0.35;                // V, centre tap below VCC

    // PAIR
    parameter real i_q = 3m from (0:inf);        // A, each sink
    parameter real r_c = 140 from (0:inf);       // ohm, each collector load
    parameter real c_c = 0 from [0:inf);         // F, each collector to AC ground
    parameter real v_lin = 0.19 from (0:inf);    // V, i_q R' with R' = R_deg and both emitters
    parameter real v_nl = 0.052 from (0:inf);    // V, 2 n V_T

    // PRE-EFS
    parameter real a_pre = 0.95 from (0:inf);    // gain from the collector swing
    parameter real r_pre = 15 from (0:inf);      // ohm
    parameter real i_pre = 7.3m from (0:inf);    // A, each sink
    parameter real c_pre = 10p from (0:inf);     // F, series into the PPF
    parameter real r_pbias = 5k from (0:inf);    // ohm, PPF input bias
    parameter real v_pdrop = 0.03;               // V, PPF input's DC below VCC
    parameter real c_in = 0 from [0:inf);        // F, each PPF input to VSS

    // PPF
    parameter real r1 = 500 from (0:inf);
    parameter real r2 = 700 from (0:inf);
    parameter real r3 = 980 from (0:inf);
    parameter real r4 = 1370 from (0:inf);
    parameter real c1 = 255f from (0:inf);
    parameter real c2 = 102f from (0:inf);
    parameter real c3 = 40f from (0:inf);
    parameter real c4 = 16f from (0:inf);
    parameter real cn1 = 0 from [0:inf);         // F, each stage-1 node to VSS
    parameter real cn2 = 0 from [0:inf);
    parameter real cn3 = 0 from [0:inf);

    // DRIVERS
    parameter real c_out = 5f from [0:inf);      // F, each PPF output to VSS
    parameter real c_pi = 0 from [0:inf);        // F, base to emitter, bootstrapped
    parameter real a_drv = 0.95 from (0:inf);
    parameter real r_drv = 30 from (0:inf);      // ohm
    parameter real i_drv = 1.5m from (0:inf);    // A, each sink
    parameter real v_odrop = 0.9;                // V, outputs' DC below VCC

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

        // PAIR
        // The clip is the tanh of a state rather than an event, because OpenVAF compiles
        // cross, timer, transition, idtmod and absdelay but gives wrong results. The current
        // through u is zero only where the law holds, so x stays within -1 and 1 at any drive.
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

        // SUPPLY
        // The pair's 2 i_q already flows through r_c and the followers' currents into their
        // loads, and both are taken off the rest current.
        I(VCC, VSS) <+ i_dd - 2 * i_q;
    end
endmodule
