PTAT bias
=========

``nespi_bias`` sets every current of the front end. Its core is a ΔVbe/R
cell in which a small OTA holds the two emitter branches at the same voltage,
so the current is I = U_T ln 8 / R with R the 540 kohm ``nespi_xres_array``.
A PMOS bank on one gate line (PG) feeds the two emitter branches, the OTA's
tail reference and the output leg, which sources the copy of the core current
into the detector's diode MN0 through IOUT. A 1 pF MiM from PG to VDD
compensates the loop, and a start-up branch leaves the zero-current state.

Circuit
-------

The bank's leg A drives EA, the emitter of the single pnp (E1 of
``nespi_pnp_array``). Leg B drives RB, the top of the resistor, whose bottom
EB is the emitter of the eight-unit pnp (E8). With V(EA) = V(RB) the resistor
carries ΔVbe, so

    I = (Vbe1 - Vbe8) / R = U_T ln 8 / R,

about 100 nA at 27 C. The OTA's input pair is an nfet_01v8 common-centroid
pair with its gates on EA and RB. Its load is a pfet_01v8 mirror, and its
output is PG. RB drives the side of the load diode (LD), so PG rises with
V(RB) - V(EA). More current makes the resistor's drop grow faster than
ΔVbe, so RB rises above EA, PG rises and the bank is turned back. That is the
negative sign of the loop. The tail of the OTA is an nfet mirror whose diode
NG, three units against the tail's one, takes one bank unit, so the OTA runs
at a third of the core current.

Note that the OTA's own tail comes from the core, so the state with no
current anywhere is a second solution, which the start-up branch removes.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - IOUT
     - output
     - copy of the core current, sourced into the detector's MN0 diode

PG is not a port. A block that needs further copies of the current adds legs
to the bank in ``bias_params.py``, which keeps the gate line inside the cell
and away from the block's wiring.

Why the OTA
~~~~~~~~~~~

The textbook self-biased cell stacks a pnp, an nfet and a diode-connected pfet
between the rails. At ss, -40 C and 1.62 V the bank's pfet_01v8 needs 1.136 V
of Vsg at 67 nA and the single pnp 0.753 V of Vbe, so that cell wants about
2.0 V. With the OTA each emitter branch stacks only the PMOS source, the
resistor and a pnp. The 3.40 um emitter helps here, because its Vbe runs about
U_T ln 25 below the 0.68 um device's at the same current.

The table gives every transistor at ss, -40 C, 1.62 V, one line for the
units of each role, which read alike (schematic, ``signoff sim
signoff/wakeup.toml bias_margin --corner ss_cold --schematic``, the values of
the ngspice log in its ``margin`` folder). The start-up devices are off or in
triode once the core runs and are left out. The margin is ``|Vds|``
less the larger of the model's vdsat and 4 U_T (80 mV here). BSIM4 gives a
vdsat of about 2 U_T in weak inversion, where the drain current is still
13 % short of its saturated value, so we hold 4 U_T as the floor.

=======================  ===========  ========  ======  ======  =======
Device                   Terminals    I (nA)    Vds     vdsat   Margin
                         (d g s)                (V)     (V)     (mV)
=======================  ===========  ========  ======  ======  =======
bank leg A               EA PG VDD    67.0      0.867   0.064   787
bank leg B               RB PG VDD    67.0      0.869   0.064   788
bank output leg          IOUT PG VDD  67.2      1.082   0.064   1002
bank tail reference      NG PG VDD    67.2      1.057   0.064   977
OTA load diode           LD LD VDD    5.3       1.015   0.036   935
OTA load output          PG LD VDD    5.3       1.136   0.036   1055
OTA input, EA side       PG EA TAIL   2.7       0.226   0.032   145
OTA input, RB side       LD RB TAIL   2.7       0.346   0.032   266
tail diode               NG NG VSS    22.4      0.563   0.035   482
OTA tail                 TAIL NG VSS  21.3      0.259   0.035   178
=======================  ===========  ========  ======  ======  =======

