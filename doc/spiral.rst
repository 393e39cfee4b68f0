nespi_spiral
============

The spiral is the shunt element of the front end's L-match, from DET to the
bypassed bias node VB. It is an octagon on met5 with a met4 underpass and a
patterned poly shield tied to VSS. The kit has no spiral model and Magic sees
the coil as a wire, so the cell carries its own lumped pi model, computed from
the geometry measured in its GDS and from the kit's layer stack.

Layout
------

The generator (``nespi/spiral/layout.py``) takes n, w, s and r, where r is the
outer radius across the flats, so the outer diameter is 2r. The default is the
coil that the match search picked for the block, and it stays within 0.004 dB
of the search's pick at the detector's measured capacitance at DET (see Match
search below). The architecture's first cut (n 8, w 10 um, r 190 um) stays in
the tests, because the hand calculations and the planted layout faults are
worked on it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Rule that refuses it
   * - n
     - 10 turns
     - n (w + s) - s must stay under r, and the jogs and the inner via pad
       must fit the bottom flats (``check_params`` lays out the turns)
   * - w
     - 6 um
     - met5 minimum width, 1.6 um
   * - s
     - 2 um
     - met5 minimum spacing, 1.6 um
   * - r
     - 140 um (280 um across)
     - 5 nm grid, and a cell of at most 200000 um2 (208.66 um with the
       default margin, frame and leads)
   * - strip, slot
     - 1.5 um, 0.5 um
     - a poly contact must fit the strip, and the slot is at least poly's
       0.21 um spacing and a multiple of 0.01 um

No cell of the block may be larger than the block's own area row, so the
generator refuses any r whose cell would exceed 200000 um2.

The coil runs counter-clockwise from the P1 lead and steps in by one pitch on a
45 degree jog in the bottom flat of each turn. Jogs shift left by one diagonal
pitch per turn, so neighbouring jogs keep the spacing s. The inner end stops in
the bottom flat, where a via4 array drops to the met4 underpass, which runs
straight down under the turns to a second via4 array and the P2 lead. Every
edge is a line x, y or x +- y equal to a constant on the 5 nm grid, and
45 degree widths and spacings are rounded to the nearest diagonal step (about
1.5 nm off at w = 10 um).

The shield is four triangles of poly strips, horizontal under the left and
right flats and vertical under the top and bottom ones, so every strip runs
across the current above it. Each strip ends on a li1 and met1 frame through
poly contacts. The frame is cut at the top centre, so it closes no loop around
the coil, and a met1 stub takes it down to the VSS port over a p+ substrate
tap.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - P1
     - met5
     - outer turn's lead, bottom edge of the cell
   * - P2
     - met5
     - underpass lead, bottom edge of the cell
   * - VSS
     - met1
     - stub from the shield frame, between P1 and P2

Area budget
-----------

The architecture gives the spiral cell at most 0.155 mm2 and the rest of the
block (core, MiMs and wiring) at most 0.04 mm2, inside the 0.2 mm2 area row.
The default cell is 300 x 320 um, 0.096 mm2. The first cut was 400 x 420 um,
0.168 mm2, over its budget, and the match search keeps every coil it tries
inside 0.155 mm2.

GDS check
---------

The GDS check stands in for the spiral's LVS, which signoff cannot run on
sky130 (see the ``tool:`` row in ``signoff/pending``). ``nespi spiral measure``
only writes geometry, and ``nespi spiral check MEASURED INPUTS GDS`` judges it
against the generator's recorded inputs (``build/gds/nespi_spiral.inputs.json``).

- Seven rays from the centre read n, w, s and r. Widths and spacings must agree
  to one dbu on orthogonal edges and to half a diagonal step plus one dbu
  (2.77 nm) on 45 degree edges, r to 0.01 um. Every per-turn list must hold n
  values (n - 1 for spacings), and an empty, missing or non-numeric field
  fails with its name.
- The drawn met5, via4 and met4 are held against the outline rebuilt from the
  recorded parameters by a KLayout XOR, placed on the measured centre. A piece
  of the XOR fails when its mean width (twice its area over its perimeter)
  exceeds the tolerance of the edges it runs along, and the failure names the
  layer, the piece count and the place of the largest piece.
