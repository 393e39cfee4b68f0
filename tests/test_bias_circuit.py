import cmath
import dataclasses
import math
import shutil
import subprocess

import pytest

import benchroot
from nespi import bias_measure
from nespi.bias_measure import Device, MeasureError
from nespi.cells import xres_model
from nespi.cells.bias_params import DEFAULT, PORTS, BiasParams, devices, passives
from nespi.spiral.ngspice import SimulationError, read_values

ROOT = benchroot.ROOT
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19

# parameters

def test_rows_hold_one_size_each():
    for name, rows in devices().items():
        sizes = {(unit.device, unit.w, unit.l) for row in rows for unit in row}
        assert len(sizes) == 1, name
        assert all(unit.row == name for row in rows for unit in row)


def test_every_row_ends_in_dummies_on_its_body():
    for rows in devices().values():
        for row in rows:
            assert row[0].dummy() and row[-1].dummy()
            assert row[0].body == ("VDD" if row[0].device == "pfet_01v8" else "VSS")


def test_bank_has_one_unit_a_leg_and_ratio_units_out():
    bank = [unit for unit in devices()["pbank"][0] if not unit.dummy()]
    assert sorted(unit.drain for unit in bank) == ["EA", "IOUT", "NG", "RB"]
    assert {unit.gate for unit in bank} == {"PG"}
    four = [unit for unit in devices(BiasParams(ratio=4))["pbank"][0] if unit.drain == "IOUT"]
    assert len(four) == 4


def test_core_legs_sit_side_by_side_in_the_bank():
    drains = [unit.drain for unit in devices()["pbank"][0]]
    assert abs(drains.index("EA") - drains.index("RB")) == 1


def test_pair_is_common_centroid():
    rows = devices()["ota_pair"]
    for gate in ("EA", "RB"):
        places = [(y, x) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit.gate == gate]
        assert len(places) == DEFAULT.pair_units
        assert sum(x for _, x in places) / len(places) == (len(rows[0]) - 1) / 2
        assert sum(y for y, _ in places) / len(places) == (len(rows) - 1) / 2


def test_ota_feedback_sign():
    # RB drives the load diode's side, so PG rises with V(RB) - V(EA): negative feedback
    pair = {unit.gate: unit.drain for row in devices()["ota_pair"] for unit in row if not unit.dummy()}
    load = {unit.drain: unit.gate for unit in devices()["ota_load"][0] if unit.source == "VDD" and not unit.dummy()}
    assert pair == {"RB": "LD", "EA": "PG"}
    assert load == {"LD": "LD", "PG": "LD"}


def test_passives_nets():
    found = passives()
    assert found["pnp"][2] == {"E1": "EA", "E8": "EB", "B": "VSS", "VSS": "VSS"}
    assert found["xres"][2] == {"P": "RB", "N": "EB", "VSS": "VSS"}
    assert found["mim"][2] == {"TOP": "PG", "BOT": "VDD"}
    assert PORTS == ["VDD", "VSS", "IOUT"]


