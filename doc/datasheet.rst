Wakquad datasheet
=================

Wakquad is a quadrature LO generator IP on IHP SG13G2. It takes a differential LO of 1.5 to 6
GHz and gives I and Q, with Q lagging I by 90 degrees, to drive a transceiver's quadrature
mixers. A degenerated npn13G2 pair behind a resistive 100 ohm match amplifies the LO, two
emitter followers drive a four-stage RC-CR polyphase filter (PPF) of rppd and cap_cmim with
poles spread from 1.25 to 7.2 GHz, and four emitter followers drive the mixer gates. A
current-mirror bias feeds every stage from one 1.71 to 1.89 V supply.

::

              +----------------------- input_buffer -----------------------+
    LOP ----->| 100R tapped     degenerated    Rc     AC         pre-EF    |--AC--> PPF --> driver (I) --> IP, IN
    LON ----->| termination --> npn pair ----> loads --> coupling --> x2   |                driver (Q) --> QP, QN
              +------------------------------------------------------------+
    bias: flat reference current, mirror base line VMIR to every sink, VB_PAIR about 0.35 V below VCC

The PPF and both drivers are drawn as one cell (``quad_core``, see the layout note). The bias
and the input buffer are schematics with estimated wire loads. Wakquad has no logic, so it has
no RTL, no OpenROAD flow and no logic fault.

Pins
----

======  ======  ===============================================================================
Pin     Type    Description
======  ======  ===============================================================================
LOP     input   LO, positive. Sits at VB_PAIR (VCC - 0.35 V) through the termination's centre tap
LON     input   LO, negative. The LO source must be floating or AC-coupled
IP      output  I, positive. About one Vbe below VCC (0.71 to 1.01 V), AC-couple to the mixer
IN      output  I, negative
QP      output  Q, positive. Lags IP by 90 degrees
QN      output  Q, negative
VCC     supply  1.71 to 1.89 V
VSS     ground
======  ======  ===============================================================================

Operating conditions
--------------------

