Design notes
============

Each failure met while building Wakquad, with its cause and the fix. Figures name the run
that produced them.

Operating point of the whole circuit
------------------------------------

The first whole-circuit runs failed to find an operating point. Newton's method from the
zero guess hits a NaN in the HBT self-heating limiter, and gmin and source stepping then fail
at ss_hot and for some mismatch samples. Adding ``rshunt=1e10`` to the simulator options
(10 Gohm from every node to ground, 0.18 nA at 1.8 V) was not enough. Replacing the bias by
ideal sources made the op converge, and so did a ``.nodeset`` of every node taken from a
converged corner at the same supply.

ngspice's ``optran`` (an op point from a supply ramp) found the live state at every corner,
but the small-signal results after it were wrong. At ff_hot the gain read -4.93 dB with
``optran`` and -1.63 dB after Newton, with the same node voltages and device temperatures
to eight digits (``sparam`` deck run by hand on the bias of that time). It is not used.

The first fix was ``benches/nodeset.inc``, the live state at the end of a 100 ns supply ramp
at tt, scaled with the supply. Newton then converged at the five corners for the small-signal
bench, but every bench at ss_cold still fell back to ngspice's transient op point, and one
mismatch sample of 150 (ss_hot sample 19) found no op point at all until gmin went from the
default 1e-12 S to 1e-11 S (10 pA at 1 V across each junction). The fallback's figures were
right (the ss_cold sparam deck rerun from a Newton op point moved the gain by 0.003 dB), but a
self-biased circuit can settle there in a wrong state, and it had already cost a start-up fix.

Scaling every node with the supply is wrong for the nodes hung from VCC, and at -40 C every
Vbe is about 60 mV higher than at tt. From the ss_cold live state itself Newton converged at
ss_cold, so the start was the fault, not the circuit. ngspice refuses ``temper`` in a
``.nodeset`` and signoff passes no temperature parameter, but the control language reads the
corner's temperature as ``$temp``. ``tools/nodeset.tcl`` now takes the live state at the four
outer corners, whose supply and temperature span a rectangle, and writes each node as a
bilinear function of ``vdd`` and ``tnode``. Every bench sets ``tnode`` to ``$temp`` and
resets before its first analysis. The sparam and drive benches at tt and ss_cold and all 150
mismatch samples now converge by Newton with no fallback, the ss_cold gain moved by 0.002 dB,
and the mismatch row's figures are unchanged to three digits (``signoff sim`` of sparam, drive
and mismatch with 30 samples at the five corners, commit 75277b6).

Power-up bench
--------------

* The first ``powerup`` deck took its live op point from a supply written as
  ``dc {vdd} pwl(0 0 ...)``. Where Newton failed, the transient fallback evaluated the ramp at
  0 V and returned a dead state of -7 nA at ss_cold, so the live-state row failed on a correct
  circuit. The op point is now taken with the ramp's start parameter at vdd, and the ramp
  then starts from 0 V after ``alterparam`` and ``reset``.
* On a 1 ms ramp the base-line helper turned on in a step near 1.4 V, and ngspice stalled there
  (timestep too small) with gear integration at every step size tried (10, 20 and 100 ns) and
  with trapezoidal integration at three of five corners. The stall was the circuit's, not the
  solver's: the helper drove VMIR up before the reference ran and saturated the sinks (see
  Bias). Since the helper fix the 1 ms ramp runs with the project's gear integration at every
  corner, the deck's trapezoidal override is gone, and ``powerup_live_slow`` holds at every
  corner (0.0014 % at worst, ff_cold, ``powerup_slow`` at commit 8290c36).
* The 1 ms ramp is its own bench, ``powerup_slow``, so that the 100 ns rows do not depend on
  it. It now writes every accepted step (at most 10 ns apart), so that a narrow peak on the
  way up is seen.
* The idle ripple was taken on the differential outputs over 0.5 us, where an oscillation of a
  bias loop is common mode and cancels, and which held only four periods of the core loop's
  8 MHz crossing. It is now the largest peak-to-peak of IP, IN, QP, QN, VMIR and VB_PAIR from
  1.6 to 3.11 us (a dozen periods). The worst is 1e-7 mV (ff_hot) at commit 8290c36.
* The largest supply current and VMIR on the way up are held against their values at the end
  of the run, on both ramps (rows ``powerup_idd_peak``, ``powerup_vmir_peak`` and their
  ``_slow`` twins). A supply sized for the final current with the usual 10 % margin must not
  current-limit at power-up, so the current may rise 10 % above its final value. The sinks
  have no degeneration, so 10 mV on VMIR is 47 % more current in a sink that is not saturated
  (64 % at -40 C), which keeps each below 1 mA per emitter, a third of the card's range.

.. list-table:: Power-up figures at commit 8290c36 (``powerup`` and ``powerup_slow``)
   :header-rows: 1

   * - corner
     - settling (ns)
     - peak current, 100 ns ramp
     - peak VMIR, 100 ns ramp
     - peak current, 1 ms ramp
     - peak VMIR, 1 ms ramp
   * - tt
     - 197
     - 0 %
     - 0 mV
     - 2.0 %
     - 2.6 mV
   * - ss_cold
     - 418
     - 15.2 %
     - 6.1 mV
     - 1.7 %
     - 1.1 mV
   * - ss_hot
     - 218
     - 0 %
     - 0 mV
     - 0.2 %
     - 0.8 mV
   * - ff_cold
     - 194
     - 0 %
     - 0 mV
     - 2.9 %
     - 3.2 mV
   * - ff_hot
     - 183
     - 0 %
     - 0 mV
     - 2.5 %
     - 4.4 mV

* The 15.2 % at ss_cold misses the 10 % row and stands in ``signoff/pending``. On the 100 ns
  ramp the core starts only after the ramp and then crawls from 0.9 V of VBG to its final
  1.07 V over about 150 ns. MR follows it up, the helper's c sits at its upper rail while VMIR
  catches up, and CM must then be discharged by QR running above MR, which takes VMIR 6 mV
  over its final value for about 100 ns. Limiting MPO to a copy of the filtered MR current, a
  smaller MPL and a later release of MS1 each made it worse (16 to 27 %, working copies).
* Settling at ss_cold rose from 200 to 418 ns, within the specification's 1000 ns, because
  the sinks now wait for the reference instead of running ahead of it.

Helper windup at power-up
-------------------------

The 15.2 % peak at ss_cold was not a matter of sizes. Probes inside the bias on the 100 ns
ramp showed integrator windup: while QR was still off, MR and CM pumped c to 1.28 V against its
final 0.93 V, MPO ran at 124 uA where the sinks need 63 uA, and CM then had to be slewed back
by QR running above MR, which held VMIR high for about 100 ns. With the pair and pre-EF sinks
moved onto the NMOS gate line, VMIR carries 13 units instead of 48, and the first cut of that
change alone read 3.97 % at ss_cold with the windup still in place.

* MPO now mirrors MPD, which carries what MPS leaves of MNQ's current, a copy of the gate line.
  MPO can never exceed twice MNQ's current, and it has none before the core runs, so the limit
  is set by the reference and never gated on QR.
* MPDC, a copy of MPD, is compared with a copy of MNQ. Once MPS carries under a fifth of MNQ's
  current, MNCL pulls c down, which is a one-sided upper limit on c at 1.3 times the MPO current
  that the sinks need at ss_hot. Below that working point nothing acts, so the dead state that
  a limit released by QR could hold does not arise.
* RXS stays at 25 kohm: 12.5 kohm let MR overshoot 6.5 % at ss_cold against the core's own
  2.5 %.
* QC held QR at VB_PAIR - Vbe, the pair sinks' Vce, and with VB_PAIR 80 mV lower QR sat at
  0.36 V at ss_cold. QC's base first hung from its own resistor and an NMOS copy of the gate
  line, but a short NMOS at 1.2 V of Vds does not follow MNR at 0.4 V, the drop moved from 0.42
  to 0.54 V over the corners, and QR fell to 0.26 V at ss_cold (``drive`` at the five corners on
  the merged tree before commit 3196a2d). QC's base now taps the VB_PAIR divider at VCC - 0.36 V,
  from the same flat unit current, and QR keeps 0.44 V at ss_cold.
* QDET sat at 0.386 V at ss_hot once its emitter resistor was in place, so MCAS and MCLAMP are
  four times wider, which lifts its collector without moving the release (both share QDET's
  current in the same ratio).
* MPD runs on 4 um fingers and MPE is three times wider, so that q and the limit hold in every
  mismatch sample at ss_cold.

