Primitives
==========

The detector and the PTAT bias are built from three transistor cells: the
current mirrors ``nespi_nmirror`` (nfet_01v8) and ``nespi_pmirror``
(pfet_01v8), and the common-centroid pair ``nespi_ccpair``. Their matching
sets the bias ratio and the detector's offset, so each is drawn from
identical unit devices and signed off on its own.

Layout
------

Every unit is a single-finger transistor on a diffusion island of its own,
with the source on the left, the gate in the middle and the drain on the
right. Because every island is the same shape and has the same neighbours,
Magic extracts the same device for each unit, including its source and drain
areas. A ratio is therefore a count of units, and a netlist never carries
``m=`` on a subcircuit of ours.

The units sit in a row with dummies at both ends. Above each row runs a band
of met1 rails, one for each net, with the body's rail first. Each source,
drain and gate goes up to its rail on a li1 strap and lands on it through an
mcon. The gate contacts sit on a poly head above the diffusion, under one NPC
strip for the row. Dummies have gate, source and drain on the body rail,
which joins the tap ring at both ends, so they need no wiring of their own.

A two-row pair has a band above each row, and the rails of the same net in
the two bands are joined by met2 jumpers to the right of the rows. The body
ring is a p tap in psdm for nfet cells. For pfet cells it is an n tap in nsdm,
and the nwell covers the ring and everything inside it. The ring carries li1
and met1 all round, and the body port is labelled on its lower side. A pfet
cell has no substrate tap of its own, so the cell that places it ties the
substrate.

Short gates (below 0.48 um) widen the source and drain stripes so that the
li1 straps of the gate and of the diffusion stay 0.17 um apart. Every
contact column is a single column of licons, centred in its stripe.

Mirrors
~~~~~~~

The reference leg IREF is diode-connected. Each output leg OUTk has
``ratio[k] * fingers`` units, and the legs are interdigitated from the row's
centre outwards. Legs with an odd count take the most central places first.
The rest are placed in mirror-image pairs, each pair going to the leg that is
furthest behind its share. The default 1:1:4 mirror is drawn as

====  ====  ====  ====  ====  ====  ====  ====
D     OUT2  OUT2  IREF  OUT1  OUT2  OUT2  D
====  ====  ====  ====  ====  ====  ====  ====

where D is a dummy. OUT2's centroid is at the row centre. IREF and OUT1 sit
half a unit pitch either side of it, because a single unit cannot be split.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Refused when
   * - device
     - nfet_01v8 (nmirror), pfet_01v8 (pmirror)
     - not one of these two (the message lists them)
   * - w
     - 2 um a unit
     - under the kit's minimum, read from the kit's Magic device defaults
       (0.42 um), or off the 5 nm grid
   * - l
     - 4 um
     - under 2 um, the long-channel minimum, unless ``long_channel=False``,
       then under the kit's minimum of 0.15 um
   * - ratio
     - (1, 4), one entry for each output leg
     - a leg that is not a whole number of units (``ratio * fingers``)
   * - fingers
     - 1 unit in the reference
     - 0, or not a whole number
   * - dummies
     - 1 at each end
     - under 1

Common-centroid pair
~~~~~~~~~~~~~~~~~~~~

Side A has gate GA and drain DA, side B has GB and DB, and both share the
source S. The ``abba`` pattern is one row of ABBA repeated. The ``2d``
pattern, the default, is two rows, where the second row is the first with A
and B swapped, so ABBA over BAAB for four units a side. Units per side must
be even for either pattern to have a common centroid. The default is four
units of W 2.5 um and L 2.5 um a side, 25 um2 of gate each, which is the
architecture's first cut for the detector's MN1 and MN2.

Netlists
--------

The schematics come from Hdl21 with sky130-hdl21 (``nespi/netlists/mos.py``,
run in ``.venv-hdl21``), from the same parameter classes as the layout. Hdl21
states both devices as the kit names them (``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8``), so no plain deck is needed. There is one
instance for each drawn unit, dummies included, and signoff's LVS matches
every device with its size.

Sign-off
--------

