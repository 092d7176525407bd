Model sweeps
============

The sweeps that are too long for CI run on the Verilog-A model of the whole IP
(``model/wakquad.va``). The model bench fits every parameter from block runs of the
transistors at the corner, and its own row holds the model's gain at 3 GHz within 0.5 dB of
the whole IP as transistors. Here the fitted model is swept over frequency and drive at the
five corners, and compared with the transistors wherever a transistor run covers the same
point. The transistor figures are those of the drawn core's extraction with the bias and the
input buffer as schematics, as in every whole-circuit row.

Every figure below comes from one run of ``make sweep-frequency sweep-compare`` at commit
18c9d88, and the pictures from ``make sweep-plots`` on its tables. The tables in ``doc/sweeps/`` begin with the target and the commit that wrote them,
and a run that fails is written there too.

Runs
----

=====================  ==================================================  ===========================================
target                 what it runs                                        results in doc/sweeps/
=====================  ==================================================  ===========================================
``model-fits``         the model bench at the five corners                 ``model_fits.txt``
``sweep-frequency``    AC of the fitted model, 0.5 to 8 GHz in 31 points   ``frequency.txt``, ``frequency.dat``,
                                                                           ``frequency_reference.dat``
``sweep-drive``        transients of the fitted model, -20 to +10 dBm in   ``drive.txt``, ``drive.dat``, ``p1db.dat``
                       1 dB steps, 1.5 to 6 GHz in 0.5 GHz steps
``sweep-compare``      the transistors' ``p1db`` and ``drive`` benches     ``transistors.txt``, ``compression_6g.dat``,
                       beside the model's drive sweep                      ``p1db_6g.dat``, ``drive_0dbm.dat``
``sweep-plots``        the pictures below, from those tables               ``*.png``
=====================  ==================================================  ===========================================

The frequency and drive targets run the model fits first, and ``sweep-compare`` runs the drive
sweep first. The decks are in ``benches/sweeps/``, ``tools/sweeprun.tcl`` fills in each
corner's fitted card, and the figures are measured by ``measure/frequency_sweep.tcl``,
``measure/drive_sweep.tcl`` and ``measure/transistor_compare.tcl``. With six ngspice
processes (``SWEEP_JOBS=6``) the whole run took 1 min 52 s.

* Each output carries 150 fF, and the LO comes from the benches' floating 100 ohm source.
* Gain is referred to the voltage that the source makes available, as in the rows.
* Each transient level keeps 5 to 9 ns, after the 2 ns envelope, and every figure is taken
  from the fundamental. At 6 GHz the model's output settles within 1 ns of the envelope's end
  (amplitude within 0.01 % from 4 to 20 ns at -20, 0 and +8 dBm).
* Compression is measured against the gain at -20 dBm. Against the ``p1db`` bench the
  model's P1dB is taken again from that bench's own levels (-10 to +8 dBm).

Small signal
------------

.. image:: sweeps/gain_frequency.png

.. image:: sweeps/balance_frequency.png

=========  ========  ===========  ==========  =======  ============  =======  =======
corner     gain min  phase error  image rej.  diff at  diff, worst   diff at  diff at
           (dB)      max (deg)    min (dB)    3 GHz    1.5 to 6 GHz  0.5 GHz  8 GHz
=========  ========  ===========  ==========  =======  ============  =======  =======
tt         -2.40     0.66         44.8        +0.01    +0.04         +0.12    -0.05
ss_cold    -2.08     0.66         44.8        +0.01    +0.04         +0.12    +0.04
ss_hot     -3.33     0.66         44.9        +0.03    +0.08         +0.18    -0.14
ff_cold    -1.71     0.64         45.1        -0.01    +0.02         +0.08    -0.01
ff_hot     -2.75     0.63         45.2        -0.00    -0.05         +0.12    -0.07
=========  ========  ===========  ==========  =======  ============  =======  =======

The first three columns are the model's worst over 1.5 to 6 GHz. The others give the model's
gain minus the transistors' in dB, the larger of I and Q, at the points of the transistors'
table (every 0.5 GHz).

The model's gain follows the transistors within 0.18 dB from 0.5 to 8 GHz at every corner,
and within 0.08 dB over 1.5 to 6 GHz. Its phase error follows theirs within 0.15 degree in
the band, and both have the same ripple of the four staggered poles. No point of the
transistors' table lies more than 0.5 dB from the model.

* The largest gap is at the 0.5 GHz end (+0.08 to +0.18 dB), where the phase error is 14 to
  29 degrees and the image rejection 12 to 18 dB on both.
* The model has no amplitude imbalance in small signal (0.000 dB), because all four phases
  share one set of parameters. The transistors' imbalance is under 0.02 dB and comes from
  the drawn core, so the model's small-signal image rejection rests on its phase error alone.

Drive
-----

