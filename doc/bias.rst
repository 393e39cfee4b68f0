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
NG takes one bank unit, so the OTA runs at half the core current.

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
bank leg A               EA PG VDD    67.3      0.867   0.064   787
bank leg B               RB PG VDD    67.3      0.868   0.064   788
bank output leg          IOUT PG VDD  67.5      1.082   0.064   1002
bank tail reference      NG PG VDD    67.5      1.043   0.064   963
OTA load diode           LD LD VDD    8.0       1.035   0.038   954
OTA load output          PG LD VDD    8.0       1.136   0.038   1055
OTA input, EA side       PG EA TAIL   4.0       0.235   0.032   155
OTA input, RB side       LD RB TAIL   4.0       0.336   0.032   256
tail diode               NG NG VSS    33.7      0.577   0.037   497
OTA tail                 TAIL NG VSS  32.1      0.249   0.037   169
=======================  ===========  ========  ======  ======  =======

The emitters sit at 0.753 V (EA) and 0.710 V (EB), and the resistor carries
42.6 mV. The smallest margin over the seven corners is the OTA tail at ss,
85 C, 55 mV (Vds 0.178 V against 4 U_T = 123 mV), because the emitters fall
to 0.50 V there. The OTA's input units are W 10 um for that reason. With
W 5 um units the same margin was 27 mV.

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
tail       nfet_01v8    2 x 4 um     NG TAIL NG, start-up pull-downs, dummies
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

The start-up only pulls PG part of the way. When SU has fallen, the OTA
finishes the start on its own small tail current, which takes up to 77 us
from the zero state (ff, -40 C).

Compensation
~~~~~~~~~~~~

The OTA, the gate line and the two emitter branches form a loop with about
40 dB of gain at DC. The MiM puts its dominant pole on PG, near 710 Hz at tt.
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
``signoff run signoff/wakeup.toml`` on the extracted cell, in the work tree
of the commit that added the cell to it. The operating point reads the same
on the schematic (``signoff sim signoff/wakeup.toml BENCH --corner CORNER
--schematic``) to the digits shown, and the second computations and the
mismatch run below were made on the schematic. In ngspice the resistor is flat over temperature,
because ngspice 45 drops the temperature coefficients of the kit's
res_xhigh_po body. The currents below are therefore U_T ln 8 over a constant
R. The kit's model has the resistor 17.7 % higher at -40 C and 13.4 % lower at
85 C, so on silicon the cold currents will be lower and the hot ones higher
than the table shows. The rows compare the core with U_T ln 8 / R from the
same ngspice, which this does not touch.

Operating point (bench ``bias_op``, MN0 as four nfet_01v8 units of W 2.5 L
2.5 um on IOUT):

=======  ==========  =========  ======  ==========  ==============  ===========
Corner   Core (nA)   Out (nA)   Ratio   IDD (uA)    Core over       Offset
                                                    U_T ln 8 / R    (mV)
=======  ==========  =========  ======  ==========  ==============  ===========
tt       99.36       99.53      1.0016  0.446       0.998           -0.97
ss_cold  67.29       67.50      1.0031  0.302       1.000           -0.88
ss_hot   103.07      103.15     1.0008  0.462       0.997           -1.18
ff_cold  90.97       91.22      1.0028  0.408       0.999           -0.72
ff_hot   139.41      139.53     1.0008  0.625       0.997           -1.07
sf       86.42       86.60      1.0021  0.388       0.998           -0.98
fs       116.80      116.94     1.0012  0.523       0.997           -0.97
=======  ==========  =========  ======  ==========  ==============  ===========

The core current is read on a second ``nespi_xres_array`` whose ends are held
at V(RB) and V(EB) of the core, and R on a third one at 10 mV. The offset is
V(RB) - V(EA), the OTA's systematic offset, which takes about 2 % off the
current. The two sides of the OTA do not sit at the same drain voltages (LD
is 0.13 V above PG at tt).

Loop, kick, margin and start-up draw (benches ``bias_loop``, ``bias_kick``
and ``bias_margin``):

=======  ==========  =========  ==============  ===========  =================  ==========
Corner   UGF (kHz)   PM (deg)   Kick swing (%)  Kick end     Smallest margin    Start-up
                                                error (%)    (mV)               draw (%)