The emitters sit at 0.752 V (EA) and 0.710 V (EB), and the resistor carries
42.6 mV. The OTA tail has the least room where the emitters are lowest and
the current is highest. That is at ss and 85 C with the resistor and the MiM
low, a crossing that none of the seven locked corners holds, so
``signoff/wakeup.toml`` adds it as the corner ``ss_hot_rc_low`` and every row
runs there. The emitters fall to 0.50 V and the core carries 139 nA, and the
tail's Vds is 0.182 V against 4 U_T = 123 mV, a margin of 58.1 mV (row
``bias_margin``). With the resistor's temperature coefficient restored (see
Results) the core carries 159 nA and the margin is 56.6 mV.

Two choices give the tail that room. The OTA's input units are W 10 um,
which keeps their Vgs low, and the tail runs at a third of the core current
rather than half. With two diode units (``tail_diode = 2`` in
``bias_params.py``) the same bench read 43.9 mV at ``ss_hot_rc_low``, and
42.4 mV with the coefficient. Wider input units reach the same margin too
(56.1 mV at W 14 um), but they slow the start from the zero state at ff_cold
from 58 us to 1.06 ms. These figures come from ``signoff sim
signoff/wakeup.toml bias_margin --corner ss_hot_rc_low`` and ``bias_start
--corner ff_cold`` with the sizes changed in ``bias_params.py``.

Sizes
~~~~~

Every transistor is a single-finger unit, and a row holds one size.
``nespi/cells/bias_params.py`` describes the units and the arrays, and both
the schematic (``nespi/netlists/bias.py``) and the layout are built from it.

=========  ===========  ===========  ==============================================
Row        Device       Unit W x L   Units
=========  ===========  ===========  ==============================================
pbank      pfet_01v8    2 x 4 um     IOUT (``ratio``, 1), EA, RB, NG, dummies
ota_load   pfet_01v8    2 x 4 um     LD PG PG LD, start-up switch, dummies
ota_pair   nfet_01v8    10 x 2 um    ABBA over BAAB, four a side, dummies
tail       nfet_01v8    2 x 4 um     NG TAIL NG NG, start-up pull-downs, dummies
=========  ===========  ===========  ==============================================

The pnp array is the default ``nespi_pnp_array`` (3.40 um emitters, 1:8), the
resistor the ``ptat`` ``nespi_xres_array`` (four 0.35 x 18.33 um bars), and
the compensation MiM ``nespi_mim_comp``, one cap_mim_m3_1 unit of 22.2 um
without a ring (1.0 pF, top plate on PG).

Start-up
~~~~~~~~

With no current, PG sits at VDD and the emitters at VSS. A pfet switch with
its source on PG, its gate on EA and its drain on SU then conducts, and SU
drives the gate of an nfet that pulls PG down. Once the core runs, the tail
mirror's extra unit (gate NG) holds SU at VSS. PG - V(EA) stays under the
switch's threshold at every corner, because PG is the bank's Vsg below VDD
and EA a Vbe above VSS. It is most positive at ff, 85 C, where it is 0.53 V.
The branch then draws 2 to 7 pA, under 0.005 % of the core current.

The branch acts on a discharged core. After a supply dip while the core runs,
EA, RB and EB keep their charge and the MiM lifts PG with VDD, so the switch
stays off, and the core restarts only once junction leakage has discharged
the emitters. That is far slower than the start from the zero state, and
slowest when cold. The start-up figures below hold for a supply that rises
from 0 V with the cell discharged.

The start-up only pulls PG part of the way. When SU has fallen, the OTA
finishes the start on its own small tail current, which takes up to 58 us
from the zero state with the resistor flat over temperature (ff_cold, bench
``bias_start``). The card's temperature coefficient, which ngspice drops,
makes the -40 C starts slower.

Compensation
~~~~~~~~~~~~

