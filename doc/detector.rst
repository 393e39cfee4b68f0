Envelope detector
=================

``nespi_detector`` turns the 0.85 GHz carrier at DET into a baseband voltage
between OUTP and OUTN. It is a pseudo-differential pair of subthreshold
nfet_01v8 common-source devices. MN1 takes the carrier on its gate (DET) and
MN2, its twin, sits on the bias node VB. A diode-connected MN0 of the same
unit size is fed from IBIAS and sets VB, so the pair runs at MN0's current
density and its gate bias follows process and temperature. Each drain has a
res_xhigh_po load R_L to VDD, and equal res_xhigh_po and MiM sections filter
the drains to OUTP and OUTN. A 10 pF MiM holds VB at RF ground.

Circuit
-------

In weak inversion the drain current is exponential in the gate voltage, so
a carrier of amplitude v at DET raises MN1's average current by about
I (v / (n U_T))^2 / 4. The drain of MN1 falls by that current times R_L,
and so does OUTP once the low-pass has settled:

    vout = I R_L (v / (n U_T))^2 / 4

Note the sign. OUTP falls below OUTN when a carrier is present. MN2 carries
the same current as MN1 without the carrier, so OUTN is the reference for
OUTP and the common drift of both drains with supply and temperature drops
out of OUTP - OUTN.

At -45 dBm from 50 ohm the half-EMF amplitude is 1.78 mV, and the match's
worst gain over its 27 points, 7.35 dB
(``nespi spiral match --coil 10,6,140 --trim 28.9 --series 1323.8``), puts
4.15 mV at DET. With I R_L near 0.45 V and n near 1.6, the formula gives
about 1 mV. The first cut therefore takes the ``load`` configuration of
``nespi_xres_array`` (sixteen 0.35 x 38.16 um bars in series, 4.50 Mohm at
tt) for R_L at 100 nA into MN0.

MN1 and MN2 carry 9 to 19 % more current than MN0. Their drains sit 0.6 to
1.1 V above MN0's, and a 2.5 um gate has that much DIBL in weak inversion.
The operating-point bench prints the ratio at every corner, and the supply,
I R_L and bandwidth figures below include it. The bias's ratio row reads the
leg into MN0, which DIBL does not touch.

IBIAS and VB are joined by ``nespi_xres_link``, one 0.35 x 2 um
res_xhigh_po bar. It carries no DC current, and it lets IBIAS and VB be two
ports of the cell. Its thermal noise at VB is about a fifth of MN0's shot
noise there, and both are common to MN1 and MN2 while MN2 stays on VB.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V, feeds the two loads
   * - VSS
     - supply
     - ground and substrate
   * - DET
     - input
     - MN1's gate, the RF node of the match. Its DC path to VB is the coil
   * - VB
     - bias
     - MN2's gate and the 10 pF bypass. The coil returns to it
   * - IBIAS
     - input
     - MN0's diode, about 100 nA from the bias's IOUT
   * - OUTP
     - output
     - filtered drain of MN1, falls with the carrier. At most 0.5 pF of load
   * - OUTN
     - output
     - filtered drain of MN2, the reference. At most 0.5 pF of load

The outputs have a source resistance of about 5 Mohm, so their load sets the
bandwidth. The 0.5 pF allowed on each output is for the planned baseband
comparator's input and the wiring to it. A comparator input device of about
20 um² in weak inversion and a few hundred um of met2 together stay near
0.1 pF, so the figure leaves room for the wiring of a block that is not yet
placed. The offset OTA's input comes on top. Every bench puts 0.5 pF on each
output plus 0.25 pF standing in for that input.

Sizes
~~~~~

``nespi/cells/detector_params.py`` describes the units and the arrays, and
both the schematic (``nespi/netlists/detector.py``) and the layout are built
from it. Every transistor is a single-finger nfet_01v8 unit of W 2.5 L 2.5 um.