- The poly strips are counted in all and in each quadrant, and the covered
  extent (the poly with slots no wider than the drawn slot closed) must agree
  with the record to one dbu along its outline (3.4 um2 on the default
  shield of 568 strips, 4.6 um2 on the first cut's 768). Every poly shape
  must be a rectangular strip, so a notch that moves none of these figures
  still fails.
- The frame must not close a loop, and P1, P2 and VSS must land on the nets
  of the spiral and the shield.

The faults below pass the rays alone. Each is a test on a copy of the built
GDS in ``tests/test_outline.py``, and the check fails all of them.

.. list-table::
   :header-rows: 1

   * - Fault on a copy of the first-cut coil
     - What the check reports
   * - met5 bar of 100 x 10 um across the right flat, off every ray
     - ``met5: drawn and rebuilt outline differ in 8 piece(s), 161.94185 um2
       in all; the largest, 24.71025 um2, is at (103.955, 45) um``
   * - one via4 cut missing at the underpass, and half of the 72 cuts
     - a via4 difference
   * - 40 x 40 um met4 patch under the coil
     - a met4 difference at (120, 0) um
   * - one turn narrowed by 4 um over 20 um on the bottom flat
     - a met5 difference at (50, -158) um
   * - met5 bar joining two turns on the bottom flat
     - a met5 difference at (41, -167) um
   * - one quadrant of the shield removed, 8 strips of 768, one strip fewer
     - the strip counts
   * - a 0.5 x 0.5 um notch in the edge of one strip
     - ``shield: measured 1 poly shapes that are not rectangular strips``

Model
-----

The build reads only the measured GDS, never the generator's parameters, so a
faulted copy still builds and is caught by the GDS check rather than by a
crash.

.. list-table::
   :header-rows: 1

   * - Element
     - How it is computed
   * - Ls
     - modified Wheeler formula for an octagon (coil article, formula 1 and
       table 1) plus the self inductance of both leads and the underpass
       (inductor thesis, eq. 6.1)
   * - Rs(f)
     - the kit's res_generic_m5 and res_generic_m4 sheet resistance and width
       bias on the drawn lengths, plus via4, times eq. 6.20 with the
       effective skin depth (t/w)^(1/3) delta
   * - Cp
     - the underpass crossings (met5 over met4, area and both fringes) and
       the sidewall capacitance between turns, each weighted by the square of
       its share of the port voltage. The underpass sits at the inner end's
       voltage and crosses each turn near that turn's end, so a crossing
       sees the share carried by the turns inside it
   * - Cox
     - met5 over the poly that is drawn, area and fringe, with the fringe of
       each edge that faces the next turn cut to (2/pi) atan(s/h). Slots
       narrower than the 4.9 um of oxide between met5 and poly count as
       covered, because little field reaches the silicon through them. Each
       port takes half the coil. The leads and any part of the coil that no
       strip covers couple to the bare substrate instead (Coxb)
   * - Rsub, Csub
     - the strips' distributed resistance to the frame, each strip weighted
       by the coil area above it, the frame's resistance to the tie, and the
       drawn poly's capacitance to the substrate in series with the silicon
       below the covered extent (eq. 6.39). Without a shield, and under Coxb,
       eq. 6.38 and 6.39 of the substrate

The model states its range as above 0 and up to 10 GHz, where the inductor
thesis held eq. 6.20 and the pi model to its measurements (sections 5.1 and
6.2.2), and temperatures from -40 to 100 C, the span of the kit's
characterised corners. ``nespi spiral model`` refuses anything outside with a
message that names the parameter and the range.

The model is written as two SPICE views. ``build/models/inductor.spice`` holds
the subcircuit ``inductor P1 P2 VSS S1 S2`` with the series branch, Rsub and
Csub from S1 and S2 to VSS, and the bare-substrate branches. The DC resistance
is the kit's own devices, so temperature and the metal corner come from the
kit. The skin-effect excess is a fixed resistor, evaluated at 0.85 GHz and 27 C.
On the default coil it is 0.0322 ohm, 0.10 % of Rs (the ``Rskin`` line that
``nespi spiral model --spice inductor.spice`` writes, against its ``Rs_ohm``). Our extraction ``build/extracted/nespi_spiral.spice`` places
that device and writes Cox from each port to its shield node, and Cp between
the ports, as wiring capacitance, which is what signoff's pex check counts.

The kit's resistor models give ``tref = 30``, which ngspice does not read, so
their coefficients act about ngspice's own TNOM of 27 C. The model does the
same. The LEF's met5 sheet resistance (0.0285 ohm/sq) is printed by
``nespi stack`` but not used, because simulation takes the model's 0.0275.

Limitations
~~~~~~~~~~~

Half of Cox at each port is the inductor thesis's pi model, and it stays. A
distributed ladder of 64 sections with the same Ls, Rs, Cox, Rsub and Csub
totals (``nespi spiral ladder``, ``nespi/spiral/ladder.py``) puts the coil's
capacitance along the winding instead. Against it the pi model reads L about
5 % high and Q about 6 % low at 0.85 GHz on the default coil (10 % either way
on the first cut, whose Cox is larger), and its differential self-resonance
33 % low. The ladder's leads stay at the ports, and its sections have no mutual
coupling, so it is a yardstick rather than a better model. The comparison runs
in every ``signoff run`` as the stretch row ``ladder`` (3 % wanted) and is
listed as ``nespi:stretch:ladder``.

.. list-table::
   :header-rows: 1

   * - Default coil, 27 C, 0.85 GHz
     - Pi model
     - 64-section ladder
     - Pi against ladder
   * - L differential
     - 26.41 nH
     - 25.05 nH
     - +5.4 %
   * - Q differential
     - 3.59
     - 3.83
     - -6.3 %
   * - L single-ended
     - 28.61 nH
     - 27.21 nH
     - +5.1 %
   * - Q single-ended
     - 3.24
     - 3.44
     - -5.8 %
   * - Self-resonance, differential
     - 2.82 GHz
     - 4.20 GHz
     - -33.0 %
   * - Self-resonance, single-ended
     - 2.06 GHz
     - 2.27 GHz
     - -9.1 %

The silicon under the shield is a capacitor only. Its own resistance, 65 ohm
under the whole shield with the thesis's substrate, is left out.
``tests/test_model.py::test_silicon_resistance_left_out`` puts it in series
with the silicon capacitance and finds under 0.1 % on the shield branch's
resistance at 0.85 GHz and under 0.01 % on single-ended Q, because the
silicon's 0.2 pF dominates that branch. The review estimated about 8 % on the
shield's resistance, which is what the 65 ohm gives in parallel with the
shield rather than in series with the silicon capacitance. We have not
simulated which path the substrate really offers, so the figure is open.

Results
-------

The default coil, from ``nespi spiral model`` on the measured GDS at 27 C and
the nominal metal corner: Ls 24.19 nH (24.09 nH of it the Wheeler term),
Rs 32.2 ohm at 0.85 GHz, Cp 13.6 fF, Cox 230 fF at P1 and 241 fF at P2 to the
shield and 4.8 and 4.5 fF to the bare substrate, Rsub 11.2 ohm and Csub 56 fF
at each port.

The ``spiral`` bench of ``signoff run`` gives these figures at 0.85 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - L differential
     - Q differential
     - L single-ended
     - Q single-ended
   * - tt, 27 C
     - 26.41 nH
     - 3.59
     - 28.61 nH
     - 3.24
   * - ss_hot, 85 C, metal high (worst)
     - 26.20 nH
     - 2.49
     - 28.11 nH
     - 2.23

Differential Q at the other corners is 3.94 (ss_cold), 6.03 (ff_cold), 3.84
(ff_hot), 3.00 (sf) and 4.61 (fs). The narrow turns that the match wants cost
Q, so the stretch row's 4 is missed at five corners and listed in
``signoff/pending``. The first cut reached 4.86 at tt and 3.43 at ss_hot. The
sizer finds Q 4.29 for the same 26.4 nH (n 9, w 8 um, r 162.475 um, from
``nespi spiral size --l 26.4e-9 --freq 0.85e9 --area 155000``), but that coil
matches less well over the corners.

The project's own spec row ``spiral_model`` holds the extracted netlist in
ngspice against the pi model it was written from, at each corner's temperature
and metal corner, within 1 %. It checks the SPICE writer and the corners, not
the model against the layout. The worst corner is ff_cold at 0.10 %, because
the skin-effect resistor keeps its value from 27 C and the nominal metal.

Magic's extraction of the same GDS gives 653 fF from the coil to VSS against
the model's 481 fF of Cox, shield and bare together (972 against 780 fF on the
first cut). Magic takes no fringe shielding across 45 degree gaps (two 45
degree met5 lines 2 um apart extract like two lone lines), and the default
coil's narrow turns have more facing edge for their area. Given back the
fringe of the diagonal half of the facing edges, the model reads 660 fF
(978 fF on the first cut). Magic reads below that by 1.08 % on the default
coil, 1.54 % on the default coil without its shield, and 0.61 % and 1.28 % on
the first cut shielded and bare, as printed by
``.venv/bin/python -m pytest -s tests/test_magic_cox.py``.
``tests/test_magic_cox.py`` holds that figure to Magic within 5 %.

