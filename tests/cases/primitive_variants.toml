# Primitive variants away from the default sizes, built by nespi.cells.variants
# and run through DRC and LVS with signoff/primitives.toml.

[[variant]]
name = "v_pair_abba_p"
generator = "ccpair"
params = {device = "pfet_01v8", pattern = "abba", units = 2}

[[variant]]
name = "v_pair_2d_six"
generator = "ccpair"
params = {units = 6, w = 1.0, l = 2.0}

[[variant]]
name = "v_pair_short_n"
generator = "ccpair"
params = {w = 0.42, l = 0.15, long_channel = false, pattern = "abba", units = 2}

[[variant]]
name = "v_pair_short_p"
generator = "ccpair"
params = {device = "pfet_01v8", w = 0.42, l = 0.15, long_channel = false, pattern = "abba", units = 2}

[[variant]]
name = "v_pair_short_wide"
generator = "ccpair"
params = {w = 1.0, l = 0.15, long_channel = false, pattern = "abba", units = 2}

[[variant]]
name = "v_pair_narrow"
generator = "ccpair"
params = {w = 0.42, l = 2.0, pattern = "abba", units = 2}

[[variant]]
name = "v_mirror_half"
generator = "mirror"
params = {ratio = [0.5, 1.5], fingers = 2, dummies = 2}

[[variant]]
name = "v_mirror_p_one"
generator = "mirror"
params = {device = "pfet_01v8", ratio = [1], w = 0.42, l = 2.0}

[[variant]]
name = "v_mirror_wide"
generator = "mirror"
params = {w = 10.0, l = 8.0, ratio = [2, 3]}

[[variant]]
name = "v_mirror_p_legs"
generator = "mirror"
params = {device = "pfet_01v8", ratio = [1, 1, 2, 8], fingers = 1}

[[variant]]
name = "v_mim_three_in_ring"
generator = "mim_array"
params = {units = 3}

[[variant]]
name = "v_mim_smallest"
generator = "mim_array"
params = {unit = 2.0, rows = 1, columns = 1, units = 1}

[[variant]]
name = "v_mim_largest"
generator = "mim_array"
params = {unit = 30.0, rows = 1, columns = 2, units = 2}

[[variant]]
name = "v_mim_sparse"
generator = "mim_array"
params = {unit = 5.0, rows = 3, columns = 4, units = 6}

[[variant]]
name = "v_mim_no_ring"
generator = "mim_array"
params = {ring = false}

[[variant]]
name = "v_xres_wide_parallel"
generator = "xres_array"
params = {w = 2.85, l = 5.0, units = 3, connection = "parallel"}

[[variant]]
name = "v_xres_widest_series"
generator = "xres_array"
params = {w = 5.73, l = 10.0, units = 2}

[[variant]]
name = "v_xres_shortest"
generator = "xres_array"
params = {w = 0.69, l = 0.51, units = 3}

[[variant]]
name = "v_xres_two_dummies"
generator = "xres_array"
params = {w = 1.41, l = 3.0, units = 4, connection = "parallel", dummies = 2}

[[variant]]
name = "v_xres_load"
generator = "xres_array"
params = {l = 38.16, units = 16}

[[variant]]
name = "v_pnp_small"
generator = "pnp_array"
params = {emitter = 0.68}

[[variant]]
name = "v_pnp_four_in_four"
generator = "pnp_array"
params = {emitter = 0.68, rows = 4, columns = 4, centre = 4}

[[variant]]
name = "v_pnp_nine_in_five"
generator = "pnp_array"
params = {emitter = 0.68, rows = 5, columns = 5, centre = 9}

[[variant]]
name = "v_pnp_one_row"
generator = "pnp_array"
params = {emitter = 0.68, rows = 1, columns = 3, centre = 1}

[[variant]]
name = "v_pnp_three_by_five"
generator = "pnp_array"
params = {emitter = 0.68, rows = 3, columns = 5, centre = 3}

[[variant]]
name = "v_pnp_two_in_four_by_six"
generator = "pnp_array"
params = {emitter = 0.68, rows = 4, columns = 6, centre = 2}
