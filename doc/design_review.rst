Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only
the requirements and the plan. They worked concrete cases through it and reported only faults
that they could show. A second review of the plan added three cases (S1 to S3). The table
keeps each finding with its fix and the test or run that covers it, and says what that run
showed. A run marked "not built yet" stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R1
     - P1dB taken from a hard-clip rule put it at -0.2 dBm at tt and -0.4 dBm at ss_cold, against the 0 dBm row.
     - high
     - P1dB budgeted from the pair's soft transfer curve, with the downstream loss cut so that R_deg can stay high.
     - ``p1db`` bench at all five corners: worst 2.23 dBm at ss_cold. Input buffer alone (``buffer_compression.sp``) with the real PPF as its load: +1.12 dBm at tt, +0.48 dBm at ss_cold, +1.24 dBm at ff_cold, with R_deg of 50 ohm.
   * - R2
     - The gain budget left out the card's emitter resistance and the hot r_e, and a 91 ohm termination at bcs, giving -4.2 to -4.6 dB at the hot corners.
     - high
     - Pair budgeted with r' from the card at the hot junction, Nx = 8.
     - ``buffer_pair_ac.sp`` at ff_hot: 3.30 dB measured against 3.32 dB from the formula with r' = 10.9 + 2.4 ohm. ``sparam`` prints the gain at each stage. Worst gain of the IP -3.54 dB at ss_hot with R_deg of 62 ohm (see S3).
   * - R3
     - Gain and P1dB trade through R_deg, and the PPF lost 6.5 dB with 20 fF on each output.
     - high
     - PPF outputs carry only the driver bases and wiring (8 fF at most), AC coupling moved to the PPF input, R rising from 500 to 1370 ohm.
     - ``ppf_ac.sp``: loss at 6 GHz -4.41 dB with 8 fF and -5.29 dB with 12 fF at tt, about 1.1 dB for each 5 fF where the plan assumed 0.7. The extracted wiring load is not known yet (no layout).
   * - R4
     - At 0 dBm the pair's third harmonic passes the PPF with the wrong I/Q sense, so zero crossings sit 3 to 4 degrees off while the fundamental stays in quadrature.
     - high
     - The drive rows judge the fundamental. The zero-crossing delay and the peak-to-peak imbalance are printed beside them.
     - ``drive`` bench: with R_deg of 50 ohm the zero-crossing delay at 1.5 GHz was 93.2 degrees at tt. See S3 for the row that now holds it.
   * - R5
     - No supply-independent reference can be built from npn, rppd and MIM alone without stacking two Vbe.
     - high
     - Brokaw core with an hv PMOS mirror, current VBG / R_L in rppd, start-up leg, copies to the base line.
     - ``powerup`` at every corner: settles in 200 ns at most (ss_cold). ``bias_corners.sp`` at the five corners: I_q R_C from 0.372 to 0.382 V (within 1.5% of their mean), bias block current 1.20 to 1.46 mA. At the four crossings I_q R_C is 0.369 to 0.381 V. ``make supply-sweep`` (``bias_supply_sweep.sp`` at ss_cold and ff_cold): from 1.71 to 1.95 V the reference current holds at 91 and 108 uA and I_q R_C moves by under 1%; at 1.71 V the least bias HBT Vce is 0.44 V (ss_cold). Below the supply range the sinks saturate (0.24 V of Vce at 1.50 V, ss_cold).
   * - R6
     - The pair's sinks sat at 0.27 to 0.32 V at ss_cold, below the card's valid Vce.
     - medium
     - VB_PAIR at VCC - 0.35 V, every HBT at 0.4 V or more at DC.
     - ``drive`` prints the least Vce at DC and over the cycle, and names the device.
   * - R7
     - A grounded source pulls current from the inputs and moves VB_PAIR.
     - medium
     - Floating source or port in every bench, and the shift printed.
     - Every LO bench prints ``vb_pair_shift_mv``, and the project row ``vb_pair_shift`` holds it under 5 mV: 0.0003 mV at worst.
   * - R8
     - The pre-EFs began to slew at the pair's 1 dB drive at ss_cold.
     - medium
     - Pre-EFs at 6 mA each.
     - ``drive`` prints the least emitter-follower current at 0 dBm and names the device.
   * - S1
     - The start-up and stability rows pass a bias that never starts, since a dead supply current is within 1% of itself and dead outputs have no ripple. A 100 ns edge can also kick a loop into life that a slow supply would not.
     - high
     - The ``powerup`` bench compares the supply current and VMIR at the end of the ramp with a steady-supply op point (row ``powerup_live``, at most 5%), and row ``powerup_alive`` holds that op point above 15 mA. ``powerup_slow`` repeats the comparison with a 1 ms ramp.
     - ``powerup_live`` and ``powerup_alive`` pass at every corner. The 1 ms ramp stalls ngspice at three corners where the base-line helper turns on, so ``powerup_live_slow`` stands in ``signoff/pending``. An early ``powerup`` run found its own op point dead at ss_cold, because the transient fallback evaluated the supply's ramp at 0 V; the op point is now taken with a steady supply.
   * - S2
     - The four nets between the PPF and the drivers, which must cross, are in no extracted layout, so 3 fF more on one of them would add 1.2 degrees unseen.
     - high
     - Draw the PPF, both drivers and their crossing feeds as one parent cell and extract it.
     - Not built yet: the rule is in ``signoff/pending`` under ``layout_ppf_driver``.
   * - S3
     - At 0 dBm the mixer switches on zero crossings that sit over 3 degrees from quadrature while the fundamental's row passes.
     - high
     - Project row ``zero_crossing_drive`` holds the zero-crossing delay at 0 dBm within 3 degrees of 90 at 1.5, 3 and 6 GHz at every corner. R_deg went from 50 to 62 ohm to lower the third harmonic.
     - Fixed. ``drive`` at tt with R_deg of 50, 62 and 75 ohm gave 3.23, 2.09 and 1.50 degrees and a gain of -1.35, -2.60 and -3.77 dB. With 62 ohm the row's worst is 2.24 degrees (tt) and the gain row's worst is -3.54 dB (ss_hot).

