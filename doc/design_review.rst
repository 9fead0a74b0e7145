Design review
=============

The plan was reviewed twice before the circuits were built, by reading it against the specification
and working concrete cases by hand. The first review found R1 to R12; the second found S1 to S3. The
channel as first built was then run again at the crossings of the specification's ranges and read as
netlists, which found T1 to T9. A later run at slow, hot and 1.89 V found T10 (``signoff sim`` of
2026-12-24, front end extracted). Each row gives the failing case, its severity, what was done,
and the test or run that covers it now.
"Project row" means a row of our own in ``signoff/tersa.toml``; rows of the specification are named
as they are there. Figures come from the sign-off run of 2026-12-23 with the front end extracted
(T rows), from ``make crossings`` on the same day (T1, T6), or from ``make loop AT=cdet=1.5p`` at
tt and ss_hot on the channel as first built (S1).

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
     - The row holds the node-C pole after trim within 10% of its nominal at every corner. The pole
       was first placed near 40 MHz (window 35 to 44 MHz) and now sits near 60 MHz (window 54 to 66
       MHz), with the shaper's pole lower, so that the loop keeps 60 degrees at 15 pF. The loop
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
   * - T10
     - Slow, hot, 1.89 V and high passives gave 22.54 mV/fC: R_C's current follows VDD, and every
       corner's gain rose 3.7 to 6.4% over the supply.
     - serious
     - Gain centred: longer fixed degeneration legs, 2.8% lower everywhere.
     - project row ``gain_ss_hot_high_supply``; ``make crossings``

Drawn front end and four-channel row
------------------------------------

