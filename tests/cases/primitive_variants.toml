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