.. list-table:: Power-up and loop figures at commit b6a5857 (``powerup``, ``loopgain_core``, ``loopgain_helper`` and ``drive`` with ``signoff sim`` at the five corners)
   :header-rows: 1

   * - corner
     - settling (ns)
     - peak current, 100 ns ramp
     - peak VMIR, 100 ns ramp
     - core loop margin (deg)
     - helper loop margin (deg)
     - least HBT Vce (V)
   * - tt
     - 144
     - 0.78 %
     - 1.0 mV
     - 78.2
     - 78.0
     - 0.452
   * - ss_cold
     - 407
     - 2.05 %
     - 3.1 mV
     - 79.6
     - 76.7
     - 0.435
   * - ss_hot
     - 240
     - 0.70 %
     - 1.3 mV
     - 78.1
     - 80.6
     - 0.435
   * - ff_cold
     - 121
     - 0 %
     - 0 mV
     - 78.2
     - 76.1
     - 0.483
   * - ff_hot
     - 142
     - 0 %
     - 0 mV
     - 76.7
     - 77.8
     - 0.407

Failures met on the way, all on the 100 ns ramp at ss_cold in working copies of the helper's
branch:

* The cap on MPO from MPD without any limit on c still read 5.2 %.
* A comparator fed from a diode-loaded copy of MPS acted late and relaxed, 0.9 % but 489 ns
  of settling.
* A threshold at 0.9 of MNQ's current was eaten by the drain-voltage offsets, 3.1 %.
* With MPD on narrow fingers and a narrow MPE, q starved in the mismatch samples and the limit
  never acted, so sample 22 settled in 1194 ns and sample 17 peaked 2.0 %. MPD now has 4 um
  fingers and MPE is three times wider.
* On the helper's branch the limit held MPO at 1.16 times the sinks' need at ss_hot (59 to 67 uA against 41 to
  51 uA over the corners), short of the 1.3 asked for, and the merged circuit was not measured for it. A threshold of 0.75 in place of 0.7
  would bring it near 1.25 and has not been run.

``powerup_idd_peak`` is met at every corner, 2.05 % at worst against 10 %.

Both ramps over the 30 mismatch samples at ss_cold (``make powerup-mismatch`` at commit
b6a5857, 9 min 53 s with six jobs) keep every sample live and within every power-up row. The
worst samples are 20.7 mA of live supply current (sample 7), 3.04 % and 3.87 mV of peak on the
100 ns ramp (sample 20), 8.88 % and 3.15 mV of peak on the 1 ms ramp (sample 1), 446 ns of
settling (sample 1) and 0.0003 % from the live op point (sample 24). The 1 ms ramp's 8.88 % is
the closest to its row, against 2.36 % for the nominal devices.

The samples are now judged by signoff: ``extra/wakquad-powerup-mismatch.toml`` includes the
whole IP's configuration and holds each of the nine power-up rows with ``samples = 30`` at
ss_cold. With the pre-EFs' larger sinks (see "Crossings of passives against transistors") its
run (``make powerup-mismatch`` at commit 9596254, 11 min 21 s on 8 cores) misses
``powerup_idd_peak_slow`` in sample 1 alone, at 10.42 % against 10 %. The other samples reach
7.39 % at most, and every other row holds in every sample.

* The same deck with the former buffer gives 8.88 % in that sample, so the larger pre-EF sinks
  raised it.
* Sample 1 draws a large VB_PAIR drop, 0.52 V at 1.71 V. At the helper's release, near 1.53 V
  on the 1 ms ramp, the pair's emitters and MNR's drain fall to 0.15 V and MNR enters triode.
  The gate line rises 57 mV to hold MNR's current, and the pre-EF sinks, which sit at 0.56 V,
  carry 7.9 mA each against 6.6 mA at the end of the ramp (probes of the sample's own deck).
* The mend is a gate line for the pre-EF sinks referred to their own Vds, so that the pair's
  collapse below the supply range does not reach them. It adds a port to the bias and the
  buffer, so it waits for a design review, and the miss stands in ``signoff/pending``.

Bias
----

* A diode-connected hv PMOS (0.89 V at ss_cold) and an npn diode do not fit together in
  1.71 V, so the reference is a Brokaw cell whose diode-connected PMOS sits on the collector
  of the 1x device, which may run with a forward Vbc.
* The kit's Vbe falls by only about 0.9 mV/K here, so the flat point of VBG is near 1.07 V
  rather than 1.2 V. R1/R2 was set from the drift of I x R_C over the corners, and every rppd
  of the reference has the length of R_C so that the contact heads do not move I x R_C.
* The base current of 48 mirror units taken from a plain diode reference cost about 6% of
  the sink current. A PMOS helper loop supplies it, since an npn beta helper would stack two
  Vbe. A diode-style reference moved its Vce opposite to the sinks' and gave 3.7 to 6.7% of
  I_q R_C spread. A cascode (QC, base on VB_PAIR) now holds the reference at the sinks' own Vce,
  because self-heating gives the sinks about 10%/V of output conductance.
* With only gate capacitance on X the core loop had 15 to 21 degrees of phase margin (crossing
  at 110 MHz against a VBG pole near 40 MHz). The 3.5 pF Miller capacitor CC gives 73 to 77
  degrees. The helper loop had 3 to 14 degrees with a 40 kohm RQ, and has 55 to 67 with 20 kohm
  and the 20 pF Miller capacitor CM. These figures came from scratch decks with self-heating
  off, at the nine corners. The committed benches follow.
* The benches ``loopgain_core`` and ``loopgain_helper`` break each loop at its 0 V source inside
  the whole-circuit deck with its nodeset, with the kit's models as they are (self-heating on),
  and take the loop gain by Tian's method from two .ac runs at the live op point: 1 V in the
  0 V source, then 1 A into the forward side of the break. ngspice sets the inner source's AC
  magnitude through ``alter @v.xdut.xbias.vloop_core[acmag]``, and a bench current source on
  the node name ``xdut.xbias.x`` joins the inner node, so the IP carries no source but the two
  0 V breaks. Injecting the current on the other side of the break gave the same loop gain to
  the printed digits (tt). Each bench then ramps the supply from 0 V in 100 ns, and x, vbg, c
  and VMIR at the op point lie within 0.0002 mV of the end of the ramp at every corner.
* The core loop has 75.3 to 78.7 degrees of phase margin, crossing unity at 5.3 to 8.0 MHz, and
  15.3 to 17.3 dB of gain margin (``loopgain_core`` at the five corners, commit 084f4f2). With CC
  a decimal place too small (35 fF) the margin falls to 21.1 to 29.2 degrees, which the planted
  fault ``bias_no_cc`` uses. Deleting CC outright makes no usable fault, because
  ``benches/nodeset.inc`` holds the node inside CC and ngspice stops on its nodeset.
* The helper loop cannot be judged at VLOOP_HELPER. MPS and MPO together are non-inverting from
  c to VMIR, so CM closes a loop of positive feedback through them that the break between c and
  cq does not cut, and with the main loop nulled its gain is above unity. The loop gain seen at
  the break therefore has right-half-plane poles. Its phase leads from 0 to about +270 degrees
  while the gain falls, passes +180 degrees where the gain is still 12 to 37 dB, and crosses unity
  at 82 to 154 MHz. The Nyquist plot circles -1 twice counter-clockwise at every corner, and the
  ramp settles on the op point, so the closed loop is stable with two such poles, but no Bode
  margin applies, and ``measure/loopgain.tcl`` refuses it at every corner.
* VLOOP_HELPER now sits between MPO's drain and VMIR, where both the main loop and the CM loop
  pass, and the helper's loop gain is an ordinary one. Only CM's local loop round QR and QC
  stays closed, as a Miller capacitor's does. Moving CM across one inverting stage instead (c
  to q) or to VSS made the helper unstable, with -100.7 and -5.8 degrees at tt, and the ramp
  then ended 674 and 35 mV away from the op point (working copies of commit 084f4f2).
* A start-up leg that pulled X down and was released by an NMOS on VBG let go below the core's
  turn-on at ss_cold and then oscillated between 0.5 and 1.3 V. Releasing on a copy of M3
  latched at x_rc_hi with VMIR collapsed. The leg is now released on Q2's current (MS3).
* A 5 um injector did not start the core until 1.54 V of supply at ss_cold, so MS1 is 20 um.
  That one bounced once on the 100 ns ramp of the block bench (``bias_startup.sp``): VBG
  overshot by 142 mV and then fell 329 mV below its final value at ss_cold (82 and 351 mV at
  x_rc_lo), because MS1 was still injecting when the core took over and the core has no gain
  once VBG drops below Q1 and Q2's turn-on. A 5 kohm resistor in series with the injector
  (RS) caps the kick and removes the bounce (under 1 mV both ways at both corners, same bench
  at commit 8290c36). It was reverted once because in the whole circuit it shifted the
  mismatch draws and sample 24 at ss_hot lost its op point (commit 1ff8990). The helper fix
  below adds devices of its own and shifts the draws anyway, so the resistor is back, and the
  mismatch run was repeated (see below).