=======  ==========  =========  ==============  ===========  =================  ==========
tt       66.9        66.7       0.48            < 1e-4       119, OTA tail      0.0019
ss_cold  52.5        67.6       0.55            < 1e-4       155, OTA input EA  0.0024
ss_hot   54.6        69.3       0.36            < 1e-4       55, OTA tail       0.0038
ff_cold  83.8        63.8       0.68            < 1e-4       188, OTA tail      0.0022
ff_hot   86.7        65.6       0.45            < 1e-4       70, OTA tail       0.0047
sf       66.3        64.2       0.54            < 1e-4       144, OTA tail      0.0023
fs       68.7        69.0       0.42            < 1e-4       93, OTA tail       0.0016
=======  ==========  =========  ==============  ===========  =================  ==========

The extracted wiring (342 fF in all, 68 fF of it on PG) lowers the
schematic's unity-gain frequency by about 7 % and its phase margin by 2 to
5 deg, from 67.7 to 72.9 deg on the schematic.

The kick is 2 nA for 200 ns into PG at 10 us. The swing is the peak-to-peak
change of the core current after it, and the end error is taken 290 us after
the kick.

Start-up (bench ``bias_start``): the time at which the core current last
enters 5 % of its operating point. Ramps run from 0 V to the corner's supply,
and the zero state starts from PG held at VDD for the initial point. At 1.5 ms
every case is within 0.0002 % of the operating point.

=======  ===========  ==========  ==============
Corner   10 us ramp   1 ms ramp   Zero state
         (us)         (us)        (us)
=======  ===========  ==========  ==============
tt       13.0         876         26.5
ss_cold  20.4         1136        10.5
ss_hot   13.7         918         11.0
ff_cold  12.7         913         114.0
ff_hot   10.5         763         6.9
sf       13.6         965         74.0
fs       12.7         806         6.8
=======  ===========  ==========  ==============

On the 1 ms ramp the core comes within 5 % between about 1.4 V and the full
supply, and at ss_cold, whose supply is 1.62 V, only 136 us after the ramp
ends. Every case is within 0.006 % of its operating point at 1.5 ms.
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
core current, hand R = 537.29 kohm from the      99.36 nA    100.10 nA   -0.7 %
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
output over core current    1.007   0.048   0.898   1.149
core current (nA)           99.27   3.97    91.54   108.27
core over U_T ln 8 / R      0.999   0.046   0.928   1.110
OTA offset (mV)             -0.79   1.61    -3.43   4.72
supply current (uA)         0.445   0.025   0.396   0.488
==========================  ======  ======  ======  ======

The stretch row ``bias_ratio_sigma`` of ``signoff/wakeup.toml`` runs the same
30 seeds on the extracted cell in every signoff run and reads a sigma of
0.054 (``signoff run signoff/wakeup.toml`` on commit e1439d8).

The ratio's spread comes from the single W 2 L 4 um units of the output leg
and leg B. Its three-sigma range, 0.86 to 1.15, stays inside the 0.8 to 1.25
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

The signoff bench ``bias_order`` reads 32 units, 10 dummies, no order error,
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

The outline is 53.52 x 113.71 um, 6085 um2 or 61 % of the 0.01 mm2 budget.

==========================  ===============  ==========
Part                        Size (um)        Area (um2)
==========================  ===============  ==========
``nespi_bias_ota_pair``     24.74 x 31.46    778
``nespi_bias_tail``         38.41 x 8.23     316
``nespi_bias_pbank``        33.40 x 8.94     299
``nespi_bias_ota_load``     38.52 x 8.34     321
``nespi_pnp_array``         23.39 x 20.61    482
``nespi_xres_array``        7.67 x 25.56     196
``nespi_mim_comp``          23.80 x 23.80    566
Routing channel             15.0 x 113.7     1706
Cell outline                53.52 x 113.71   6085
==========================  ===============  ==========

The subcells take 2959 um2 (49 %). The channel takes 28 %, and the rest is
the 2 um gaps and the room beside rows narrower than the tail row. With
``ratio = 4`` (the ``mirror_ratio_4x`` fault) the bank row grows and the
outline is 7250 um2.

The extraction adds 342 fF of wiring capacitance, 68 fF of it on PG against
the 1 pF MiM. These figures come from ``signoff run signoff/wakeup.toml``
(DRC on the kit's KLayout deck and Magic's full rules, LVS with 48 devices and
3 ports matched, PEX) in the work tree of the commit that added the cell.
The rows of the table are the subcells' bounding boxes in the built GDS.

Benches
-------

========================  ====================================================
Bench                     Figures
========================  ====================================================
``bias_op``               core_na, out_na, ratio, idd_ua, r_kohm, ptat_na,
                          core_over_ptat, ut_ln8_mv, dvbe_mv, offset_mv and
                          the inner node voltages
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
ratio of 4.004 at tt and 4.001 at ff, 85 C, with 0.74 and 1.04 uA of supply.