Each primitive at its default size is a cell of ``signoff/wakeup.toml``.
The figures below come from the signoff run of ``.ci/run`` on commit 17cb7fe.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Area
     - DRC, LVS, PEX
   * - nespi_nmirror
     - IREF OUT1 OUT2 VSS
     - 332.13 um2
     - pass, 8 devices and 4 ports match
   * - nespi_pmirror
     - IREF OUT1 OUT2 VDD
     - 337.77 um2
     - pass, 8 devices and 4 ports match
   * - nespi_ccpair
     - DA DB GA GB S VSS
     - 456.60 um2
     - pass, 12 devices and 6 ports match

The area is the cell's box. ``tests/test_cells.py`` pins the three figures as
the generator draws them today, and works each box out again from the row
builder's pitch, rail band and ring constants: 43.53 x 7.63 um for the nfet
mirror, 43.64 x 7.74 um for the pfet mirror, whose nwell reaches 0.18 um past
the ring, and 27.74 x 16.46 um for the pair.

Twenty-six configurations away from the defaults are listed in
``tests/cases/primitive_variants.toml``. Ten of them are transistor cells: a
pfet pair, six units a side, short and narrow devices, half-unit ratios with
two reference fingers, four pfet legs and wide long devices. The other sixteen
are passive arrays: MiM arrays from a single 2 um unit to 30 um units, sparse
and without the ring, res_xhigh_po arrays of the four other widths, in parallel,
at the shortest unit and as the 4.5 Mohm detector load, and pnp arrays with
the 0.68 um emitter from 1 x 3 to 5 x 5 with one to nine centre units.
``make variants`` builds them and runs them through DRC and LVS with
``signoff/primitives.toml``, and all twenty-six pass.

Mirror ratio
~~~~~~~~~~~~

The benches ``tb_nmirror`` and ``tb_pmirror`` feed 100 nA into IREF of the
extracted cell and hold each output at the reference's drain voltage. The
rows ``nmirror_ratio_1``, ``nmirror_ratio_4``, ``pmirror_ratio_1`` and
``pmirror_ratio_4`` hold each leg within 2 % of its drawn ratio at every
corner. Because the units extract as identical devices, the error is under
1e-8 % everywhere. The rows therefore check the count and the wiring of the
legs, and the planted fault ``mirror_leg_short`` (OUT2 one unit short, in
layout and schematic alike, so LVS still matches) moves ``error2_pct`` to
25 %.

A second instance in each bench holds the outputs at half the supply, which
shows the channel-length modulation that the bias design must allow for.

.. list-table::
   :header-rows: 1

   * - Corner
     - nmirror OUT1, OUT2
     - pmirror OUT1, OUT2
   * - tt
     - 1.0335, 4.1339
     - 0.9984, 3.9937
   * - ss_cold
     - 1.0221, 4.0884
     - 0.9955, 3.9820
   * - ff_hot
     - 1.0421, 4.1683
     - 1.0007, 4.0028

The nfet mirror's diode sits at 0.55 V at tt (0.48 V at ff_hot), so an output
at 0.9 V carries 3 to 4 % more current. The pfet mirror's diode drop is close
to half the supply, so its outputs move by less than 0.5 %. These figures come
from ``signoff sim signoff/wakeup.toml nmirror --corner CORNER`` and the same
for pmirror.

Mismatch decides how well the legs track in silicon. Thirty fixed-seed
samples at tt (``signoff sim signoff/wakeup.toml nmirror --corner tt
--samples 30``, and the same for pmirror) give these sigmas of the ratio
with the outputs held at the diode's voltage.

.. list-table::
   :header-rows: 1

   * - Cell
     - OUT1 (1:1)
     - OUT2 (1:4), over 4
   * - nespi_nmirror
     - 5.4 %
     - 3.6 %
   * - nespi_pmirror
     - 6.3 %
     - 4.2 %