================================  ===========================================================
Condition                         Range
================================  ===========================================================
supply VCC                        1.71 to 1.89 V
temperature                       -40 to 85 C
LO frequency                      1.5 to 6 GHz
LO power                          -10 dBm small signal, up to 0 dBm for the drive rows
LO source                         100 ohm differential, floating or AC-coupled
load on each output               150 fF to VSS per side (a mixer switching quad's gates)
================================  ===========================================================

The corners are tt (typical devices, 1.80 V, 27 C), ss_cold and ss_hot (wcs HBTs, resistors
and capacitors, 1.71 V, -40 and 85 C), and ff_cold and ff_hot (bcs, 1.89 V, -40 and 85 C).

Performance
-----------

Every row below holds at every corner unless its corner column says otherwise. Gain is the
differential output over the LO source's available differential voltage. Source names the
netlist behind the figure: the whole-circuit rows simulate the drawn core from its extracted
netlist with the bias and the input buffer as schematics, the model rows run the Verilog-A
model fitted at the same corner, and the core's own row simulates its extraction alone. The
tables are generated from one sign-off run by ``make datasheet-tables``.

.. include:: datasheet_tables.rst

Image rejection
---------------

Image rejection is computed from the measured amplitude imbalance g (as a ratio) and phase
error e as (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2). The figures here and in the next two
sections come from the sign-off run of the tables above (commit 2d48640). With the worst small-signal
imbalance and the worst phase error of any corner taken together (0.013 dB and 0.65 deg) it is
44.8 dB. Taken point by point, the least small-signal figure of each corner is 44.9 to 45.2 dB,
and at a 0 dBm LO, from the fundamental's imbalance and phase error at 1.5, 3 and 6 GHz, it is
45.2 to 47.6 dB (both in the table by corner). With the mismatch row's worst three-sigma
phase error of 2.63 deg at 3 GHz it falls to 32.8 dB.

Zero crossings at a 0 dBm LO
----------------------------

The drive rows judge the fundamental. At a 0 dBm LO the pair's third harmonic passes the PPF
with the wrong I/Q relation, so the output zero crossings sit off quadrature while the
fundamental stays within 0.65 deg. The delay of Q behind I from the zero crossings is 88.5 to
92.2 deg over 1.5, 3 and 6 GHz at the five corners, 2.17 deg from 90 at worst (tt, 1.5 GHz),
against the project's own limit of 3 deg. The peak-to-peak imbalance at 0 dBm is 0.22 dB at
worst.

Supply current
--------------

The supply current is 26.1 mA at tt with a 0 dBm LO, against the specification's 30 mA at the
typical corner. It is 23.9 to 28.9 mA over the corners (table by corner). The bias takes about
1.3 mA, the pair 6 mA, the pre-EFs 12 mA and the four output followers 6 mA (the model bench's
block runs at tt in the same run).

Noise
-----

The additive noise floor at 3 GHz is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so it comes from ``.noise`` at the operating point with no
LO swing, referred to the output carrier at a 0 dBm LO. Half of it is AM and half PM. Noise
folded from the LO's harmonics is not in it.

=========  ===================  ================  ==========  ==========
Corner     IP-IN, nV/sqrt(Hz)   noise figure, dB  carrier mV  floor dBc/Hz
=========  ===================  ================  ==========  ==========
tt         8.63                 23.8              375         -149.8
ss_cold    8.31                 23.0              398         -150.6
ss_hot     9.58                 25.1              357         -148.4
ff_cold    7.62                 22.4              392         -151.2
ff_hot     8.80                 24.5              354         -149.1
=========  ===================  ================  ==========  ==========

The figures come from ``make noise`` on the extracted core at commit 37c14b8
(``doc/noise.csv``). The PPF's resistors give 35 to 51 % of the output noise power, the input
buffer 26 to 36 % (mostly the pair's current sinks) and the output drivers 17 to 32 %.

Main curves
-----------

The curves come from the Verilog-A model fitted at each corner, with the transistors' own
points where a transistor run covers them (``make sweep-frequency sweep-compare`` at commit
18c9d88, pictures by ``make sweep-plots``). The model and the transistors agree within 0.18 dB
in small-signal gain from 0.5 to 8 GHz, and the model's P1dB at 6 GHz is 0.32 to 0.43 dB above
the transistors'. ``doc/sweeps.rst`` gives the tables behind each picture and every
disagreement.

.. image:: sweeps/gain_frequency.png

.. image:: sweeps/balance_frequency.png

Gain and phase error over frequency at the five corners. The I/Q imbalance of the model is
zero by construction, and the transistors' is under 0.02 dB.

.. image:: sweeps/compression_6g.png

Gain at 6 GHz against LO power. The transistors' points are the ``p1db`` bench's.

.. image:: sweeps/p1db_frequency.png

.. image:: sweeps/zero_crossing_drive.png

The zero-crossing delay of Q behind I stays within 3 degrees of 90 up to +1 dBm at every
corner and frequency, and reaches 13 to 25 degrees off at +10 dBm and 1.5 GHz, where the
pair's third harmonic takes over.

.. image:: sweeps/image_rejection.png

.. image:: quad_core.png
   :width: 500

The drawn core, from the GDS of commit c4cd5f6 (``make picture``).

Model
-----

``model/wakquad.va`` is a Verilog-A model of the whole IP, compiled by OpenVAF (``make
model``). It holds the termination and its taps' capacitance, the pair as the soft-clipping
transconductor v = v_lin x + v_nl atanh(x) into its collector loads with one pole, the pre-EFs
and drivers as followers with an output resistance and their sinks' current limit, the
drivers' bootstrapped input capacitance, the PPF as its four RC-CR stages with the extracted
capacitance of each stage node, and the supply current. Its parameters are fitted at each
corner by the model bench from block runs of the transistors, and its gain at 3 GHz agrees
with the transistors' within 0.03 dB at every corner (row ``model_gain``).

Open items
----------

These rows and parts are not met or not built, each with its reason in ``signoff/pending``:

* The largest supply current on a 100 ns supply ramp is 15.2 % above its final value at
  ss_cold, against the project's own 10 %. It is under 1e-8 % at the other four corners, and
  three recorded attempts each made it worse.
* The stretch P1dB at tt is 2.31 dBm against 3 dBm. It could only be bought with the gain
  row's margin.
* The bias and the input buffer are not drawn, so the whole-circuit rows read them as
  schematics with estimated wire loads.
* The core's stage nodes and inputs carry more extracted capacitance than the extraction
  budget allows, and the core is drawn without unit arrays, common centroid or dummies.
* The divider path below 1 GHz is not built.