Figures without a run named come from the ``signoff run`` of ``make test`` in a fresh clone at commit 4a30180, which gave the same figures for these rows as the runs at commits 0f4b750 and 9a56946.

Second round
------------

The first cut was then read as a design review reads it: its netlists, the waveforms of the
drive and power-up benches at the five corners, and decks rerun on its netlists (D1 to D5). A
fresh reviewer read the revised plan for the drawn core, start-up and stability together with
the first cut, and worked cases by hand (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - D1, E5
     - On the 1 ms ramp the helper lifted VMIR with the supply before the reference ran (0.70 V at 0.95 V of supply at tt) and ngspice stopped on a saturated sink. The 100 ns ramp overshot the supply current to 40 to 43 mA. A ramp that only rises follows one branch, and nothing searched 1.71 to 1.89 V for a second state.
     - high
     - MPO draws through MPL (gate on x), MPE holds it off until a supply detector (QSENSE, RDET, QDET) clears the helper's headroom, and MR sees x through 25 kohm. Project rows hold the largest supply current and VMIR on both ramps within 10 % and 10 mV of their final values. ``make supply-sweep`` and ``make forced-states`` search for a second state.
     - ``powerup`` and ``powerup_slow`` at the five corners (``signoff run`` of ``make test`` at commit ca8d6a4): the 1 ms ramp ends within 0.0009 % of the live op point at every corner, peaks 2.9 % and 4.4 mV at worst. The 100 ns ramp peaks 0 % at four corners and 15.19 % at ss_cold, which stays open (design notes, "Power-up bench"). Supply sweep: every snap between 1.39 and 1.62 V, up and down agree within 0.10 % over 1.71 to 1.95 V. Forced states: all 20 starts end within 0.001 % of the live op point, the slowest 962 ns after release (``make supply-sweep`` and ``make forced-states`` at commit cd28e11, extracted core).
   * - D2, E3
     - The idle ripple was taken on the differential outputs, where a bias-loop oscillation cancels, and over four periods of the core loop's crossing. The loop margins came from scratch decks that fell back to a transient op point.
     - high
     - Ripple on each single-ended output, VMIR and VB_PAIR over a dozen periods. ``loopgain_core`` and ``loopgain_helper`` break each loop with a 0 V source and a current probe inside the whole-circuit deck with its nodeset, and fail unless x, vbg, c and VMIR lie within 1 mV of the end of the 100 ns ramp. Rows hold each phase margin at 45 degrees. The planted fault ``bias_no_cc`` leaves CC out.
     - Loop gain at the five corners (commit 4137bf6): core 77.5 to 80.0 degrees, helper 67.0 to 86.8 degrees, gain margin 12.8 dB or more, op point within 0.0003 mV of the ramp's end. Ripple 2.9e-5 mV at worst (ss_cold, ``signoff run`` of ``make test`` at commit ca8d6a4). The faults check of the ``signoff run`` of ``make test`` at commit ca8d6a4 catches ``bias_no_cc`` on the core loop's phase margin (6.7 to 18.1 degrees).
   * - D3, E1
     - The gain row held by only 0.46 dB at ss_hot (-3.54 dB) on the schematic, and the drawn core is budgeted to cost up to 0.35 dB.
     - high
     - R_C from 125 to 140 ohm by width, so that its length and the bias's tracking stay. Follower current was not raised (the supply is near its limit and it buys about 0.13 dB), and R_deg and the tap were left alone to keep the zero-crossing and P1dB margins.
     - ``sparam`` at the five corners (commit 81d25eb): worst gain -2.75 dB at ss_hot, 1.25 dB of margin. ``p1db``: 2.15 dBm at ss_cold, 2.39 dBm at tt. ``drive``: zero-crossing error 2.22 degrees at tt, largest Vce 1.30 V. Forward Vbc of the pair at the 0 dBm peak 0.50 V at tt, inside 0.55 V. On the extracted core (``signoff run`` of ``make test`` at commit ca8d6a4, third cut) the worst gain is -3.26 dB at ss_hot, 0.74 dB of margin.
   * - D4
     - Every bench at ss_cold and 30 of 150 mismatch samples took ngspice's transient op point.
     - medium
     - The nodeset is interpolated in supply and temperature between the live states at the four outer corners, and every bench sets it to its corner's temperature.
     - ``sparam`` and ``drive`` at tt and ss_cold and ``mismatch`` with 30 samples at the five corners (commit 75277b6): no fallback in any run, gain moved by 0.002 dB at ss_cold, mismatch row unchanged (-1.65 to +1.24 degrees at ss_cold). In the ``signoff run`` of ``make test`` at commit ca8d6a4 no run took the transient fallback. Newton needed gmin stepping at the op point of one of the 150 mismatch samples and at the 0 V start of the supply ramp in the loop-gain and power-up benches, and every one completed. At commit 9743508 four of the six samples that needed it had found the dead state of the mismatch start-up row below.
   * - D5
     - The least Vce over the 0 dBm cycle (0.389 V at ss_cold) was under the card's 0.4 V, and the drive bench did not name the device.
     - low
     - The drive bench names the device at the least Vce over the cycle. The dips are kept, because the model stays forward-active there (design notes, "Vce over the LO cycle").
     - ``drive``: the pair's sink at 0.389 V (ss_cold) and, with R_C of 140 ohm, the pair at 0.335 V (ss_hot), both at 1.5 GHz. ``hbt_low_vce.sp`` at tt, ss_cold, ss_hot and ff_cold: collector current unchanged within 0.01% and |h21| at 6 GHz down 8 to 16% at 0.33 V of Vce, with no knee. On the drawn core the pair dips to 0.328 V at ff_hot (``signoff run`` of ``make test`` at commit 9743508), and ``hbt_low_vce.sp`` at ff_hot down to 0.30 V shows the same smooth fall, 14 % at 0.30 V.
   * - E2
     - With the core's layout key set, a fault patched into ppf.sp reaches only LVS, so both circuit faults would stop being caught. A longer INP feed moves no row.
     - high
     - The PPF faults are gone. ``wiring_q_swapped`` swaps QP and QN at the top level (a slip a designer could make), aimed at the quadrature row. ``termination_leg`` stays in the input buffer. The layout fault ``layout_long_feed`` draws one EF base feed the long way.
     - ``wiring_q_swapped`` on a copy at tt: Q at 269.5 degrees, row missed (commit 2eef7e0). Faults check of the ``signoff run`` of ``make test`` at commit ca8d6a4, core drawn: ``wiring_q_swapped`` caught by the quadrature row at tt (269.5 degrees), ``termination_leg`` by the VSWR (28.9 to 35.8), ``bias_no_cc`` by the core loop's phase margin, and ``layout_long_feed`` by the imbalance (0.64 to 0.67 dB at the five corners) while LVS still matches.
   * - E4
     - The driver sinks are undegenerated copies of QR, so a difference of 1.9 mV in their VSS returns moves a sink by 10 % at -40 C, and the C-only extraction shows no row this.
     - medium
     - Each sink stands beside its follower, and the four emitter returns are quarter turns of one Metal2 strap to one VSS point in the middle, where the VSS port sits. The layout script prints each return's resistance from its geometry.
     - ``make layout`` on commit f8aed5b: each return 467 mohm, 0.70 mV at 1.5 mA, equal on all four sinks. The first cut's ring left the far joints 0.29 mV above the near ones. The common drop lowers every sink current against QR by about 4 % at -40 C, which no row sees, because the extraction has no resistance. Sink degeneration was not needed for balance and was not added.
   * - crossings
     - The signed-off five corners leave out the crossings of process, supply and temperature, where the first cut's latch at x_rc_hi was found.
     - medium
     - ``extra/wakquad-crossings.toml`` adds seven crossings (slow and cold at high supply, fast and hot at low supply, and each sort of passives against the other sort of transistors) to the whole IP's configuration, and ``make crossings`` has signoff hold every spec row there.
     - ``make crossings`` at commit b967b11: every binding row met at the seven crossings, least gain -3.86 dB (x_rc_lo_hot_hv), least input P1dB +0.10 dBm (x_rc_hi_cold). ``vce_floor`` misses at x_rc_hi (0.363 V on the pair) and stands in ``signoff/pending``.
   * - crossings RC
     - Gain -4.15 dB (ss, bcs passives, 85 C) and P1dB -0.29 dBm (ff, wcs passives, -40 C, 1.71 V).
     - low
     - Pre-EFs Nx=10, 70 sink units, 10 pF coupling.
     - ``make crossings``, commit b967b11: -3.86 dB, +0.10 dBm.
   * - passives
     - Nothing showed that the kit's statistical models move two identical rppd or cap_cmim apart, so the mismatch row could have held on matched passives by construction.
     - medium
     - ``benches/passives_mismatch.sp`` holds two stage-1 rppd and two stage-1 cap_cmim and prints their difference under signoff's mismatch sampling.
     - 30 samples at tt and ss_cold (``signoff sim`` on commit 7bc8b6e): sigma of the resistor difference 0.84 % against 0.82 % from the kit's coefficients, and of the capacitor difference 0.114 % against 0.109 %. No coefficients are typed in.
   * - mismatch start-up
     - Found in the mismatch runs with the core drawn: 5 of 30 samples at ss_cold had a live reference but a dead base line (0.19 mA of supply current), and the mismatch bench read their phase from noise, so the row passed on them.
     - high
     - Emitter resistors of 10 kohm in the supply detector's mirror (QSENSE, QDET), whose area draws moved the helper's release past 1.71 V. The mismatch bench writes its op point and fails a sample under 15 mA.
     - ``signoff sim`` of ``mismatch`` at ss_cold and ss_hot, 30 samples each (commit cd28e11): every sample starts, the least at 19.0 mA. A 100 ns ramp of the dead sample 17 of commit 9743508 ended dead as well, and came alive at 21.2 mA with the two detector HBTs drawn without mismatch. Supply sweep and forced states unchanged (commit cd28e11).
   * - core
     - The rows judged the PPF and drivers as schematics with estimated wire loads.
     - high
     - ``quad_core`` is drawn by ``layout/quad_core.py`` (see the layout note), with its own configuration (DRC, LVS, one row), and every whole-circuit row simulates its extracted netlist.
     - ``signoff run`` of ``make test`` at commit ca8d6a4 (third cut, layout of c4cd5f6, outputs leaving in pairs crossed on the follower outputs): DRC clean, LVS match (40 devices, 9 ports), 202 fF of extracted wiring, and the core's own phase error 0.63 to 0.65 degrees over the five corners. Every whole-circuit row simulates the extracted core with the bias and input buffer as schematics. The extraction budget is missed on the stage nodes and inputs, and the core is not yet drawn as unit arrays with mirror symmetry (layout note, ``signoff/pending``).


Third round
-----------

The drawn core, the model and the datasheet were read as a design review reads them, with
benches rerun at one corner each and probes inside the blocks (F1 to F7), and a fresh
reviewer read the revised plan (G1 to G5). The rows below are those that the pair's headroom,
the helper's windup and the model's fit close. F1, F2, F4, G3, G4 and G5 concern the unit
arrays and the driver sinks and stand in ``signoff/pending`` (``layout_arrays``,
``layout_budget``) until the core is redrawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - F3, G1
     - The 100 ns ramp's supply current peaked 15.2 % above its final value at ss_cold, against 10 %, through windup of the helper's integrator while QR was still off. A limit released by QR could hold a dead state.
     - medium
     - MPO mirrors what MPS leaves of MNQ, a copy of the gate line, so it is capped by the reference. A comparator of MPD's copy against MNQ's pulls c down once MPS falls under a fifth of MNQ's current, a one-sided limit never gated on QR. RXS stays at 25 kohm for the core's own overshoot.
     - ``powerup``, ``loopgain_core`` and ``loopgain_helper`` at the five corners (``signoff sim`` at commit b6a5857): peak 2.05 % at ss_cold, 0.78 % at tt, settling 407 ns at worst, phase margins 76.7 to 79.6 degrees (core) and 76.1 to 80.6 degrees (helper). ``make powerup-mismatch`` (commit b6a5857): all 30 ss_cold samples live and within every power-up row, worst 3.04 % on the 100 ns ramp and 8.88 % on the 1 ms ramp. ``make supply-sweep`` (commit 94939ec): every snap below 1.71 V, the highest 1.583 V. ``make forced-states`` (commit 94939ec): 19 of 20 starts end within 0.0004 %, and the helper case at ff_hot and 1.89 V stops in the simulator (listed in pending).
   * - F5, G2
     - At a 0 dBm LO the pair dipped to 0.328 V of Vce (ff_hot) and its sinks to 0.389 V (ss_cold), below the card's 0.4 V, and no row held the floor.
     - medium
     - The pair's sinks and the pre-EFs' sinks are sg13_hv_nmos mirrors of a 0.5 um unit, whose reference sits at the pair sinks' own Vds through a replica npn, VB_PAIR is 80 mV lower, and QC's base taps the VB_PAIR divider so that QR keeps its Vce. Project row ``vce_floor`` on the least HBT Vce at DC and over the 0 dBm cycle at 1.5, 3 and 6 GHz, and ``p1db`` prints the least Vce at the P1dB drive.
     - ``drive`` at the five corners (commit b6a5857): least Vce 0.407 V (the pair, ff_hot, 3 GHz). ``sparam`` and ``p1db`` at the five corners (commit 3196a2d): gain -3.36 dB at ss_hot against the aim of -3.0 dB (``gain_aim`` in pending, three attempts in the design notes), P1dB 0.54 dBm at ss_cold. At the P1dB drive the pair reaches 0.33 V (ff_hot) and 0.38 V (tt), printed and not held.
   * - F6
     - Eight model parameters were fitted at 3 GHz, where the model's row compares it with the transistors, so the row nearly restated the fit.
     - medium
     - Every parameter comes from block runs at 1.5 and 6 GHz or at DC, and project row ``model_gain_band`` holds the model's gain against the transistors over 1.5 to 6 GHz at every corner.
     - Model bench at the five corners (``signoff sim`` at commit 3196a2d): ``model_gain`` 0.10 dB at worst (ff_cold), ``model_gain_band`` 0.11 dB at worst (ff_cold), ``model_gain_min`` -3.32 dB (ss_hot). The planted fault ``model_rc_halved`` still fails ``model_gain_min`` (-8.66 dB at ss_hot on the fit's branch).
   * - F7
     - ``passives_mismatch`` stood in the configuration with no row, so CI never ran it. ``signoff sim --schematic`` stopped on the nodeset of the whole-circuit decks. ``make tt`` in a fresh clone stopped when PDK_ROOT was not set. The README copied figures by hand.
     - low
     - Rows ``passives_rppd_mismatch`` and ``passives_cmim_mismatch`` hold the sigma of each difference above half the kit's coefficients. The nodeset writes the core HBTs' thermal nodes under both netlists' names as plain numbers, which ngspice only warns about where a node is missing. The Makefile exports PDK_ROOT and a missing kit stops make and the tools with the path looked for. The README points to the generated tables.
     - ``passives_mismatch`` with 30 samples at tt (commit fc743fe): 0.84 % and 0.114 %. All ten whole-circuit benches at ss_hot under ``--schematic`` (commit e027877); the model bench reads the extracted core's nodes and stops there with a named vector. ``tests/corners.test`` covers the missing kit.