A hand estimate agrees. At 100 nA the units run in weak inversion, where a
threshold offset dVt changes the current by dVt / (n U_T). In the same run
the nfet diode's Vgs has a sigma of 1.5 mV, which is one unit's threshold
offset at a fixed current. Two units then differ by 2.1 mV, and with n near
1.4 that gives 5.9 % for one unit against one unit, beside the 5.4 %
measured. The 1:4 leg averages four units, so its sigma is lower. A design that needs the ratio
tighter must use larger units or more of them, which the ``w``, ``l`` and
``fingers`` parameters give. No row gates these sigmas yet.

Centroid
~~~~~~~~

``nespi.cells.centroid`` measures the pair from its GDS alone. It takes the
gates as poly over diffusion and follows each gate's poly through licon, li1,
mcon, met1, via and met2 to the GA or GB label. It then computes the
area-weighted centroid of each side. The signoff bench ``ccpair`` runs it
with the extracted netlist beside it, and it stops if the GDS and the
netlist disagree on either side's gate count or area. The rows hold the
centroid distance on the worse axis to one grid step (0.005 um), the area
ratio to 0.1 %, and the gate count to four a side. The default pair measures
0 um on both axes, with equal areas of 25 um2. The planted fault
``ccpair_unit_shifted`` moves one A unit by 0.1 um, and the x error becomes
0.025 um.

``tests/test_centroid.py`` holds the area check at its edge on a drawn pair
whose units are 5 um wide, so that one dbu on one unit moves the ratio by
1e-4. A ratio of 1.0009 passes and 1.0011 fails, with either side the larger.
A gate with an off-centre hole is measured against its area and centroid
worked out in the test, so a hole that is added instead of subtracted fails.

Drawn order
~~~~~~~~~~~

LVS compares topology and drops nothing that a matched cell could lose
without a visible effect, and the ratio benches have no gradient, so neither
sees a unit in the wrong place. ``nespi.cells.order`` reads the drawn order
back from the GDS alone. For every gate (poly over diffusion) it records the
place, W and L, and the nets of the gate, of the diffusion on its left and of
the diffusion on its right, each traced to its met1 label. It also reads the
tap ring, which must be one closed loop on the body net with every gate
inside it. The reading is held to the pattern that the generator records in
the GDS's ``.inputs.json``: every unit at its place, with its size, its leg
and its source on the left, dummies included. The licons on each unit's
source, gate and drain are counted too, and every unit must have as many as
the most common unit, because every unit is drawn alike.

For the mirrors it also gives each leg's gate centroid and the distance of
every output leg's centroid from the reference's, on the worse axis. The
default mirrors read 5.12 um for OUT1 (one unit pitch, 2 x 0.36 + 4 + 0.4 um)
and 2.56 um for OUT2. A one-unit leg beside a one-unit reference cannot do
better in one row, so the limit is one unit pitch.

The signoff benches ``nmirror_order``, ``pmirror_order`` and
``ccpair_order`` run the reader with the extracted netlist beside it, which
must hold the same transistors by gate net and the pair of source and drain
nets. The rows are

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``nmirror_order``, ``pmirror_order``, ``ccpair_order``
     - units that differ from the record
     - 0
   * - ``nmirror_ring``, ``pmirror_ring``, ``ccpair_ring``
     - tap ring closed and on the body net
     - 1
   * - ``nmirror_leg_centroid``, ``pmirror_leg_centroid``
     - farthest output leg's centroid from IREF's
     - 5.12 um

