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
18257a5. The tables in ``doc/sweeps/`` begin with the target and the commit that wrote them,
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
``measure/drive_sweep.tcl`` and ``measure/transistor_compare.tcl``. With two ngspice
processes the drive sweep takes about 3 minutes and the transistor benches about 4.

* Each output carries 150 fF, and the LO comes from the benches' floating 100 ohm source.
* Gain is referred to the voltage that the source makes available, as in the rows.
* Each transient level keeps 5 to 9 ns, after the 2 ns envelope, and every figure is taken
  from the fundamental. At 6 GHz the model's output settles within 1 ns of the envelope's end
  (amplitude within 0.01 % from 4 to 20 ns at -20, 0 and +8 dBm).
* Compression is measured against the gain at -20 dBm. Against the ``p1db`` bench the
  model's P1dB is taken again from that bench's own levels (-10 to +8 dBm), which raises it
  by 0.04 to 0.09 dB.

Small signal
------------

.. image:: sweeps/gain_frequency.png

.. image:: sweeps/balance_frequency.png

=========  ========  ===========  ==========  =======  ============  =======  =======
corner     gain min  phase error  image rej.  diff at  diff, worst   diff at  diff at
           (dB)      max (deg)    min (dB)    3 GHz    1.5 to 6 GHz  0.5 GHz  8 GHz
=========  ========  ===========  ==========  =======  ============  =======  =======
tt         -2.14     0.66         44.8        -0.00    +0.23         +0.10    +0.53
ss_cold    -1.80     0.66         44.8        +0.01    +0.30         +0.09    +0.66
ss_hot     -2.96     0.66         44.9        +0.02    +0.30         +0.15    +0.67
ff_cold    -1.56     0.64         45.1        -0.01    +0.15         +0.07    +0.35
ff_hot     -2.54     0.63         45.2        -0.01    +0.18         +0.10    +0.44
=========  ========  ===========  ==========  =======  ============  =======  =======

The first three columns are the model's worst over 1.5 to 6 GHz. The others give the model's
gain minus the transistors' in dB, the larger of I and Q, at the points of the transistors'
table (every 0.5 GHz).

The model's gain follows the transistors within 0.30 dB over 1.5 to 6 GHz at every corner.
Its phase error follows theirs within 0.15 degree in the band, and both have the same
ripple of the four staggered poles.

We state these disagreements plainly:

* The model's gain is more than 0.5 dB above the transistors' at 8 GHz at tt (+0.53 dB),
  ss_cold (+0.66 dB) and ss_hot (+0.67 dB), and at 7.5 GHz at ss_cold (+0.56 dB) and ss_hot
  (+0.57 dB). Every point beyond 0.5 dB lies above the band. The gap grows steadily above
  the 3 GHz fitting point, so the model rolls off too little at high frequency, most at the
  slow corners.
* The 0.5 GHz end agrees within 0.15 dB, where the phase error is 14 to 29 degrees and the
  image rejection 12 to 18 dB on both.
* The model has no amplitude imbalance (0.000 dB), because all four phases share one set of
  parameters. The transistors' imbalance is under 0.02 dB and comes from the drawn core, so
  the model's image rejection rests on its phase error alone.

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
tt         2.96     2.96     2.97     0.36         +2.06    -1.20    +0.17    +2 (1.5 GHz)
ss_cold    2.61     2.61     2.62     0.36         +1.59    -1.47    +0.10    +2 (1.5, 3 GHz)
ss_hot     2.88     2.88     2.90     0.39         +1.50    -1.46    +0.14    +3 (1.5, 3 GHz)
ff_cold    3.03     3.03     3.04     0.32         +1.29    -0.23    -0.53    +2 (1.5 GHz)
ff_hot     3.26     3.26     3.27     0.35         +1.43    -0.33    -0.42    +3 (1.5 GHz)
=========  =======  =======  =======  ===========  =======  =======  =======  ===============

The delay error is the zero-crossing delay of Q behind I less 90 degrees, in degrees, at
0 dBm. The last column gives the lowest drive at which it exceeds 3 degrees.