Magic sees the coil as one net, so the split between the ports is held on a
copy with the inner via4 array removed. Magic then reads the coil with the P1
lead as one net and the underpass with the P2 lead as another. The model puts
half the coil and the P1 lead at P1, and half the coil, the P2 lead and the
underpass at P2, so the coil's net must agree with twice P1 less the P1 lead
(within 5 %, 1.3 % on the default coil) and the underpass net with P2 less P1
plus the P1 lead (within 20 %, where Magic reads 6 to 17 % high on the four
coils). The capacitance between the two nets is the n - 1 crossings, which
must agree with the crossing's area and fringe terms within 10 %.

Independent checks of the model
-------------------------------

Three computations that the model was not built from are held against it.

**Greenhouse summation.** ``nespi/spiral/greenhouse.py`` reads the met5 band,
the met4 underpass and the P2 lead from the GDS, cuts them into centreline
segments in the order the current runs from P1 to P2, and sums the self and
mutual partial inductances of every pair (inductor thesis, section 6.2.1,
eq. 6.1 to 6.9). The sign of each pair follows the direction of its currents.
The octagon's 45 and 135 degree pairs, which the thesis's square method does
not have, take Grover's closed form for two straight filaments, and the met4
underpass sits at its own height. ``tests/test_greenhouse.py`` holds eq. 6.3 on
two parallel bars against a hand calculation and the inclined form against a
numerical Neumann integral.