* Before the reference ran, c sat at VCC, so MPS was off, RQ held q at ground and MPO was fully
  on. On the first cut's 1 ms ramp at tt VMIR reached 0.59 V at 0.88 V of supply with VBG at
  0.22 V, and ngspice stopped near 1.0 V on a saturated driver sink. On the 100 ns ramp the
  supply current overshot to 40.6 mA against 26.1 mA at tt (``powerup`` at commit b62cecd).
* MPO now draws through MPL, a PMOS with the gate of M3 and twice its width, so that it has no
  current before the core runs and at most twice the reference current after. MPO needs 51 to
  110 uA over the corners (ff_cold to ss_hot). On its own this was not enough. From the core's
  turn-on (1.2 V at ss_cold) up to about 1.5 V, VB_PAIR is too low for QC to carry QR's
  current, c sits at its rail and MPO holds VMIR up open loop, limited only by MPL. The 1 ms
  ramp then peaked at 41.8 mA at ss_cold and 48.0 mA at ff_hot against 24.1 and 28.4 mA
  (working copy with MPL alone).
* MPE therefore keeps MPO off until the supply clears the helper's headroom. QSENSE and RDET
  make a current of (VCC - Vbe) / RDET, which QDET compares with a twentieth of the reference
  current from MDET. RDET is 6.56 R_L, so the threshold is Vbe plus a multiple of VBG, with no
  sheet dependence, and it follows QC's Vbe in temperature. The release lies at 1.39 V (ff_hot)
  to 1.59 V (ss_cold) on the supply sweep. MCAS and MCLAMP split QDET's current and hold its
  collector 1.1 to 1.2 V below VCC, because a plain collector on the comparison node saturated QDET
  (Vce of 0.03 to 0.05 V). MPE sits after MPL, because its drop in front of MPL cut MPL's
  current by half at ss_hot, where M3 runs in moderate inversion, and the helper could not
  reach its 110 uA.
* MR's gate sees the core through 25 kohm (RXS). At the core's turn-on x swings past its final
  value, and MR copied that overshoot into the sinks: with MPL and MPE alone the 100 ns ramp
  still peaked 13 % (tt) and 36 % (ff_hot) over the final current. With RXS both read 0 %. A
  capacitor on the filtered node made settling slow (1241 ns at ss_cold with 5 pF), because
  the core's x then carries it during start-up.
* I_q R_C and I_q R_deg do not move: ``bias_corners.sp`` gives I_q R_C of 0.3720 to 0.3810 V
  and I_q R_deg of 0.1501 to 0.1539 V over the five corners, within 0.2 % of the first cut's
  figures at each corner (commits 8290c36 and b62cecd). The bias block draws 19 to 35 uA more
  (detector and the second branch of the reference copy).
* Every HBT keeps 0.44 V or more of DC Vce at the five corners (QR at ss_cold; QDET 0.53 V at
  ss_hot), from a DC op of the whole circuit at commit ae66c55.
* With the start-up devices in place (MR's gate on x through 25 kohm, MPL and MDET on x, MPE
  and MPL in front of MPO) the core loop has 77.5 to 80.0 degrees of phase margin, crossing
  unity at 5.2 to 7.9 MHz, and the helper loop 67.0 to 86.8 degrees, crossing at 4.0 to
  22.0 MHz (ff_cold the least), with 12.8 dB or more of gain margin in both. The op point of
  each run lies within 0.0003 mV of the end of its ramp (``loopgain_core`` and
  ``loopgain_helper`` at the five corners, commit 4137bf6).

Supply sweep and forced states
------------------------------

A ramp that only rises follows one branch by construction, so the whole circuit is also swept
from 0 to 1.95 V and back (``make supply-sweep``), and started from two wrong states held
for 2 us at 1.71 and 1.89 V (``make forced-states``): VMIR at 0 V with x at VCC, and the
helper off with c at VCC and q at 0 V. The first runs of both targets failed at every corner
before simulating, because the nodeset names the core's nets as the extracted netlist does
and these decks still read the schematic core. ``tools/blockrun.tcl -extracted`` now gives
them the extracted core, as the crossings and the rows have it.

.. list-table:: Supply sweep and forced states on the extracted core, commit cd28e11
   :header-rows: 1

   * - corner
     - snaps up, supply
     - snaps down, supply
     - up against down, 1.71 to 1.95 V
     - forced states, largest error
     - slowest return after release
   * - tt
     - 1.484 V
     - 1.512 V
     - 0.08 %
     - 0.0007 %
     - 521 ns
   * - ss_cold
     - 1.590 V
     - 1.614 V
     - 0.10 %
     - 0.0003 %
     - 962 ns
   * - ss_hot
     - 1.442 V
     - 1.492 V
     - 0.09 %
     - 0.0003 %
     - 792 ns
   * - ff_cold
     - 1.544 V
     - 1.558 V
     - 0.07 %
     - 0.0007 %
     - 483 ns
   * - ff_hot
     - 1.393 V
     - 1.417 V
     - 0.07 %
     - 0.0006 %
     - 349 ns

Every snap lies below 1.71 V, and every forced start ends within 5 % of the live op point.
The first run, at commit ef3a22c before the detector's emitter resistors, gave the same
figures within 2 mV and 3 ns, with a second small snap up at ss_hot (2 mA at 1.485 V).
The slowest return is from the dead base line, where the sinks wait for the reference.

With the NMOS gate line and the helper's limit (``make supply-sweep`` and ``make forced-states``
at commit 94939ec) every snap still lies below 1.71 V, the highest at 1.583 V up and 1.580 V
down (ss_cold), and up and down differ by at most 0.06 % of the current over 1.71 to 1.95 V.
Each corner now snaps twice on the way up: the gate line turns the buffer's sinks on with the
core, near 0.95 to 1.22 V, and the helper's release follows near 1.39 to 1.58 V. Of the 20
forced starts, 19 end within 0.0004 % of the live op point, the slowest 783 ns after release
(the dead base line at ss_cold). The helper case at ff_hot and 1.89 V stops at 25 ns with
"Timestep too small" on a driver sink. That case pulls q to 0 V through 10 ohm, and q is now
the gate of the diode MPD, so the pull forces milliamperes through MPE and MPD, a state that
the new helper cannot reach on its own. It stands in ``signoff/pending`` as a listed miss.

Gain margin
-----------

The first cut held the gain row by 0.46 dB at ss_hot (-3.54 dB), and the drawn core is
budgeted to cost up to 0.35 dB, so the margin was recovered on the schematic first. At 6 GHz
and ss_hot the chain measured pair +2.0 dB, pre-EF -1.1 dB, PPF input coupling -0.2 dB, PPF
-3.6 dB and driver -0.6 dB (``sparam`` at ss_hot, commit b62cecd). Follower current is not
free (the supply is at 26 mA of its 30 mA), and a lower R_deg or a higher tap would spend the
zero-crossing and P1dB margins, so the collector load was raised.

* Attempt 1: R_C from 125 to 140 ohm, by width (8 to 7.15 um) so that its length, and with it
  the contact share that the bias tracks, stays at 3.58 um. The gain went to -2.75 dB at
  ss_hot and -1.13 to -2.12 dB at the other corners. P1dB went from 2.23 to 2.15 dBm at
  ss_cold and from 2.48 to 2.39 dBm at tt, the zero-crossing error stayed at 2.22 degrees
  (tt), and the largest Vce is 1.30 V (ss_cold). The forward Vbc of the pair at the 0 dBm
  peak is 0.50 V at tt, inside the 0.55 V that the plan allows (``sparam`` at the five
  corners, ``drive`` and ``p1db`` at tt, ss_cold and ff_cold, ``drive`` at ss_hot, all on
  commit 81d25eb). Kept.

Vce over the LO cycle
---------------------

The row ``vce_floor`` holds the least Vce of every HBT of the circuit (20 devices) at DC and
over the 0 dBm cycle at 1.5, 3 and 6 GHz at 0.4 V, and the ``drive`` bench names the device
and the frequency. With the buffer's sinks on NMOS mirrors the buffer's own HBTs keep their
floor at every corner. The pair is the least at the peak of its collector swing (0.406 V at
ff_hot, 3 GHz, and 0.451 V at tt), and QNC keeps 0.494 V at ff_hot. The row still misses on
two bias devices, QR (0.361 V at ss_cold) and QDET (0.386 V at ss_hot), both at DC (``drive``
at the five corners, commit ae69152). At the P1dB drive the pair reaches 0.380 V at tt and
0.332 V at ff_hot, at 2 dBm (``p1db``, same run).

