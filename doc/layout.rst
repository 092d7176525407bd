Drawn core
==========

The PPF and both drivers form one cell, ``quad_core``. Its four phases are quarter turns of one
arm round a common VSS point, with stage 4 innermost, each follower under its own PPF output
and its sink beside it. The outputs leave the core in pairs, IP with IN on the west side and
QP with QN on the north side.

The cell is drawn by ``layout/quad_core.py`` with the kit's PCells (rppd, cmim, ptap1 and the
npn13G2 generator for the three-emitter sinks) and the kit's own npn13G2 cell from
sg13g2_pr.gds for the followers, and ``make layout`` writes ``build/gds/quad_core.gds``. It
passes the kit's DRC deck and matches its schematic (``circuits/quad_core.sp``) in signoff's
LVS, and every whole-circuit row simulates its extracted netlist.

.. image:: quad_core.png
   :width: 600

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of commit c4cd5f6.
It shows poly, emitters, Metal1 to Metal5, the MIM, TopMetal1 and TopMetal2.

Floorplan
---------

The filter is drawn as four arms, one per phase, each a quarter turn of the one before it (ip
at the north-west, qp at the north-east, in at the south-east, qn at the south-west). Each
phase takes its C from the next arm in that order, so the ring closes on itself and every
link of a stage has the same shape and layer.

* Stage 4 is the innermost ring and stage 1 the outermost. The node of stage k of a phase is a
  via stack (Metal2 to TopMetal1) called its hub.
* Each capacitor sits straight above its own hub, and one TopMetal1 strap joins the hub to its
  top plate. Its bottom plate runs on a 0.2 um Metal5 link to the outer hub of the next arm, so
  every MIM bottom plate faces the driving side.
* R1 climbs from beside hub 1 to under hub 0. R2 and R3 stand straight over their inner hubs,
  so that their 1.7 um sideways lead lies on the outer, less sensitive node. R4 stands 1.1 um
  beside hub 4, which splits its lead between the PPF output and the stage-3 node.
* Each follower lies under its own PPF output with its base 2.2 um of Metal1 below the hub.
  Its emitter stack rises to TopMetal1, where its output route starts.
* Each sink stands upright in the pocket west of its follower, between the stage-4 and
  stage-3 links of the next arm. The three wires that leave the pocket pass under the stage-4
  link, where that link would otherwise see the substrate: the output on Metal3 to the
  follower's emitter, the emitter return on Metal2 (necked to 1 um under the link) and the
  base on Metal3.
* The four emitter returns meet at the VSS point in the middle, over the substrate tie. The
  followers' collectors meet on a Metal4 ring round it (half side 5 um) and the sink bases on
  a Metal3 ring inside that (half side 2.5 um).
* INP joins the stage-0 hubs of the ip and qp arms, and INN those of the in and qn arms, on
  Metal3. Each port label sits at the middle of its route, so both hubs of a net are fed
  through equal branches, and INN's route is INP's turned by half a turn.

Output pairs
------------

Each driver takes two phases on opposite corners of the ring, so one output of each pair must
cross the middle. The crossing is made on the follower outputs, where a femtofarad matters
far less than on a PPF net, and the PPF outputs keep their short base feeds.

* IP leaves its follower west on TopMetal2, and IN crosses the middle on TopMetal1 between the
  VSS point and the qn follower, climbs to TopMetal2 about 1.5 um west of the crossing and
  runs west 4 um below IP. Both reach the west edge of the cell.
* The Q routes are the I routes turned a quarter, so QP and QN reach the north edge. QN passes
  under IN's crossing on Metal5 and climbs to TopMetal1 and then TopMetal2 north of the VSS
  point.
* Each pair crosses the stage-4 link of its own phases once on TopMetal2 and then every
  outer link of the arm beside it. The routes pass over no MIM plate.

The extracted wiring on IP and QP is 9.6 fF, and on IN and QN 12.2 to 12.4 fF because of the
crossing (``signoff extract`` at commit c4cd5f6, against 4.1 fF on every output of the second
cut). The difference within a pair is nearly the same for I and Q, so it moves the imbalance
and the quadrature very little.

==============  =========  ================================================
port            layer      place
==============  =========  ================================================
IP, IN          TopMetal2  west edge, IP at y = 9.55 um and IN at 5.55 um
QP, QN          TopMetal2  north edge, QP at x = 9.55 um and QN at 5.55 um
VSS             TopMetal2  the VSS point in the middle
VCC             Metal4     the collector ring
VMIR            Metal3     the base ring
INP, INN        Metal3     the middle of each input route
==============  =========  ================================================

Matching
--------

Because the arms are quarter turns of one drawing, the filter's own wiring is the same on the
four phases. The output routes break that symmetry, because the I pair passes over the links
that carry ip nodes and the Q pair over those that carry qp nodes. The largest spread over
the four phases is now 0.20 fF on stage 1 and 0.17 fF on the PPF outputs, and the small-signal
imbalance on the extracted core is 0.0106 dB at ss_hot.

The followers now drive their routes, and that load raises the spread of the 30 mismatch
samples by about 6%. The mismatch row reads -2.63 to +2.24 deg at ss_hot (``signoff run`` of
``make test`` at commit ca8d6a4), with every sample live since the supply detector's fix (design
notes, "Mismatch samples").

Extracted capacitance
---------------------