``tests/test_order.py`` plants the review's faults in copies of the built
GDS with klayout.db. Each is caught, as the table shows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fault on the copy
     - Caught by
   * - nespi_ccpair
     - right dummy of the lower row deleted
     - order (1 unit missing, 3 dummies)
   * - nespi_ccpair
     - one A unit with source and drain straps swapped
     - order (source and drain reversed)
   * - nespi_nmirror
     - right dummy deleted
     - order (1 unit missing)
   * - nespi_nmirror
     - IREF and the OUT2 unit beside the left dummy swap drains
     - order (2 units) and leg centroid (15.36 um)
   * - nespi_nmirror
     - p tap ring cut for 1.5 um on its right side
     - ring
   * - nespi_pmirror
     - n tap ring cut for 1.5 um on its left side
     - ring
   * - nespi_pmirror
     - OUT1 unit moved by 0.1 um, either way
     - order (2 units), and leg centroid when moved away from IREF
       (5.22 um). Moved towards IREF it reads 5.02 um, within the limit
   * - nespi_nmirror
     - one licon missing from the OUT1 drain (not one of the review's)
     - order (6|1|5 licons against 6|1|6)
   * - nespi_nmirror
     - OUT1 unit's gate 0.3 um short in W or in L, at its place
     - order (W 1.7 L 4 um, or W 2 L 3.7 um, against W 2 L 4 um)

A generator that places the units wrongly also records them wrongly, and the
order rows cannot see that. The planted fault ``mirror_reference_at_end``
sorts the mirror's units by leg, so IREF sits beside the left dummy, and the
leg centroid row catches it at 17.92 um.

The reader does not see metal that runs over some units and not others,
or an implant or well edge that differs from unit to unit, and no row of
ours gates these.

W and L are compared in whole database units. The planted code fault
``tests/faults/code/order_wl_dbu.patch`` compares the sizes in um against a
tolerance of 1, so the short unit above passes, and
``tests/test_order.py::test_unit_drawn_short`` fails on it.

The MOS rows inside ``nespi_bias`` and ``nespi_detector`` are read by the same
reader, each from its own subcell, with the units of all rows held together to
the extracted cell (doc/bias.rst and doc/detector.rst, Drawn order).

The reader is written for arrays in general. A unit is a device with named
terminals at a place, and the comparison, the ring and the leg centroids do
not depend on the device. The MiM, resistor and pnp arrays have a reader of
their own (`Drawn order of the arrays`_).

Passive primitives
------------------

The match, the low-pass and the bias take their capacitors, resistors and
bipolars from three array cells. Each has a generator in ``nespi/cells`` with
its parameters in a module that imports no klayout, an Hdl21 netlist in
``nespi/netlists`` from the same parameters, and a value bench on the
extracted cell. ``make cells`` builds them with the configurations that
``PASSIVES`` in the Makefile lists.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Area
     - DRC, LVS, PEX
   * - nespi_mim_array
     - TOP BOT
     - 3140.48 um2
     - pass, 16 devices and 2 ports match
   * - nespi_mim_bypass
     - TOP BOT
     - 5514.55 um2
     - pass, 9 devices and 2 ports match
   * - nespi_xres_array
     - P N VSS
     - 196.05 um2
     - pass, 6 devices and 3 ports match
   * - nespi_pnp_array
     - E1 E8 B VSS
     - 481.96 um2
     - pass, 9 devices and 4 ports match

These come from ``signoff run signoff/wakeup.toml`` in the work tree before
the commit that added the cells. No cell of the three holds a kit cell
(``make check-original``).

MiM array
~~~~~~~~~

``nespi_mim_array`` is the match's series capacitor and ``nespi_mim_bypass``
the 10 pF bypass on VB. Both are square cap_mim_m3_1 units wired in parallel.
Every unit's capm sits on one met3 plate, which is BOT, and a met4 strap
across the middle of each unit lands on its capm through one row of via3. The
straps of a row run on from unit to unit, and the rows meet in the first used
column, so the straps are TOP. The ports are TOP on met4 and BOT on met3, and
every unit in the netlist names its top plate first, as the kit's LVS wants.

A strap is used instead of a met4 sheet over the whole unit because Magic
counts met4 over capm as met4 over met3, although the top plate shields it.
A sheet added 68.7 fF of wiring between TOP and BOT to the default array
(5 %), and the strap leaves 11.8 fF.

With ``ring`` set, a ring of dummy units surrounds the array, and any place
that ``units`` leaves empty is a dummy too. A dummy's strap runs down to a
via3 on the plate just below the unit, so both of its plates are on BOT.
Units fill the rows from the lower left.

The default is two rows of two 12.71 um units in a ring. At the nominal MiM
corner the kit's model gives 4 x 2 fF/um2 x (12.71 + 0.15)^2 = 1323.0 fF
against the 1323.8 fF that the match search asks for. The bypass is three rows
of three 23.42 um units without a ring, 9999.8 fF at the nominal corner.

==========  ==========================  ==========================================
Parameter   Default                     Refused when
==========  ==========================  ==========================================
unit        12.71 um (square side)      under 2 um or over 30 um (the kit's Magic
                                        device limits), or off the 5 nm grid
rows,       2, 2                        under 1, or not a whole number
columns
units       4                           under 1, or more than rows x columns
ring        true                        not true or false
device      cap_mim_m3_1                anything else
==========  ==========================  ==========================================

The ring costs area and bottom plate. The default covers 3140.5 um2, and its
BOT has 55.3 fF to the substrate. Without the ring the same four units cover
796.4 um2 with 14.5 fF. The bottom plate should go on the driven, low
impedance node, which for the series MiM is RFIN. The match search still
counts one square plate's bottom plate at DET (about 11 fF), so the block must
choose the orientation and ring of its series MiM and re-centre the match on
what it draws.

The bench ``tb_mim`` drives TOP of the extracted cell at 1 MHz with BOT on
ground and prints C = Im(Y)/omega. It reads 1336.8 fF at tt, 1510.8 fF at the
MiM high corners and 1173.9 fF at the MiM low corners (``signoff sim
signoff/wakeup.toml mim``). The kit's model adds a width bias dw to each side,
so a unit of side s gives ca (s + dw)^2, which is ca s^2 plus a fringe of
ca dw / 2 per um of edge plus ca dw^2. That sum gives 1323.0, 1497.1 and
1160.2 fF. The bench is 1.0, 0.9 and 1.2 % above it, which is exactly the
13.8 fF of wiring in the extracted netlist, 11.8 fF between TOP and BOT and
2.0 fF from TOP to the substrate. The kit also states camimc and cpmimc (2.00
fF/um2 and 0.19 fF/um at nominal), which no model in its combined library
uses. Area times camimc plus perimeter times cpmimc gives 1331.0, 1512.8 and
1155.0 fF, within 1.7 % of the bench.

Resistor array
~~~~~~~~~~~~~~

``nespi_xres_array`` is a row of identical res_xhigh_po bars, 2 kohm/sq
poly, for the PTAT resistor and the detector's loads. Every bar is straight
and drawn alike: poly of one of the kit's fixed widths, the body marked with
poly.res, and a contact head of 2.08 um at each end holding 0.19 x 2 um licon
slots, li1 and a column of mcons to met1. The bars stand 0.5 um apart under
one urpm, psdm and npc. A p tap ring 1 um from the poly ties the substrate to
VSS.

In series the links alternate between the bottom and the top heads on met1,
so P is the top of the first unit and N the free head of the last. In
parallel one met1 bus joins all top heads (P) and another all bottom heads
(N). Each end of the row has ``dummies`` bars whose heads are joined on met1
to the ring, so they sit at VSS at both ends.

The widths are read from the kit's model file (``rescap/
sky130_fd_pr__model__res.model.spice``), 0.35, 0.69, 1.41, 2.85 and 5.73 um,
and any other width is refused with that list. The shortest unit is 0.51 um.
The kit's own default of 0.5 um fails Magic's full DRC, because Magic takes
the body as the bar less 0.08 um of contact at each end and holds it to the
0.35 um uhrpoly width rule.