Before the NMOS sinks, two devices dipped below the card's 0.4 V: the pair's emitter sink
(``xbuffer.xsinkn``, 0.389 V at 1.5 GHz at ss_cold) and, since R_C went to 140 ohm, the pair
transistor itself (``xbuffer.xqn``, 0.364 V at tt and 0.335 V at ss_hot, 1.5 GHz).
On the drawn core the pair's dip was 0.328 V at ff_hot, 0.364 V at tt and 0.335 V at ss_hot
(``drive`` in the ``signoff run`` of ``make test`` at commit 9743508), just under the 0.33 V
that ``hbt_low_vce.sp`` swept. The bench now goes down to 0.30 V. At ff_hot the collector
current stays within 0.01 %, and |h21| at 6 GHz falls smoothly from 49.2 at 0.8 V to 43.2 at
0.33 V and 42.5 at 0.30 V for the pair, with no knee (``tools/blockrun.tcl`` at ff_hot on the
tree of commit 1a9f8ab with the longer sweep).

The earlier dips were kept because the model stays in forward operation there.
``benches/blocks/hbt_low_vce.sp`` forces each device's peak current (6 mA in Nx=8, 3 mA in
Nx=6), bypasses the emitter, and takes the collector from 0.8 V down to 0.33 V of Vce. The
collector current does not move (under 0.01%), and |h21| at 6 GHz falls smoothly, from 46.4
to 41.7 at tt and from 34.5 to 29.2 at ss_hot for the pair, with no knee. Most of that fall
has already happened at 0.38 V and comes from the larger Cbc at low Vcb
(``tools/blockrun.tcl`` at tt, ss_cold, ss_hot and ff_cold, commit 81d25eb). The card's
quasi-saturation is inactive at -40 C, so at ss_cold the result rests on the same behaviour at
tt and 85 C. There the forward Vbc at the dip (about 0.55 V against a Vbe of 0.93 V at 1 mA)
injects nothing that the DC sweep can see.

NMOS sinks and the gate line
----------------------------

The pair's sinks and the pre-EFs' sinks are sg13_hv_nmos mirrors of one unit (MNR, 5 um by
0.5 um) on the gate line VGN. The first cut used 1 um devices off a plain diode and lost
both P1dB and bias current.

* P1dB fell to -1.27 dBm at ss_cold and -0.26 dBm at tt (``p1db`` at commit f2357e7). With the
  pre-EFs' sinks replaced by ideal 6 mA sources, P1dB rose by 1.6 dB at tt and 1.9 dB at
  ss_cold and the small-signal gain by 0.7 dB. With the pair's sinks replaced instead, P1dB rose
  by 1.25 dB and the gain fell by 0.75 dB (``p1db`` at tt and ss_cold on working copies of
  commit f2357e7, levels -10 to 3 dBm). The pre-EF sinks' 350 fF asked several mA of each
  follower at 6 GHz, and the pair sinks' capacitance removed degeneration across R_deg.
  At 0.5 um and 20 uA/um a 3 mA sink has 53 fF at 6 GHz against 169 fF at 1 um and 5 uA/um
  (scratch deck at tt), so every sink is now at 0.5 um.
* The shorter devices lose 18 % of their current between 0.8 and 0.25 V of Vds, and the sinks
  sit at 0.37 V (ss_cold) to 0.69 V (ff_hot). The reference therefore runs at the sinks' own
  Vds. QNC, an npn with its base on VB_PAIR, holds MNR's drain at VB_PAIR - Vbe, 40 to 50 mV
  above the pair's emitters. Beside the whole circuit, such a replica gave 2.954 to 2.961 mA
  over the five corners, a plain diode 2.78 to 2.93 mA, and an NMOS in QNC's place 2.95 to
  3.05 mA (scratch deck on commit f2357e7).
* With QNC's collector on VGN its Vce fell to 0.12 V at ff_hot, where VGN is lowest and the
  emitters highest. RSH and RGB now lift its collector about 0.25 V above VGN, and RGB takes
  8 uA of the reference, which MPN (1.1 times M3) makes up. QNC keeps 0.494 V at ff_hot.
* I_q R_C is 0.405 to 0.415 V and I_q R_deg 0.179 to 0.184 V over the five corners (2.4 % and
  2.6 %), where the first cut had 0.390 V at ss_cold. The pre-EF sinks carry 5.3 to 6.5 mA
  (DC op of the whole circuit at commit bdc3539).

The figures of the gate line and sinks at commit ae69152 (``sparam``, ``drive``, ``p1db`` and
``quadrature`` at the five corners):

=====================  ==============  ===================
figure                 worst           corner
=====================  ==============  ===================
gain                   -3.36 dB        ss_hot
input P1dB             0.54 dBm        ss_cold (1.24 dBm at tt)
zero-crossing error    2.31 deg        tt
VSWR                   1.104           ff_hot
largest Vce            1.33 V          ss_cold
supply current         25.3 mA         tt
least EF current       0.34 mA         ss_cold (``xbuffer.xefp``, 6 GHz)
=====================  ==============  ===================

The gain at ss_hot misses the aim of -3.0 dB, which leaves room for about half a decibel of
later losses. The gain and P1dB trade through R_deg and the tap, so the gain has to come from
the collector swing or from the stages after the pair. These attempts were made:

* VB_PAIR 90 mV lower (VCC - 0.52 V), to give R_C the pair's headroom. The bias's QC has its
  base on VB_PAIR, so QR saturated at ss_cold, VMIR rose, QVB drew 0.73 mA, and VB_PAIR fell to
  VCC - 0.76 V (DC op of the whole circuit, working tree of commit bdc3539). Reverted.
* A PMOS bleed of 0.4 mA into each collector with R_C at 150 ohm, so that the drop at the peak
  of the collector swing stays the same. At 0.38 V of Vds the hv PMOS has only 4.5 kohm of
  output resistance at 40 um and 46 fF at 160 um, and the gain at ss_hot fell to -3.68 dB
  (``sparam`` at ss_hot, working tree of commit bdc3539). Reverted.
* The pair's sinks at 53 fF in place of 169 fF cost about 0.3 dB of the first cut's gain at
  6 GHz, which P1dB bought back. Restoring the gain with a capacitor across R_deg would spend
  the same P1dB, which holds by 0.54 dB.

The best figure is -3.36 dB at ss_hot (commit ae69152). The pre-EFs lose 1.5 dB at 6 GHz
there, so the next gain is likely in the pre-EFs and their load.

Crossings of passives against transistors
-----------------------------------------

``make crossings`` runs the spec rows through signoff on ``extra/wakquad-crossings.toml``,
which adds seven crossings of process, passives, supply and temperature to the five
signed-off corners. Its first run (commit 7d0d0b2) missed two binding rows, both at 6 GHz.

* Gain read -4.15 dB at x_rc_lo_hot_hv (ss transistors, bcs passives, 85 C, 1.89 V) and
  -4.12 dB at x_rc_lo_hot (the same at 1.71 V). The termination's four rppd give 91 ohm at
  bcs, so 0.42 dB less of the source's voltage reaches the pins, where ss_hot, with wcs
  resistors, gets 0.33 dB more. From the pins to the outputs both corners lose 3.68 dB.
* Input P1dB read -0.29 dBm at x_rc_hi_cold (ff transistors, wcs passives, -40 C, 1.71 V).
  At 0 dBm the pair's collector swing was 0.60 dB compressed, the pre-EFs added 0.39 dB and
  the drivers 0.09 dB. The pre-EF's current fell to 0.11 mA on the falling edge. Its sinks
  follow 1/R, its load at the PPF's input follows the wcs capacitors, and the gain is about
  1 dB above that of ff_cold.

P1dB is now taken against the gain at -20 dBm, the first level of the p1db bench. Against the
former -10 dBm reference this reads 0.13 to 0.15 dB lower with no change to the circuit
(1.10 against 1.24 dBm at tt, 0.40 against 0.54 dBm at ss_cold).

We worked on copies of that run's sparam and p1db decks with the input buffer edited, and the
p1db levels cut to -20, -3, -1, 0, 1 and 2 dBm:

* VB_PAIR 36 mV higher, which gives the pair's sinks that much more Vds at -40 C, left P1dB at
  x_rc_hi_cold at -0.28 dBm. The pair clips on its current, not on its sinks. Its clip level at
  the input goes with I_q R_deg over the tap and its gain with R_C over R_deg, so with I_q R_C
  fixed by the pair's Vce at ff_hot, gain taken at the pair costs P1dB one for one. The gain
  had to come from the stages after the collectors, and P1dB from the pre-EFs' current.
* Pre-EF sinks from 56 to 66 units: P1dB +0.43 dB at x_rc_hi_cold and +0.26 dB at tt, gain
  -0.03 dB from the larger drain capacitance, supply current +2.1 mA.