The model's Ls must agree with the sum within 5 % on 21 coils in
``tests/cases/greenhouse.toml``, which span n 2 to 12, w 2 to 20 um, s 2 to
4 um and r 60 to 205 um. Fifteen do, the default coil by -0.09 % and the first
cut by +1.03 % (``nespi spiral greenhouse --cases tests/cases/greenhouse.toml``).
Six miss and are listed, in the cases file, as strict expected failures and in
``nespi:check:greenhouse``. Each listed miss must also stay within one point of
the error it is listed with, so that a miss that drifts fails as an ordinary
test failure.

.. list-table::
   :header-rows: 1

   * - Listed miss
     - Model Ls
     - Greenhouse
     - Error
   * - article (n 3, w 10, s 2, r 104.75)
     - 2.698 nH
     - 2.548 nH
     - +5.87 %
   * - n 2, w 2, s 4, r 200
     - 4.180 nH
     - 4.763 nH
     - -12.24 %
   * - n 2, w 20, s 4, r 140
     - 1.659 nH
     - 1.546 nH
     - +7.30 %
   * - n 2, w 20, s 2, r 205
     - 3.013 nH
     - 2.864 nH
     - +5.22 %
   * - n 3, w 15, s 4, r 140
     - 3.220 nH
     - 3.060 nH
     - +5.25 %
   * - n 6, w 2, s 2, r 60
     - 5.609 nH
     - 5.324 nH
     - +5.35 %

The misses are coils of two or three turns and coils with a fill ratio between
0.15 and 0.3, where the Wheeler term reads high. At n 8 and above the two
agree within 2.6 %. No other closed form has been compared in a run kept in
the repository, so the model keeps the Wheeler formula and the misses stay
listed. The coils that the block uses have eight or more turns.

**scikit-rf against ngspice.** The model's two-port is built with scikit-rf and
reduced to one port as the de-embedding lab does, and L and Q, differential and
single-ended, are held against an ngspice ``.ac`` of the written subcircuit
within 1 % (``tests/test_skrf_ngspice.py``). On the default coil the worst
error is 0.00023 % at 27 C with the nominal metal and 0.022 % at ff_hot (85 C,
the kit's ll section for the low resistor corner), where the skin-effect
resistor keeps its 27 C value. The same comparison runs at every corner as the
``spiral_model`` row.

**The kit's fixed coils.** ``nespi spiral kit-coils`` takes L at 10 MHz from
each sky130_fd_pr__ind_* subcircuit in ngspice, and the model's Ls for the same
coil as drawn in the kit's GDS (``sky130_fd_pr__rf_test_coil1`` to ``3``:
symmetric, centre-tapped met3 octagons read for rings, w, s and r). The model
reads above the kit by +7.5 % (ind_03_90), +4.8 % (ind_05_125) and +10.9 %
(ind_05_220). The kit coils are symmetric windings on met3, with crossings
inside the winding, so the Wheeler coefficients of a plain spiral are used on
a different shape. This is a compared case and gates nothing.

Sizer
-----

``nespi spiral size --l L --freq F --area A`` searches the coil with the best Q
for a target L at a frequency, as the inductor thesis does in section 6.5. The
spacing is held (2 um by default), and n runs from 2 to 14 and w from 2 to
30 um in 1 um steps. For each n and w the sizer solves r on the series
inductance, then corrects it until L = Im(Z)/omega at the frequency lands
within 0.5 % of the target (differential by default, ``--port se`` with P2 on
ground). A coil is kept only if ``check_params`` accepts it, which lays out the
turns, and if its cell fits the area bound. The search takes the shield drawn
at r rounded up to 5 um, which moves Q by under 0.1 %
(``tests/test_sizer.py::test_search_shield_moves_q_little``), so it draws only a
few shields. The coil it returns is evaluated again with its own shield.

A target of zero, below zero, not a number, or above what the area bound can
hold is refused with a message that names the limit, for example the largest
series L that fits.

Before anything else the sizer recomputes the coil article's example (N 3,
w 10 um, s 2 um, 2.5 nH at low frequency, 209.5 um across). It gives 200.13 um
across the flats, 9.37 um short, so the case does not gate and is printed as a
compared case. Formula 1 alone gives 202.58 um with the diameters across the
flats, as the model reads them, and 209.41 um across the corners, which
suggests that the article's tool takes the octagon's diameter across its
corners. The model's leads and underpass add inductance and shrink the coil
further. ``tests/test_sizer.py::test_article_case_is_recomputed`` pins the
200.13 um, and ``tests/test_sizer.py::test_article_case_gates`` is a listed
miss with both figures, held within one point of its -4.47 %.

``make bench`` times a cold search and compares one model evaluation with one
Greenhouse summation of the default coil. On this machine a search for the
default coil's 26.4 nH took 0.40 s cold and 0.14 s warm, against the 2 s
budget, and one model evaluation (0.65 ms) took 0.010 of one Greenhouse
summation (64 ms). The times move by a third from run to run.

