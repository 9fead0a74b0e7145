Design review
=============

The plan was reviewed twice before the circuits were built, by reading it against the specification
and working concrete cases by hand. The first review found R1 to R12; the second found S1 to S3. The
first landing was then run again at the crossings of the specification's ranges and read as netlists,
which found T1 to T9. Each row gives the failing case, its severity, what was done, and the test or
run that covers it now.
"Project row" means a row of our own in ``signoff/tersa.toml``; rows of the specification are named
as they are there. Figures come from the sign-off run of 2026-12-23 with the front end extracted
(T rows), from ``make crossings`` on the same day (T1, T6), or from ``make loop AT=cdet=1.5p`` at
tt and ss_hot on the first landing (S1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain budgeted on DC gains: with A0 = 60 the 4 fC peak at OUTM is 7.8 mV, and the output
       reaches only about 7.8 mV/fC.
     - serious
     - Budget on pulse peaks (0.7 Q A0 / C_in). A0 of at least 140 from R_C with a PMOS bleed
       (on the cascode's source, so that it adds nothing to node C), R_F/k near 46 kOhm. A0 is 236
       to 268. The node-C pole sits near 40 MHz, not 80 MHz, because 80 MHz peaks the channel near
       4 ns (see T3).
     - ``gain``, ``function``; loop bench prints ``a0`` and ``pole_c_mhz`` (project rows
       ``open_loop_gain`` and ``pole_c``, both met)
   * - R2
     - Reference preamp with feedback factor 1 and no detector: margin between -23 and +9 degrees;
       a wrapped phase could print 346 degrees and pass.
     - serious
     - Dominant-pole MIM cap on the reference preamp's node C; the loop measurement unwraps the
       phase from DC and stops on a margin outside 0 to 180 degrees.
     - ``refamp_phase_margin``; measurement test ``loop-wrapped``
   * - R3
     - Node C without headroom at ss_cold with an nfet_01v8 follower (0.05 to 0.28 V left).
     - serious
     - Follower M3 is an nfet_01v8_lvt with its body on its source.
     - pulse bench ``headroom_c_v``, project row ``headroom_c``
   * - R4
     - Peaking time below 8 ns at ff_cold, since the bins see only res_high_po.
     - serious
     - Time constants set for a nominal 10.0 ns peak; the capacitor spread and the resistor drift
       are budgeted.
     - ``peaking`` at every corner
   * - R5
     - Offset DAC range short of the worst of 20 seeds; a code searched at each corner's own
       temperature is no production trim.
     - serious
     - k near 0.6, DAC of +-60 mV with an 8 mV LSB, search at 27 C and 1.8 V, code held and
       judged at the corner.
     - ``offset`` with 20 seeds at every corner (offset bench)
   * - R6
     - Start-up time counted from the end of the ramp is negative for a healthy channel; a start-up
       branch that never turns off would pass.
     - serious
     - Time from the start of the ramp; the bench prints the start-up branch's current 20 us
       after the ramp.
     - ``startup``; project row ``startup_branch``
   * - R7
     - Figures passing by their unit (a tail of 0.08 against a limit of 5, power in W, signed
       offset in V).
     - moderate
     - Every figure in its row's unit, the offset as an absolute value; known-answer cases for the
       measurement code.
     - ``tests/measure.test`` (an 8% tail reads 8.0 and fails ``tail``)
   * - R8
     - Shaper tails squeezed at ss_cold with a pfet_01v8 pair (0.14 to 0.23 V left).
     - moderate
     - pfet_01v8_lvt pair on split tails, bodies on sources, degeneration carrying no DC.
     - pulse bench ``headroom_tail_v``, project row ``headroom_tail``
   * - R9
     - Preamp margin at 15 pF and ss_hot only about 50 degrees.
     - moderate
     - Target 64 degrees at 20 pF and typical, crossover near 22 MHz.
     - ``phase_margin`` at 15, 20 and 25 pF
   * - R10
     - Flicker noise budget half of the kit's model, which scales with L.
     - moderate
     - M1 sized by length (near 0.5 um); noise budget of about 1360 e.
     - ``enc``, ``enc_typical``
   * - R11
     - CI of 35 to 40 minutes on two cores from 124 ngspice runs.
     - moderate
     - One ngspice run a seed, driven through its command pipe; faults aimed at single-run rows.
     - CI time in the README
   * - R12
     - Four binary cells steered between two nodes leave code 8 half a step off zero.
     - minor
     - A half cell in the DAC makes code 8 a true zero.
     - ``offset_untrimmed`` at code 8
   * - S1
     - At wafer probe only about 1.5 pF hangs on IN, the loop's crossover moves near 120 MHz and
       the preamp can ring while the offset is searched, storing a wrong code.
     - serious
     - Held in part. The loop bench with 1.5 pF on IN gives 47.8 degrees at 43.7 MHz at tt and
       40.3 degrees at ss_hot: the loop does not ring, because M1's own gate holds about 4 pF, but
       it is below the 50 degree row. The offset search runs with 15 to 25 pF on IN (probe card or
       bonded detector), the trim procedure refuses any other load, and the datasheet states it.
     - ``tests/test_trim.py`` (``test_search_refuses_without_detector_load``); the offset bench
       searches with 20 pF; ``make loop AT=cdet=1.5p`` for the bare pad
   * - S2
     - The 1 us ramp kicks the bias core on through capacitive coupling even with no start-up
       branch, and a current that passes 2 mA once and then collapses still passes.
     - serious
     - Rows of our own for a 10 ms ramp and for a start from the zero-current state (VBP at VDD,
       VBN at VSS), each on the final supply current and output level; the 1 us bench also prints
       its final current. With the injector cut, all three benches show the bias core dead at
       tt (2.8 mA, the preamps alone on the gm core), since the bias bypass holds VBP to VDD during
       the ramp. A planted fault
       keeps that case.
     - project rows ``startup_held``, ``startup_slow_current``, ``startup_slow_level``,
       ``startup_zero_current``, ``startup_zero_level``; measurement test ``startup-collapse``;
       fault ``dead_startup``
   * - S3
     - A binary search that keeps the better of its last two codes can end almost one LSB off, when
       the better code was tried first (ideal code 7.9 ends on 7).
     - moderate
     - Every residual is kept and the code with the smallest one wins; the code kept last is
       measured if it was never tried.
     - ``tests/test_trim.py`` (``test_best_code_of_all_tried`` and an exhaustive sweep)
   * - T1
     - The gain leaves its window at the crossings: 15.5 to 15.9 mV/fC at ff, 85 C and 1.71 V, and
       22.9 mV/fC at ss, -20 C and 1.89 V with low passives. M1's gm drifts from the bias core's
       constant-gm law, and the OUTM peak carries most of the loss.
     - serious
     - The bleeds of both preamps take VBM from a gm core, a beta multiplier whose diode is a slice
       of M1 at M1's length and current density. The cascode is L = 0.5 um and the preamp's
       follower L = 0.3 um, because their output conductance moved A0 by 20% over the corners. The
       output followers are L = 0.2 um. The pulse bench prints the OUTM and shaper peaks and the
       followers' gain at every corner.
     - ``gain`` at the six sign-off corners (18.52 to 21.43 mV/fC, front end extracted); project
       row ``gain_ss_cold_high_supply``; ``make crossings``
   * - T2
     - Slow went with hot and fast with cold, so no corner saw fast transistors hot at low supply.
     - serious
     - Five corners; ff_hot added and ss_cold with low passives.
     - the locked corners
   * - T3
     - The project row ``pole_c`` (at least 80 MHz) came from a wrong budget and said nothing about
       what the trim holds.
     - moderate
     - The row now holds the node-C pole after trim within 35 to 44 MHz at every corner. The loop
       bench prints the pole at bin 2 beside it, and the pulse bench the untrimmed peak time.
     - project rows ``pole_c``, ``pole_c_untrimmed``, ``peaking_untrimmed``
   * - T4
     - The offset DAC's unit reference and the bias core are loops whose stability nothing showed.
     - moderate
     - Both are measured with the channel closed, by two shunt current injections on the loop's
       two nodes. The DAC gives a return ratio and its margin, and each beta multiplier (the bias
       core and the gm core) a positive loop gain whose largest magnitude must stay well below 1.
     - project rows ``ofsdac_phase_margin``, ``bias_loop_gain``, ``gm_loop_gain``; measurement
       tests ``ofsdac-*``, ``bias-*``, ``gm-peaking``
   * - T5
     - The kit's resistor corners land only in bins 0, 2 and 4, so bins 1 and 3 and both sides of
       every edge were never simulated.
     - moderate
     - A command bench writes its own header with res_high_po's sheet value set, reads TRP through
       the decks' probe step, checks that each point lands in the bin that the trim procedure
       gives, and runs the pulse 0.5% on each side of every edge and at +-15%.
     - project rows ``bins_gain``, ``bins_peaking``; ``tests/bins.test``
   * - T6
     - A perfect M1 fix still leaves the shaper, followers and passives losing 3%, 3% and 2% at ff
       and 85 C, and MP's and the cascode's conductance on node C follows the bias current.
     - serious
     - gm1 times the whole conductance of node C is held (the long cascode), the followers'
       losses are cut, and the gain is centred on its window over the corners and crossings
       rather than on 20.0 mV/fC at tt, because fast and hot still sits 14% under typical.
     - ``gain``; ``make crossings`` (17.90 to 21.90 mV/fC over twelve crossings); the corner
       ``ss_cold_hv_high`` added to the sign-off corners after its margin at 15 pF was found short
   * - T7
     - A bias fix on the preamp alone would move the reference preamp 0.9 to 1.5% against it and
       the held offset by 6 to 10 mV.
     - serious
     - Both preamps take VBM from the same gm core, at 4:1, with the same topology.
     - ``offset`` at five corners with 20 seeds, code held from 27 C and 1.8 V
   * - T8
     - ff_hot has high passives, but the same transistors give a lower gain with low ones.
     - moderate
     - The bins bench also runs the kit's low and high sheet values at the ff_hot and ss_cold
       transistor corners.
     - project row ``bins_gain_kit``
   * - T9
     - A cascode on MP or on the shaper's tails has no room at ss_cold.
     - moderate
     - No cascode there. The only new cascode is M2's length, which takes no headroom from node C.
     - project rows ``headroom_c``, ``headroom_tail``