* Pre-EFs at Nx=8 in place of Nx=6: gain +0.13 dB at x_rc_lo_hot_hv, P1dB -0.02 dB. With the
  two other changes in place Nx=10 gave 0.07 dB more than Nx=8 at the same P1dB, and Nx=12
  0.02 dB more again.
* PPF input coupling from 6 to 10 pF: gain +0.10 dB, P1dB -0.03 dB (both with the former wire
  load). Raising the emitter's wire load by the 21 fF of larger bottom plate moved the gain by
  under 0.01 dB.
* Pair-to-pre-EF coupling from 2 to 3 pF, with the collector's wire load raised by 6 fF of
  bottom plate: gain -0.02 dB at x_rc_lo_hot_hv, because the collector's pole lost more than
  the smaller divider gave. Not kept.
* R_deg 2 % higher traded 0.10 dB of gain for 0.10 dB of P1dB, as the pair's limit predicts.
  Not kept.
* A termination of shorter rppd, whose contact heads do not follow the sheet corner, was worked
  out from the kit's rppd card and not simulated. At 0.5 um it would lift the bcs termination
  by 1 % at 85 C (0.04 dB) and cost ss_hot 0.15 dB, because the heads' temperature coefficient
  runs against the body's. Not tried.

With the pre-EFs at Nx=10, the 10 pF coupling and 66, 68, 70 or 72 sink units, P1dB at
x_rc_hi_cold read +0.01, +0.06, +0.11 and +0.16 dBm and the supply current at tt 27.4, 27.8,
28.2 and 28.6 mA. We took 70 units. The supply current is then 0.2 mA above the plan's aim of
28 mA and 1.8 mA inside the 30 mA row.

``make crossings`` at commit b967b11 (a clean clone, 10 min 29 s on 8 cores) meets every
binding row at every corner and crossing:

==================  ==============  ==============  ==============
figure              before          after           where
==================  ==============  ==============  ==============
least gain          -4.15 dB        -3.86 dB        x_rc_lo_hot_hv
gain at ss_hot      -3.36 dB        -3.13 dB        ss_hot
least input P1dB    -0.29 dBm       +0.10 dBm       x_rc_hi_cold
input P1dB at tt    1.10 dBm        1.32 dBm        tt
P1dB at ss_cold     0.40 dBm        0.69 dBm        ss_cold
supply current      25.3 mA         28.25 mA        tt
==================  ==============  ==============  ==============

At x_rc_hi_cold and 0 dBm the pre-EF now keeps 0.36 mA of its 6.8 mA at the trough, and of the
0.95 dB of compression the pair takes 0.60 dB, the pre-EFs 0.24 dB and the drivers 0.11 dB
(the copy with 70 units). The model follows the transistors within 0.12 dB over the band at
every crossing, the most at x_rc_hi_cold.

The same run finds ``vce_floor`` missed at x_rc_hi (ff transistors, wcs passives, 85 C,
1.89 V): the pair dips to 0.363 V at 1.5 GHz and 0 dBm, before and after the change. The wcs
termination and gain drive the pair over its whole collector range at 85 C, where its DC Vce
is least (0.407 V at ff_hot). It stands in ``signoff/pending``.

Passives under mismatch
-----------------------

``benches/passives_mismatch.sp`` holds two stage-1 rppd (2.2 x 3.98 um) and two stage-1
cap_cmim (12.98 um square) and prints each value and their difference. Under signoff's
mismatch sampling (30 samples at tt and at ss_cold, ``signoff sim`` on commit 7bc8b6e) every instance draws its own value. The difference of the two resistors has a
sigma of 0.84%, against 0.82% from the kit's coefficients (1.5 %um on the sheet over
sqrt(W L), with 0.01 um^1.5 on W and on L). The difference of the two capacitors has a sigma
of 0.114%, against 0.109% from 1% over sqrt(area in um2). The kit's statistical models
therefore move rppd and cap_cmim on their own, and no coefficients are typed in.

Third harmonic at 0 dBm
-----------------------

With R_deg of 50 ohm the zero-crossing delay of Q behind I at a 0 dBm LO was 93.2 degrees at
1.5 GHz at tt (``drive`` bench). The pair's third harmonic passes the PPF with the wrong I/Q
sense. R_deg of 62 ohm brings it to 92.1 degrees at tt and the worst over the corners to
2.24 degrees off quadrature, for 1.25 dB of gain (``drive`` and ``sparam`` at tt on copies
with 62 and 75 ohm, then ``signoff run`` at commits 0f4b750 and 9a56946).

Mismatch samples
----------------

Two whole runs a few minutes apart gave different mismatch spreads (mean minus three sigma at
tt of -1.53 and -1.87 degrees), and the sample at ss_hot that found no op point moved from 19
to 24. The second run had read a working copy of the bias with one more start-up resistor,
which takes its own random draws and shifts every later one. Three runs of the committed
circuit gave the same three samples at tt to six digits, so the draws are fixed by the seeds.
Runs are now made from a committed tree, and the figures in README come from the fresh clone
that CI uses.