The OTA, the gate line and the two emitter branches form a loop with about
40 dB of gain at DC. The MiM puts its dominant pole on PG, near 430 Hz at tt
(the loop gain that ``bias_loop`` writes to ``loop.txt``).
The loop gain is measured by Middlebrook's double injection at PG. The bench
(``python -m nespi.bias_measure loop``) reads the cell's netlist, moves the
OTA's output devices from PG to a net of their own, and puts a voltage and a
current injection at the break, so the loading on both sides stays as drawn.
It works alike on the schematic and on an extracted netlist, whose devices may
have drain and source either way round. With a 16 fF MiM in place of the
1 pF, the same bench gave -5.8 deg at tt, and the kick bench then grew into an
oscillation between 57 and 135 nA, which is what the review of the
uncompensated core found.

Results
-------

The operating point, loop, kick, margin and start-up figures below come from
``signoff run signoff/wakeup.toml`` on the extracted cell, at the seven
corners of the limits file and the crossing ``ss_hot_rc_low`` (ss, 1.62 V,
85 C, resistor and MiM low). The operating point reads the same on the
schematic (``signoff sim signoff/wakeup.toml BENCH --corner CORNER
--schematic``) to the digits shown, and the second computations and the
mismatch run below were made on the schematic.

Temperature coefficient of the resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff loads the kit's combined library, ``libs.tech/combined/sky130.lib.spice``.
Its ``continuous/models_resistors.spice`` writes the res_xhigh_po body as an
expression resistor, ``rbody t1 t2 resbody r = {rbody*(...)}``, whose value
holds v(t1,t2) and v(sub,r1) for the voltage and substrate coefficients.
ngspice 45 turns such a resistor into a behavioural source and drops its model
card, ``.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
tc2 = 2.7e-6 tnom = 25``. The two heads are plain resistors and keep their
own card (tc1 = -4.3e-4, tc2 = -1.3e-5), but they are under 0.1 % of a bar. So
in ngspice the body is flat over temperature, where the card gives

    R_body(T) = R_body(25 C) (1 + tc1 (T - 25) + tc2 (T - 25)^2),  tc1 = -1.47e-3 - 5e-7 rs

with rs the sheet resistance of the resistor corner (``sw_sky130_fd_pr__res_xhigh_po_rs``
in ``parameters_res_*.spice``):

==================  ============  ==========  ===============  ===============
Resistor corner     rs (ohm/sq)   tc1 (1/K)   Factor, -40 C    Factor, 85 C
==================  ============  ==========  ===============  ===============
typ (nom)           2000          -2.47e-3    x 1.1720         x 0.8615
high                2300          -2.62e-3    x 1.1817         x 0.8525
low                 1700          -2.32e-3    x 1.1622         x 0.8705
==================  ============  ==========  ===============  ===============

One 0.35 x 38.16 um bar reads 281.25 kohm at -40, 27 and 85 C in ngspice.
A plain resistor chain with the cards' coefficients reads 17.76 % more at
-40 C and 13.42 % less at 85 C than at 27 C (``tests/test_xres_temperature.py``).

``nespi/xres_temperature.py`` puts the coefficient back on a copy of a
netlist. It reads the card and the corner's rs from the kit's files, and
appends one line that sets ``sw_sky130_fd_pr__res_xhigh_po_rs`` to the kit's
own expression times the factor above. The body is rs times its squares, so
the body alone scales, and the heads and the bar's capacitance to substrate
(which follows l) stay as the kit has them. ngspice keeps the last definition
of that parameter, so the copy must be included after the models. The same
test holds a scaled bar against the plain chain within 0.01 % at -40 and
85 C at every resistor corner, with the heads and the capacitance unchanged.
A netlist with no res_xhigh_po, or one that was scaled before, is refused.
Outside signoff, the corner comes from SIGNOFF_TEMP and SIGNOFF_RES or from the options::

    python -m nespi.xres_temperature CELLS.spice -o scaled.spice --temp 85 --res low