Designer's coil
---------------

A coil sized for a design goes into a simulation as one subcircuit that holds
the whole pi model. Take the 20 nH coil at 0.85 GHz inside 0.1 mm2 as an
example. ``nespi spiral size --l 20e-9 --freq 0.85e9 --area 100000`` puts
n 8, w 6 um, s 2 um, r 136.935 um first (Q 3.465, a cell of 92237 um2), and
its model file is written with

::

   nespi spiral model --n 8 --w 6 --s 2 --r 136.935 -o examples/coil_n8_w6_s2_r136p935.spice

The subcircuit is named after the coil (``coil_n8_w6_s2_r136p935``, with p
for a decimal point and ``_noshield`` for a coil without its shield), or
``--name`` sets it. ``--geometry`` builds it from a measured GDS instead of
the parameters, as the build does for the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - P1
     - the outer turn's lead
   * - P2
     - the underpass lead
   * - VSS
     - the shield's tie and the substrate

The file holds the series branch, the shield under each port, Cox1, Cox2 and
Cp, which is what ``inductor`` and the extraction's ``nespi_spiral`` hold
between them. Use this subcircuit in a designer's deck. ``inductor`` is the
device that the cell's schematic and the sign-off extraction are built on,
and it leaves out Cox1, Cox2 and Cp. Its shield nodes S1 and S2 reach P1 and
P2 only through Cox, so used alone it is the series Ls and Rs with the small
bare-substrate branches, and it reads close to Ls rather than the coil's L at
the frequency.

The metal runs are the kit's met5 and met4 resistor devices, so a deck needs
the kit's library line, and the temperature and metal corner come from the
kit (``.temp`` and the section, for example ``ll`` for the low resistors).
The skin-effect resistor is held at its value at the model's frequency
(``--freq``, 0.85 GHz by default) and 27 C. For this coil ``nespi spiral
model`` prints Rs 27.06 ohm at 0.85 GHz against 27.03 ohm at DC, so the skin
effect is small here, and the file can be swept over the band around its
frequency (Sweep below gives the error at 1.5 GHz). Far above it the file's
Rs falls behind the model's, so a sweep to several GHz should take the
Touchstone file or a model file written at a higher ``--freq``.

``examples/coil_lq.sp`` runs as it stands with ``ngspice -b
examples/coil_lq.sp`` from any folder when the kit sits at /opt/pdk/sky130A,
whatever PDK_ROOT says, because its ``.lib`` line names that path (edit the
line for a kit elsewhere). It prints L and Q at 0.85 GHz, differential (P1 to
P2 with VSS on ground) and single-ended (P2 and VSS on ground).

.. list-table::
   :header-rows: 1

   * - At 0.85 GHz, 27 C, tt
     - L
     - Q
   * - differential
     - 20.014 nH
     - 3.465
   * - single-ended
     - 21.067 nH
     - 3.241

``tests/test_model_file.py`` runs the deck with ngspice and holds its four
figures against the model's own L and Q within 1 %. The worst is single-ended
L, off by 0.00004 % (``.venv/bin/python -m pytest -s
tests/test_model_file.py``). The test also writes the model file again with
the command above and checks that the committed copy is the same.

Sweep
~~~~~

``nespi spiral sweep`` takes the same coil options and prints L, Q and R,
differential and single-ended, from ``--start`` to ``--stop`` in
``--points`` evenly spaced frequencies (0.1 to 3 GHz in 30 points by
default), then the self-resonance of each and the lower of the two. The
self-resonance is the first frequency up to 10 GHz where Im(Z) falls through
zero, found on a 400-point logarithmic grid from 10 MHz and refined by root
search. A sweep must start above 0 Hz, stop at 10 GHz at most and above its
start, and take 2 to 10001 points.

::

   nespi spiral sweep --n 8 --w 6 --s 2 --r 136.935 --touchstone coil.s2p --plot coil.png

For the example coil the sweep gives a self-resonance of 3.428 GHz
differential and 2.515 GHz single-ended, so the single-ended port limits the
coil to well below 2.5 GHz. ``--touchstone`` writes the two-port through
scikit-rf as S parameters in 50 ohm, with P1 and P2 referred to VSS and Rs
taken at each frequency. ``--plot`` draws L and Q against frequency for the
coil asked for, with the model frequency dotted and each self-resonance
dashed. L and Q change sign at a resonance, and the line is broken there
rather than drawn through it.

``tests/test_sweep.py`` holds the Touchstone file against an ngspice ``.ac``
of the model file at 0.3, 0.85 and 1.5 GHz. Every Z entry, and L and Q
differential and single-ended, must agree within 1 %. The worst is Q
differential at 1.5 GHz, off by 0.21 %, which is the skin-effect resistor
held at its 0.85 GHz value (``.venv/bin/python -m pytest -s
tests/test_sweep.py``). The same comparison with Ls doubled in the model file
fails.