The drawn front end, its benches and the model were then read by reviewers who had no part in them,
and so was the design of the four-channel row. The bias delivered as currents and the two supply
domains were read once more after that. These ids restart at R and S, so they have a table of their
own. Each figure is the review's and describes the design before its fix. The review says how each
was simulated, with the front end extracted unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The preamp's 2.2 mA bleed leaves its 82.6 um metal2 strap through one pin and single via2
       cuts, so with wire resistance the bleed's sources sit 43 to 62 mV below VDD, the 4:1 ratio
       becomes 3.13 and OUTM - VREF is -17.9 mV at tt, while each cut carries 4.7 times the kit's
       current rule at 90 C.
     - serious
     - A pin every few fingers, wide straps and via arrays, with the two bleeds drawn as one 4:1
       row like M1.
     - project rows ``frontend_dc_current`` and ``frontend_dc_offset`` of configuration
       ``tersa_frontend``, extracted with wire resistance; the redrawn layout
   * - L2
     - VDD and VSS are 1.4 um metal2 tracks joined by single via2 cuts and the bias arrives as
       voltages, so with wire resistance the front end draws 2.45 mA against 3.68 mA, and the
       channel gives 15.58 mV/fC, 11.22 ns and 2192 e at tt against 20.37 mV/fC, 9.92 ns and
       1706 e with capacitance only.
     - serious
     - Wide rails on upper metal with many drops, a return of its own for M1's sources, and bias
       delivered as currents into diodes inside the block.
     - ``frontend_dc_current``, ``frontend_dc_offset``; the redrawn layout
   * - L3
     - M1's 20 um gate fingers are contacted at one end, about 10 Ohm at IN that the kit's models
       do not see, and 10 Ohm in series with IN raises the ENC at tt from 1706 to 1786 e.
     - moderate
     - Gates contacted at both ends. The gate resistance, estimated from the layout script's own
       geometry, is placed in series with IN in the noise bench and marked as an estimate.
     - ``enc``, ``enc_typical``
   * - L4
     - Both configurations extracted capacitance only, so every DC figure of the drawn front end
       was the schematic's and L1 to L3 could not show.
     - serious
     - DC rows on the front end extracted with wire resistance, in its own configuration.
     - ``frontend_dc_current``, ``frontend_dc_offset``; the redrawn layout
   * - L5
     - The 10 pF filter's bottom plate is on VBMF and carries about 106 fF to the substrate, so
       substrate noise reaches the bleed's gate.
     - moderate
     - The top plate is on VBMF.
     - the netlist (top plate first) and LVS
   * - B1
     - IN is DC coupled and the detector was a bare capacitor, yet 10 nA into IN moves
       V(OUTP) - V(OUTN) by 2.9 mV at tt (schematic), and a strip's leakage doubles every 7 K.
     - serious for use
     - The bench fixture carries a leakage current into IN, stated at 27 C and following the 7 K
       law, 0 in every row of the specification. The leakage bench gives the output's shift per nA
       at every corner, and the datasheet states the leakage that the offset row allows. No
       leakage compensation is built yet.
     - project row ``leakage_shift``; Detector leakage in the datasheet
   * - B2
     - Every model parameter came from one AC run of the whole channel at the corner and bin of the
       transistor pulse, so ``model_peak`` measured the fit itself.
     - moderate
     - Parameters from separate block benches (the preamp with its detector, the shaper driven
       through OUTM's source impedance, the followers into 2 pF), and comparisons on figures the
       fit does not see.
     - the model's block benches: ``model_peak``, ``model_peak_untrimmed``, ``model_gain``,
       ``model_peaking``
   * - B3
     - The front end's own loop bench ran at typical bias and bin 2 at every corner.
     - low
     - The block's loop bench is biased by ``tersa_bias`` and takes its bin from TRP, as the
       channel's decks do.
     - ``block_phase_margin`` (configuration ``tersa_frontend``)
   * - R1
     - With only the pad on IN the loop has about 44 degrees at tt and the OUTM peak is near three
       times the 20 pF one, so a calibration pulse with no detector is not the specification's
       pulse, and the MIM spread (about 13%) exceeds the gain window.
     - serious
     - Calibrate with 15 to 25 pF on IN and read the calibration charge as a relative figure. A
       case of the row with one unbonded input checks that slice and its neighbours.
     - project rows ``row_unbonded_settle`` and ``row_unbonded_crosstalk``: the row bench with
       1 pF on slice 1's input at tt and ss_hot. Slice 1 reads 35 mV/fC and settles within 0.45%
       of its peak; the crosstalk is at most 0.86% (signoff sim of 2026-12-24).
   * - R2
     - With VBM dead each slice still draws about 2 mA from VBN and VBP, so four slices pass an
       8 mA start-up threshold with every preamp unbiased.
     - serious
     - Every slice's currents held to windows of the channel's own, and a start of the row from the
       zero-current state.
     - ``row_startup`` (both orders of the domains' ramps), ``row_startup_zero_time`` and the
       slice rows ``row_slice_a_low`` to ``row_slice_o_high``, ``row_zero_slice_a_low`` and
       ``row_zero_slice_o_low``, windows 15% beyond the channel's own currents over the corners.
       A healthy slice draws 3.36 to 4.72 mA from VDDA at the corners (signoff sim of 2026-12-24).
   * - R3
     - 1 mV of VDD between the bias core and a slice costs about 0.75% of gain against a 2% margin
       at the kit's resistor corners, and two of the four slices were never pulsed.
     - serious
     - All four slices pulsed in one run, one microsecond apart, for every gain and the whole
       crosstalk matrix, with bias reaching each slice as currents into local diodes.
     - ``row_gain_low``, ``row_gain_high``, ``crosstalk`` and project row ``row_gain_spread``
       (at most 2%): 19.65 to 21.74 mV/fC, crosstalk at most 0.75%, spread at most 0.59% over
       the corners (signoff sim of 2026-12-24); planted fault ``row_line_to_neighbour``.
   * - R4
     - The interstrip detector (4 pF to the backplane, 8 pF to each neighbour) gives the loop modes
       from 7 to 33 pF, outside the 15 to 25 pF where stability is shown.
     - moderate
     - The loop bench also at 7 and 33 pF, and the interstrip bench reports whether every output
       settles.
     - reported at tt: ``interstrip_crosstalk`` (14.8% into strip 0), ``interstrip_settle``
       (0.58%), ``interstrip_modes_margin`` (the loop bench at 7 and 33 pF: 59.0 and 73.3 deg) and
       ``input_impedance`` (238 Ohm at 10 MHz); signoff sim of 2026-12-24 and the datasheet's
       Four-channel row.
   * - R5
     - A noiseless bleed still gives 1573 e at tt, and at ff_hot the 20% margin on the ENC
       (1760 e) needs more than the bleed's whole share.
     - moderate
     - M1 30% wider at the gm core's density (about 3.1 mA and 55 mS at tt), and bleeds of
       pfet_01v8_lvt at L = 2 um with about half the gm at the same current. The current source on
       node C keeps a pfet_01v8 of its own on a second line. The channel draws about 10.9 mW at tt.
     - ``enc`` at every corner, ``enc_typical``, project row ``enc_margin`` (at most 1760 e)
   * - P1
     - 10 mV on VDD at 10 MHz gives 47 mV at V(OUTP) - V(OUTN) (AC analysis at tt), so 1 mV of
       supply noise in the signal band matters as much as the channel's own noise.
     - serious for use
     - In the row the front ends and bias sit on a supply domain of their own (VDDA) and the output
       side on another (VDDO), each block biased from its own rails, and the datasheet gives the
       gain from each domain to the output.
     - reported at tt: ``vdda_gain_1mhz`` to ``vddo_gain_30mhz``. From VDDA 0.38, 4.1 and 7.5 V/V
       at 1, 10 and 30 MHz, from VDDO 0.020, 0.12 and 0.18 V/V (signoff sim of 2026-12-24), so the
       split moves the sensitivity to VDDA, which the datasheet asks to keep quiet; it does not
       add rejection.
   * - S1
     - The bleed's local diode was a slice of M1, an NMOS diode that no PMOS bleed can mirror, and
       a turnaround at L = 0.5 um would move the current 1.8% for each millivolt of DIBL.
     - serious
     - The gm core keeps its slice of M1, and its current leaves through a cascoded sink into one
       PMOS diode drawn as a finger of the 4:1 bleed row, on the bleeds' source strap.
     - ``offset``, ``offset_untrimmed``, ``frontend_dc_current``, ``frontend_dc_offset``
   * - S2
     - A bias line for each preamp adds 3.5 to 4.1% rms to the 4:1 ratio, 23 to 27 mV rms at the
       output before trim, past the DAC's reach at the worst of 20 seeds.
     - serious
     - One line and one diode for both bleeds. The core's copy for the line is four times the
       slice at L = 0.5 um and is not sized for 0.5% rms. Its mismatch moves both bleeds together,
       so it moves the gain and not the 4:1 ratio, and no row runs the gain with mismatch yet.
     - ``offset``, ``offset_untrimmed``, ``frontend_dc_current``, ``frontend_dc_offset``
   * - S3
     - With the decoders on VDDO, VDDO down and VDDA up, the attenuator taps open and a 6 nA
       leakage walks IN by 0.24 V a millisecond.
     - moderate
     - The decoders sit on VDDA.
     - ``row_startup`` runs the domains in either order. The floating-IN hazard itself (VDDO
       down for a millisecond) is not simulated.
   * - S4
     - A healthy slice draws about 3.6 mA from VDDA and 1.5 mA from VDDO, and four dead preamps
       still draw about 8.2 mA, so a threshold on the two domains' sum passes them.
     - moderate
     - ``row_startup`` times VDDA alone against 8 mA (a healthy row draws at least 11 mA there,
       dead preamps 2.3 mA), and each slice's two currents get windows of their own.
     - ``row_startup`` and the row's slice rows, as for R2

The front end with its wire resistance
--------------------------------------

The channel's pulse and noise moved when the front end was extracted with its wire resistance, and
the cause was found in that netlist (W1 to W5). A second reviewer then read the repair (V1 to V5).
Figures in the failing cases are the review's, on the drawing of 2026-12-23. The fixes' figures are
from the cells of ``signoff sim`` at tt on the redrawn block (``bench/wire_resistance.tcl``,
``make split``) and from the benches of both configurations at tt and ff_hot, 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - IN reached M1's 104 gates through 16.7 Ohm: single-cut stacks and thin stubs from the IN
       label into the channel, and 20 um fingers whose poly Magic lumps at one point.
     - serious
     - IN on three metal4 straps over the A gate bars, with 80 stacks of 2 x 2 via2 and via3, a
       spine at the pair's left that takes R_F's end, and no piece in the channel; M1 in two rows
       of 10 um fingers. 1.87 Ohm from the port to the gates, 0.98 Ohm distributed by the script's
       count and 1.75 Ohm as Magic lumps it.
     - ``enc_rc``, ``enc_rc_typical``; planted fault ``in_through_channel``; the split by net in the
       layout notes (IN 15.2% of the output noise power before, 2.2% after)
   * - W2
     - Signal caps returned through shared thin VSS pieces of 38 to 138 Ohm, and M1's body reached
       VSS through 38 Ohm.
     - serious
     - Every cap plate gets wide pins, two on an array; the pair's rail crosses the channel and
       drops from both sides' VSS tracks; every ring of the pair drops to it along its long sides
       and three times on each short side; the rows are in five segments with rings of their own.
       VSS gives 1.1% of the output noise power after the redraw (3.9% before). The substrate under
       a row stays one node in Magic's extraction.
     - ``enc_rc``; the agreement check (``make agreement``)
   * - W3
     - 20 Ohm between M1's drains and the cascode's sources.
     - moderate
     - The cascode over the pair's centre, on a metal4 D1 strap with ten risers from the drain bars
       of both rows, and a second source strap. 3.2 Ohm, most of it in the cascode's own fingers.
     - ``pole_c`` at every corner; the agreement check
   * - W4
     - OUTM's follower hung 67 Ohm from the port, mostly in two stubs at the label.
     - moderate
     - OUTM's track four pitches wide with wide stubs, a second source strap on the follower.
       10.3 Ohm.
     - the agreement check
   * - W5
     - The noise bench added its gate estimate on top of an extraction that carries the gate poly.
     - moderate
     - With ``wires = 1`` (the wire-resistance configuration's corners) a 1 mOhm link stands in for
       the estimate; the layout notes give the gate both ways.
     - ``noise`` in both configurations
   * - V1
     - Rows with wire resistance alone could not see a drift of the pulse or the noise that stays
       inside their windows.
     - serious
     - ``signoff/tersa_rc.toml`` runs the same pulse and noise decks on the block extracted with
       wire resistance, and ``make agreement`` compares gain, peaking time, ENC and the transfer's
       shape at tt and ff_hot between the two reports of the same run. It refuses a missing,
       garbled or stale report. The shape still differs by 3.5 to 3.7%, so the item stands open.
     - ``make agreement`` in ``make test``; its tests (``tests/agreement.test``)
   * - V2
     - CI's time: the wire-resistance decks took 5 to 10 minutes each, and the measurement assumed
       600 ns runs.
     - serious
     - That configuration runs beside the others; its decks keep one trimmed transient of 160 ns
       and no operating point that its rows do not read, and the wafer probe reads the corner's
       temperature without an operating point; the measurement takes the run's stop time. Its fault
       is aimed at a row judged at tt alone.
     - CI's time in the README
   * - V3
     - A fault of one single-cut via would stay inside both ENC rows once the redraw works.
     - serious
     - The planted fault is the slip that made W1: IN back in the channel on 0.4 um stubs with
       single cuts.
     - ``in_through_channel`` against ``enc_rc_typical``
   * - V4
     - 2% of ENC is 4% of noise power, shared between the nets left alone, the gate and what VSS,
       D1 and OUTM keep.
     - moderate
     - The budget was held by net: the wire resistors give 4.7% of the output noise power in all,
       and the ENC agrees within 1.8%.
     - the split by net; the agreement check
   * - V5
     - The peak time was read from the largest sample, so two runs could differ by 0.1 ns of the
       0.2 ns that 2% allows.
     - moderate
     - A parabola through the three samples at the maximum, and breakpoints every 40 ps from 8 to
       13 ns after arrival.
     - measurement tests ``pulse-vertex``; ``peaking`` and ``peaking_rc``