With the core drawn, the mismatch row reads -2.40 to +2.18 degrees (ss_hot), against -1.65 to
+1.24 degrees (ss_cold) at commit 75277b6. The standard deviation of the 30 samples is 0.45 to
0.75 degrees over the five corners, the largest at ss_cold and ss_hot (``signoff run`` of
``make test`` at commit 9743508). Extraction is not the cause: the same bench on the schematic
core gives a standard deviation of 0.76 degrees at ss_hot and 0.60 degrees at tt, against 0.74
and 0.60 extracted (``signoff sim --schematic`` on a copy of commit 9743508 whose nodeset names the
core's nets as the schematic does). The two netlists list their devices in another order, so
their samples are not paired. The ss_cold figure of that run holds five dead samples (see
below).

The spread comes from the HBTs. The kit's mismatch model scales each npn13G2 instance by an
area factor drawn with 10 % sigma, whatever its Nx, and that factor moves the junction
capacitances as well as the saturation current. We reran the 30 samples at ss_hot by hand from
the deck of the run at commit 9743508, with the mismatch of one group of devices left on at a
time (the other model sections swapped for their corner sections without mismatch, and
``mm_ok=0`` on the other HBTs):

==========================================  ===================
mismatch left on                            standard deviation
==========================================  ===================
everything (the run itself)                 0.74 deg
every HBT                                   0.60 deg
the four driver followers (Nx=1)            0.45 deg
the four driver sinks                       0.28 deg
the HBTs of the bias or the input buffer    0.00 deg
rppd and cap_cmim                           0.13 deg
the MOS devices                             0.00 deg
==========================================  ===================

A follower's area moves its input capacitance at its PPF output, the most sensitive node of
the filter. The same split on the deck of commit 75277b6 at ss_cold gave 0.71 deg for every HBT
and 0.18 deg for the passives, while its whole run gave 0.47 deg. The figure of 30 samples
therefore moves by about a third with the way the draws fall on the four followers, and
the rise since commit 75277b6 is mostly that, not a change in the circuit. Two followers in
parallel would halve the variance of each follower's area, at twice its capacitance on the PPF
output.

In the run at commit 9743508, 5 of the 30 samples at ss_cold (5, 17, 18, 19 and 28) had a live
reference (VBG at 1.068 V) but a dead base line, with VMIR under 1 mV, 0.19 mA of supply
current and outputs of a few uV. The mismatch bench read their phase from that noise, and the
row took it as a figure. A 100 ns ramp of sample 17 ends in the same state, so it is the
circuit's and not the op point's. The supply detector that releases the helper compares
(VCC - Vbe) / RDET, mirrored by QSENSE and QDET, with a twentieth of the reference current, so
the release lies at Vbe + 0.7 V (1.59 V at ss_cold). The kit's area draw on each of the two
HBTs moves the mirror's ratio by 14 % sigma and the release by about 0.1 V sigma, past 1.71 V
in about one sample in six at ss_cold. With those two HBTs drawn without mismatch
(``mm_ok=0``) sample 17 comes alive at 21.2 mA.

* Each of QSENSE and QDET now has a 10 kohm emitter resistor, with RDET shortened so that RDET
  plus RE stays at 71.5 kohm and the release does not move. The 100 mV across each resistor
  sets the ratio instead of the areas, which leaves about 2 % sigma of ratio and 15 mV of
  release. Every one of 30 samples at ss_cold and at ss_hot starts, the least at 19.0 mA
  (``signoff sim`` of ``mismatch`` at commit cd28e11), and the power-up rows at the five
  corners moved by under 0.1 % (``powerup`` and ``powerup_slow``, same commit).
* The mismatch bench now writes its op point, and a sample under 15 mA of supply current (the
  test of a live reference in ``powerup_alive``) fails with no figure.

With the fix and the third cut of the core, every one of the 150 samples is live, and the row
reads -2.63 to +2.24 degrees at ss_hot, 0.37 degrees inside its limit. The standard deviation
is 0.51 to 0.80 degrees over the five corners (``signoff run`` of ``make test`` at commit
ca8d6a4). The third cut's output pairs add 10 to 12 fF of route to each follower, which alone
raises the standard deviation at ss_hot from 0.75 to 0.80 degrees (the same wiring as plain
load on the second cut's bench).

With the buffer's sinks on NMOS mirrors the mismatch row reads -1.90 to +1.45 degrees at ss_hot,
against -2.63 to +2.24 degrees before (``signoff run`` of ``.ci/run`` at commit be8b0c1). The
six HBT sinks of the buffer no longer draw areas, which shifts every later draw, so the samples
of the two runs are not paired and the narrower spread is not credited to the change. The
driver sinks and followers, which the design notes above show to dominate the spread, are
unchanged.

The nodeset named the core's nets as the extracted netlist does, and on the schematic core
ngspice stopped with a syntax error at the first ``.nodeset`` of a driver HBT's inner node
(``xdut.xcore.xdriver_i_xqfn.s1``). A scratch deck shows the rule: ngspice 45 only warns about
a nodeset on a node that the netlist lacks when its value is a plain number, and stops with a
syntax error when the value is an expression, as the nodeset's ``{nsv(...)}`` are. The
generator now writes each core HBT's thermal node under both names (``xdriver_i_xqfp.t`` and
``xdriver_i.xqfp.t``) as a plain number, the mean of the four corners, and leaves out the
PPF's inner nodes and the core HBTs' substrate nodes, and ``tools/probes.tcl`` saves each
follower's current under both names. Every whole-circuit deck then runs under ``signoff sim
--schematic`` (all ten benches at ss_hot, on the tree of commit 40024f9 with the change), and the
extracted rows read the same figures as before to the printed digits (``sparam``, ``drive`` and
``powerup`` at tt, ss_hot and ss_cold). The model bench reads the extracted core's node names
(``xdut.xcore.xppf_ip3``) in its own block run, so it stops under ``--schematic`` with a
message that names the missing vector.

Drawn core
----------

* The first floorplan put stage 1 in the innermost ring, the capacitors in the middle of each
  ring's sides and every node at a ring corner. Each link then ran half a side, up to 60 um at
  stage 4, and the extracted stage nodes carried 9 to 10 fF and the PPF outputs 6.7 fF. The
  gain fell to -6.20 dB at ss_hot (``sparam`` at commit 23e0c77, against -3.54 dB on the
  schematic). Stage 4 is now the innermost ring, the arms are quarter turns of one drawing,
  each capacitor sits over its own hub and only its bottom plate runs to the next arm on
  Metal5. The same run gives -4.03 dB at commit ea7b8ae.
* With the core extracted, every whole-circuit bench stopped at the op point with a NaN in the
  HBT self-heating limiter. ``.nodeset`` named the schematic's hierarchy, which the flat
  extracted netlist does not have, and without the followers' and sinks' thermal nodes set,
  Newton, gmin and source stepping and the transient fallback all fail at ss_hot, even on the
  schematic core (deck of the ``sparam`` run at ss_hot rerun by hand with and without those
  lines). ``tools/nodeset.tcl`` now names the core's nets and HBT nodes as the extracted
  netlist does (``xcore.xppf_ip1``, ``xcore.xdriver_i_xqfp.t``) and leaves out the passives'
  inner nodes, which extraction renumbers.
* For the same reason the ``drive`` bench lost the followers' emitter currents. ``tools/probes.tcl``
  names the HBTs below the drawn core in the extracted form (``drive`` at tt ran clean on
  the tree of commit 1af7aea).
* The kit's cmim PCell insets its TopMetal1 plate by 0.035 to 0.345 um, differently on each side
  and for each size, so straps drawn against an assumed inset left notches under 1.64 um
  (TM1.b). The script now reads the plate's box from the PCell.
* The first second cut redrew the filter with mirror symmetry about both axes. Each phase
  owned the capacitors on one axis, stage 4 innermost, R1 to R3 stood upright on 45 degree
  Metal5 node lines so that the same resistor mirrored into another quarter met the same lines
  turned, the sinks formed a pinwheel round the VSS point and both output pairs left the core
  together over one TopMetal1 crossing. It passed DRC and LVS, and INP fell to 15.6 fF, but
  the stage-2 and stage-3 nodes and the PPF outputs rose to 7.49, 5.78 and 2.86 fF (6.97, 5.09
  and 2.24 in the first cut) and the gain to -3.265 dB at ss_hot (``make layout-report`` and
  ``sparam`` at ss_hot on commit 6a83ac6). The pinwheel of sinks and followers pushes C4 out to
  15.8 um from the middle, the parallel node lines 3.7 to 4.2 um apart couple 0.4 to 0.5 fF
  between neighbouring stages in Magic's sidewall term, and by the same term the Metal5 pad
  under each C4 stub, 0.21 um from the plate, adds about 0.14 fF to each PPF output. We kept
  the first cut's rings and moved only the drivers.
* With each sink upright in the pocket beside its follower and four Metal2 returns to one VSS
  point in the middle, the stage-3 nodes carried 5.20 fF and the PPF outputs 2.28 fF
  (``make layout-report`` on commit 9c4e349). Every wire that leaves a pocket passes the next
  arm's stage-4 link, and each of the two that the first cut did not have (emitter return and
  VMIR) adds 0.05 to 0.09 fF to every stage-3 node, under the link or over it. R2 and R3 now
  stand over their inner hubs and R4 0.6 um nearer to its hub, which moves lead length onto the
  outer nodes, and no PPF net exceeds the first cut's figure (commit f8aed5b). The gain went
  from -3.192 to -3.145 dB at ss_hot, because the outputs no longer carry the 52 um straps to
  the outer sinks.
* Bringing every capacitor 0.36 um nearer to its hub, to shorten the TopMetal1 straps, made
  every PPF net worse (stage 3 from 4.99 to 5.27 fF and the outputs from 2.28 to 2.33 fF,
  ``make layout-report`` on the tree of commit 9c4e349 with R2 and R3 over their hubs), because
  the hub's Metal5 pad then sat 0.24 um from the bottom plate. The 0.6 um gap was kept.
* The planted feed fault at about 65 um of Metal2 added 3.9 fF to one PPF output and 0.47 dB
  of imbalance at tt, under the row's 0.5 dB (``make tt`` on a patched copy of commit
  f8aed5b). The loop now runs about 90 um, which adds 5.6 fF and 0.66 dB.
* Before drawing unit arrays for the third cut we measured what their links would cost. In a
  common-centroid pattern of the four phases the units of a phase lie on both sides of the
  array's centre, so every node of the stage must reach across it. On the tree of commit
  d89ad2c we added a dead-end Metal2 stub to each net of one group in a scratch copy of the
  script (``make layout-report`` and ``sparam`` at ss_hot):

  ================================  ===============  ==================
  stub                              largest net, fF  gain at ss_hot, dB
  ================================  ===============  ==================
  none (second cut)                 2.22 (output)    -3.145
  6 um on each PPF output           2.56 (output)    -3.231
  20 um on each PPF output          3.64 (output)    -3.508
  36 um on each stage-3 node        7.78 (stage 3)   -3.395
  ================================  ===============  ==================

  Metal2 adds about 0.07 fF per um on these nets. Even the 6 um stub breaks the outputs' 2.5 fF
  budget, and in a 2 x 4 pattern (ABCD over DCBA) with C4 halves about 2.2 um on a side the outer
  phases' units lie three pitches apart, more than 8 um, while the inner phases' lie one pitch
  apart, which breaks the 0.3 fF spread as well. Between opposite arms of the present ring the
  links would be 20 um at stage 4 and 36 um at stage 3, which together would cost about 0.6 dB at
  ss_hot. We left the devices whole and drew only the crossing of the outputs.
* The first drawing of the output pairs ran IN and IP west at 3.55 and 7.55 um. It passed DRC
  and LVS, but the stage-1 spread rose to 0.35 fF (ip1 10.74 against in1 10.39 fF), because
  IN's TopMetal2 ran 2.9 um beside the qn arm's C1 plate and QN's beside ip's, 0.23 fF each
  (``make layout-report`` on the uncommitted tree before commit 327b6d0, gain -3.267 dB at
  ss_hot). With both pairs 2 um further out the spread is 0.20 fF (commit 327b6d0).