Match search
------------

The spiral is sized with the match it serves. ``nespi spiral match`` searches
n from 3 to 12, w from 4 to 16 um and r in 5 um steps inside a 155000 um2
cell. For each coil it centres a trim MiM at DET and the series MiM from RFIN
on the worst |S11| over 27 points, which are every combination of the MiM
corner (the kit's sw_cap_mim_ca at -11 %, nominal and +11.5 %, with its width bias),
the metal corner and the temperature (-40, 27 and 85 C). A coil is kept only if
its worst gain over the same points holds a floor, the specification's 6 dB
plus a 1 dB margin for the wiring and pad that the block adds. The pick is the
coil with the least worst |S11|, and when no coil meets the specification's
-10 dB at every point the search reports no match rather than its best miss.

Everything at DET counts: the coil's own Cox and Cp through the model's
two-port, the detector's capacitance at DET, the series MiM's met3 bottom
plate to the substrate and the trim MiM. VB sits on a 10 pF bypass MiM, and
RFIN carries a 60 um met5 probe pad (32 fF) until the GSG structures are
drawn. The gain is |V(DET)| over half the source EMF. Each MiM is taken as one
square plate with the kit's width bias, until the MiM array primitive sets the
units.

Detector gate
~~~~~~~~~~~~~

The match is centred on the capacitance at DET of the extracted
``nespi_detector`` (``benches/tb_det_cap.sp``). The bench feeds 100 nA into
IBIAS, holds DET at VB through 10 Mohm in place of the coil's DC path, and
reads Im(Y)/omega at DET at 0.85 GHz. The figure takes in the pair, its wiring
at DET and MN1's drain side as built. These figures came from
``signoff sim signoff/wakeup.toml det_cap --corner C``.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - C_DET
     - 119.3 fF
     - 124.3 fF
     - 116.5 fF
     - 124.2 fF
     - 116.5 fF
     - 119.2 fF
     - 119.3 fF

The tt figure, 119.3 fF, is the default of ``--gate`` and of
``Circuit.c_gate``. Before the detector was drawn the match was centred on one
side of the extracted ``nespi_ccpair`` alone, biased as the detector's MN1
(``benches/tb_ccpair_gate.sp``: an identical pair with side A diode-connected
at 100 nA sets VB, and each drain has 4.5 Mohm to VDD). That bench read
107.8 fF at tt, so the detector's wiring at DET and MN1's drain side add about
11.5 fF (doc/detector.rst breaks the wiring down). The pair's own figures came
from ``signoff sim signoff/wakeup.toml ccpair_gate --corner C`` and are kept
below, because the row ``ccpair_gate`` still guards them. The very first
centring used a 40 fF estimate of the gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - Pair alone
     - 107.77 fF
     - 112.61 fF
     - 106.04 fF
     - 111.23 fF
     - 104.79 fF
     - 107.04 fF
     - 108.38 fF

The kit's device models are quasi-static (``acnqsmod = 0``), so both benches
assume that the weak-inversion channel of an L 2.5 um gate follows 0.85 GHz.
With the non-quasi-static AC model one unit reads about 10 fF instead of
26.6 fF, and the pair's bench 51.3 fF instead of 107.8 fF. That was a side run
of the pair bench's deck at tt with ``acnqsmod = 1`` set by ngspice's
``alter`` on the four devices of side A, and it is not kept in the repository.
The detector's bench has not been run that way. Silicon from the GSG
structures must decide between the two. Until then the sign-off simulations
use the quasi-static figure, and the match follows it.

Centring
~~~~~~~~

Each coil's centring starts from the exact match at tt (MiM, metal and
temperature nominal), with the series MiM's own bottom plate counted at DET.
Where that match would need a negative trim, because the coil and the gate
already hold more capacitance than it wants, the start takes no trim and the
series MiM that matches best at tt. For the default coil this applies above a
gate of 69.01 fF (``tests/test_match.py`` holds a trim of 0.5 fF at
68.51 fF and none at 69.51 fF). Review R5-2 put the threshold near 82 fF. The
search used to drop every coil past it, which is why it reported no match at
105.6 fF.

From that start five grids of 33 by 33 trims and series MiMs are searched in
turn, each a quarter of the span of the last and placed on the best point of
the one before. The best worst |S11| lies along a narrow ridge in trim and
series, and the slow shrink lets the pick walk along it. The corners usually
pull a trim-zero start back to a positive trim. At 119.3 fF the default coil
starts at no trim and a series MiM of 1356.3 fF (``match.start``), and ends
at the figures below. Some coils stay at no trim, which shows as a 0.0 fF trim
in the search's printout.

Default coil
~~~~~~~~~~~~

