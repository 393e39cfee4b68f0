Transistor primitives
=====================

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

Ten more configurations away from the defaults are listed in
``tests/cases/primitive_variants.toml``. They cover a pfet pair, six units a
side, short and narrow devices, half-unit ratios with two reference fingers,
four pfet legs and wide long devices. ``make variants`` builds them and runs
them through DRC and LVS with ``signoff/primitives.toml``, and all ten pass.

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

A generator that places the units wrongly also records them wrongly, and the
order rows cannot see that. The planted fault ``mirror_reference_at_end``
sorts the mirror's units by leg, so IREF sits beside the left dummy, and the
leg centroid row catches it at 17.92 um.

The reader does not see metal that runs over some units and not others,
or an implant or well edge that differs from unit to unit, and no row of
ours gates these.

The reader is written for arrays in general. A unit is a device with named
terminals at a place, and the comparison, the ring and the leg centroids do
not depend on the device. The MiM, resistor and pnp arrays add a reader of
their own units.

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