@pytest.mark.parametrize("params, message", [
    (BiasParams(ratio=0), r"ratio = 0 is under its minimum of 1"),
    (BiasParams(ratio=1.5), r"ratio = 1\.5 must be a whole number"),
    (BiasParams(pair_units=3), r"pair_units = 3 per side must be even"),
    (BiasParams(pmos_l=1.9), r"l = 1\.9 um is under the long-channel minimum"),
    (BiasParams(pnp="huge"), r"pnp = 'huge' is not a configuration of nespi_pnp_array"),
    (BiasParams(xres="short"), r"xres = 'short' is not a configuration of nespi_xres_array"),
    (BiasParams(mim=dataclasses.replace(DEFAULT.mim, unit=1.9)), r"unit = 1\.9 um is under the kit's minimum"),
], ids=["ratio_zero", "ratio_fraction", "pair_odd", "pmos_short", "pnp", "xres", "mim"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        devices(params)


def test_accepts_at_the_limits():
    devices(BiasParams(pmos_l=2.0, pair_units=2, tail_diode=1))

# netlist


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return benchroot.schematic("nespi.netlists.bias", tmp_path_factory.mktemp("bias") / "nespi_bias.spice")


def test_netlist_has_one_instance_per_unit(schematic):
    found = bias_measure.devices(schematic)
    units = [unit for rows in devices().values() for row in rows for unit in row]
    assert len(found) == len(units)
    assert sorted((device.drain, device.gate, device.source, device.body) for device in found) == \
        sorted((unit.drain, unit.gate, unit.source, unit.body) for unit in units)
    assert "m='1'" in schematic and not [line for line in schematic.splitlines() if "m='" in line and "m='1'" not in line]


def test_netlist_arrays_on_their_nets(schematic):
    ports, body = bias_measure.subcircuit(schematic)
    assert ports == PORTS
    arrays = {fields[-1]: fields[1:-1] for fields in map(str.split, body) if fields[-1].startswith("nespi_")}
    assert arrays == {"nespi_pnp_array": ["EA", "EB", "VSS", "VSS"], "nespi_xres_array": ["RB", "EB", "VSS"],
                      "nespi_mim_comp": ["PG", "VDD"]}

# measurement: netlist reading


SCHEMATIC = """* written by Hdl21
.SUBCKT nespi_bias
+ VDD VSS IOUT
xpbank_rb3
+ RB PG VDD VDD
+ sky130_fd_pr__pfet_01v8
+ w='2' l='4'
xmim
+ PG VDD
+ nespi_mim_comp
.ENDS
"""

EXTRACTED = """* nespi_bias, extracted by Magic
.subckt nespi_bias VDD VSS IOUT
X0 PG EA TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 w=10 l=2
X1 VDD LD PG VDD sky130_fd_pr__pfet_01v8 ad=1 w=2 l=4
X2 SU EA PG VDD sky130_fd_pr__pfet_01v8 ad=1 w=2 l=4
X3 LD RB TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 w=10 l=2
Cw0 PG VDD 1e-15
.ends nespi_bias
"""


def test_devices_from_the_schematic_form():
    assert bias_measure.devices(SCHEMATIC) == [Device("xpbank_rb3", "RB", "PG", "VDD", "VDD", "sky130_fd_pr__pfet_01v8")]


def test_devices_from_the_extracted_form():
    assert [device.name for device in bias_measure.devices(EXTRACTED)] == ["X0", "X1", "X2", "X3"]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit nespi_bias"),
    (".subckt nespi_bias A\nX0 a b c d sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    (".subckt nespi_bias A\nR1 a b 1k\n.ends\n", "holds no nfet_01v8 or pfet_01v8"),
    (".subckt nespi_bias A\nX0 a b c sky130_fd_pr__nfet_01v8\n.ends\n", "MOS instance without drain"),
    ("+ VDD\n.subckt nespi_bias A\n.ends\n", "continuation line with nothing before it"),
], ids=["missing", "no_ends", "no_mos", "three_terminals", "orphan_continuation"])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        bias_measure.devices(text)


def test_split_moves_only_the_ota_outputs_whichever_way_round():
    split = bias_measure.devices(bias_measure.split_gate_line(EXTRACTED))
    nets = {device.name: (device.drain, device.source) for device in split}
    assert nets["X0"] == ("PGO", "TAIL")
    assert nets["X1"] == ("VDD", "PGO")
    assert nets["X2"] == ("SU", "PG")          # the start-up switch stays on the gate line
    assert "Cw0 PG VDD 1e-15" in bias_measure.split_gate_line(EXTRACTED)


def test_nets_are_read_without_case():
    lower = EXTRACTED.replace(" PG ", " pg ").replace(" EA ", " ea ").replace(" LD ", " ld ")
    assert bias_measure.devices(lower) == bias_measure.devices(EXTRACTED)
    nets = {device.name: (device.drain, device.source) for device in
            bias_measure.devices(bias_measure.split_gate_line(lower))}
    assert nets["X0"] == ("PGO", "TAIL") and nets["X1"] == ("VDD", "PGO") and nets["X2"] == ("SU", "PG")


def test_split_without_ota_output_fails():
    with pytest.raises(MeasureError, match="no OTA output device of nespi_bias has a terminal on PG"):
        bias_measure.split_gate_line(EXTRACTED.replace(" PG ", " PX "))


def test_split_refuses_a_net_already_there():
    with pytest.raises(MeasureError, match="net PGO is already used"):
        bias_measure.split_gate_line(EXTRACTED.replace("X3 LD", "X3 PGO"))

# measurement: margins and currents


def _device(name, drain="D", gate="G", source="S", body="VSS"):
    return Device(name, drain, gate, source, body, "sky130_fd_pr__nfet_01v8")


def _floor(temp=27.0):
    return 4 * BOLTZMANN_Q * (temp + 273.15)


def test_margin_takes_the_floor_of_4_ut_over_a_small_vdsat():
    found = [_device("xa")]
    values = {"vds_xa": 0.2, "vdsat_xa": 0.04}
    assert bias_measure.margins(found, values, 27.0)[0][0] == pytest.approx(0.2 - _floor())


def test_margin_takes_vdsat_over_the_floor():
    found = [_device("xa")]
    values = {"vds_xa": -0.5, "vdsat_xa": -0.3}
    assert bias_measure.margins(found, values, 27.0)[0][0] == pytest.approx(0.2)


def test_margin_just_past_saturation_is_negative():
    found = [_device("xa")]
    below = bias_measure.margins(found, {"vds_xa": _floor() - 1e-4, "vdsat_xa": 0.01}, 27.0)[0][0]
    above = bias_measure.margins(found, {"vds_xa": _floor() + 1e-4, "vdsat_xa": 0.01}, 27.0)[0][0]
    assert below < 0 < above


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_smallest_margin_in_both_orders(order):
    found = [_device(name) for name in order]
    values = {"vds_xa": 0.30, "vdsat_xa": 0.05, "vds_xb": 0.25, "vdsat_xb": 0.05}
    smallest, device = bias_measure.margins(found, values, 27.0)[0]
    assert device.name == "xb" and smallest == pytest.approx(0.25 - _floor())


def test_margin_leaves_out_dummies_and_the_start_up_branch():
    found = [_device("xa"), _device("xd", "VSS", "VSS", "VSS"), _device("xs", "SU", "NG", "VSS"),
             _device("xm", "PG", "SU", "VSS")]
    ordered = bias_measure.margins(found, {"vds_xa": 0.3, "vdsat_xa": 0.05}, 27.0)
    assert [device.name for _, device in ordered] == ["xa"]


@pytest.mark.parametrize("values", [{"vds_xa": 0.3}, {"vds_xa": 0.3, "vdsat_xa": math.nan}],
                         ids=["missing", "nan"])
def test_margin_without_a_value_fails(values):
    with pytest.raises(MeasureError, match="no vdsat for xa"):
        bias_measure.margins([_device("xa")], values, 27.0)


MARGINS = """.subckt nespi_bias VDD VSS IOUT
X0 PG EA TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X1 TAIL NG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X2 IOUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X3 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X4 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends nespi_bias
"""


@pytest.mark.parametrize("tail, leg, least", [((0.2226, 0.05), (-1.35, -0.117), "X1"),
                                              ((1.35, 0.117), (-0.2226, -0.05), "X2")], ids=["tail", "leg"])
def test_margin_bench_prints_the_smallest_in_either_order(tmp_path, monkeypatch, capsys, tail, leg, least):
    # the tail and output leg as at tt (119.1 and 1233 mV), then the other way round
    netlist = tmp_path / "nespi_bias.spice"
    netlist.write_text(MARGINS)
    printed = {"x0": (0.6, 0.06, 5e-8), "x1": (*tail, 1e-7), "x2": (*leg, -1e-7), "x3": (-0.9, -0.1, -1e-7),
               "x4": (1e-3, 0.05, 2e-15)}
    output = "".join(f"{key}_{name} = {value}\n" for name, figures in printed.items()
                     for key, value in zip(("vds", "vdsat", "id"), figures))
    monkeypatch.setattr(bias_measure, "run", lambda deck, folder: output)
    bias_measure.measure_margin(tmp_path / "margin", "header.spice", netlist, 27.0)
    out = capsys.readouterr().out
    assert read_values(out, ["margin_mv"])["margin_mv"] == pytest.approx((0.2226 - _floor()) * 1e3, abs=0.05)
    assert f"margin_device: {least} " in out


def test_start_up_current_adds_the_branch_to_ground():
    found = [_device("xs", "SU", "NG", "VSS"), _device("xm", "PG", "SU", "VSS"),
             Device("xw", "SU", "EA", "PG", "VDD", "sky130_fd_pr__pfet_01v8"), _device("xa", "TAIL", "NG", "VSS")]
    values = {"id_xs": 2e-12, "id_xm": -3e-12, "id_xw": -2e-12, "id_xa": 5e-8}
    assert bias_measure.startup_current(found, values) / 1e-12 == pytest.approx(5.0)


def test_start_up_current_missing_fails():
    with pytest.raises(MeasureError, match="no drain current for xs"):
        bias_measure.startup_current([_device("xs", "SU", "NG", "VSS")], {})
    with pytest.raises(MeasureError, match="no start-up transistor"):
        bias_measure.startup_current([_device("xa")], {})


def test_core_current_is_the_rb_leg():
    found = [_device("xr", "RB", "PG", "VDD"), _device("xe", "EA", "PG", "VDD")]
    assert bias_measure.core_current(found, {"id_xr": -1e-7, "id_xe": -2e-7}) / 1e-9 == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="2 bank units drive RB"):
        bias_measure.core_current(found + [_device("xq", "VDD", "PG", "RB")], {})

