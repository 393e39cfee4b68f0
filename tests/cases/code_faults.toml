[[fault]]
name = "order_wl_dbu"
patch = "tests/faults/code/order_wl_dbu.patch"
tests = ["tests/test_order.py::test_unit_drawn_short[w]", "tests/test_order.py::test_unit_drawn_short[l]",
         "tests/test_row_order.py::test_row_unit_drawn_short"]
about = "the order reader's W and L check compares um with a tolerance of one meant in database units, so a unit drawn 0.3 um short passes"