=======  =====================================================================
Row      Units
=======  =====================================================================
pair     MN1 and MN2, four units a side, ABBA over BAAB, one dummy at each end
diode    MN0, four units, one dummy at each end
=======  =====================================================================

=============  ====================  ======================================  ==========
Array          Cell                  Configuration                           Value
=============  ====================  ======================================  ==========
R_L (2)        ``nespi_xres_load``   16 x 0.35 x 38.16 um, series            4.50 Mohm
filter R (2)   ``nespi_xres_array``  ``ptat``, 4 x 0.35 x 18.33 um, series   0.54 Mohm
filter C (2)   ``nespi_mim_filter``  one 25.35 um cap_mim_m3_1, no ring      1.30 pF
bypass         ``nespi_mim_bypass``  3 x 3 units of 23.42 um                 10 pF
link           ``nespi_xres_link``   1 x 0.35 x 2.0 um                       14.5 kohm
=============  ====================  ======================================  ==========

Each resistor configuration is netlisted and drawn under a cell name of its
own, because every configuration of the resistor array generator would
otherwise be called ``nespi_xres_array``.

Low-pass
~~~~~~~~

With the filter MiM at the output, the pole is the whole series resistance
times the whole output capacitance:

    f = 1 / (2 pi (R_L || r_o + R_F) (C_F + C_load + C_ota))

