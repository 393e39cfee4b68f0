# nespi

nespi is an open layout library for SKY130 and its first block, a microwatt wake-up front end at 0.85 GHz for battery-free sensor tags. The library draws its own primitives with klayout.db and gives the on-chip spiral a lumped pi model computed from its layout and the kit's layer stack. The kit ships only three fixed coils and its extraction sees only R and C, so the model is what lets a designer size a coil for a frequency.

The first cell is the spiral `nespi_spiral`: an octagon on met5 with a met4 underpass and a patterned poly shield on VSS. Its model is written as the SPICE subcircuit `inductor`, whose DC resistance is the kit's met5 and met4 resistor devices, so temperature and the metal corner come from the kit.

The transistor primitives are the current mirrors `nespi_nmirror` and `nespi_pmirror` and the common-centroid pair `nespi_ccpair`. Each is drawn from identical single-finger units with dummies at both ends. The passive primitives are the MiM arrays `nespi_mim_array` (the match's series capacitor) and `nespi_mim_bypass` (10 pF on VB), the res_xhigh_po array `nespi_xres_array` (the PTAT resistor) and the pnp array `nespi_pnp_array` (1:8 in a guard ring). Every primitive is signed off as a cell of its own (doc/primitives.rst).

The first cell of the block's core is the PTAT bias `nespi_bias` (doc/bias.rst): a pnp ΔVbe/R core whose two emitter branches an OTA holds at the same voltage, a start-up branch, a 1 pF compensation MiM and an output mirror leg into the detector's MN0. It is drawn from the primitives and has its own rows at every corner. The envelope detector `nespi_detector` (doc/detector.rst) is the common-source pair with MN0, the 4.5 Mohm loads, the low-pass sections and the 10 pF bypass on VB, built the same way.

## Building

On a fresh machine with the tools below:

```
make          # venvs, every layout, netlist and model from source, then signoff
make test     # unit tests, the primitive variants through DRC and LVS, then the same signoff run
make bench    # time a full sizer search and one Greenhouse summation (printed only)
make plots    # doc/spiral_lq.png and doc/match_corners.png
```

On this machine (8 cores, shared with other jobs) a fresh clone took 2.7 minutes for `make` and 8 minutes for `make test`, venvs included (`git clone`, then `time make` or `time make test` in the new folder). The `nespi` command lives in `.venv`: run `.venv/bin/nespi ...`, or `source .venv/bin/activate` first.

| Tool | Used for |
|---|---|
| `signoff` (1.6c) | the project's sign-off: `signoff run signoff/wakeup.toml` |
| SKY130A under `PDK_ROOT` (default /opt/pdk) | layer stack, rules, device models |
| ngspice | model tests and benches |
| patch | the planted faults that signoff and the unit tests apply to copies |
| Magic, Netgen, KLayout | DRC, extraction and LVS inside signoff, and our Cox comparison |
| Python 3.11 | `.venv` (klayout, numpy, scipy, scikit-rf, matplotlib, pytest) |
| Python 3.7 to 3.12 | `.venv-hdl21` (hdl21, sky130-hdl21), because hdl21 7 refuses 3.13 |

`make` builds `.venv-hdl21` with the first of python3.12, python3.11, python3.10, python3.9, python3.8 and python3 on PATH that hdl21 accepts, and stops with a message when none does. Setting `HDL21_BASE_PYTHON=/path/to/python3.11` overrides the choice. A failed build of that venv is removed, so the next `make` starts clean.

`signoff` judges what the build made and builds nothing itself. The last line of its run decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in [signoff/pending](signoff/pending), which is the one list of what is still open, and no release is cut while it holds a row. `SIGNOFF PARTIAL` ends a run that `--only` or `--early` cut short, so it signs nothing off even though it exits 0. `make test` prints it for the variants, whose run takes only DRC and LVS. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.

The spiral cannot be signed off while signoff stays as it is: a cell with an `inductor` device goes to the kit's KLayout LVS deck, which stops on sky130 (see the `tool:` row in signoff/pending). Our GDS check (`make check-spiral`) stands in for it, and `make` and `make test` run it on the built GDS before signoff, so a failure stops the build with its own message. It reads n, w, s and r back from the GDS, holds the drawn met5, via4 and met4 against the outline rebuilt from the generator's recorded inputs, and counts the shield's strips (doc/spiral.rst).

## A designer's own coil

A designer's coil goes into a simulation as one subcircuit that holds the whole pi model, written by `nespi spiral model -o FILE`. It is named after the coil (for example `coil_n10_w6_s2_r140`, or `--name`) and has the ports P1, P2 and VSS. Use this subcircuit in your own deck, with the kit's library line, because its metal runs are the kit's met5 and met4 resistor devices. The `inductor` subcircuit is the device that the cell's schematic and the sign-off extraction are built on. It leaves out Cox1, Cox2 and Cp, which the extraction's `nespi_spiral` adds, so used alone it reads close to the series inductance rather than the coil's L and Q at the frequency.

```
nespi spiral size --l 20e-9 --freq 0.85e9 --area 100000        # n 8, w 6 um, r 136.935 um first
nespi spiral model --n 8 --w 6 --s 2 --r 136.935 -o examples/coil_n8_w6_s2_r136p935.spice
ngspice -b examples/coil_lq.sp                                  # L and Q at 0.85 GHz
nespi spiral sweep --n 8 --w 6 --s 2 --r 136.935 --touchstone coil.s2p --plot coil.png
```

Before its table of coils, `size` prints two lines on the coil article's example (N 3, w 10 um, s 2 um, 2.5 nH, 209.5 um across). This is the sizer's own check against the article and does not depend on the options given. The sizer lands 9.37 um short of the article, so the example is printed as a compared case that does not gate (doc/spiral.rst, Sizer).

The example deck examples/coil_lq.sp reads the coil written above. For another coil, write its model file and edit line 6 (the `.include` of that file) and lines 10 and 15 (the subcircuit name on `xdiff` and `xse`). Lines 20 and 21 hold the frequency, line 7 the temperature and line 5 the kit's library under /opt/pdk.

`nespi spiral sweep` prints L, Q and R, differential and single-ended, over a band with the self-resonance of each, and writes the two-port as a Touchstone file and a plot of L and Q (doc/spiral.rst, Designer's coil). Differential is the impedance from P1 to P2 with VSS on ground. Single-ended is the impedance into P1 with P2 grounded, which is 1/Y11 of the two-port. The band is set by three options:

| Option | Default | Range |
|---|---|---|
| `--start` | 0.1e9 Hz | 1 MHz to 10 GHz, below `--stop` |
| `--stop` | 3e9 Hz | 1 MHz to 10 GHz |
| `--points` | 30 | 2 to 10001, evenly spaced, both ends included |

`--touchstone` must end in .s2p and `--plot` in .png.

The match centres the trim and series MiM for a given coil and prints them with |S11| and gain at the 27 points. The 20 nH example coil does not match the front end at 0.85 GHz. `nespi spiral match --coil 8,6,136.935` exits 2, because no centring holds the 7 dB gain floor (the specification's 6 dB match_gain and the 1 dB `--gain-margin`) at every point. Without the floor its best worst |S11| is -10.45 dB at 5.70 dB of worst gain. The search finds the coil that does match inside the same 100000 um2, which is the default cell's n 10, w 6 um, r 140 um (26.4 nH):

```
nespi spiral match --area 100000      # picks n 10, w 6, r 140 first
nespi spiral match --coil 10,6,140    # trim 28.9 fF, series 1323.8 fF; worst |S11| -10.26 dB, worst gain 7.35 dB
```

`--s` and `--freq` match a coil sized for another spacing or frequency.

## Layout of the repository

| Path | Contents |
|---|---|
| nespi/stack.py | layer stack read at run time from the kit's LEF, Magic technology file and resistor models |
| nespi/corners.py | signoff's resistor and MiM corner names, read into the stack's |
| nespi/spiral/ | geometry, layout, measurement and check, pi model and its ladder comparison, Greenhouse summation, sizer, match search, kit coil comparison, SPICE views, ngspice and Magic runners |
| nespi/cells/ | transistor primitives (mirror, ccpair, their shared row builder mos.py), the MiM, resistor and pnp arrays, the centroid and drawn-order readers (order.py for MOS rows, array_order.py for the passive arrays), the gate capacitance and resistor hand calculations, the bias and detector cells with their shared placement and channel router, and the variants |
| nespi/netlists/ | Hdl21 generators of the primitives' schematics, run in `.venv-hdl21` |
| nespi/original.py | our check that no GDS of ours holds a cell of the kit's sky130_fd_pr library |
| nespi/bias_measure.py, nespi/detector_measure.py | the command benches of the bias and the detector |
| nespi/xres_temperature.py, nespi/temperature_benches.py | the netlist step that puts the res_xhigh_po temperature coefficient back, and the benches that run through it |
| nespi/outputs.py | the command line's output checks and writes |
| nespi/views/ | plots for the docs and for a designer's coil |
| examples/ | a designer's coil model and a deck that prints its L and Q |
| netlists/ | the spiral's schematic, plain SPICE |
| benches/ | ngspice decks that signoff runs at every corner |
| signoff/ | wakeup.toml, primitives.toml (the variants' DRC and LVS), and copies of the locked limits and pending list |
| doc/ | design notes and the review table, doc/design_review.rst |
| tests/ | unit tests; cases/ holds our own inputs, faults/ the planted bugs (faults/code/ those that tests/test_code_faults.py plants in copies of the source, listed in cases/code_faults.toml) |

The command line is `nespi` (or `python -m nespi`). It reads the kit from `$PDK_ROOT/$PDK`, which is /opt/pdk/sky130A when neither is set, and `nespi stack` prints on its first line which kit it read. No output of it may lie inside build/, because that tree is what signoff judges and only `make` writes it (the Makefile passes `--into-build`). A bad value, an empty one or an output that cannot be written ends the command with one line naming it and a nonzero exit, and a run that fails leaves none of its files behind.

```
nespi stack                                   # the kit's stack as read
nespi spiral gds --n 7 --w 9 --s 1.6 --r 167.295 -o my_coil.gds   # a trial coil; -o is required
nespi spiral measure build/gds/nespi_spiral.gds -o measured.json
nespi spiral check measured.json build/gds/nespi_spiral.inputs.json build/gds/nespi_spiral.gds
nespi spiral model --n 8 --w 10 --s 2 --r 190 --freq 0.85e9 --temp 85
nespi spiral ladder --geometry measured.json  # pi model against a 64-section ladder
nespi spiral greenhouse build/gds/nespi_spiral.gds   # Greenhouse sum of the drawn segments
nespi spiral greenhouse --cases tests/cases/greenhouse.toml
nespi spiral size --l 26.4e-9 --freq 0.85e9 --area 155000   # best-Q coil for a target L
nespi spiral match            # coil, trim and series MiM for the worst S11 over the corners
nespi spiral kit-coils        # the model against the kit's fixed coils
```

The primitives have module entry points of their own:

```
python -m nespi.cells nespi_ccpair -o build/gds/nespi_ccpair.gds              # layout, in .venv
.venv-hdl21/bin/python -m nespi.netlists nespi_ccpair -o build/netlists/nespi_ccpair.spice
python -m nespi.cells.centroid build/gds/nespi_ccpair.gds                     # gate centroids
python -m nespi.cells.order build/gds/nespi_nmirror.gds                       # drawn order, ring, leg centroids
python -m nespi.cells.array_order build/gds/nespi_bias.gds                    # drawn order of the passive arrays
python -m nespi.cells.mim_array --config bypass -o build/gds/nespi_mim_bypass.gds   # a passive array
python -m nespi.cells.bias -o build/gds/nespi_bias.gds                        # the bias, from bias_params
python -m nespi.cells.detector -o build/gds/nespi_detector.gds                # the detector, from detector_params
.venv-hdl21/bin/python -m nespi.netlists.mim_array --config bypass -o build/netlists/nespi_mim_bypass.spice
python -m nespi.original build/gds/*.gds                                      # no kit cell copied
```

The primitives' schematics come from Hdl21 with sky130-hdl21 in `.venv-hdl21`, which states nfet_01v8 and pfet_01v8 as the kit names them. The spiral's views are plain SPICE, because its `inductor` device is our own model and takes no kit parameters.