The bench ``bias_op_tc`` (``python -m nespi.temperature_benches bias_op``)
runs ``benches/tb_bias_op.sp`` on such a copy of the extracted bias and of
the reference arrays at every corner, with rows on its supply and its ratio
to U_T ln 8 / R. A single bar of the PTAT array in the same run is held to the
card within 0.5 %, so the bench fails if the scaling did not reach the model.

Operating point (bench ``bias_op``, MN0 as four nfet_01v8 units of W 2.5 L
2.5 um on IOUT), with the core current and the supply of ``bias_op_tc``
beside them:

=============  =========  ========  ======  ========  ============  ========  =========  =========
Corner         Core       Out       Ratio   IDD       Core over     Offset    Core, tc   IDD, tc
               (nA)       (nA)              (uA)      U_T ln 8 / R  (mV)      restored   restored
                                                                              (nA)       (uA)
=============  =========  ========  ======  ========  ============  ========  =========  =========
tt             99.03      99.20     1.0016  0.428     0.994         -1.15     99.52      0.430
ss_cold        67.03      67.24     1.0031  0.290     0.996         -1.04     56.81      0.246
ss_hot         102.75     102.83    1.0008  0.444     0.994         -1.38     120.41     0.521
ff_cold        90.67      90.92     1.0028  0.392     0.996         -0.86     78.09      0.338
ff_hot         138.99     139.11    1.0008  0.601     0.994         -1.27     159.56     0.690
sf             86.13      86.31     1.0021  0.373     0.994         -1.16     86.58      0.375
fs             116.42     116.56    1.0012  0.503     0.993         -1.14     116.95     0.505
ss_hot_rc_low  138.70     138.78    1.0006  0.600     0.992         -1.42     159.20     0.688
=============  =========  ========  ======  ========  ============  ========  =========  =========

With the coefficient the current follows U_T ln 8 over a resistor that falls
with temperature, so it spans 57 to 160 nA instead of 67 to 139 nA, and the
supply reaches 0.690 uA at ff_hot against the 0.8 uA of the rows
``bias_supply`` and ``bias_supply_tc``. The core stays within 0.991 to 0.997
of U_T ln 8 / R (row ``bias_ptat_tc``). At 27 C the restored figures sit
0.5 % above the flat ones, because the card's tnom is 25 C.

The core current is read on a second ``nespi_xres_array`` whose ends are held
at V(RB) and V(EB) of the core, and R on a third one at 10 mV. The offset is
V(RB) - V(EA), the OTA's systematic offset, which takes about 2 % off the
current. The two sides of the OTA do not sit at the same drain voltages (LD
is 0.15 V above PG at tt).

Loop, kick, margin and start-up draw (benches ``bias_loop``, ``bias_kick``
and ``bias_margin``):

=============  ==========  =========  ==============  ===========  =================  ==========
Corner         UGF (kHz)   PM (deg)   Kick swing (%)  Kick end     Smallest margin    Start-up
                                                      error (%)    (mV)               draw (%)
=============  ==========  =========  ==============  ===========  =================  ==========
tt             44.8        70.2       0.47            < 1e-4       131, OTA tail      0.0019
ss_cold        35.1        70.7       0.56            < 1e-4       145, OTA input EA  0.0024
ss_hot         36.6        72.6       0.38            < 1e-4       69, OTA tail       0.0038
ff_cold        56.0        67.4       0.66            < 1e-4       198, OTA tail      0.0022
ff_hot         58.2        69.5       0.44            < 1e-4       84, OTA tail       0.0048
sf             44.4        68.1       0.54            < 1e-4       155, OTA tail      0.0023
fs             46.0        72.1       0.42            < 1e-4       105, OTA tail      0.0016
ss_hot_rc_low  56.2        69.4       0.44            < 1e-4       58, OTA tail       0.0028
=============  ==========  =========  ==============  ===========  =================  ==========