The default is the PTAT resistor, four units of 0.35 x 18.33 um in series
with one dummy at each end. The first-cut 0.35 x 94.5 um was Rs * L / W on
drawn sizes, while the kit's model, with its narrower effective width, gives
697 kohm for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area
     - 196.05 um2 (7.67 x 25.56 um)
     - LVS figure of ``signoff run signoff/wakeup.toml``
   * - R at tt
     - 539.95 kohm
     - row ``xres_r`` of ``signoff run signoff/wakeup.toml``
   * - hand value at tt, 27 C
     - 537.30 kohm, 4 x (2000 x 18.2708 / 0.271152 + 2 x 111.95 ohm) with the
       body's tc1 about its tnom of 25 C
     - ``python -m nespi.cells.xres_model``
   * - R at ss (res high), ff (res low)
     - 620.9, 458.9 kohm
     - ``signoff sim signoff/wakeup.toml xres --corner ss_cold`` and ``ff_hot``

The bench reads 0.49 % above the hand value, which is exactly the body's
temperature term from 25 C to 27 C. ngspice drops it, because the kit writes
the body as a resistor whose value depends on v() and ngspice applies no
model tc1 or tc2 to such a resistor. The kit's model falls by 13.4 % from
27 C to 85 C and rises by 17.7 % at -40 C, but in simulation the array stays
within 0.02 %. A bias that depends on this resistor's temperature
coefficient must therefore not rely on ngspice to show it.
``nespi/xres_temperature.py`` puts the coefficient back on a copy of a
netlist, and the benches ``bias_op_tc`` and ``det_ac_tc`` run through it
(doc/bias.rst). The sign check
that the issue asks for is ``tests/test_xres_array.py``'s listed miss, an
expected failure that turns into a failure once ngspice applies the
coefficients, and the ``xres`` bench prints ``cold_rise_pct`` and
``hot_fall_pct`` without a row. The resistor corners move the array by about
15 %, not the 8.3 % that the architecture quotes.

