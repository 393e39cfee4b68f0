Design review table
===================

Every finding of the design reviews is held by a test or a run, or waits for
the step of the order of work that builds the part it concerns. DR findings
come from the review of the architecture, R2 cases from the second review of
the plan, R3 from the review of the spiral cell as built and R4 from the
review of the bias core and the offset loop, R5 from the review of the
match and the detector after the coil change, and R6 from the review of the
core and the block before they were drawn. Test names are pytest node ids
under ``tests/``, and a signoff run means ``signoff run signoff/wakeup.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1. A mirror four times too large leaves the supply current under
       2 uA, so the mirror fault cannot fail the supply row
     - serious
     - The supply bench prints the branch-to-core current ratio, and a
       project ``[[spec]]`` row holds it between 0.8 and 1.25 (signoff 1.6c
       hands a goal only ``spec.ROW`` figures)
     - The row ``bias_ratio`` of every signoff run (1.0008 to 1.0031 on
       the extracted bias over the corners) and the fault ``mirror_ratio_4x``,
       which it catches at 4.0003 to 4.0096. The ratio row reads the bias
       output leg into MN0's diode over the core current, as R5-4 asks
   * - DR-2. The match formula gives -6.3 dB of S11 at the plan's own design
       point, because the capacitance at DET was left out
     - serious
     - The match condition Rp = 50 (1 + (Rp B)^2) with every capacitance at
       DET (the coil's Cox and Cp, the gate, the series MiM's bottom plate and
       a trim MiM), and ``nespi spiral match``, which centres the MiMs on the
       worst S11 over the MiM, metal and temperature corners and picks the
       default coil
     - ``test_match.py::test_search_against_ngspice`` (within 0.2 dB of an
       ngspice ``.ac`` of the same L-match with the kit's MiM device, at tt
       and at a crossed corner), ``test_match.py::test_too_small_a_coil_has_no_match``
       and ``test_match.py::test_too_lossy_a_coil_reports_no_match``. The s11
       row at every corner comes with the block
   * - DR-3. The spiral model had no temperature coefficient, so the cold
       corners judged the match on a 27 C coil
     - serious
     - The DC part of Rs is the kit's ``res_generic_m5`` and ``_m4``
     - ``test_ngspice.py::test_series_resistance_follows_temperature``
       (1.20 within 0.02 at 85 C), and the ``spiral`` bench at every corner
   * - DR-4. The GDS measurement could not pass a clean octagon, whose 45
       degree edges move in steps of 3.54 nm
     - serious
     - One dbu on orthogonal edges, half a diagonal step plus one dbu on
       45 degree edges, for the rays and for the XOR of the outline
     - ``test_check.py::test_tolerance_edges``,
       ``test_outline.py::test_sliver_tolerance`` and
       ``test_measure.py::test_recovers_drawn_geometry``
   * - DR-5. Faulted copies crashed instead of failing a check
     - serious
     - The measurement only writes geometry, a separate check judges it, and
       each fault's ``build`` remakes GDS, model and extraction
     - signoff run, faults check: ``one_turn_removed`` and
       ``shield_deleted`` caught by ``make check-spiral`` with their
       messages
   * - DR-6. Items lost to the stopped inductor LVS were not listed
     - serious
     - A ``tool:`` row quoting signoff's message, and the GDS check standing
       in
     - signoff run report: the lvs item of ``nespi_spiral`` errors with the
       quoted message and nothing else fails under the spiral
   * - DR-7. The one-turn fault fails S11 only at the MiM-low corners, by
       about 1 dB
     - serious
     - The fault points at the GDS check, which sees it exactly
     - signoff run, faults check. The faulted S11 at the seven corners is in
       ``doc/spiral.rst``. With the match as now centred, ``nespi spiral
       match --coil 9,6,140 --trim 28.9 --series 1323.8`` gives -5.89 dB at
       ff_cold, -7.90 dB at ff_hot and -8.38 dB at sf, the three MiM-low
       corners, and stays under -10 dB at the other four (-14.29 dB at tt).
       No bench repeats it on an extraction yet, because the match bench
       comes with the block
   * - DR-8. A source-follower detector can never reach the output stretch
       row
     - serious
     - A subthreshold NMOS common-source pair with res_xhigh_po loads,
       ``nespi_detector`` (doc/detector.rst)
     - The stretch row ``det_output`` at every corner (0.70 to 1.81 mV on
       the extracted cell, unmet at ss_hot, fs and ff_hot with 100 nA fixed), the
       row ``det_sign``, and
       ``test_detector_circuit.py::test_rf_output_against_the_hand_calculation``
       (-11.8 % against I R_L (v / (n U_T))^2 / 4) and
       ``test_detector_circuit.py::test_transient_against_the_quasi_static_figure``
       (gear, reltol 1e-5, -3.8 %)
   * - DR-9. signoff makes no ``original`` check for analog
     - minor
     - Our own KLayout check, ``nespi/original.py``, against the kit's
       sky130_fd_pr cells by name and by diff, tap, poly and met1 under the
       eight orientations. ``make check-original`` runs it on every GDS in
       ``build/gds`` before signoff, and ``make variants`` on the variants
     - ``test_original.py`` (a kit cell pasted at run time fails by name, by
       shapes renamed, and by shapes in each of the eight orientations; every
       kit cell flattened into a cell of ours under each orientation is found
       but the three test coils, a listed miss; one poly box moved
       by one dbu passes; a kit device flattened into a primitive beside our
       own wiring fails, and passes once one of its poly boxes moves by one
       dbu; a metal-only kit cell fails beside ours and passes under a wider
       met1 plate of ours; the spiral and the three primitives pass; a
       missing kit GDS, a missing, garbled or empty GDS fail). The copies
       that the search still misses are named in ``doc/primitives.rst``
   * - DR-10. Pending rows and stretch rows
     - minor
     - A row goes once nothing fails under it, and an unmet stretch row is
       listed as ``nespi:stretch:ROW`` with its figures
     - ``signoff/pending`` after each signoff run (``spiral_q`` and
       ``ladder``)
   * - DR-11. The CI time budget did not add up
     - minor
     - Per-run budgets and the spec check budgeted as a sum of runs
     - The whole signoff run of the spiral and the three transistor
       primitives took 23 s on an idle 8-core machine, against 14 to 16 s
       for the spiral alone. The variants' DRC and LVS add about 6 s. The
       per-bench budgets apply once the block's benches come
   * - DR-12. The detector pair was too small for the offset row
     - minor
     - An offset loop with a small OTA driving MN2's gate
     - Open loop measured: the stretch row ``det_offset_input`` (30 samples
       on the extracted cell, 1.34 mV input-referred, 15.3 mV at the output,
       doc/detector.rst). The
       loop itself is not built yet (block issue)
   * - R2-1. No row measures the offset loop's lower corner, and a fast
       pseudo-resistor at ff_hot can cancel a wake-up burst
     - serious
     - The baseband bench prints the lower -3 dB frequency, held to 10 Hz
       at every corner, with the slow element proven at ff_hot first
     - Not built yet. The rule stands in the pending row of
       ``nespi_wakeup_core``
   * - R2-2. With the offset loop, MN2 no longer follows VB, so a bias step
       looks like a carrier
     - serious
     - The loop's MiM returns to VB, and a supply-step bench shows the
       replica cancelling the step
     - Not built yet. The rule stands in the pending row of
       ``nespi_wakeup_core``
   * - R2-3. The planned extraction dropped the shield's resistance from
       S11, gain and Q
     - serious
     - The ``inductor`` device has the shield nodes S1 and S2 as pins, and
       the extraction ends Cox on them
     - The ``spiral_model`` row at every corner, the ``cox_to_vss`` fault
       (0.66 to 1.58 % against the row's 1 %, over the limit at three
       corners, in the signoff run on 44af2c4), and
       ``test_model.py::test_shield_resistance_counts`` (Cox tied to VSS reads
       the first cut's Q 3.7 % high single-ended and 2.0 % high differential)
   * - R2-4. Bandwidth is signed off with no load on the 3 Mohm outputs
     - serious
     - The port table of doc/detector.rst states 0.5 pF on each output, and
       every detector bench carries it plus 0.25 pF for the offset OTA's
       input
     - The row ``det_bandwidth`` at every corner (12.71 to 20.02 kHz on the
       extracted cell) and
       ``test_detector_circuit.py::test_bandwidth_against_the_stepped_carrier``
       (-1.0 %). The block's own bandwidth row comes with
       ``nespi_wakeup_core``
   * - R3-1. A met5 bar across the right flat shorts all turns and passes
       the GDS check
     - serious
     - The drawn met5, via4 and met4 are held against the outline rebuilt
       from the recorded inputs by an XOR
     - ``test_outline.py::test_layout_fault_fails`` (the bar, a missing via4,
       and the five kinds of the random draw) and
       ``test_outline.py::test_bar_across_the_flat_misses_every_ray``
   * - R3-2. A shield with 8 strips of 768 passes, and the model keeps Q
     - serious
     - Strip counts and covered extent measured and checked, and the model
       built from the drawn poly
     - ``test_outline.py::test_missing_strips_fail``,
       ``test_model.py::test_half_the_strips_lower_single_ended_q`` and
       ``test_model.py::test_missing_poly_couples_to_the_substrate``
   * - R3-3. Missing or short measurement fields pass, because the worst-of
       helper returns quietly on no values
     - serious
     - Every field is held by name, lists by length, and an empty pick or a
       NaN fails. An unknown resistor or MiM corner fails
     - ``test_check.py::test_bad_fields_fail``,
       ``test_check.py::test_no_values_is_never_a_pass``,
       ``test_model.py::test_measured_lists_are_held`` and
       ``test_corners.py``
   * - R3-4. Cp was about three times too large, with every underpass
       crossing at the full port voltage
     - serious
     - Crossings weighted by the square of their voltage share, as the gaps
       are. Cp went from 73.5 to 24.3 fF
     - ``test_model.py::test_cp_by_hand`` (within 10 % either way)
   * - R3-5. Lumped Cox puts the differential self-resonance about 30 % low
     - minor
     - None: the pi model is the inductor thesis's and stays. A 64-section
       ladder is printed beside it and the limitation is stated in
       ``doc/spiral.rst``
     - The stretch row ``ladder`` in every signoff run (6.1 to 6.6 % on the
       default coil against 3 %), ``test_ladder.py`` and the listed miss
       ``test_ladder.py::test_pi_model_matches_the_ladder``
   * - R3-6. The ``spiral_model`` row compares the model with itself
     - minor
     - Every place that cites the row says that it checks the SPICE writer
       and the corners, not the model against the layout
     - ``doc/spiral.rst`` and the comment in ``signoff/wakeup.toml``
   * - R4-1. The bias loop oscillates at every corner without compensation
     - serious
     - A 1 pF MiM (``nespi_mim_comp``, one 22.2 um unit) from the PMOS gate
       line PG to VDD
     - The rows ``bias_phase_margin`` (double injection at PG, 63.8 to
       69.3 deg on the extracted bias) and ``bias_kick`` (2 nA, 200 ns into
       PG, settled within 4e-5 %) of every signoff run. With a 16 fF MiM the
       loop bench read -5.8 deg at tt on the schematic and the kick grew into
       an oscillation between 57 and 135 nA (doc/bias.rst)
   * - R4-2. The pseudo-resistor's own capacitance closes the offset loop in
       band when the OTA's gain is high
     - serious
     - An OTA gain near 20 dB
     - Not built yet (block issue). The baseband bench with the loop closed
       and opened, and a row on the in-band gain difference
   * - R5-1. The detector gate at DET is about 105 fF, not the 40 fF the
       match was centred on
     - serious
     - The gate of one side of the extracted pair measured at every corner,
       then the capacitance at DET of the extracted detector, and the match
       re-centred on the latter
     - The row ``det_gate`` of every signoff run (116.45 to 124.26 fF over
       the corners, 119.26 fF at tt, within the 112.4 to 140.7 fF over which
       the match centred at 119.3 fF holds), the row ``ccpair_gate`` on the
       pair alone (104.79 to 112.61 fF),
       ``test_gate_cap.py::test_bench_holds_the_hand_figure_at_tt`` (hand sum
       112.8 fF), and the match at 119.3 fF: trim 28.9 fF, series
       1323.8 fF, -10.26 dB and 7.35 dB over the 27 points
       (``nespi spiral match --coil 10,6,140 --trim 28.9 --series 1323.8``)
   * - R5-2. The match search reports no match for a coil that matches,
       because the centring gives up where the exact match wants a
       negative trim
     - serious
     - The centring starts from the trim-zero edge there
     - ``test_match.py::test_centres_either_side_of_the_threshold`` (the
       default coil's exact trim goes negative above 69.01 fF, not 82 fF)
       and ``test_match.py::test_no_trim_start_takes_the_best_series``
   * - R5-3. The detector's 5 mV carrier overstates the block's signal
     - serious
     - The RF bench computes 1.78 mV times 7.35 dB (4.145 mV) and prints it,
       and R_L is the 4.50 Mohm ``load`` array (I R_L 434 to 581 mV over the
       corners)
     - The stretch row ``det_output`` and
       ``test_detector_circuit.py::test_rf_bench_drives_the_worst_match_amplitude``
   * - R5-4. The pair carries 1.10 to 1.23 times MN0's current
     - serious
     - The ratio row on the bias output leg, and the pair-to-MN0 ratio
       printed and budgeted
     - The bias's ``bias_ratio`` row, and the printed stretch row
       ``det_pair_ratio`` (1.088 to 1.194 on the extracted cell) of every
       signoff run; det_supply and det_bandwidth include it
   * - R5-5. Matching faults in the signed-off primitives pass every check
     - serious
     - Every matched cell's drawn order, tap ring and, for the mirrors, leg
       centroids read from its GDS and held to the generator's record
     - The rows ``*_order``, ``*_ring`` and ``*_leg_centroid`` of every
       signoff run, the seven planted faults in ``test_order.py`` (each
       caught), and the fault ``mirror_reference_at_end`` (caught by
       ``nmirror_leg_centroid``)
   * - R6-1. The coil's return path through the detector's own VB wiring
       (0.5 um met3 and met4, one via3, 2 um met2 and met3 to VSS, about
       15.6 ohm at 0.85 GHz) fails S11
     - serious
     - The coil gets its own return through the bypass on wide straps and
       via arrays, held under 1.5 ohm from P2 to VSS, and the core and the
       block are extracted with resistance on the RF nets
     - Not built yet (core and block issues)
   * - R6-2. The clamped-output bench reports the drain shift, about 8.8
       times below the output
     - serious
     - The change of the clamp currents is taken as the rectified current
       and drawn from the released outputs at DC, compared with det_rf at the
       bias's own current
     - Not built yet (core issue)
   * - R6-3. A stepped carrier cannot check the block's bandwidth
     - serious
     - The block's bandwidth is held against a current step into DP and
       against det_ac at the bias's current
     - Not built yet (core and block issues)
   * - R6-4. ngspice drops the res_xhigh_po temperature coefficient, so the
       bandwidth margin is smaller than the runs say
     - serious
     - A netlist step (``nespi/xres_temperature.py``) scales every
       res_xhigh_po body of an extraction by 1 + tc1 (T - 25) + tc2
       (T - 25)^2 with the card's tc1 = -1.47e-3 - 5e-7 rs at the corner's
       resistor corner, through the kit's rs switch, so the heads and the
       capacitance stay the kit's. The detector's bandwidth and the bias's
       operating point run through it at every corner. enable_noisy_r stays
       out of signoff's decks, because it changes the mismatch draw of every
       bar after the first
     - The rows ``det_bandwidth_tc`` (11.18 kHz at ss_cold against 13.02 kHz
       flat), ``bias_supply_tc`` (0.690 uA at ff_hot against 0.601 uA flat)
       and ``bias_ptat_tc`` of every signoff run;
       ``test_xres_temperature.py`` (the kit bar reads 281.25 kohm at -40, 27
       and 85 C against 329.57 and 242.32 kohm from the card, the scaled bar
       within 0.5 % of the card at -40 and 85 C at every resistor corner, the
       bar's noise 1.93 nV/rtHz without enable_noisy_r and 68.28 nV/rtHz with
       it). The crossing ss, resistor and MiM low, 85 C is the corner
       ``ss_hot_rc_low``, where ``bias_margin`` reads 58.12 mV after the OTA
       tail went to a third of the core current (43.9 mV before)
   * - R6-5. Matched rows inside the new cells pass every check when
       misdrawn
     - serious
     - Every MOS row of the bias and the detector read from its row subcell
       and held to the generator's record (``nespi/cells/order.py``), with
       the pair rows' gate centroids. The pnp, MiM and resistor arrays read
       on their own and where the bias and the detector place them
       (``nespi/cells/array_order.py``): the pnp's emitter roles traced to
       their buses and its guard ring in tap and met1, the MiM's units and
       dummies with their ties, the resistor's bars and dummies
     - The rows ``detector_order``, ``detector_rings``,
       ``detector_pair_centroid``, ``detector_pair_area``, the same four of
       the bias, ``pnp_roles``, ``pnp_centroid``, ``pnp_ring``, ``mim_order``,
       ``mim_bypass_order``, ``xres_order``, ``xres_ring``,
       ``bias_array_order``, ``bias_array_rings``, ``bias_pnp_centroid``,
       ``detector_array_order`` and ``detector_array_rings`` of every signoff
       run. The eleven planted faults and a source and drain swap in the
       detector's pair are tests on copies of the built GDS in
       ``test_row_order.py`` and ``test_array_order.py``, and each is caught

The minor finds of the spiral review are mended too. The silicon under the
shield stays a capacitor only, with its estimated effect in
``doc/spiral.rst``. An unknown resistor corner fails (``test_corners.py``). A
NaN after a finite value fails (``test_check.py::test_bad_fields_fail``).
Least and greatest picks are tested on unequal values in both orders
(``test_check.py::test_worst_in_either_order``), and the stretch row carries
no ``tool:`` prefix.

Of the minor finds of the core review, the crossing at ss with the resistor
and MiM low and 85 C now runs in every signoff run as the corner
``ss_hot_rc_low`` (R6-4 above). The C_DET that the match must read without the
series MiM's bottom plate and the trim, the offset OTA's input capacitance
and the ratio of the model's Cox to Magic's reading wait for the core and the
block.