# measurement: loop gain


def _two_poles(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def _exact(gain, first, second):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(_two_poles(gain, first, second, [middle])[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(_two_poles(gain, first, second, [low])[0]))


def test_loop_figures_of_two_poles():
    frequencies = [10 * 10 ** (index / 40) for index in range(281)]
    ugf, margin = bias_measure.loop_figures(frequencies, _two_poles(100, 700, 300e3, frequencies))
    exact_ugf, exact_margin = _exact(100, 700, 300e3)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.1)


def test_loop_figures_unwrap_past_180_degrees():
    frequencies = [10 * 10 ** (index / 40) for index in range(281)]
    gains = [gain / (1 + 1j * f / 1e4) ** 2 for gain, f in zip(_two_poles(1e4, 100, 1e3, frequencies), frequencies)]
    assert bias_measure.loop_figures(frequencies, gains)[1] < 0


@pytest.mark.parametrize("gains, message", [
    ([1.0, 0.5], "not a positive gain above 1"),
    ([-50.0, -0.5], "not a positive gain above 1"),
    ([50.0, 2.0], "never falls through 1"),
    ([50.0, complex(math.nan, 0)], "not finite"),
    ([50.0], "at least two points"),
], ids=["unity_at_dc", "positive_feedback", "no_crossing", "nan", "one_point"])
def test_loop_figures_refuse(gains, message):
    with pytest.raises(MeasureError, match=message):
        bias_measure.loop_figures([10.0, 100.0][: len(gains)], gains)


def test_loop_figures_just_above_unity_at_dc():
    ugf, _ = bias_measure.loop_figures([10.0, 100.0], [1.0001, 0.5])
    assert 10 < ugf < 11


def test_loop_file_read(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e+01  5.0e+01  1.0e+01 -1.0e+00\n 1.0e+02  2.0e+00  1.0e+02 -3.0e+00\n")
    assert bias_measure.read_loop(path) == ([10.0, 100.0], [complex(50, -1), complex(2, -3)])


@pytest.mark.parametrize("text", ["1.0e+01 5.0e+01 1.0e+01\n", "1.0e+01 nope 1.0e+01 2\n"], ids=["short", "word"])
def test_garbled_loop_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="cannot read the line"):
        bias_measure.read_loop(path)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice wrote no loop gain"):
        bias_measure.read_loop(tmp_path / "loop.txt")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bias_measure.main(["margin"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_ngspice_figure_fails():
    with pytest.raises(SimulationError, match="printed 0 lines for vds_xa"):
        read_values("vdsat_xa = 1e-2\n", ["vds_xa"])

# benches on the schematic, in a root of their own


CONFIG = """include = "signoff/wakeup.limits.toml"

[library]
cells = ["nespi_bias", "nespi_xres_array"]
layout = ""
schematic = "build/netlists/{cell}.spice"

[[cell]]
name = "nespi_bias"
ports = "VDD VSS IOUT"

[[cell]]
name = "nespi_xres_array"
ports = "P N VSS"

[[bench]]
name = "bias_op"
deck = "benches/tb_bias_op.sp"

[[bench]]
name = "bias_margin"
command = "{python} -m nespi.bias_measure margin"
cell = "nespi_bias"

[[bench]]
name = "bias_loop"
command = "{python} -m nespi.bias_measure loop"
cell = "nespi_bias"
"""

OP_FIGURES = ["core_na", "out_na", "ratio", "idd_ua", "r_kohm", "core_over_ptat", "ut_ln8_mv", "dvbe_mv"]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH, so the benches cannot run"
    root = tmp_path_factory.mktemp("bias_root")
    (root / "signoff").mkdir()
    (root / "benches").mkdir()
    shutil.copy(ROOT / "signoff/wakeup.limits.toml", root / "signoff")
    shutil.copy(ROOT / "benches/tb_bias_op.sp", root / "benches")
    python = ROOT / ".venv/bin/python"
    (root / "signoff/bias.toml").write_text(CONFIG.replace("{python}", str(python)))
    benchroot.schematic("nespi.netlists.bias", root / "build/netlists/nespi_bias.spice")
    benchroot.schematic("nespi.netlists.xres_array", root / "build/netlists/nespi_xres_array.spice")
    return root


def _sim(root, bench, *options):
    done = subprocess.run(["signoff", "sim", "signoff/bias.toml", bench, "--corner", "tt", "--schematic", *options],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return root / f"build/signoff/bias.sim.{bench}/spec/{bench}"


@pytest.fixture(scope="module")
def temperatures(root):
    folder = _sim(root, "bias_op", "--at", "temp=-40,27,85")
    return {temp: read_values((folder / f"tt_temp_{temp:.1f}/run.log").read_text(), OP_FIGURES)
            for temp in (-40, 27, 85)}


def test_core_current_against_the_hand_resistor_at_tt(temperatures):
    resistor = xres_model.resistance(temp=27.0)
    hand_na = BOLTZMANN_Q * 300.15 * math.log(8) / resistor / 1e-9
    assert temperatures[27]["core_na"] == pytest.approx(hand_na, rel=0.05)


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_dvbe_of_the_core_against_ut_ln8(temperatures, temp):
    ut_ln8_mv = BOLTZMANN_Q * (temp + 273.15) * math.log(8) * 1e3
    assert temperatures[temp]["ut_ln8_mv"] == pytest.approx(ut_ln8_mv, rel=1e-4)
    assert temperatures[temp]["dvbe_mv"] == pytest.approx(ut_ln8_mv, rel=0.05)


def test_output_leg_copies_the_core_at_tt(temperatures):
    assert 0.98 < temperatures[27]["ratio"] < 1.02


def test_margin_bench_names_the_smallest(root):
    folder = _sim(root, "bias_margin") / "tt"
    log = (folder / "command.log").read_text()
    values = read_values(log, ["margin_mv", "startup_pct"])
    assert values["margin_mv"] > 0
    assert values["startup_pct"] < 5

    # every working transistor's margin again, from the bench's own operating point
    found = bias_measure.devices((folder / "cells.spice").read_text())
    names = [f"{key}_{device.name.lower()}" for device in bias_measure.working(found) for key in ("vds", "vdsat")]
    operating = read_values((folder / "margin/deck.log").read_text(), names)
    least, device = min(bias_measure.margins(found, operating, 27.0), key=lambda item: item[0])
    assert values["margin_mv"] == pytest.approx(least * 1e3, abs=0.05)
    assert f"margin_device: {device.name} " in log


def test_loop_bench_holds_45_degrees_at_tt(root):
    values = read_values((_sim(root, "bias_loop") / "tt/command.log").read_text(), ["ugf_khz", "pm_deg"])
    assert values["pm_deg"] >= 45
    assert 10 < values["ugf_khz"] < 1000