The default coil (n 10, w 6 um, s 2 um, r 140 um) centres at 119.3 fF on a
trim MiM of 28.9 fF and a series MiM of 1323.8 fF (``match.centre``, held by
``tests/test_match.py::test_centres_the_default_gate_with_a_positive_trim``).
Its worst |S11| over the 27 points is -10.26 dB, reached at three points (MiM
high with metal low at -40 C, MiM low with metal low at -40 C, which is
ff_cold, and MiM low with metal high at 85 C). Its worst gain is 7.35 dB, at
MiM low with metal high at 85 C. Both come from
``nespi spiral match --coil 10,6,140 --trim 28.9 --series 1323.8``, which also
gives the corner table further down. ``tests/test_match.py`` holds the
search's |S11| and gain against an ngspice ``.ac`` of the same L-match, with
the kit's MiM device and the coil's own extraction, within 0.02 dB at each of
the seven sign-off corners of ``signoff/wakeup.limits.toml``, on the default
coil and on the first cut. The design's margin on |S11| is a few tenths of a
dB, so the limit is a tenth of that. The two agree within 0.007 dB, the worst
being |S11| at ff_cold (0.0069 dB on the first cut, 0.0059 dB on the default
coil), from ``tests/test_match.py::test_search_against_ngspice``.