* At commit 327b6d0 IN and QN stayed on TopMetal1 for 5 um past the crossing, beside the qn
  and ip hubs and C4 plates, which gave 0.14 fF between IN and ppf_qn and between QN and
  ppf_ip. Climbing to TopMetal2 1.5 um past the crossing cut that to 0.05 fF, the stage-3
  nodes of ip and qp from 5.19 and 5.23 to 5.14 and 5.19 fF, and the gain at ss_hot went from
  -3.267 to -3.260 dB (commit c4cd5f6). The pairs cost 0.115 dB against the second cut, 0.04
  dB in the PPF and 0.07 dB in the followers, which now drive 9.6 to 12.4 fF of route.
* On the third cut the planted feed fault adds 5.8 fF to ppf_ip and 0.66 dB of imbalance at tt
  (``make tt`` on a patched copy of commit c4cd5f6).
* The mismatch row on the third cut reads -2.82 to +2.31 deg at ss_cold, against -2.40 to
  +2.18 deg at ss_hot on the second cut (``signoff run signoff/wakquad.toml`` at commit
  b0524b9, and ``signoff sim ... mismatch --samples 30`` at commit d89ad2c). The netlists list
  their devices in the same order, so the samples are paired, and most move by under 0.1 deg.
  At ss_cold samples 5, 17, 18, 19 and 28 never start, on both cuts, with VMIR under 1 mV,
  about 0.2 mA of supply current and outputs of about 2 uV. Their phase error is noise, and
  single couplings under 0.1 fF move it by up to 1.7 deg, so the row's figure at ss_cold
  depends on them. Without those five the standard deviation at ss_cold is 0.84 deg against
  0.79 deg, and that rise comes from the followers' load. At ss_hot, where every sample
  starts, it is 0.80 deg against 0.75 deg, and the second cut with the routes' wiring (9.6 to
  12.3 fF) added to the bench's 150 fF loads gives 0.80 deg as well (a scratch copy of
  ``benches/dut.inc``). The load alone thus explains the rise, and ending the routes 20 um
  from the middle gives 0.77 deg. The five dead samples came from the supply detector (see
  "Mismatch samples"), and since commit cd28e11 every sample starts.

Model
-----

The model (``model/wakquad.va``) is fitted at each corner by the model bench from three block
runs: the input buffer in the whole circuit with two ammeters between it and the core, the
bias and the drawn core driven at the PPF input, and one of each PPF device and the collector
resistor alone. Every parameter that moves with frequency is read from those runs at 1.5 and
6 GHz, the band's ends, and the rest at DC or at 10 kHz. Its gain lies within 0.05 dB of the
transistors' at 3 GHz and within 0.11 dB over 1.5 to 6 GHz at every corner (table below).

* The buffer's first block run held only the bias and the buffer. Its operating point fell
  back to ngspice's transient op at tt and ff_cold and failed outright from the zero guess,
  even though the whole circuit converges by Newton from the same nodeset. Without the core
  the base line carries none of the drivers' sinks, and the buffer's outputs float at VCC. The
  core now stays on as the buffer's load, and the buffer's Thevenin source is taken from two
  runs, one driven from the LO port and one with a current pushed into the PPF input.
* The project's nodeset writes each node as an expression of ``vdd`` and ``tnode``. ngspice
  refuses such a line for a node that the deck lacks, so a block deck could not include it.
  The bench evaluates the nodeset at the corner and writes constants, which ngspice skips with
  a warning where a node is missing.
* The pair's DC sweep from -2 V to +2 V of LO EMF failed at its first point. Each half now
  starts from rest and sweeps outward.
* Fully steered, the pair's collectors reach 1.023 times the rest current at ff_cold, because
  the sinks' Vce moves with the drive. The fit's limit on the steering went from 1.02 to 1.05.
  The law is fitted below a steering of 0.9, so those points do not enter it.
* With the drivers' input conductance as a constant fitted at 3 GHz (-26 uS at tt), the model
  read 0.6 to 0.76 dB high at 0.5 GHz and 0.25 dB low at 6 GHz (the bench at the five corners
  before commit d42e9a6). A follower into a capacitance has a negative input conductance that
  grows with frequency, because its beta falls as 1/f. Written as ``k_drv ddt(ddt(V))``, a
  conductance that goes as the square of frequency, it brought the error at tt to +0.10 dB at
  0.5 GHz, -0.004 dB at 3 GHz, +0.22 dB at 6 GHz and +0.53 dB at 8 GHz (commit d42e9a6). The
  core's run shows why it still ran high: from 3 to 6 GHz the followers' input capacitance
  rises from 4.82 to 5.36 fF and the conductance grows more slowly than the square.
* The drivers' input is now the follower's own: c_out to ground and c_pi from the base to the
  follower's output, which lags the base. Both come from the input admittance and the
  follower's gain at 3 GHz (4.59 and 8.14 fF at tt), and the bootstrapped c_pi predicts
  5.44 fF and -95 uS at 6 GHz against the core's 5.36 fF and -87 uS. The follower's gain
  a_drv is then solved with the current that c_pi feeds into its output. The model's gain lies
  within 0.03 dB of the transistors' at 3 GHz and within 0.19 dB from 0.5 to 8 GHz at every
  corner, the largest at 0.5 GHz and ss_hot (``signoff sim`` of the model bench at the five
  corners, commit 5c60591).

* With linear followers the model's input P1dB at 6 GHz read 0.51 to 0.93 dB above the
  transistors' p1db bench at every corner (``make sweep-compare`` at commit 18257a5), because
  only the pair compressed. At 6 GHz a driver needs about 1.1 mA of peak current into its
  150 fF load against a 1.5 mA sink, and a pre-EF 4.7 mA into the PPF against 6 mA, so the
  followers compress too. An exponential limit with r times the sink current as its knee
  (93 mV for a driver) compressed too early, 0.13 to 0.58 dB below the transistors (a 6 GHz
  drive ramp in the p1db bench's steps on the uncommitted model, not kept). Each follower now
  obeys d = n V_T ln(1 + i / I_sink) + (r - n V_T / I_sink) i, with the pair's fitted n V_T and
  each sink's current from the block runs, and the model's P1dB at 6 GHz is 0.32 to 0.43 dB
  above the transistors' (``make sweep-compare`` at commit 18c9d88).
* Eight parameters were fitted at 3 GHz, the frequency at which the row ``model_gain`` compares
  the model with the transistors, so the row came close to restating the fit. The block runs
  now hold no point between the band's ends. The PPF's devices, the buffer's Thevenin source
  and the core are run at 1.5 and 6 GHz alone, the termination at 10 kHz, and the pair's pole
  is fitted over 0.5 to 1.5 GHz and 6 to 8 GHz. A band with 3 GHz left out would not do,
  because the transistors' 2.5 and 3.5 GHz points give the 3 GHz gain within 0.005 dB.
* Several parameters drift across the band, so each is fitted to both ends together. At tt
  c_pi reads 9.85 fF at 1.5 GHz and 7.39 fF at 6 GHz, r_drv 60.3 and 66.0 ohm, and the
  pre-EF's series capacitance 6.11 and 8.43 pF, because the followers' output impedance rises
  with frequency faster than an RC. The capacitances are least squares on the susceptance,
  r_pre and c_pre on the source impedance in ohms, and c_pi on the follower's conductance,
  which leans to 6 GHz where that conductance loads the PPF most. a_pre, r_drv and a_drv are
  the mean of the two ends. At tt this gives c_pi 7.41 fF, r_drv 63.1 ohm and c_pre 6.21 pF
  (8.14 fF, 62.2 ohm and 6.53 pF from the 3 GHz fit).
* From 1.5 to 6 GHz the model's gain falls 0.02 to 0.16 dB more than the transistors' at
  every corner, the most at ss_hot, and the 3 GHz fit tilted the same way (0.08 dB at tt).
  c_pre is the strongest lever on that tilt. Set to its 6 GHz value alone, it raised the
  model's gain at tt by 0.16 dB at 1.5 GHz and 0.06 dB at 6 GHz (the tt card of an
  uncommitted fit edited by hand and run through ``model_ac.sp``, not kept).
* ngspice 45 gives a single point for ``ac lin 2`` (``ac lin 2 1.5g 6g`` gave 1.5 GHz alone).
  Each end is now a one-point run, and the second is appended to the first one's table with
  ``appendwrite`` set and ``wr_vecnames`` unset.