PNP array
~~~~~~~~~

``nespi_pnp_array`` holds the PTAT core's bipolar pair. Its units are vertical
pnp_05v5 devices, each with a p+ emitter, an n-well base and the substrate as
collector, placed in a square array. The middle units form the single device
E1 and the rest form E8, so the two devices share a centroid. The default is
3 x 3 units with a 3.40 um emitter and one unit in the middle, which gives 1:8.
The ``small`` configuration takes the 0.68 um emitter.

Magic finds a pnp where n-well lies under the PNP marker (82/44). It names the
device by the emitter's area: 0.45 to 0.47 um2 gives
``sky130_fd_pr__pnp_05v5_W0p68L0p68`` and 11.55 to 11.57 um2 gives
``_W3p40L3p40``. The generator reads these windows from the kit's technology
file. Magic also extracts a single device for each well, however many emitters
the well holds. For that reason every unit has an n-well of its own, with an
n tap ring as its base contact, and the wells sit 1.27 um apart (nwell.2a). A
p tap mesh runs between the wells and joins the guard ring, so every unit sees
the same collector on all four sides.

Each row of units carries three met2 tracks, for B, E8 and E1, which end on
met3 buses to the right of the ring. An E8 emitter lands on its track above
the unit's middle and an E1 emitter lands below it. That via is the only way
in which the units differ.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Connects
   * - E1
     - met3
     - the centre emitters
   * - E8
     - met3
     - the other emitters
   * - B
     - met3
     - every base (the n-wells are joined in metal)
   * - VSS
     - met1
     - the guard ring, which is the collector and the substrate

Because the collector is the substrate, we call its port VSS. The cell that
places the array must tie no other ground to the substrate. B is kept as a
port. The PTAT core joins it to VSS with one strap, and a bench can still read
the base current or bias the bases on their own.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Refused when
   * - emitter
     - 3.40 um (the ``small`` configuration takes 0.68 um)
     - not one of the sides that the kit names (the message lists them)
   * - rows, columns
     - 3, 3
     - under 1
   * - centre
     - 1
     - under 1, more than all the units but one, or odd in an array that
       has no middle unit

``tb_pnp`` drives 100 nA into E1 and 100 nA into E8 of the extracted cell,
with the base and the collector at ground. It prints dVbe, U_T ln 8 at the
run's temperature and their ratio ``n_eff``. With the 0.68 um emitter, dVbe is
3.7 to 4.1 % over U_T ln 8 at every corner. The reason is the kit's model. Its
nf of 1.028 accounts for about 3 points on its own. The rest comes from var = 4.3 V
in the base charge and the recombination current (ise, ne = 1.64). The
3.40 um model has nf = 1.0009 and reads 1.4 to 1.9 % over.

.. list-table::
   :header-rows: 1

   * - Emitter
     - Area
     - dVbe over U_T ln 8, -40 / 27 / 85 C (ss_cold, tt, ss_hot)
   * - 0.68 um
     - 189.55 um2
     - 3.85 / 4.05 / 3.82 %
   * - 3.40 um
     - 481.96 um2
     - 1.85 / 1.53 / 1.53 %