On the model the least P1dB over 1.5 to 6 GHz is 2.61 dBm (ss_cold), and P1dB moves by
at most 0.02 dB from 1.5 to 6 GHz at any corner. The pair is the model's only nonlinear part,
and the input network ahead of it is nearly flat, so its compression hardly depends on
frequency.

The zero-crossing delay stays within 3 degrees of 90 up to +1 dBm at every corner and
frequency. Above that the pair's third harmonic takes over, and at +10 dBm the delay is 13 to
25 degrees off at 1.5 GHz. The error has opposite signs at 1.5 and 3 GHz.

The image rejection of the fundamental changes by under 1 dB from -20 to +10 dBm. The
filter and the drivers of the model are linear, so drive cannot move the balance of the
fundamental. The transistors' balance over drive is known only at 0 dBm (below).

Against the transistors
-----------------------

=========  =======  ===========  =====  ======================  ===============  ========
corner     P1dB,    P1dB,        diff   largest gain diff,      largest delay    drive
           model    transistors  (dB)   6 GHz, -10 to +8 dBm    diff, 0 dBm      row's
           (dBm)    (dBm)                                       (deg)            margin
=========  =======  ===========  =====  ======================  ===============  ========
tt         3.04     2.31         +0.73  +0.83 dB (I, +8 dBm)    -0.48 (6 GHz)    0.83 deg
ss_cold    2.68     2.06         +0.62  +0.97 dB (I, +8 dBm)    -0.29 (6 GHz)    1.33 deg
ss_hot     2.99     2.06         +0.93  +0.98 dB (I, +8 dBm)    -0.45 (6 GHz)    1.49 deg
ff_cold    3.08     2.58         +0.51  +0.62 dB (I, +8 dBm)    -0.39 (6 GHz)    1.51 deg
ff_hot     3.34     2.69         +0.65  +0.69 dB (I, +8 dBm)    -0.45 (6 GHz)    1.41 deg
=========  =======  ===========  =====  ======================  ===============  ========

P1dB is at 6 GHz, and every difference is the model's figure less the transistors'. The
drive row's margin is its 3 degree limit less the transistors' worst zero-crossing error at
the corner. The transistor figures are those of ``signoff sim`` of ``p1db`` and ``drive`` in
the same run.

We state these disagreements plainly:

* The model's input P1dB at 6 GHz is 0.51 to 0.93 dB above the transistors' at every corner,
  which is more than 0.5 dB at all five. The model is optimistic and cannot stand in for the
  ``p1db`` bench, and its P1dB over frequency in the picture above is an upper bound.
* At 6 GHz the model's gain is more than 0.5 dB above the transistors' from +3 dBm up at tt,
  from +2 dBm at ss_cold, from +1 dBm at ss_hot, from +6 dBm at ff_cold and from +5 dBm at
  ff_hot. At 0 dBm the gap is +0.22 to +0.49 dB, of which 0.15 to 0.30 dB is already there in
  small signal.
* At 1.5 and 3 GHz and 0 dBm the gain agrees within 0.07 dB, and the phase error of the
  fundamental within 0.11 degree at every frequency.
* The zero-crossing delay agrees within 0.5 degree at every corner and frequency, less than
  the drive row's margin everywhere (the tightest is 0.48 against 0.83 degree at tt and
  6 GHz). The model is closest at 1.5 and 3 GHz (within 0.2 degree), and at 6 GHz its
  delay is 0.3 to 0.5 degree shorter than the transistors'.

The P1dB gap is largest at 6 GHz. We ran the ``p1db`` deck that signoff wrote at tt again
with the LO at 1.5 and 3 GHz (a copy with the frequency and time step changed, circuits as
at commit 18257a5, outside the targets). The transistors gave 2.74 and 2.70 dBm there, against 3.03 dBm on the model
with the same levels. About 0.3 dB of the gap is thus present at every frequency, and the
rest appears towards 6 GHz, where the transistors compress earlier and the model does not.
The model's followers are linear, while the pre-EFs must deliver about 4.7 mA peak of their
6 mA into the filter's input near the pair's 1 dB point, and that current grows with
frequency. This is the likely cause, but it has not been shown by a run.