R_F puts the MiM behind 0.54 Mohm, so the drain node stays light and the
carrier that reaches the drain (through the drain current and MN1's Cgd) is
filtered once more before it reaches the outputs. It costs 12 % of bandwidth,
which is why it is the small ``ptat`` array and not a second load.

The budget is set at ss_cold, where the resistor and the MiM are both high.
The kit's combined library, which signoff loads, writes the res_xhigh_po body
as an expression resistor with v() in it, and ngspice 45 turns it into a
behavioural source and drops its card, tc1 = -1.47e-3 - 5e-7 rs and
tc2 = 2.7e-6 about 25 C (doc/bias.rst). In ngspice R_L and R_F are therefore
flat over temperature, while the card puts them 18.2 % higher at ss_cold
(rs 2300 ohm/sq, tc1 = -2.62e-3) and 14.7 % lower at ss_hot. C_F was sized so
that ss_cold keeps 10 kHz with the coefficient and the full 0.75 pF of load
on each output. The bench ``det_ac_tc`` (``python -m nespi.temperature_benches
det_ac``) runs ``benches/tb_det_ac.sp`` on a copy of the extracted cell whose
bodies ``nespi/xres_temperature.py`` has scaled by the card, and the row
``det_bandwidth_tc`` holds it at 10 kHz or more at every corner. ss_cold reads
11.18 kHz there against 13.02 kHz flat. At the hot corners the resistors are
lower, so their bandwidth rises.

Results
-------

The figures below were taken on the extracted cell (``signoff sim CONFIG
BENCH --corner CORNER``, Magic's extraction of the GDS that
``python -m nespi.cells.detector`` writes), with a configuration that holds
the ``[[cell]]`` and ``[[bench]]`` entries of ``nespi_detector``. The rows of
``signoff run signoff/wakeup.toml``, in the work tree of the commit that added
the cell to it, read the same figures. The same
runs with ``--schematic`` read the same operating point to the digits shown
and the same RF output within 0.6 %. Where the schematic differs further, the
text says so. Every bench
feeds 100 nA into IBIAS and holds DET at VB through 10 Mohm.

Operating point (bench ``det_op``, the command
``python -m nespi.detector_measure op``). The currents are read from every
unit of each device in the netlist, so the bench works alike on the
extracted cell. IDD is the current into VDD, the two branches. The 100 nA
of IBIAS belongs to the bias's supply row. The margin is ``|Vds|`` less the
larger of vdsat and 4 U_T over every working transistor, as for the bias.

=======  ========  ========  =========  =========  ========  ========  =========
Corner   MN1 (nA)  MN1 over  I R_L      Drains     VB (V)    IDD       Smallest
                   MN0       (mV)       (V)                  (uA)      margin (mV)
=======  ========  ========  =========  =========  ========  ========  =========
tt       113.0     1.130     508        1.292      0.464     0.226     360
ss_cold  109.6     1.096     567        1.053      0.551     0.219     470
ss_hot   108.8     1.088     562        1.058      0.421     0.218     297
ff_cold  119.4     1.194     456        1.524      0.517     0.239     436
ff_hot   115.8     1.158     443        1.537      0.386     0.232     263
sf       112.5     1.125     581        1.219      0.434     0.225     331
fs       113.6     1.136     434        1.366      0.493     0.227     389
=======  ========  ========  =========  =========  ========  ========  =========

MN2 reads the same as MN1 at every corner without mismatch. The smallest
margin is MN0's, whose Vds is VB.

Baseband (bench ``det_ac``, ``benches/tb_det_ac.sp``), RF (bench ``det_rf``,
``benches/tb_det_rf.sp``) and capacitance at DET (bench ``det_cap``,
``benches/tb_det_cap.sp``):

=============  ========  =========  ==========  ==========  ========  =========
Corner         Gain at   BW (kHz)   BW, tc      Output      OUTP      C_DET
               100 Hz               restored    (mV)        falls     (fF)
                                    (kHz)
=============  ========  =========  ==========  ==========  ========  =========
tt             11.32     15.74      15.81       1.091       yes       119.3
ss_cold        15.33     13.02      11.18       1.809       yes       124.3
ss_hot         10.62     12.71      14.78       0.869       yes       116.5
ff_cold        12.60     20.02      17.39       1.486       yes       124.2
ff_hot         8.48      19.66      22.45       0.696       yes       116.5
sf             12.83     14.88      14.96       1.236       yes       119.2
fs             9.77      17.05      17.13       0.950       yes       119.3
ss_hot_rc_low  8.11      19.63      22.42       0.670       yes       116.5
=============  ========  =========  ==========  ==========  ========  =========

The restored column is bench ``det_ac_tc`` of the same run. The last row is
the crossing that ``signoff/wakeup.toml`` adds for the bias (ss, 1.62 V,
85 C, resistor and MiM low).

The Output column holds R_L flat over temperature at a fixed 100 nA. With the
card's coefficient it falls at 85 C and rises at -40 C by about the
resistor's factor (doc/bias.rst, Temperature coefficient of the resistor), so
the 85 C misses are about an eighth deeper. Fed by the bias, whose current
rises as R falls, the output does not move with the coefficient.

The baseband gain is taken against DET - VB. The 10 Mohm that holds DET at
VB moves VB by about 3.5 % of DET at baseband, and MN2 sees that move. The
extracted wiring (about 34 fF on each drain and 27 fF on each output) takes
3 % off the schematic's bandwidth, 13.10 to 20.73 kHz.

The output reaches 1 mV at four of the eight corners. It misses at ss_hot
(0.87 mV), fs (0.95 mV), ff_hot (0.70 mV) and ss_hot_rc_low (0.67 mV). The
bench feeds a fixed 100 nA, while the bias delivers 103, 116, 139 and 139 nA
at those corners (doc/bias.rst). Scaled by that current the outputs come
near 0.89, 1.11, 0.97 and 0.93 mV, so ss_hot and the crossing stay short in
the block. The 1 mV row is a stretch row
and gates nothing. Raising R_L by about 30 % would reach it at ss_hot in this
bench, but it multiplies the offset by the same factor and needs a smaller
filter MiM for the same bandwidth, so we leave that to the block's design
study.

The capacitance at DET reads 119.3 fF at tt, 11.5 fF over the 107.8 fF that
the pair alone gave (``benches/tb_ccpair_gate.sp``), so the match was
re-centred on the detector's figure (doc/spiral.rst). Centred on 119.3 fF,
with a trim of 28.9 fF and a series MiM of 1323.8 fF, the match holds -10 dB
and 7 dB of gain for gates from 112.4 to 140.7 fF, and the row ``det_gate``
holds the detector's capacitance in that range at every corner. Over the
corners it reads 116.5 to 124.3 fF. On the schematic the same bench reads
97.0 fF at tt (93.2 to 102.6 fF). The extraction adds 15.5 fF of DET wiring,
mostly to VSS and VB, and the extracted source and drain areas of the pair.

The RF bench does not simulate the carrier. It averages the current of both
drains over 16 phases of a DC sweep of DET, with the outputs held at rest
through the filter resistors, which is what a quasi-static model does. The
rectified current is then drawn from the outputs at DC, split between the
two sides as their clamp currents moved, and OUTP - OUTN is read from the
drains. The carrier's amplitude is computed in the deck from -45 dBm and
7.35 dB and printed (``v_det_mv = 4.1448``).

Second computations
~~~~~~~~~~~~~~~~~~~

``tests/test_detector_circuit.py`` works these out on the schematic at tt.
On the extracted cell the transient reads -0.1252 mV against -0.1250 mV
(+0.2 %), and the stepped carrier 15.95 kHz against 15.74 kHz (+1.4 %).

==============================================  ===========  ===========  =======  =====
Figure                                          Bench        Check        Error    Bound
==============================================  ===========  ===========  =======  =====
RF output against I R_L (v / (n U_T))^2 / 4     1.092 mV     1.238 mV     -11.8 %  25 %
with n = 1.624 from MN1's gm
drain shift, quasi-static average against a     -0.1250 mV   -0.1299 mV   -3.8 %   15 %
full transient at 0.85 GHz (outputs held)
baseband gain against gm R_L                    11.32        12.10        -6.5 %   10 %
bandwidth against 0.35 / t_r of a stepped       16.26 kHz    16.43 kHz    -1.0 %   20 %
carrier
==============================================  ===========  ===========  =======  =====

The hand formula leaves out MN1's own output resistance, about 65 Mohm at tt.
With it, gm (R_L || r_o) is 11.32, the bench's gain to the digit, and the RF
output comes within 6 %.

The transient (``benches/tb_det_tran.sp``, 23 s) runs 0.4 us of the carrier
with gear integration, reltol 1e-5 and a 20 ps step limit, saving only the
two drains, with the outputs held at rest so that the drains settle in tens
of ns. It moves by 0.3 uV between its two windows. Halving the step and
tightening reltol to 1e-6 moved the result by 0.05 %. With the carrier fed
through a 1 F capacitor instead of a source, the same deck read 0.19 to
0.23 mV, because the capacitor's charge swamps the integrator's error
control.

The stepped carrier (``benches/tb_det_step.sp``, 29 s) runs at 10 MHz, which
the quasi-static models allow, ramps its amplitude over 0.5 us and smooths
OUTP - OUTN with two ideal 300 kHz poles before the 10 and 90 % points are
found. Its settled step, 1.079 mV, agrees with the RF bench's 1.092 mV. A
carrier switched on at full amplitude hands the drains a net charge that
shows as 30 to 40 uV on the outputs at once, and the carrier's ripple on
OUTP is about 70 uV at 10 MHz. Either one put the 10 and 90 % points early
and read 19 to 21 kHz.

Offset
~~~~~~

``signoff sim CONFIG det_op --corner tt --samples 30`` (seeds 1 to 30,
mismatch only) gives the open-loop offset of the extracted cell, the DC of
OUTP - OUTN:

=====================================  =======  ======  =======  ========
Figure                                 Mean     Sigma   Least    Greatest
=====================================  =======  ======  =======  ========
output offset (mV)                     -0.78    15.3    -35.9    31.0
input-referred offset (mV)             -0.05    1.34    -3.07    2.82
DC gain                                11.31    0.28    10.84    12.02
MN1 over MN0                           1.128    0.031   1.078    1.204
=====================================  =======  ======  =======  ========

The schematic with ``--schematic`` and the same seeds reads 11.3 mV and
0.99 mV of sigma. The extracted netlist names and orders its devices
differently, which may hand each unit other random numbers for the same
seed, and 30 samples leave a sigma about 13 % uncertain. The cause of the
difference has not been pinned down.

The input-referred figure is each sample's output offset over its own DC
gain, which the bench takes from a 1 mV step of DET either way. With about
25 um² a device the pair's threshold mismatch is 1 to 1.3 mV, and the drain
gain of 11 makes it 11 to 15 mV at the output. That is what the block's offset
loop must remove (DR-12).

Layout
------

``nespi_detector`` is drawn by ``python -m nespi.cells.detector`` from the
same ``detector_params`` as the schematic. The pair and MN0 are rows of
``mos.draw_rows`` in tap rings on VSS (``nespi_detector_pair``, ABBA over
BAAB with a dummy at each end, and ``nespi_detector_diode``). The loads, the
filter resistors, the link from IBIAS to VB, the two filter MiMs and the
10 pF bypass are the signed-off array primitives, placed unchanged as
subcells. Each resistor configuration is a cell of its own name
(``nespi_xres_load``, ``nespi_xres_array``, ``nespi_xres_link``), and the
two halves of a pair of arrays are two instances of one cell.

Every tap is a p tap on VSS, so only VSS reaches the substrate. There is no
n-well in the cell.

Placement
~~~~~~~~~

The cells are placed in two slots east of one routing channel, as in
``nespi_bias``, by the placer that both cells share
(``nespi/cells/assemble.py``). The top slot holds a column of the pair and
the two filter MiMs, with the bypass beside it. The bottom slot holds the two
loads, turned so that their heads face the channel and stacked, then the two
filter resistors, then MN0 under the link.

Each cell's stubs run west to the channel across the cells between, so the
placer raises a cell in its column until its stubs keep clear of every other
net's stubs, of the met2 and met4 of the cells they cross, and of the MiMs'
top plates. No stub at all may cross the pair. That is why the bypass sits
3.3 um above the slot's floor: its top plate's met4 stub to VB passes between
the pair and the first filter MiM. A part that cannot be placed, or a net
that cannot be routed, stops the generator before any GDS is written.

Routing
~~~~~~~

Every net has one vertical met3 track in the channel. The outputs are on the
outer side, then DP, DN, IBIAS, VB and the 2 um supply tracks, and DET is on
the track next to the cells.

DET is the RF node, and its wiring counts in the capacitance that the match
is centred on. Its stub therefore crosses no other track and is 4.1 um of
met2 from a 1 um track to the west end of the pair's DET rail. Inside the
pair the DET rail is the first above the body rail, so its neighbours are
VSS and VB, which are both quiet at the carrier, and not the drains. The
outputs are kept from DET by the supply tracks between them.

The ports VDD, VSS, DET, VB, IBIAS, OUTP and OUTN are pinned on their tracks
in the top cell, and DP and DN carry a bare label on theirs, so that a
testbench can probe them on a faulted copy. Where stubs of one net overlap
at the channel, their pads get one array of via2, because two offset arrays
would merge into oversized cuts.

Drawn order
~~~~~~~~~~~

The pair and MN0's row are read back from the GDS by the reader of the matched
primitives (doc/primitives.rst, Drawn order). The generator records both rows
under ``rows`` in ``nespi_detector.inputs.json``, in the frame of each row's
own subcell, and ``python -m nespi.cells.order build/gds/nespi_detector.gds
--pair pair`` reads each row from that subcell. Every unit is held to its
record (place, W and L, source, gate and drain nets with reversed ends named,
dummies and licon counts), both tap rings must be one closed loop around their
gates on VSS, and each row subcell must be placed once in the cell. The units
of both rows together must equal the transistors of the extracted cell by gate
net and the pair of end nets, so a unit that the reader misses or a transistor
outside the rows stops the bench. The pair also gets the gate centroids of
``nespi_ccpair``, DET (MN1) against VB (MN2).

The signoff bench ``detector_order`` reads 18 units, 6 dummies, no order
error, both rings closed and 0 um between the pair's centroids on the default
build (``signoff run signoff/wakeup.toml``). Its rows are ``detector_order``
(order errors, 0), ``detector_rings`` (1), ``detector_pair_centroid``
(0.005 um) and ``detector_pair_area`` (0.999 to 1.001).
``tests/test_row_order.py`` plants the review's faults in a row's subcell of a
copy of the built cell, and each is caught:

.. list-table::
   :header-rows: 1

   * - Fault on the copy
     - Caught by
   * - left dummy of the pair's lower line deleted
     - order (1 unit missing)
   * - an A and a B unit of the pair exchange gate and drain rails (BABA, the netlist unchanged)
     - order (2 units) and centroid (1.81 um)
   * - one pair unit moved by 0.1 um
     - order (2 units) and centroid (0.025 um)
   * - right dummy of MN0's row deleted
     - order (1 unit missing)
   * - one pair unit with source and drain swapped
     - order (source and drain reversed)

Before these rows the swapped source and drain was caught only by ``det_op``,
which refuses MN1 units that drain into more than one net. The same copies,
put in place of the built GDS, give the same figures through ``signoff sim
signoff/wakeup.toml detector_order --corner tt``, whose extraction of each
copy still matches the reading.

Each row is read in its own frame, so where a row sits in the cell and the top
cell's wiring to its rails are left to LVS, and the placer alone keeps the
channel's stubs off the pair. As in the primitives, metal over some units and
not others and implant edges are not read, and a generator that records a
wrong order is held to that order. The resistor and MiM arrays are not read by
these rows.

Area
~~~~

The outline is 116.37 x 117.87 um, 13716 um2 or 91 % of the 0.015 mm2
budget. The bypass alone is 37 % of the budget.

==============================  ===============  ==========
Part                            Size (um)        Area (um2)
==============================  ===============  ==========
``nespi_mim_bypass`` (10 pF)    74.26 x 74.26    5515
``nespi_xres_load``, two        45.39 x 17.87    1622
``nespi_mim_filter``, two       26.95 x 26.95    1452
``nespi_detector_pair``         27.11 x 15.26    414
``nespi_xres_array``, two       7.67 x 25.56     392
``nespi_detector_diode``        24.29 x 6.93     168
``nespi_xres_link``             5.12 x 9.23      47
Routing channel                 11.5 x 117.9     1355
Cell outline                    116.37 x 117.87  13716
==============================  ===============  ==========

The subcells take 9611 um2 (70 %) and the channel 10 %. The rest is the
2 um gaps, the 3.3 um under the bypass and the room beside the bottom slot,
which is 12 um narrower than the top one.

Magic's extraction adds 243 fF of wiring. DET carries 15.45 fF of it, to
VSS (9.01 fF), VB (5.20 fF), DP (0.86 fF) and DN (0.39 fF). The pair cell
extracted alone gives 14.48 fF on DET, so the channel adds about 1 fF. The
107.8 fF gate of the extracted ``nespi_ccpair`` alone counts 15.46 fF of GA
wiring, but 5.39 fF of that goes to MN1's own drain, against 0.86 fF here.
The match is therefore centred on the capacitance bench of the extracted
detector. DP and DN carry 33.9 fF each,
and OUTP and OUTN 27.3 and 27.6 fF.

These figures come from ``signoff run signoff/wakeup.toml`` (DRC on the
kit's KLayout deck and Magic's full rules, LVS with 80 devices and 7 ports
matched, PEX) in the work tree of the commit that added the cell to it. The
sizes in the table are the subcells' bounding boxes in the built GDS.