Against the 107.8 fF centring on the pair alone (trim 42.5 fF, series
1322.7 fF, -10.24 dB, 7.35 dB) the trim falls by 13.6 fF for the 11.5 fF
added at DET and the series MiM grows by 1.1 fF. Review R5-1 centred the same
coil on a 105.6 fF gate and found a trim of 45 fF, a series MiM of 1.32 pF,
-10.24 dB and 7.35 dB. It also gave -10.48 dB at the seven sign-off corners.
With 119.3 fF at every corner we read -10.26 dB at ff_cold, and with each
corner's own C_DET ff_cold reads -10.45 dB at 124.2 fF, which is still the
worst of the seven (table below, same command with ``--gate`` set to the
corner's figure). The corners are those of ``signoff/wakeup.limits.toml``,
where ff_cold is MiM low, metal low and -40 C.

The whole search (``nespi spiral match``) picks n 7, w 6 um, r 170 um, with a
trim of 39.2 fF and a series MiM of 1340.2 fF, at -10.26 dB and 7.26 dB of
worst gain. The default coil comes second. Before rounding the two are
-10.264 and -10.260 dB, 0.004 dB apart, and the default gives 0.1 dB more
worst gain. The default stays, because it is the coil that the build draws
and the sign-off run checks.

Gate range
~~~~~~~~~~

With the trim and series MiM fixed, the default coil holds -10 dB and 7 dB at
every point for capacitances at DET from 112.38 to 140.76 fF
(``nespi spiral match --coil 10,6,140 --trim 28.9 --series 1323.8 --gate-range``).
The worst gain stays at 7.35 dB across the range, so |S11| sets both ends.
The low end is lost at MiM low with metal low at -40 C and the high end at MiM
high with metal low at -40 C. The seven C_DET figures (116.5 to 124.3 fF) lie
inside it, and every point holds at every gate of the range, so pairing each
corner with its own C_DET holds as well. At the corner extremes the worst
|S11| is -10.15 dB at 116.5 fF and -10.20 dB at 124.3 fF, with 7.35 dB of
worst gain at both (``--gate 116.5`` and ``--gate 124.3`` on the same
command). The row ``det_gate`` of ``signoff/wakeup.toml`` holds the detector's
capacitance inside this range, rounded inward to 112.4 and 140.7 fF.

One coil
~~~~~~~~

``nespi spiral match --coil n,w,r`` takes one coil instead of the search.
With ``--trim`` and ``--series`` it evaluates those MiMs. Without them it
centres the two MiMs on the coil as the search does, prints them with the
27-point table, and counts the points that miss -10 dB. For the default coil
(``--coil 10,6,140``) that gives the trim of 28.9 fF and series MiM of
1323.8 fF above, and ``--gate-range`` then works on the centred MiMs. When no
centring holds the gain floor, the command exits with status 2 and one line
that gives the floor and the best worst |S11| the coil reaches without it.
For n 6, w 6 um, r 175 um that is -10.47 dB at 6.12 dB of worst gain. The
same coil centres with ``--gain-margin 0.47`` and is refused at 0.48.

``--s`` sets the spacing of the coil (and of every coil in the search) and
``--freq`` the frequency of the match. The frequency reaches the coil's model,
the admittances of the MiMs and the pad, and the ngspice deck that the tests
hold the match against. The gate stays at the 119.3 fF that the detector bench
reads at 0.85 GHz unless ``--gate`` is given. For example,
``nespi spiral size --l 10e-9 --freq 2.4e9`` puts n 6, w 6 um, r 106.03 um
first (Q 6.64), and ``nespi spiral match --coil 6,6,106.03 --freq 2.4e9``
centres it on no trim and a 296.4 fF series MiM. It reads -20.76 dB at tt and
10.44 dB of worst gain, but its worst |S11| is -8.44 dB (MiM low, metal high,
85 C) and 5 of the 27 points miss -10 dB. At 0.85 GHz the same coil holds no
centring to the 7 dB floor. ``tests/test_match.py`` holds the 2.4 GHz match
against ngspice at tt within 0.02 dB.

Every option is checked before anything is printed. A value outside its limit
stops the command with one line that names the option and the limit, and
status 2.

.. list-table::
   :header-rows: 1

   * - Option
     - Accepted values
   * - ``--trim``
     - 0 fF or more
   * - ``--series``, ``--bypass``
     - above 0 (fF, pF)
   * - ``--gate``, ``--pad``
     - 0 fF or more
   * - ``--freq``
     - above 0, up to 10 GHz (the model's range)
   * - ``--s``
     - 1.6 um (met5's minimum spacing) or more, on the 5 nm grid
   * - ``--area``
     - above 0, up to 200000 um2
   * - ``--gain-margin``, ``--top``
     - 0 or more

A value that is not finite (nan or inf) is refused for every option.

Gain floor
~~~~~~~~~~

The margin is thin because gain and |S11| pull against each other. A higher Q
coil gives more gain and a narrower match, which the MiM corners then detune.
The table gives the best worst |S11| for each gain floor at the 119.3 fF gate,
from ``nespi spiral match --gain-margin M`` with M from 0 to 2 dB.

.. list-table::
   :header-rows: 1

   * - Gain floor
     - Coil (n, w, r)
     - Trim, series MiM
     - Worst |S11|
     - Worst gain
   * - 6.0 dB
     - 6, 5 um, 175 um
     - 32.9 fF, 1590.5 fF
     - -10.79 dB
     - 6.22 dB
   * - 6.5 dB
     - 9, 5 um, 135 um
     - 0.0 fF, 1443.9 fF
     - -10.58 dB
     - 6.84 dB
   * - 7.0 dB (default)
     - 7, 6 um, 170 um
     - 39.2 fF, 1340.2 fF
     - -10.26 dB
     - 7.26 dB
   * - 7.5 dB
     - 7, 6 um, 175 um
     - 0.0 fF, 1282.1 fF
     - -10.14 dB
     - 7.56 dB
   * - 8.0 dB
     - none meets -10 dB
     - none
     - -9.90 dB at best
     - none

At 7.6 dB of worst gain the search still finds a coil (n 8, w 6 um, r 160 um,
-10.10 dB, ``--gain-margin 1.6``), and at 7.7 dB it finds none
(``--gain-margin 1.7``). Its best there, n 9, w 6 um, r 150 um, misses by
0.003 dB and prints as -10.00 dB.

Sign-off corners
~~~~~~~~~~~~~~~~

The table gives the default match at the seven corners of
``signoff/wakeup.limits.toml``, from
``nespi spiral match --coil 10,6,140 --trim 28.9 --series 1323.8`` at the
119.3 fF gate and again with ``--gate`` set to each corner's C_DET.
The last column is the one-turn fault (n - 1 turns drawn at the same r, with
the default MiMs, at 119.3 fF), from ``--coil 9,6,140`` on the same command.
The GDS check catches that fault, and the s11 row would catch it as well, at
three of the seven corners.

.. list-table::
   :header-rows: 1

   * - Corner (MiM, metal, temperature)
     - Default coil |S11|
     - Default coil gain
     - Default |S11| at the corner's C_DET
     - One turn removed |S11|
   * - tt (nom, nom, 27 C)
     - -24.69 dB
     - 9.13 dB
     - -24.69 dB (119.3 fF)
     - -14.29 dB
   * - ss_cold (high, high, -40 C)
     - -14.62 dB
     - 9.46 dB
     - -14.42 dB (124.3 fF)
     - -25.75 dB
   * - ss_hot (high, high, 85 C)
     - -11.91 dB
     - 7.76 dB
     - -11.99 dB (116.5 fF)
     - -15.33 dB
   * - ff_cold (low, low, -40 C)
     - -10.26 dB
     - 10.54 dB
     - -10.45 dB (124.2 fF)
     - -5.89 dB
   * - ff_hot (low, low, 85 C)
     - -13.11 dB
     - 9.01 dB
     - -13.01 dB (116.5 fF)
     - -7.90 dB
   * - sf (low, high, 27 C)
     - -11.89 dB
     - 8.07 dB
     - -11.89 dB (119.2 fF)
     - -8.38 dB
   * - fs (high, low, 27 C)
     - -13.26 dB
     - 10.00 dB
     - -13.26 dB (119.3 fF)
     - -17.81 dB

The MiM corners move the trim and the series MiM together, so a trim that does
not follow them is the next lever, and that study belongs to the block.
``doc/spiral_lq.png`` (L and Q against frequency) and ``doc/match_corners.png``
are written by ``make plots`` (``nespi/views/spiral_plots.py``). The match
plot centres the default coil at the default gate as the search does and draws
|S11| and gain from 0.6 to 1.1 GHz at every one of the 27 points, with the
-10 dB limit and the 7 dB gain floor (match_gain from
``signoff/wakeup.limits.toml`` plus the 1 dB margin).
