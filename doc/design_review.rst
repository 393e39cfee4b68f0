Design review table
===================

Each finding of the architecture's design review is held by a test or a run,
or waits for the step of the order of work that builds the part it concerns.
The second group holds the cases of the later review of the plan. Test names
are pytest node ids under ``tests/``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Finding
     - Subject
     - Test or run
   * - DR-1
     - Mirror-ratio fault cannot fail the supply row
     - Not built yet (step 4, PTAT core and detector). The supply bench will
       print the branch-to-core current ratio, a ``[[goal]]`` will hold it
       between 0.8 and 1.25, and the ``mirror_ratio_4x`` fault will point at
       ``goals``. Listed as ``nespi:fault:mirror_ratio_4x``. Note that
       signoff 1.6c hands a goal only the ``spec.ROW`` figures: a goal on a
       bench's own figure (``spiral.q_se`` was tried) reports that the run
       measured no such figure. The ratio therefore needs a row of the
       project's configuration, as ``spiral_model`` has, for the goal to read.
   * - DR-2
     - Match formula ignores the capacitance at DET
     - Not built yet (step 2, match search). A unit test of the search
       against an ngspice ``.ac`` of the same L-match, and the s11 row at
       every corner once the block exists.
   * - DR-3
     - Spiral model without a temperature coefficient
     - ``test_ngspice.py::test_series_resistance_follows_temperature`` (Rs
       at 85 C over Rs at 27 C in ngspice, 1.20 within 0.02), because the
       model's DC resistance is the kit's ``res_generic_m5`` and
       ``res_generic_m4``. The ``spiral`` bench shows q_diff moving with the
       corners in every ``signoff run``.
   * - DR-4
     - GDS measurement could not pass on a clean octagon
     - ``test_check.py`` holds every tolerance just inside and just past its
       limit, and ``test_measure.py::test_recovers_drawn_geometry`` reads four
       drawn geometries back within them.
   * - DR-5
     - Faulted copies crashed instead of failing a check
     - ``signoff run`` faults check: ``one_turn_removed`` and
       ``shield_deleted`` are both caught by ``make check-spiral`` with its
       message, after ``make spiral`` has rebuilt GDS, model and extraction
       in the copy from the measurement alone.
   * - DR-6
     - Items lost to the stopped inductor LVS not listed
     - ``signoff run`` report: the lvs item of ``nespi_spiral`` errors with
       the message quoted in its ``tool:`` row, pex passes on our own
       extraction, and nothing else fails under the spiral. The GDS check
       stands in for LVS.
   * - DR-7
     - One-turn fault fails S11 only at the MiM-low corners
     - The ``one_turn_removed`` fault points at the GDS check (see DR-5). The
       faulted S11 at every corner goes into the design study with the match
       bench (step 5).
   * - DR-8
     - Follower detector cannot reach the output stretch row
     - Not built yet (step 4). The output row at every corner, and a hand
       calculation of the rectified current held against a transient at tt.
   * - DR-9
     - No ``original`` check for analog
     - Not built yet (step 3, primitives). Our own KLayout check with its
       short tests.
   * - DR-10
     - Pending rows and stretch rows
     - ``signoff/pending`` after each run: rows under which nothing failed
       were removed, and the unmet stretch row is listed as
       ``nespi:stretch:spiral_q`` with its best figure.
   * - DR-11
     - CI time budget
     - The whole ``signoff run`` of the spiral takes about 10 s. The per-bench
       budgets apply from step 4, when the block's benches come.
   * - DR-12
     - Detector pair too small for the offset row
     - Not built yet (steps 4 and 7). The 30-sample offset row with the
       loop closed, and one run with the loop opened.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Case
     - Subject
     - Test, run or status
   * - R2-1
     - The offset loop's lower corner is measured by no row, and a fast
       pseudo-resistor at ff_hot can cancel a wake-up burst
     - Not built yet. The baseband bench will print the lower -3 dB
       frequency with a goal of 10 Hz or less at every corner, and the slow
       element is proven at ff_hot before the core layout starts. The rule
       stands in the pending row of ``nespi_wakeup_core``.
   * - R2-2
     - With the offset loop, MN2 no longer follows VB, so a bias step looks
       like a carrier
     - Not built yet. The loop's MiM returns to VB, and a supply-step bench
       with a goal shows the replica cancelling the step. The rule stands in
       the pending row of ``nespi_wakeup_core``.
   * - R2-3
     - The planned extraction dropped the shield's resistance from S11, gain
       and Q
     - Fixed. The ``inductor`` device has the shield-side nodes S1 and S2 as
       pins, the extraction ends Cox on them, and the model keeps Rsub and
       Csub from them to VSS.
       The project's spec row ``spiral_model`` holds the extracted spiral in
       ngspice against the full pi model within 1 % at every corner, and the
       fault ``cox_to_vss`` (Cox ended on VSS as first planned) fails it by
       2.6 to 6.3 %. In ngspice at tt the shield's 12 ohm takes single-ended
       Q from 4.04 to 3.90, and a tie of 60 ohm to 3.45. Also
       ``test_model.py::test_extraction_ends_cox_on_the_shield_nodes`` and
       ``test_model.py::test_shield_resistance_counts``.
   * - R2-4
     - Bandwidth is signed off with no load on the 3 Mohm outputs
     - Not built yet. The port table and datasheet will state the largest
       load on OUTP and OUTN, and every baseband bench will carry it. The
       rule stands in the pending row of ``nespi_wakeup_core``.