The extracted wiring (346 fF in all, 71 fF of it on PG) lowers the
schematic's unity-gain frequency by about 7 % and its phase margin by 3 to
4 deg, from 71.1 to 75.9 deg on the schematic.

The kick is 2 nA for 200 ns into PG at 10 us. The swing is the peak-to-peak
change of the core current after it, and the end error is taken 290 us after
the kick.

Start-up (bench ``bias_start``): the time at which the core current last
enters 5 % of its operating point. Ramps run from 0 V to the corner's supply,
and the zero state starts from PG held at VDD for the initial point. The
bench does not go through the resistor step of ``bias_op_tc``, so every
column holds the resistor flat over temperature.

=============  =============  =============  =============
Corner         10 us ramp,    1 ms ramp,     Zero state,
               flat R (us)    flat R (us)    flat R (us)
=============  =============  =============  =============
tt             15.1           898            15.6
ss_cold        23.9           1162           12.7
ss_hot         16.5           946            4.7
ff_cold        14.2           925            57.5
ff_hot         12.0           785            4.7
sf             15.5           982            52.1
fs             14.8           829            5.7
ss_hot_rc_low  14.0           930            7.3
=============  =============  =============  =============

On the 1 ms ramp the core comes within 5 % between about 1.4 V and the full
supply, and at ss_cold, whose supply is 1.62 V, only 162 us after the ramp
ends. Every case is within 0.002 % of its operating point at 1.5 ms.
The start and kick decks set reltol to 1e-4. With ngspice's default, the
start from the zero state at tt took 332 us with a 1 us step limit and 34 us
with a 20 ns one (one load unit a side). With reltol at 1e-4 the 1 us limit
gave 35 us.

Second computations
~~~~~~~~~~~~~~~~~~~

``tests/test_bias_circuit.py`` works these out on the schematic at tt.

===============================================  ==========  ==========  ======
Figure                                           Bench       Hand        Error
===============================================  ==========  ==========  ======
core current, hand R = 537.29 kohm from the      99.03 nA    100.10 nA   -1.1 %
kit's sheet resistance and the drawn squares
dVbe of EA and EB at -40 C                       42.55 mV    41.78 mV    +1.8 %
dVbe at 27 C                                     54.61 mV    53.78 mV    +1.5 %
dVbe at 85 C                                     65.10 mV    64.18 mV    +1.4 %
===============================================  ==========  ==========  ======

The hand R is ``python -m nespi.cells.xres_model``. The dVbe figures come from
``signoff sim signoff/wakeup.toml bias_op --corner tt --schematic --at
temp=-40,27,85``. dVbe runs 1.5 % above U_T ln 8 although the 3.40 um
emitter's emission coefficient is 1.0009. The array's own bench reads the
same 54.61 mV at tt with 100 nA forced into each emitter (``signoff sim
signoff/wakeup.toml pnp --corner tt --schematic``), so the excess is the pnp
model's and not the core's. The OTA's offset takes most of it back off the
resistor.

Mismatch
~~~~~~~~

``signoff sim signoff/wakeup.toml bias_op --corner tt --schematic --samples
30`` (seeds 1 to 30) gives:

==========================  ======  ======  ======  ======
Figure                      Mean    Sigma   Least   Greatest
==========================  ======  ======  ======  ======
output over core current    1.009   0.044   0.895   1.121
core current (nA)           98.90   3.89    92.95   109.60
core over U_T ln 8 / R      0.990   0.040   0.932   1.113
OTA offset (mV)             -0.97   1.61    -3.59   4.52
supply current (uA)         0.429   0.024   0.381   0.478
==========================  ======  ======  ======  ======

The stretch row ``bias_ratio_sigma`` of ``signoff/wakeup.toml`` runs the same
30 seeds on the extracted cell in every signoff run and reads a sigma of
0.046 (``signoff run signoff/wakeup.toml``).

