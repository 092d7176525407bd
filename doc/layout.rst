Drawn core
==========

The PPF and both drivers are drawn as one cell, ``quad_core``, by ``layout/quad_core.py`` with
the kit's PCells (rppd, cmim, ptap1 and the npn13G2 generator for the three-emitter sinks) and
the kit's own npn13G2 cell from sg13g2_pr.gds for the followers. ``make layout`` writes
``build/gds/quad_core.gds``. The cell passes the kit's DRC deck, matches its schematic
(``circuits/quad_core.sp``) in signoff's LVS, and every whole-circuit row simulates its
extracted netlist.

.. image:: quad_core.png
   :width: 600

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of the commit that
this note names for the capacitance table below. It shows poly, emitters, Metal1 to Metal5,
the MIM, TopMetal1 and TopMetal2.

Floorplan
---------

The filter is drawn as four arms, one per phase, each a quarter turn of the one before it (ip
at the north-west, qp at the north-east, in at the south-east, qn at the south-west). Each
phase takes its C from the next arm in that order, so the ring closes on itself and every
link of a stage has the same shape and layer.

* Stage 4 is the innermost ring and stage 1 the outermost, because the PPF outputs and the
  stage-3 nodes are the most sensitive nets and the links grow with the ring.
* The node of stage k of a phase is a via stack (Metal2 to TopMetal1) called its hub. The
  phase's four resistors climb a staircase from hub to hub, each starting beside its inner hub
  and ending under its outer one. Every inner lead is 2.3 um of Metal2, and the outer lead
  takes up what the ring needs beyond the resistor: 0.7 um at stage 4, 2.5 um at stage 3,
  6.4 um at stage 2 and 11.8 um at stage 1, where it lies on INP or INN.
* Each capacitor sits straight above its own hub, over its resistor, and one TopMetal1 strap
  joins the hub to its top plate. Its bottom plate runs on a Metal5 link, 0.2 um wide, to the
  outer hub of the next arm, so every MIM bottom plate faces the driving side. The links of
  stages 1 to 3 end at 45 degrees, with every corner on the 5 nm grid.
* Each follower lies under its own PPF output, turned so that its base faces the hub, and its
  base lead is 2.2 um of Metal1. The four collectors meet in the middle on Metal4, where VCC
  is a TopMetal2 pad.
* Each output leaves its follower on TopMetal2 along the arm's axis to its sink outside the
  rings. The sinks' emitters join a 14 um TopMetal1 ring with the VSS label at its north-west
  corner, and their bases a Metal2 ring labelled VMIR.
* INP joins the stage-0 hubs of the ip and qp arms, and INN those of the in and qn arms, on
  Metal3. Each port label sits at the middle of its route, so both hubs of a net are fed
  through equal branches, and INN's route is INP's turned by half a turn.

Matching
--------

Because the arms are quarter turns of one drawing, the four phases carry the same wiring to
within the extraction's coupling between neighbours: the largest spread over the four phases
is 0.02 fF. I and Q differ only where an arm's links pass its neighbour's, and the small-signal
imbalance on the extracted core is at most 0.0085 dB over the five corners.

Extracted capacitance
---------------------

``make layout-report`` extracts the core with ``signoff extract`` and prints each PPF net's
total capacitance from that netlist (``layout/report.tcl``), wiring and MIM bottom plates,
couplings counted on both nets, against the extraction budget. At commit 03c9c8e:

========  ================================  ==========  =======  ==========  =======  ======
nets      each net, fF                      largest     at most  spread      at most
========  ================================  ==========  =======  ==========  =======  ======
stage 1   10.39, 10.38, 10.39, 10.37        10.39       4.0      0.02        0.3      over
stage 2   6.97, 6.97, 6.97, 6.97            6.97        3.0      0.00        0.3      over
stage 3   5.09, 5.09, 5.09, 5.09            5.09        2.5      0.00        0.3      over
outputs   2.24, 2.24, 2.24, 2.24            2.24        2.5      0.00        0.3      within
INP, INN  26.70, 26.70                      26.70       10.0     0.00        0.5      over
========  ================================  ==========  =======  ==========  =======  ======