* The core's run is driven through the buffer's own PPF input coupling and bias, a cap_cmim
  and an rppd on each side. Their sizes were typed into the deck, which went stale whenever the
  buffer changed. The bench now reads them from the cells' netlist with the other device sizes,
  and it stops with the device's name when one is missing or its size cannot be read. Because
  the fit reads only node voltages in that run, its figures barely moved. At tt and ss_hot every
  printed figure of the model bench stayed the same (commit 8146459 against 1550778), except the
  gain error at 3 GHz at ss_hot (0.045536 to 0.045537 dB). In the fitted cards v_pdrop rose by
  0.8 uV at tt and 0.9 uV at ss_hot, and r_drv at ss_hot fell from 81.9073 to 81.9071 ohm.
  The kit's cap_cmim adds an internal node, and the deck's ``rshunt`` of 1e10 ohm there draws
  about 0.17 nA through the 5 kohm bias resistor, which is 0.85 uV. With the planted fault
  ``model_rc_halved`` the least gain at ss_hot is still -8.66 dB (the patched tree at commit
  1550778).

The row ``model_gain_band`` holds the largest distance of the model's gain from the
transistors' over 1.5 to 6 GHz, at each differential output on a 0.25 GHz grid, to 0.5 dB at
every corner. The bench fails when the model's run and the transistors' run differ in their
grid. The figures below come from ``signoff sim signoff/wakquad.toml model`` at the five
corners, commit 3a5d9f9.

.. list-table:: Model against the transistors, model bench at commit 3a5d9f9
   :header-rows: 1

   * - corner
     - gain error at 3 GHz (dB)
     - largest gain error, 1.5 to 6 GHz (dB)
     - least model gain, 1.5 to 6 GHz (dB)
   * - tt
     - 0.012
     - 0.049
     - -2.41
   * - ss_cold
     - 0.012
     - 0.024
     - -2.10
   * - ss_hot
     - 0.046
     - 0.103
     - -3.32
   * - ff_cold
     - 0.033
     - 0.047
     - -1.74
   * - ff_hot
     - 0.018
     - 0.070
     - -2.77

The largest band error is at 1.5 GHz and ss_hot, with the model 0.10 dB high. With the planted
fault ``model_rc_halved`` the model's least gain at ss_hot is -8.66 dB, so ``model_gain_min``
still fails on it (the patched tree at commit 3a5d9f9).

Additive noise at 3 GHz
-----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
additive noise floor of the IP is an estimate from ``.noise`` at the operating point. It is
a small-signal figure around that point with no LO swing. ``benches/blocks/noise.sp`` takes
the noise of IP-IN and of QP-QN at 3 GHz with the floating 100 ohm LO port as the input, and
then a 30 ns transient at a 0 dBm LO whose differential fundamental at 3 GHz is the carrier,
as in the drive bench. ``make noise`` runs it on the extracted core at the five corners and
``measure/noise.tcl`` writes ``doc/noise.csv``.

The floor is the output density squared over the carrier's mean square, vn^2 / (A^2 / 2) in
dBc/Hz. Additive noise falls half into AM and half into PM, so each is 3 dB under the floor.
The input-referred density is referred to the EMF of the 100 ohm source, and the noise figure
is taken against that source at 290 K.

.. list-table:: Noise at 3 GHz, ``make noise`` at commit 37c14b8 (worst of IP-IN and QP-QN where two differ)
   :header-rows: 1

   * - corner
     - output, IP-IN (nV/sqrt(Hz))
     - input-referred (nV/sqrt(Hz))
     - noise figure (dB)
     - carrier amplitude, IP-IN (mV)
     - floor (dBc/Hz)
     - PM and AM each (dBc/Hz)
   * - tt
     - 8.63
     - 19.6
     - 23.8
     - 375
     - -149.8
     - -152.8
   * - ss_cold
     - 8.31
     - 17.8
     - 23.0
     - 398
     - -150.6
     - -153.6
   * - ss_hot
     - 9.58
     - 22.7
     - 25.1
     - 357
     - -148.4
     - -151.4
   * - ff_cold
     - 7.62
     - 16.7
     - 22.4
     - 392
     - -151.2
     - -154.2
   * - ff_hot
     - 8.80
     - 21.2
     - 24.5
     - 354
     - -149.1
     - -152.1

The worst floor is -148.4 dBc/Hz at ss_hot. QP-QN is within 0.04 nV/sqrt(Hz) and 1 mV of IP-IN
at every corner.

What dominates, as shares of the IP-IN noise power over the five corners:

* The PPF gives 35 to 51 %. R4 of IP and of IN alone give 26 to 37 % and R3 of the same phases
  4 to 8 %.
* The input buffer gives 26 to 36 %, most of it from the pair's two sinks (14 to 26 %), then
  RDEG (4 %), the pair (3 to 4 %) and RC (2 %).
* The I drivers give 17 to 32 %, split about evenly between sinks and followers.
* The termination gives about 2 % and the source 0.3 to 0.6 %. The bias gives under 0.1 %.

Points met on the way:

* KLU has no noise analysis in ngspice 45 ("not (yet) supported"). The default here is Sparse
  1.3, and the deck sets ``sparse`` so that it never depends on the default. Every run's log
  shows Sparse.
* An ``R ... temp=16.85`` gave the noise of 317 K, at ``.temp`` 27 and -40 alike (a resistor
  with ``temp=27`` gave 327 K), so its noise is taken 27 K above the instance temperature. ``dtemp`` behaves, and the legs of the source take ``dtemp={16.85 - tnode}``.
  ``measure/noise.tcl`` fails a run whose source legs are more than 0.5 % off 4 k 290 K 50 ohm
  times the gain, and every corner passes.
* rppd (an r3_cmc OSDI device) does make thermal noise in ``.noise``. A single one of about
  5 kohm driven from 1 kohm gave the 4 k T R density within 0.1 %.

We checked the figures against hand estimates at tt:

* The PPF's own noise is 4 k T times the real part of its output impedance. On the PPF alone
  (schematic, the source stand-in of ``ppf_ac.sp`` and 8 fF loads) that is 914 ohm per side at
  3 GHz, 3.89 nV/sqrt(Hz) per side and 5.5 nV/sqrt(Hz) differential. The PPF's devices give
  5.7 nV/sqrt(Hz) at IP-IN in the whole circuit.
* Each of the pair's sinks gives 2.66 nV/sqrt(Hz) at IP-IN, of which its collector shot noise
  (31 pA/sqrt(Hz) at 3 mA) is 1.16. The rest is thermal noise of the base and emitter
  resistances, which reaches the collector at the full gm because the sinks have no emitter
  degeneration.
* The pair's bases sit on the termination's taps, so the tap-to-VB_PAIR legs reach the bases
  with three quarters of their noise voltage, and the outer legs and the source with a
  quarter. With the termination at 300 K and the source at 290 K the divider gives the
  termination 5.17 times the source's noise power, and the run gives 5.17.
* The floor should equal kT at 290 K over the available LO power, plus the noise figure, plus
  the compression of the carrier: -174.0 + 23.8 = -150.2 dBc/Hz against -149.8 dBc/Hz from the
  run. The 0.4 dB between them is the carrier's shortfall at 0 dBm (375 mV against 394 mV from
  the small-signal gain).

What the estimate leaves out:

* Every figure holds at the op point with no LO swing. At 0 dBm the pair, the followers and the
  sinks swing over each cycle, so their shot noise is cyclostationary and noise near the LO's
  harmonics folds onto the carrier. The buffer is 0.4 dB into compression there, so the
  small-signal gains still hold roughly, but the folded part is not in these figures.
* Only the white floor at 3 GHz is estimated. Close-in noise, such as flicker noise of the bias
  upconverted by the swing, needs a periodic analysis.
* The bias and the input buffer are schematics with estimated wire loads, as in every
  whole-circuit row.

Model sweeps
------------

The fitted model agrees with the transistors on the small-signal gain within 0.18 dB from
0.5 to 8 GHz and within 0.08 dB over 1.5 to 6 GHz at all five corners, and its input P1dB at
6 GHz lies 0.32 to 0.43 dB above the transistors' ``p1db`` bench (``make sweep-frequency
sweep-compare`` at commit 18c9d88). The figures and pictures are in ``doc/sweeps.rst``.

* The first run, on the model with the drivers' input as a conductance going as the square of
  frequency and with linear followers, read the gain up to +0.67 dB high at 8 GHz (ss_hot)
  and P1dB at 6 GHz 0.51 to 0.93 dB high and flat over frequency (the same targets at commit
  18257a5). The transistors' ``p1db`` deck at tt gave 2.74, 2.70 and 2.31 dBm at 1.5, 3 and
  6 GHz (copies of the deck at 1.5 and 3 GHz, circuits as at commit 18257a5), against 3.03
  dBm on that model at all three. Both gaps were closed in the model, as the section
  "Model" says, and the model now gives 2.94, 2.90 and 2.60 dBm at tt.
* Before the drive sweep we ran the model of commit 18257a5 at tt at 6 GHz for 20 ns at -20, 0 and +8 dBm. The
  amplitude and phase error of the fundamental were settled to five digits from 4 ns on, 1 ns
  after the envelope, so every level of the sweep keeps 5 to 9 ns.