The 3.40 um figures come from ``signoff run signoff/wakeup.toml`` (LVS area
and the row ``pnp_dvbe``, 1.40 to 1.85 % over the seven corners). The 0.68 um
figures come from ``signoff sim CONFIG pnp --corner CORNER`` on a configuration
that held only this cell, built with ``--config small``. The larger emitter
also runs about U_T ln 25 lower in Vbe at the same current, which the bias
core's headroom at ss and -40 C welcomes. The row ``pnp_dvbe`` holds 2 % at
every corner, and ``tests/test_pnp_array.py`` lists the 0.68 um array's miss.

Drawn order of the arrays
~~~~~~~~~~~~~~~~~~~~~~~~~

LVS sees a pnp array whose centre unit has changed places with an outer one
as the same 1:8 pair, and the value benches see no gradient, so
``nespi.cells.array_order`` reads the arrays back from the GDS as
``nespi.cells.order`` does the transistor rows. It finds every unit by the
shape that makes the device (the emitter's diffusion, a capm square, a
poly.res body) and names each terminal by the labels that its net reaches
through the drawn layers. A via3 over capm reaches the top plate and a via3
beside it the met3 plate. The reading is held to the generator's record in
the array's own frame, so every unit must sit at its recorded place with its
recorded size, and no unit may be left over.

.. list-table::
   :header-rows: 1

   * - Array
     - Nets held to the record
   * - pnp
     - emitter (E1 or E8) and base (B). The area-weighted centroid of each
       emitter net must lie on the middle of the recorded units
   * - MiM
     - top plate on TOP for a used unit and on BOT for a dummy, bottom plate
       on BOT
   * - resistor
     - both heads of every bar, the dummies' on VSS. An inner node of the
       series string has no label, so it must read unlabelled and be one net
       of its own, the same at every head that the record gives it

The guard rings of the pnp and resistor arrays are read as two loops, the
tap outside every n-well and the met1 over it. Each must have a piece on VSS
whose outer edge holds every unit. A gap across the ring opens the hole of
the unit behind it to the outside, which takes that unit out of the loop. A
notch that leaves part of the ring's width, or a cut in the pnp's collector
mesh between two units, leaves the loop closed.

Inside ``nespi_bias`` and ``nespi_detector`` the same readers run on the top
cell taken flat. The assembled record keeps every array's own record, its
ports and the nets that they join, its outline and its placement
(``array_records`` and ``placed`` in the ``.inputs.json``). Each array is
read inside its outline where the record places it, and the nets are named
by the top cell's labels, so the pnp's E1 reads EA in the bias and a load's
N reads DP or DN in the detector. An array whose cell has no instance at the
recorded place counts as one more difference. The two loads are one cell
placed twice, so a fault in that cell counts in both. With ``--netlist`` the
extracted netlist must also hold the same array devices by kind, size and
nets, where a net without a label is one anonymous net.

::

    python -m nespi.cells.array_order build/gds/nespi_pnp_array.gds
    python -m nespi.cells.array_order build/gds/nespi_bias.gds \
        --netlist build/signoff/wakeup/netlists/nespi_bias.spice

The signoff benches ``pnp_order``, ``mim_order``, ``mim_bypass_order``,
``xres_order``, ``bias_arrays`` and ``detector_arrays`` run it with the
extracted netlist. Every default cell reads 0 differences, closed rings and
a centroid of 0 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``pnp_roles``
     - pnp units that differ from the record
     - 0
   * - ``pnp_centroid``, ``bias_pnp_centroid``
     - worse emitter net's centroid from the array's middle
     - 0.005 um
   * - ``pnp_ring``, ``xres_ring``
     - guard ring closed in tap and met1, on VSS
     - 1
   * - ``mim_order``, ``mim_bypass_order``, ``xres_order``
     - units that differ from the record
     - 0
   * - ``bias_array_order``, ``detector_array_order``
     - units of every placed array that differ from its record
     - 0
   * - ``bias_array_rings``, ``detector_array_rings``
     - every placed array's guard ring closed
     - 1

