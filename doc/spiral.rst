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
outer radius across the flats, so the outer diameter is 2r. The first cut
follows the architecture's table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Rule that refuses it
   * - n
     - 8 turns
     - n (w + s) - s must stay under r, and the jogs and the inner via pad
       must fit the bottom flats
   * - w
     - 10 um
     - met5 minimum width, 1.6 um
   * - s
     - 2 um
     - met5 minimum spacing, 1.6 um
   * - r
     - 190 um (380 um across)
     - 5 nm grid
   * - strip, slot
     - 1.5 um, 0.5 um
     - a poly contact must fit the strip, and the slot is at least poly's
       0.21 um spacing and a multiple of 0.01 um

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

Model
-----

The build reads only the measured GDS (``nespi spiral measure``), never the
generator's parameters, so a faulted copy still builds and is caught by the
GDS check rather than by a crash.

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
       the sidewall capacitance between turns, each gap weighted by the
       square of one turn's share of the voltage
   * - Cox
     - met5 over the shield (or the substrate), area and fringe, with the
       fringe of each edge that faces the next turn cut to
       (2/pi) atan(s/h). Each port takes half the coil, and its own lead
   * - Rsub, Csub
     - with the shield, the strips' distributed resistance to the frame and
       the frame's to the tie, and the poly's capacitance to the substrate in
       series with the silicon below it (eq. 6.39). Without it, eq. 6.38 and
       6.39 of the substrate

The model is written as two SPICE views. ``build/models/inductor.spice`` holds
the subcircuit ``inductor P1 P2 VSS S1 S2`` with the series branch and Rsub and
Csub from S1 and S2 to VSS. The DC resistance is the kit's own devices, so
temperature and the metal corner come from the kit. The skin-effect excess is a
fixed resistor, evaluated at 0.85 GHz and 27 C (0.2 % of Rs). Our extraction
``build/extracted/nespi_spiral.spice`` places that device and writes Cox from
each port to its shield node, and Cp between the ports, as wiring
capacitance, which is what signoff's pex check counts.

The kit's resistor models give ``tref = 30``, which ngspice does not read, so
their coefficients act about ngspice's own TNOM of 27 C. The model does the
same. The LEF's met5 sheet resistance (0.0285 ohm/sq) is printed by
``nespi stack`` but not used, because simulation takes the model's 0.0275.

Results
-------

The default coil, from ``nespi spiral model`` on the measured GDS at 27 C and
the nominal metal corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Differential
     - Single-ended
   * - L at 0.85 GHz
     - 29.0 nH
     - 33.7 nH
   * - Q at 0.85 GHz
     - 4.70
     - 3.90

Ls is 24.0 nH, Rs 21.75 ohm at 0.85 GHz, Cp 73.5 fF, Cox 372 fF at P1 and
390 fF at P2, Rsub 12.2 ohm and Csub 98 fF at each port. ngspice ``.ac`` on
the two SPICE views agrees with the model's own Z to better than 0.1 % at
27 C and 85 C.

The project's own spec row ``spiral_model`` repeats that comparison in every
``signoff run``, on the netlist signoff simulates and at each corner's
temperature and metal corner, and must stay within 1 %. The worst corner is
ff_cold at 0.19 %, because the skin-effect resistor keeps its value from 27 C
and the nominal metal.

Magic's extraction of the same GDS gives 972 fF from the coil to VSS against
the model's 762 fF of Cox. Magic takes no fringe shielding or coupling across
45 degree gaps (two 45 degree met5 lines 2 um apart extract like two lone
lines), which accounts for the difference, so ``tests/test_magic_cox.py``
requires Magic to read between 1.0 and 1.35 times the model.

Q differential falls under the stretch row's 4 at the hot, resistor-high
corners, because met5 is 16 % more resistive there and 20 % more at 85 C. The
row is listed as unmet in ``signoff/pending`` until the sizer of the next step
picks the coil.
