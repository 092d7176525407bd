Drawn core
==========

The PPF and both drivers are drawn as one cell, ``quad_core``, by ``layout/quad_core.py`` with
the kit's PCells (rppd, cmim, ptap1 and the npn13G2 generator for the three-emitter sinks) and
the kit's own npn13G2 cell from sg13g2_pr.gds for the followers. ``make layout`` writes
``build/gds/quad_core.gds``. The cell passes the kit's DRC deck, matches its schematic
(``circuits/quad_core.sp``) in signoff's LVS, and every whole-circuit row simulates its
extracted netlist. This is the second cut. Its filter is the first cut's, and its drivers sit
in the middle of the rings.

.. image:: quad_core.png
   :width: 600

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of commit f8aed5b.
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

The ports are labelled where the level above meets them.

==============  =========  ================================================
port            layer      place
==============  =========  ================================================
IP, QP, IN, QN  TopMetal2  each follower's emitter stack
VSS             TopMetal2  the VSS point in the middle
VCC             Metal4     the collector ring
VMIR            Metal3     the base ring
INP, INN        Metal3     the middle of each input route
==============  =========  ================================================

Matching
--------

Because the arms are quarter turns of one drawing, the four phases carry the same wiring to
within the extraction's coupling between neighbours. The largest spread over the four phases
is 0.02 fF, and the small-signal imbalance on the extracted core is 0.0081 dB at ss_hot.

Extracted capacitance
---------------------

``make layout-report`` extracts the core with ``signoff extract`` and prints each PPF net's
total capacitance from that netlist (``layout/report.tcl``), wiring and MIM bottom plates,
couplings counted on both nets, against the extraction budget. At commit f8aed5b:

========  ================================  =======  =======  ======  =======  =========
nets      each net, fF                      largest  at most  spread  at most  first cut
========  ================================  =======  =======  ======  =======  =========
stage 1   10.39, 10.37, 10.39, 10.37        10.39    4.0      0.02    0.3      10.39
stage 2   6.96, 6.96, 6.97, 6.96            6.97     3.0      0.00    0.3      6.97
stage 3   5.07, 5.07, 5.07, 5.07            5.07     2.5      0.00    0.3      5.09
outputs   2.22, 2.22, 2.22, 2.22            2.22     2.5      0.00    0.3      2.24
INP, INN  26.50, 26.49                      26.50    10.0     0.01    0.5      26.70
========  ================================  =======  =======  ======  =======  =========

Phases are in the order ip, qp, in, qn. No net carries more than in the first cut (commit
823d0af). The PPF outputs meet their budget, and the stage nodes and inputs do not. On a stage
node the bottom plate of the next capacitor alone gives 0.6 to 1.7 fF, the Metal5 link most
of the rest, and the fringe between each MIM's own plates 0.3 to 0.7 fF, which Magic reports
as wiring on both nets. Every wire that passes a stage-4 link adds 0.05 to 0.09 fF to each
stage-3 node, and the moved resistor leads pay for the two such wires that the sinks add.

Gain on the extracted core, ``sparam`` bench at ss_hot (``signoff sim signoff/wakquad.toml
sparam --corner ss_hot --samples 0``):

====================================================  ========  =========  ===========
layout                                                gain, dB  imbalance  phase error
====================================================  ========  =========  ===========
first cut, sinks outside the rings (823d0af)          -3.192    0.0085 dB  0.57 deg
second cut (f8aed5b)                                  -3.145    0.0081 dB  0.63 deg
====================================================  ========  =========  ===========

The gain row (at least -4 dB) holds by 0.86 dB. The sinks no longer hang on 52 um of
TopMetal2 each, so the outputs carry less load and the gain rises by 0.05 dB. At tt
(``make tt`` on commit f8aed5b) the gain is -2.29 dB, the imbalance 0.0025 dB and the phase
error 0.63 deg, and every row is met but the stretch goal for P1dB (2.38 dBm against 3 dBm),
as with the first cut.

The core's own row (``signoff/quad_core.toml``, bench ``benches/quad_core_ac.sp``) drives INP
and INN from 10 ohm through the PPF's 6 pF input coupling and 4.6 kohm bias resistors, biases
the sinks from a one-emitter mirror reference at 0.5 mA, and loads each output with 150 fF. In
``signoff run signoff/quad_core.toml`` on commit f8aed5b the extracted core's phase error over
1.5 to 6 GHz is 0.62 to 0.64 deg over the five corners.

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

What the second cut leaves out
------------------------------

* Whole devices, as sized in ``circuits/ppf.sp`` and ``circuits/driver.sp``, with no unit
  arrays, no common-centroid interleaving of the phases and no dummies.
* The symmetry is a quarter turn, not a mirror about both axes, and the devices turn with
  their arms, so the I and Q resistors lie at right angles to each other.
* The crossing that pairs IP with IN and QP with QN. The outputs are labelled at the four
  followers, and the pairs must be formed at the level above.
* INP and INN carry 26.5 fF against the budget's 10 fF, and the stage-1, 2 and 3 nodes exceed
  their budget, see above.

We kept whole devices for now because of the gain they would cost. Unit arrays of the same
total area leave the random mismatch that the mismatch row sees unchanged (Pelgrom's area
law, and the kit's coefficients of 1.5 %um for rppd and 1 %um for cap_cmim), and help only
against gradients across the core, which no bench models. Interleaving the four phases means
that every node reaches units spread over its array. In the second cut every wire that passes
a stage-4 link adds 0.05 to 0.09 fF to each stage-3 node, and the mirror-symmetric redraw
(commit 6a83ac6, see the design notes) raised the PPF outputs to 2.86 fF and cost 0.12 dB at
ss_hot. The gain row now holds by 0.86 dB with the bias and input buffer still schematic. The
arrays wait until those two are drawn and the margin that remains is known, and the items
stay in ``signoff/pending``.