``tests/test_array_order.py`` plants the faults in copies of the built GDS
with klayout.db, and each is caught by the figure that its row reads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fault on the copy
     - Caught by
   * - nespi_pnp_array
     - the centre unit's emitter via1 moved to the E8 track and an outer
       unit's to the E1 track
     - ``role_errors`` 2, ``centroid_um`` 6.65 (one unit pitch)
   * - nespi_pnp_array
     - a 1.5 um gap across the guard ring's left side, in the tap, in the
       met1, or in both
     - ``ring_closed`` 0, with ``ring_tap_closed`` and ``ring_met1_closed``
       naming the cut layer
   * - nespi_mim_array
     - the lower left corner dummy (capm, via3 and met4) removed
     - ``order_errors`` 1
   * - nespi_xres_array
     - the left dummy bar removed
     - ``order_errors`` 1
   * - nespi_bias
     - the pnp's centre and outer emitters exchanged, as above, in the
       placed cell
     - ``array_errors`` 2, ``centroid_um`` 6.65
   * - nespi_detector
     - a dummy bar of the load cell removed
     - ``array_errors`` 2 (both loads)

The tests also move the centre emitter alone to the E8 track (1
difference, standalone and in the bias), shift its diffusion by 0.005 um
(``centroid_um`` 0.005, at the limit) and by 0.01 um (past it), cut the
guard ring of the pnp that the bias places (``rings_closed`` 0), take the
tie via3 from a dummy (its top plate reads unlabelled), and move a placed
load by 0.01 um.

The readers do not see metal that runs over some units and not others,
implant, well and marker edges (psdm, nsdm, the PNP marker, urpm), how many
cuts join a unit to its net (a MiM unit that reaches TOP through one via3
passes), or the continuity of a pnp's own base ring. Nothing outside the
arrays' outlines is read, and the MOS rows of the bias and the detector are
``nespi.cells.order``'s.

No kit cell copied
------------------

signoff makes no ``original`` check for analog designs, so
``nespi/original.py`` stands in (``make check-original``, which runs before
signoff on every GDS in ``build/gds``, and ``make variants`` on the
variants). It reads the kit's ``sky130_fd_pr.gds`` at run time and fails in
three cases:

- a cell of ours has the name of a kit cell;
- a cell's flattened diff, tap, poly and met1 equal a kit cell's under any of
  the eight orientations (a cell with none of these layers is compared on
  every drawn layer it has);
- a kit cell sits whole inside a larger cell of ours. Each polygon of ours is
  looked up by its shape against the largest poly polygon of every kit cell
  (diffusion or met1 where it has no poly), in every orientation. At a hit,
  every shape of a kit device must lie within ours, so our own wires landing
  on the copy do not hide it. A kit cell of metal alone must equal our
  shapes clipped to its box, because a bare rectangle lies inside any wider
  wire of ours.

The search misses a copy whose anchor polygon has merged with a shape of
ours, for example a gate poly that our wiring extends, and a metal-only kit
cell that our wiring overlaps. Only the sky130_fd_pr library is read.
Nothing from the kit is committed, and the tests paste kit cells into
temporary GDS files at run time.

``tests/test_original.py`` pastes one kit transistor under each of the eight
orientations and requires exactly that orientation to be reported. For the
third case it flattens each of the 290 kit cells into a cell of ours that
holds a met1 box, under each orientation, and counts the cells that are not
found. The anchor's key is its hull and its holes, sorted, because a turned
kit polygon keeps the order of its holes while our merged copy lists them
afresh. Before the holes were sorted, 20 transistors were missed at R180,
R270, MY and MYR90 and 7 metal-only vpp capacitors at R90, R270, MXR90 and
MYR90. Now every cell is found in all eight orientations except the three
test coils. They have none of the compared layers, so they are compared on
their own drawn layers only in a cell of ours that has none of those layers
either, and inside a cell with met1 they are never found. That is an expected
failure of the test, and a passing test holds the count of each orientation.
