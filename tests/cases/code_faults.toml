# Code bugs planted in copies of the project. tests/test_code_faults.py applies each
# patch to a copy, where every test named must fail, and runs the same tests on an
# unpatched copy, where they must pass.

[[fault]]
name = "margin_largest"
patch = "tests/faults/code/margin_largest.patch"
tests = ["tests/test_bias_circuit.py::test_margin_bench_prints_the_smallest_in_either_order"]
about = "the margin bench names the largest margin instead of the smallest"

[[fault]]
name = "outn_drain_on_dp"
patch = "tests/faults/code/outn_drain_on_dp.patch"
tests = ["tests/test_detector_circuit.py::test_op_deck_probes_each_drain_on_its_own_net"]
about = "the OUTN side's drain is read on DP"

[[fault]]
name = "overlap_without_cgdo"
patch = "tests/faults/code/overlap_without_cgdo.patch"
tests = ["tests/test_gate_cap.py::test_sum_by_hand_at_tt"]
about = "the overlap term of the gate capacitance drops cgdo"

[[fault]]
name = "z_first_column"
patch = "tests/faults/code/z_first_column.patch"
tests = ["tests/test_sweep.py::test_every_z_entry_is_compared"]
about = "the sweep's ngspice comparison checks only Z11 and Z21"

[[fault]]
name = "centre_best_corner"
patch = "tests/faults/code/centre_best_corner.patch"
tests = ["tests/test_match.py::test_centres_the_default_gate_with_a_positive_trim",
         "tests/test_match.py::test_default_coil_centred_without_mims"]
about = "the match centring picks the best corner's |S11| instead of the worst"

[[fault]]
name = "order_wl_dbu"
patch = "tests/faults/code/order_wl_dbu.patch"
tests = ["tests/test_order.py::test_unit_drawn_short[w]", "tests/test_order.py::test_unit_drawn_short[l]",
         "tests/test_row_order.py::test_row_unit_drawn_short"]
about = "the order reader's W and L check compares um with a tolerance of one meant in database units, so a unit drawn 0.3 um short passes"