Phases are in the order ip, qp, in, qn. The PPF outputs meet their budget, and the stage
nodes do not. On a stage node the bottom plate of the next capacitor alone gives 0.6 to
1.7 fF, the Metal5 link most of the rest, and the fringe between each MIM's own plates 0.3 to
0.7 fF, which Magic reports as wiring on both nets.

Gain on the extracted core, ``sparam`` bench at ss_hot with the input buffer of commit
b62cecd:

==============================================  ============  ===========  ===========
netlist                                         gain, dB      imbalance    phase error
==============================================  ============  ===========  ===========
schematic with estimated wire loads             -3.540        0.0015 dB    0.66 deg
schematic, core without wire loads              -2.694        0.0015 dB    0.66 deg
first floorplan, stage 1 innermost (23e0c77)    -6.205        0.024 dB     0.64 deg
this floorplan (03c9c8e)                        -3.974        0.0085 dB    0.57 deg
==============================================  ============  ===========  ===========

Extraction costs 0.43 dB against the schematic's estimated wire loads, and the gain row holds
by 0.03 dB at ss_hot. Over the five corners the same bench on commit 03c9c8e gives a gain of
-3.16 (tt), -2.85 (ss_cold), -3.97 (ss_hot), -2.55 (ff_cold) and -3.55 dB (ff_hot), an
imbalance of at most 0.0085 dB, a phase error of at most 0.63 deg and a VSWR of at most 1.10.

The core's own row (``signoff/quad_core.toml``, bench ``benches/quad_core_ac.sp``) drives INP
and INN from 10 ohm through the PPF's 6 pF input coupling and 4.6 kohm bias resistors, biases
the sinks from a one-emitter mirror reference at 0.5 mA, and loads each output with 150 fF. In
``signoff run signoff/quad_core.toml`` on commit f9c5ac3 (the layout of 03c9c8e) the extracted
core's phase error over 1.5 to 6 GHz is 0.57 to 0.63 deg over the five corners, and its I gain
at 6 GHz is -5.60 dB at ss_hot.

Sink returns
------------

The driver sinks are undegenerated copies of the bias block's reference, so their emitter
returns must not differ. Every sink has the same 3 um lead of 3 um wide TopMetal1 to the VSS ring,
and the script prints the potential of each joint with all four sinks at 1.5 mA, from
TopMetal1's nominal 18 mohm/sq in the kit's Magic technology (extract section):

=====  ================  ===============  ==========
sink   own lead          ring joint       total
=====  ================  ===============  ==========
ip     18 mohm, 0.03 mV  0.27 mV          0.30 mV
qp     18 mohm, 0.03 mV  0.29 mV          0.31 mV
in     18 mohm, 0.03 mV  0.56 mV          0.59 mV
qn     18 mohm, 0.03 mV  0.56 mV          0.59 mV
=====  ================  ===============  ==========

The whole VSS connection drops under 0.6 mV at 6 mA. Because the label sits at one corner of
the ring, the far sinks sit 0.29 mV above the near ones, which moves their current by about
1.5% at -40 C.

What the first cut leaves out
-----------------------------

* Whole devices, as sized in ``circuits/ppf.sp`` and ``circuits/driver.sp``, with no unit
  arrays, no common-centroid interleaving of the phases and no dummies.
* The symmetry is a quarter turn, not a mirror about both axes, and the devices turn with
  their arms, so the I and Q resistors lie at right angles to each other.
* The sinks sit outside the rings on the output straps, not beside their followers, and the
  outputs leave on four sides. The crossing that pairs IP with IN and QP with QN is left to
  the level above, on the followers' outputs.
* INP and INN carry 26.7 fF against the budget's 10 fF.
* The VSS ring is not a single point: the sinks' joints differ by 0.29 mV.
* The stage-1, 2 and 3 nodes exceed the extraction budget, see above.