.. image:: sweeps/compression_6g.png

.. image:: sweeps/p1db_frequency.png

.. image:: sweeps/zero_crossing_drive.png

.. image:: sweeps/image_rejection.png

=========  =======  =======  =======  ===========  =======  =======  =======  ===============
corner     P1dB at  P1dB at  P1dB at  compression  delay    delay    delay    first level
           1.5 GHz  3 GHz    6 GHz    at 0 dBm,    error,   error,   error,   beyond 3 deg
           (dBm)    (dBm)    (dBm)    6 GHz (dB)   1.5 GHz  3 GHz    6 GHz    (dBm)
=========  =======  =======  =======  ===========  =======  =======  =======  ===============
tt         2.94     2.90     2.60     0.42         +2.02    -1.16    +0.55    +2 (1.5 GHz)
ss_cold    2.59     2.55     2.32     0.42         +1.56    -1.36    +0.36    +2 (1.5 GHz)
ss_hot     2.84     2.77     2.38     0.48         +1.45    -1.33    +0.43    +3 (1.5, 3 GHz)
ff_cold    3.02     3.01     2.84     0.35         +1.27    -0.25    -0.22    +2 (1.5 GHz)
ff_hot     3.24     3.21     2.99     0.40         +1.39    -0.36    -0.04    +3 (1.5 GHz)
=========  =======  =======  =======  ===========  =======  =======  =======  ===============

The delay error is the zero-crossing delay of Q behind I less 90 degrees, in degrees, at
0 dBm. The last column gives the lowest drive at which it exceeds 3 degrees.

On the model the least P1dB over 1.5 to 6 GHz is 2.32 dBm (ss_cold, 6 GHz). It falls by 0.2
to 0.5 dB from 1.5 to 6 GHz, because the followers compress as well as the pair: at 6 GHz a
driver must swing its 150 fF load with 1.5 mA in its sink, and a pre-EF the filter's input
with 6 mA in its own.

The zero-crossing delay stays within 3 degrees of 90 up to +1 dBm at every corner and
frequency. Above that the pair's third harmonic takes over, and at +10 dBm the delay is 13 to
25 degrees off at 1.5 GHz. The error has opposite signs at 1.5 and 3 GHz.

Up to +5 dBm the image rejection of the fundamental stays above 44.7 dB at every corner and
frequency. At +10 dBm and 6 GHz it falls to 37.7 to 42.9 dB. The filter treats the
harmonics of I and Q differently, so the two drivers compress different waveforms and the
fundamental loses its balance. The transistors' balance over drive is known only at 0 dBm
(below).

Against the transistors
-----------------------

=========  =======  ===========  =====  ======================  ===============  ========
corner     P1dB,    P1dB,        diff   largest gain diff,      largest delay    drive
           model    transistors  (dB)   6 GHz, -10 to +8 dBm    diff, 0 dBm      row's
           (dBm)    (dBm)                                       (deg)            margin
=========  =======  ===========  =====  ======================  ===============  ========
tt         2.69     2.31         +0.38  +0.31 dB (I, +8 dBm)    -0.15 (1.5 GHz)  0.83 deg
ss_cold    2.39     2.06         +0.32  +0.42 dB (I, +8 dBm)    -0.11 (1.5 GHz)  1.33 deg
ss_hot     2.49     2.06         +0.43  +0.30 dB (I, +8 dBm)    +0.18 (3 GHz)    1.49 deg
ff_cold    2.91     2.58         +0.34  +0.27 dB (I, +8 dBm)    -0.22 (1.5 GHz)  1.51 deg
ff_hot     3.07     2.69         +0.38  +0.24 dB (I, +8 dBm)    -0.20 (1.5 GHz)  1.41 deg
=========  =======  ===========  =====  ======================  ===============  ========

P1dB is at 6 GHz, and every difference is the model's figure less the transistors'. The
drive row's margin is its 3 degree limit less the transistors' worst zero-crossing error at
the corner. The transistor figures are those of ``signoff sim`` of ``p1db`` and ``drive`` in
the same run.

* The model's input P1dB at 6 GHz is 0.32 to 0.43 dB above the transistors' at every corner,
  within the model row's 0.5 dB but on the optimistic side. Its gain at 6 GHz stays within
  0.42 dB of theirs at every level from -10 to +8 dBm.
* At 0 dBm the gain agrees within 0.11 dB at 1.5, 3 and 6 GHz, and the phase error of the
  fundamental within 0.13 degree.
* The zero-crossing delay at 0 dBm agrees within 0.22 degree at every corner and frequency,
  well inside the drive row's margin (the tightest is 0.83 degree at tt).

A first run with linear followers in the model (``make sweep-compare`` at commit 18257a5)
read P1dB 0.51 to 0.93 dB above the transistors and flat over frequency. The design notes
give the followers' current limit that closed that gap.