``make layout-report`` extracts the core with ``signoff extract`` and prints each PPF net's
total capacitance from that netlist (``layout/report.tcl``), wiring and MIM bottom plates,
couplings counted on both nets, against the extraction budget. At commit c4cd5f6:

========  ================================  =======  =======  ======  =======  ==========
nets      each net, fF                      largest  at most  spread  at most  second cut
========  ================================  =======  =======  ======  =======  ==========
stage 1   10.59, 10.47, 10.39, 10.48        10.59    4.0      0.20    0.3      10.39
stage 2   7.07, 7.07, 6.97, 6.96            7.07     3.0      0.11    0.3      6.97
stage 3   5.14, 5.19, 5.09, 5.10            5.19     2.5      0.09    0.3      5.07
outputs   2.35, 2.30, 2.18, 2.23            2.35     2.5      0.17    0.3      2.22
INP, INN  26.80, 26.49                      26.80    10.0     0.31    0.5      26.50
========  ================================  =======  =======  ======  =======  ==========

Phases are in the order ip, qp, in, qn. The PPF outputs meet their budget, and the stage nodes
and inputs do not. On a stage node the bottom plate of the next capacitor alone gives 0.6 to
1.7 fF, the Metal5 link most of the rest, and the fringe between each MIM's own plates 0.3 to
0.7 fF, which Magic reports as wiring on both nets. The output routes add up to 0.2 fF to a
stage node whose link they cross. They add 0.08 and 0.13 fF to the qp and ip outputs, mostly
between each follower's TopMetal2 pad and its own base, which the follower bootstraps, and
the in output loses 0.04 fF because IN leaves its follower on TopMetal1.

Gain on the extracted core, ``sparam`` bench at ss_hot (``signoff sim signoff/wakquad.toml
sparam --corner ss_hot --samples 0``):

====================================================  ========  =========  ===========
layout                                                gain, dB  imbalance  phase error
====================================================  ========  =========  ===========
first cut, sinks outside the rings (823d0af)          -3.192    0.0085 dB  0.57 deg
second cut (f8aed5b)                                  -3.145    0.0081 dB  0.63 deg
third cut, outputs paired at the edges (c4cd5f6)      -3.260    0.0106 dB  0.63 deg
====================================================  ========  =========  ===========

The gain row (at least -4 dB) holds by 0.74 dB. The pairs cost 0.115 dB against the second cut,
0.04 dB of it in the PPF and 0.07 dB in the followers, which now drive their routes ahead of the
bench's 150 fF. In the second cut the bench's load sat right at the followers, and the level
above would have had to add such routes itself. At tt (``make tt`` on commit c4cd5f6) the gain
is -2.37 dB, the imbalance 0.0114 dB and the phase error 0.645 deg, and every row is met but the
stretch goal for P1dB (2.31 dBm against 3 dBm), as with the earlier cuts.

The core's own row (``signoff/quad_core.toml``, bench ``benches/quad_core_ac.sp``) drives INP
and INN from 10 ohm through the PPF's 10 pF input coupling and 5 kohm bias resistors, biases
the sinks from a one-emitter mirror reference at 0.5 mA, and loads each output with 150 fF. In
``signoff run signoff/quad_core.toml`` on commit b7ce7dd the extracted core's phase error over
1.5 to 6 GHz is 0.63 to 0.65 deg over the five corners.

Sink returns
------------

The driver sinks are undegenerated copies of the bias block's reference, so their emitter
returns must not differ. Each return is a 4 um Metal2 strap from the emitter to the VSS point,
narrowed to 1 um for 2.2 um under the stage-4 link, and the four straps are quarter turns of
one another. The script prints each return from its geometry, with Metal2 at the kit's
nominal 88 mohm/sq (Magic technology, extract section):

=====  ===========  ================
sink   own strap    drop at 1.5 mA
=====  ===========  ================
ip     467 mohm     0.70 mV
qp     467 mohm     0.70 mV
in     467 mohm     0.70 mV
qn     467 mohm     0.70 mV
=====  ===========  ================

The drop is common to all four sinks and moves no balance, but it lowers every sink current
against the reference by about 4% at -40 C. The VSS port sits on the VSS point, so the
core's own VSS connection adds no wiring drop at 6 mA.

What the third cut leaves out
-----------------------------

* Whole devices, as sized in ``circuits/ppf.sp`` and ``circuits/driver.sp``, with no unit
  arrays, no common-centroid interleaving of the phases and no dummies.
* The symmetry is a quarter turn, not a mirror about both axes, and the devices turn with
  their arms, so the I and Q resistors lie at right angles to each other.
* INP and INN carry 26.8 fF against the budget's 10 fF, and the stage-1, 2 and 3 nodes exceed
  their budget, see above.

We measured what interleaved arrays would cost before drawing them (see the design notes). In a
common-centroid pattern the units of a phase lie on both sides of the array's centre, so every
node of the stage must reach across it. Each um of Metal2 on a PPF output adds about 0.07 fF,
and the outputs have 0.15 fF left under their 2.5 fF limit. On the second cut a dead-end stub of
6 um on each output already took them to 2.56 fF, and 20 um, the straight distance between the
output hubs of opposite arms, gave 3.64 fF and -3.51 dB at ss_hot. Interleaving stage 4 needs a
new floorplan in which the output nets lose more than they gain, and that is not drawn yet. The
mismatch that the mismatch row sees is set by each device's area, which the arrays would not
change, so only gradients across the core are at stake.