The ratio's spread comes from the single W 2 L 4 um units of the output leg
and leg B. Its three-sigma range, 0.88 to 1.14, stays inside the 0.8 to 1.25
of the ratio row, which is held at the corners without mismatch. The OTA's
offset adds to ΔVbe, so 1.6 mV of sigma is 3 % of sigma on the current. With one
load unit a side the same 30 seeds gave 2.1 mV, which is why the load has two.

Layout
------

``nespi_bias`` is drawn by ``python -m nespi.cells.bias`` from the same
``bias_params`` as the schematic, so a change of size, ratio or array
configuration reaches both views. Each named row of ``devices()`` becomes a
subcell of its own, drawn by ``mos.draw_rows`` inside a tap ring on its body
net (``nespi_bias_ota_pair``, ``nespi_bias_tail``, ``nespi_bias_pbank`` and
``nespi_bias_ota_load``). The pnp array, the PTAT resistor and the
compensation MiM are the signed-off primitives, placed unchanged as
subcells.

Placement
~~~~~~~~~

The cells are stacked against a routing channel on the west side, with 2 um
between neighbours. The NMOS rows are placed at the bottom and the PMOS rows
above them, so the two kinds of ring never meet. Above the rows sit the pnp
array and then the resistor beside the MiM. The pnp array is mirrored, so
its met3 buses face the channel.

Only VSS taps the substrate. The NMOS rings, the resistor's ring and the pnp
guard ring are all VSS, and the PMOS rows tie their n-wells to VDD.

Routing
~~~~~~~

Every net has one vertical met3 track in the channel, and every subcell
reaches it through a horizontal met2 stub:

- A row's rail is reached through via1 at its west end. The rails lie
  inside the met1 tap ring, so the stub crosses the ring on met2.
- A tap ring is reached through a row of via1 on its south side.
- A pnp bus is reached along the array's own met2 track of that net.
- A resistor head takes one via1. P and N share the top heads, so their
  stubs sit at different heights.
- The MiM's bottom plate (VDD) is reached through via2 in the plate margin,
  kept 0.1 um off the capm as Magic asks.

The MiM's top plate (PG) is reached on met4, over the resistor, and drops
onto the PG track through via3. For that reason the compensation MiM is
drawn without a dummy ring, whose met4 ties would cross the stub, and the
generator refuses ``ring = True``. VDD and VSS have 2 um tracks next to the
cells, and the other nets 0.5 um. The ports VDD, VSS and IOUT are labelled
on their tracks in the top cell. The other nets carry a bare label on their tracks, so that a bench can
probe them on a faulted copy, where only the top cell's labels name nets.

The router checks its own met2, met3 and met4 against each other and against
the subcells' metal before it writes the GDS, so a changed row that brings
two nets too close fails in the generator rather than in DRC.

Drawn order
~~~~~~~~~~~

The four rows are read back from the GDS by the reader of the matched
primitives (doc/primitives.rst, Drawn order). The generator records every row
under ``rows`` in ``nespi_bias.inputs.json``, in the frame of the row's own
subcell, and ``python -m nespi.cells.order build/gds/nespi_bias.gds --pair
ota_pair`` reads each row from that subcell. Every unit is held to its record
(place, W and L, source, gate and drain nets with reversed ends named,
dummies and licon counts), every tap ring must be one closed loop around its
gates on the row's body net, and every row subcell must be placed once in the
cell. The units of all four rows together must equal the transistors of the
extracted cell by gate net and the pair of end nets, so a unit that the reader
misses or a transistor outside the rows stops the bench. The OTA pair also
gets the gate centroids of ``nespi_ccpair``, EA against RB.

The signoff bench ``bias_order`` reads 33 units, 10 dummies, no order error,
every ring closed and 0 um between the pair's centroids on the default build
(``signoff run signoff/wakeup.toml``). Its rows are ``bias_order`` (order
errors, 0), ``bias_rings`` (1), ``bias_pair_centroid`` (0.005 um) and
``bias_pair_area`` (0.999 to 1.001). ``tests/test_row_order.py`` plants the
review's faults in the OTA pair's subcell of a copy of the built cell, and each
is caught:

.. list-table::
   :header-rows: 1

   * - Fault on the copy
     - Caught by
   * - right dummy of the upper line deleted
     - order (1 unit missing)
   * - an A and a B unit exchange gate and drain rails (BABA, the netlist unchanged)
     - order (2 units) and centroid (1.56 um)
   * - one A unit moved by 0.1 um
     - order (2 units) and centroid (0.025 um)
   * - one A unit with source and drain swapped
     - order (source and drain reversed)

The same copies, put in place of the built GDS, give the same figures through
``signoff sim signoff/wakeup.toml bias_order --corner tt``, whose extraction of
each copy still matches the reading.

The bank's legs (EA, RB, IOUT and NG, interdigitated) are held to their
places only, with no centroid row of their own. Each row is read in its own
frame, so where a row sits in the cell and the top cell's wiring to its rails
are left to LVS. As in the primitives, metal over some units and not others
and implant edges are not read, and a generator that records a wrong order is
held to that order. The pnp array, the resistor and the MiM are not read by
these rows.

Area
~~~~

The outline is 58.53 x 113.71 um, 6655 um2 or 67 % of the 0.01 mm2 budget.

==========================  ===============  ==========
Part                        Size (um)        Area (um2)
==========================  ===============  ==========
``nespi_bias_ota_pair``     24.74 x 31.46    778
``nespi_bias_tail``         43.53 x 8.23     358
``nespi_bias_pbank``        33.40 x 8.94     299
``nespi_bias_ota_load``     38.52 x 8.34     321
``nespi_pnp_array``         23.38 x 20.61    482
``nespi_xres_array``        7.67 x 25.56     196
``nespi_mim_comp``          23.80 x 23.80    566
Routing channel             15.0 x 113.7     1706
Cell outline                58.53 x 113.71   6655
==========================  ===============  ==========

The subcells take 3000 um2 (45 %). The channel takes 26 %, and the rest is
the 2 um gaps and the room beside rows narrower than the tail row. With
``ratio = 4`` (the ``mirror_ratio_4x`` fault) the bank row grows and the
outline is 7250 um2.

The extraction adds 346 fF of wiring capacitance, 71 fF of it on PG against
the 1 pF MiM. These figures come from ``signoff run signoff/wakeup.toml``
(DRC on the kit's KLayout deck and Magic's full rules, LVS with 49 devices and
3 ports matched, PEX).
The rows of the table are the subcells' bounding boxes in the built GDS.

Benches
-------

========================  ====================================================
Bench                     Figures
========================  ====================================================
``bias_op``               core_na, out_na, ratio, idd_ua, r_kohm, ptat_na,
                          core_over_ptat, ut_ln8_mv, dvbe_mv, offset_mv and
                          the inner node voltages
``bias_op_tc``            the same with the resistor's coefficient restored,
                          and body_factor, bodies and probe_error_pct
``bias_margin``           margin_mv (and the device, on a line of its own),
                          startup_na, startup_pct
``bias_loop``             ugf_khz, pm_deg
``bias_kick``             kick_err_pct, swing_pct
``bias_start``            start_10us_err_pct, start_1ms_err_pct,
                          start_zero_err_pct, start_err_pct (the worst) and
                          the three start times in s
========================  ====================================================

``bias_margin`` and ``bias_loop`` are commands of ``nespi/bias_measure.py``,
because they need the cell's transistors by name. The margin bench leaves out
the dummies and the start-up branch (every transistor with a terminal on SU),
whose devices are meant to be off or in triode once the core runs.

The fault ``mirror_ratio_4x`` sets ``ratio`` to 4 in ``bias_params.py``, so
schematic and layout both get four output units. On the schematic it gives a
ratio of 4.004 at tt and 4.001 at ff, 85 C, with 0.73 and 1.02 uA of supply.
