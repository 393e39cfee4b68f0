import dataclasses
import math
import shutil
import subprocess

import pytest

import benchroot
from nespi import bias_measure, detector_measure
from nespi.bias_measure import Device, MeasureError
from nespi.cells import xres_params
from nespi.cells.detector_params import (DEFAULT, PORTS, RESISTOR_CELLS, DetectorParams, devices, generator,
                                         passives)
from nespi.cells.mim_array_params import MimParams
from nespi.spiral.ngspice import SimulationError, read_values

ROOT = benchroot.ROOT
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19

# parameters


def test_rows_hold_one_size_each():
    for name, rows in devices().items():
        sizes = {(unit.device, unit.w, unit.l, unit.body) for row in rows for unit in row}
        assert sizes == {("nfet_01v8", 2.5, 2.5, "VSS")}, name
        assert all(unit.row == name for row in rows for unit in row)


def test_every_row_ends_in_dummies():
    for rows in devices().values():
        for row in rows:
            assert row[0].dummy() and row[-1].dummy()


def test_pair_is_common_centroid():
    rows = devices()["pair"]
    for gate, drain in (("DET", "DP"), ("VB", "DN")):
        places = [(y, x) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit.gate == gate]
        assert len(places) == DEFAULT.units
        assert {unit.drain for row in rows for unit in row if unit.gate == gate} == {drain}
        assert sum(x for _, x in places) / len(places) == (len(rows[0]) - 1) / 2
        assert sum(y for y, _ in places) / len(places) == (len(rows) - 1) / 2


def test_diode_is_mn0_on_ibias():
    units = [unit for unit in devices()["diode"][0] if not unit.dummy()]
    assert len(units) == DEFAULT.diode_units
    assert {(unit.drain, unit.gate, unit.source) for unit in units} == {("IBIAS", "IBIAS", "VSS")}


def test_passives_nets():
    found = passives()
    assert PORTS == ["VDD", "VSS", "DET", "VB", "IBIAS", "OUTP", "OUTN"]
    assert {name: wiring for name, (_, _, wiring) in found.items()} == {
        "load_p": {"P": "VDD", "N": "DP", "VSS": "VSS"}, "load_n": {"P": "VDD", "N": "DN", "VSS": "VSS"},
        "filter_p": {"P": "DP", "N": "OUTP", "VSS": "VSS"}, "filter_n": {"P": "DN", "N": "OUTN", "VSS": "VSS"},
        "capacitor_p": {"TOP": "OUTP", "BOT": "VSS"}, "capacitor_n": {"TOP": "OUTN", "BOT": "VSS"},
        "bypass": {"TOP": "VB", "BOT": "VSS"}, "link": {"P": "IBIAS", "N": "VB", "VSS": "VSS"}}
    assert found["load_p"][1] == xres_params.CONFIGS["load"]
    assert found["filter_p"][1] == xres_params.CONFIGS["ptat"]
    assert found["bypass"][0] == "nespi_mim_bypass"


def test_each_array_configuration_has_a_cell_name_of_its_own():
    cells = {}
    for cell, params, _ in passives().values():
        cells.setdefault(cell, set()).add(params)
    assert all(len(sizes) == 1 for sizes in cells.values())
    assert len(set(RESISTOR_CELLS.values())) == len(RESISTOR_CELLS)
    assert {generator(params) for _, params, _ in passives().values()} == {"xres_array", "mim_array"}


@pytest.mark.parametrize("params, message", [
    (DetectorParams(units=3), r"units = 3 per side must be even"),
    (DetectorParams(units=0), r"units = 0 is under its minimum of 2"),
    (DetectorParams(diode_units=0), r"diode_units = 0 is under its minimum of 1"),
    (DetectorParams(l=1.9), r"l = 1\.9 um is under the long-channel minimum"),
    (DetectorParams(load="load"), r"load = 'load' must be nespi_xres_array parameters"),
    (DetectorParams(filter=xres_params.Params(w=0.5)), r"w = 0\.5 um is not a width"),
    (DetectorParams(capacitor=dataclasses.replace(DEFAULT.capacitor, unit=30.05)), r"unit = 30\.05 um is over"),
    (DetectorParams(capacitor=dataclasses.replace(DEFAULT.capacitor, name="nespi_mim_bypass")),
     r"both named nespi_mim_bypass"),
], ids=["odd", "zero", "no_diode", "short", "config_name", "width", "mim_side", "mim_name"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        devices(params)


def test_accepts_at_the_limits():
    devices(DetectorParams(units=2, diode_units=1, l=2.0,
                           capacitor=MimParams(name="nespi_mim_filter", unit=30.0, rows=1, columns=1, units=1,
                                               ring=False)))

# netlist


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return benchroot.schematic("nespi.netlists.detector", tmp_path_factory.mktemp("detector") / "nespi_detector.spice")


def test_netlist_has_one_instance_per_unit(schematic):
    found = bias_measure.devices(schematic, "nespi_detector")
    units = [unit for rows in devices().values() for row in rows for unit in row]
    assert sorted((device.drain, device.gate, device.source, device.body) for device in found) == \
        sorted((unit.drain, unit.gate, unit.source, unit.body) for unit in units)
    assert not [line for line in schematic.splitlines() if "m='" in line and "m='1'" not in line]


def test_netlist_arrays_on_their_nets(schematic):
    ports, body = bias_measure.subcircuit(schematic, "nespi_detector")
    assert ports == PORTS
    arrays = sorted((fields[-1], *fields[1:-1]) for fields in map(str.split, body) if fields[-1].startswith("nespi_"))
    assert arrays == sorted([
        ("nespi_xres_load", "VDD", "DP", "VSS"), ("nespi_xres_load", "VDD", "DN", "VSS"),
        ("nespi_xres_array", "DP", "OUTP", "VSS"), ("nespi_xres_array", "DN", "OUTN", "VSS"),
        ("nespi_mim_filter", "OUTP", "VSS"), ("nespi_mim_filter", "OUTN", "VSS"),
        ("nespi_mim_bypass", "VB", "VSS"), ("nespi_xres_link", "IBIAS", "VB", "VSS")])
    for cell in ("nespi_xres_load", "nespi_xres_array", "nespi_xres_link", "nespi_mim_filter", "nespi_mim_bypass"):
        assert bias_measure.subcircuit(schematic, cell)


def test_netlist_entry_point_refuses_an_unknown_configuration(tmp_path):
    done = subprocess.run([str(benchroot.HDL21_PYTHON), "-m", "nespi.netlists.detector", "--config", "nokit",
                           "-o", str(tmp_path / "x.spice")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "invalid choice" in done.stderr

# measurement: reading the operating point


def _device(name, drain, gate, source="VSS", body="VSS"):
    return Device(name, drain, gate, source, body, "sky130_fd_pr__nfet_01v8")


FOUND = [_device("x0", "IBIAS", "IBIAS"), _device("x1", "DP", "DET"), _device("x2", "DN", "VB"),
         _device("xd", "VSS", "VSS")]


def _values(**changes):
    values = {"id_x0": 1e-7, "id_x1": 1.13e-7, "id_x2": 1.12e-7, "gm_x1": 2.7e-6, "gds_x1": 1.5e-8,
              "vds_x0": 0.46, "vdsat_x0": 0.04, "vds_x1": 1.29, "vdsat_x1": 0.04, "vds_x2": 1.28, "vdsat_x2": 0.04,
              "v_vdd": 1.8, "v_dp": 1.29, "v_dn": 1.30, "v_vb": 0.46, "idd": 2.25e-7, "ibias": 1e-7,
              "v_out": -0.01, "out_up": -0.0213, "out_down": 0.0013, "in_up": 1e-3, "in_down": -1e-3}
    values.update(changes)
    return values


def test_groups_by_gate():
    units, drain_p, drain_n = detector_measure.groups(FOUND)
    assert [device.name for device in units["mn0"]] == ["x0"]
    assert (drain_p, drain_n) == ("DP", "DN")


@pytest.mark.parametrize("found, message", [
    (FOUND[1:], "no MN0 unit"),
    ([FOUND[0], FOUND[2]], "no MN1 unit"),
    (FOUND[:3] + [_device("x3", "DQ", "DET")], "MN1 units drain into DP, DQ"),
    ([FOUND[0], _device("x1", "VDD", "DET"), FOUND[2]], "MN1 units drain into VDD"),
    ([FOUND[0], FOUND[1], _device("x2", "DP", "VB")], "share their drain net"),
], ids=["no_mn0", "no_mn1", "two_drains", "drain_on_supply", "shared_drain"])
def test_groups_refuse(found, message):
    with pytest.raises(MeasureError, match=message):
        detector_measure.groups(found)


def test_figures_of_a_hand_case():
    values, _ = detector_measure.figures(FOUND, _values(), 27.0)
    assert values["ratio_mn1"] == pytest.approx(1.13)
    assert values["ratio_mn2"] == pytest.approx(1.12)
    assert values["ir_l_p_mv"] == pytest.approx(510)
    assert values["r_l_mohm"] == pytest.approx(0.51 / 1.13e-7 / 1e6)
    assert values["gm_r_l"] == pytest.approx(2.7e-6 * 0.51 / 1.13e-7)
    assert values["n_mn1"] == pytest.approx(1.13e-7 / (2.7e-6 * BOLTZMANN_Q * 300.15))
    assert values["gain_dc"] == pytest.approx(11.3)
    assert values["vos_mv"] == pytest.approx(-10)
    assert values["vos_in_mv"] == pytest.approx(-10 / 11.3)
    assert values["idd_ua"] == pytest.approx(0.225)


@pytest.mark.parametrize("v_dp, v_dn", [(1.29, 1.31), (1.31, 1.29)])
def test_each_load_drop_is_read_on_its_own_drain(v_dp, v_dn):
    values, _ = detector_measure.figures(FOUND, _values(v_dp=v_dp, v_dn=v_dn), 27.0)
    assert values["ir_l_p_mv"] == pytest.approx((1.8 - v_dp) * 1e3)
    assert values["ir_l_n_mv"] == pytest.approx((1.8 - v_dn) * 1e3)


@pytest.mark.parametrize("first, second", [("x1", "x2"), ("x2", "x1")])
def test_margin_is_the_smallest_in_either_order(first, second):
    values, device = detector_measure.figures(FOUND, _values(**{f"vds_{first}": 0.30, f"vds_{second}": 0.25}), 27.0)
    floor = 4 * BOLTZMANN_Q * 300.15
    assert device.name == second
    assert values["margin_mv"] == pytest.approx((0.25 - max(0.04, floor)) * 1e3)


def test_gain_sign_just_either_side_of_zero():
    assert detector_measure.figures(FOUND, _values(out_up=-1e-9, out_down=0.0), 27.0)[0]["gain_dc"] > 0
    with pytest.raises(MeasureError, match="OUTP - OUTN rises with DET"):
        detector_measure.figures(FOUND, _values(out_up=1e-9, out_down=0.0), 27.0)


@pytest.mark.parametrize("changes, message", [
    ({"id_x1": math.nan}, "no drain current for x1"),
    ({"gm_x1": 0.0}, "no gm for x1"),
    ({"gds_x1": math.nan}, "no gds for x1"),
    ({"id_x0": 0.0}, "MN0 carries no current"),
    ({"in_up": -1e-3}, "the DC step moved DET by"),
    ({"vdsat_x2": math.nan}, "no vdsat for x2"),
], ids=["current", "gm", "gds", "no_bias", "no_step", "vdsat"])
def test_figures_refuse(changes, message):
    values = _values(**changes)
    with pytest.raises(MeasureError, match=message):
        detector_measure.figures(FOUND, values, 27.0)


def test_missing_figure_fails():
    values = _values()
    del values["gm_x1"]
    with pytest.raises(MeasureError, match="no gm for x1"):
        detector_measure.figures(FOUND, values, 27.0)


def test_garbled_ngspice_output_fails():
    with pytest.raises(SimulationError, match="printed 0 lines for id_x1"):
        read_values("id_x1 = nope\n", ["id_x1"])


def test_op_deck_probes_every_working_unit():
    deck = detector_measure.op_deck("header.spice", "cells.spice", FOUND, "DP", "DN")
    for name in ("x0", "x1", "x2"):
        assert f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[gm]" in deck
    assert "xdut.xd." not in deck
    assert "v(xdut.dp)" in deck and "alter vstep dc = 0.001" in deck


@pytest.mark.parametrize("drain_p, drain_n", [("DP", "DN"), ("DN", "DP")])
def test_op_deck_probes_each_drain_on_its_own_net(drain_p, drain_n):
    lines = detector_measure.op_deck("header.spice", "cells.spice", FOUND, drain_p, drain_n).splitlines()
    assert f"let v_dp = v(xdut.{drain_p.lower()})" in lines
    assert f"let v_dn = v(xdut.{drain_n.lower()})" in lines


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert detector_measure.main(["op"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# benches on the schematic at tt, in a root of their own

DECKS = ["ac", "rf", "cap", "tran", "step"]


def _root(folder, swap=False, shunt=None):
    root = benchroot.configure(folder, "detector", "nespi_detector", "VDD VSS DET VB IBIAS OUTP OUTN",
                               decks=[(f"det_{deck}", f"tb_det_{deck}.sp") for deck in DECKS],
                               commands=[("det_op", f"{ROOT / '.venv/bin/python'} -m nespi.detector_measure op")],
                               layout=False)
    path = root / "build/netlists/nespi_detector.spice"
    text = benchroot.schematic("nespi.netlists.detector", path)
    if swap:
        # MN2 takes the carrier and MN1 sits on VB, so OUTP rises
        text = text.replace("+ DP DET VSS VSS", "+ DP SWAP VSS VSS").replace("+ DN VB VSS VSS", "+ DN DET VSS VSS")
        path.write_text(text.replace("+ DP SWAP VSS VSS", "+ DP VB VSS VSS"))
    if shunt:
        lines = text.splitlines()
        start = lines.index(".SUBCKT nespi_detector")
        body = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
        lines.insert(body, f"rshunt VDD DN {shunt:g}")
        path.write_text("\n".join(lines) + "\n")
    return root


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH, so the benches cannot run"
    return _root(tmp_path_factory.mktemp("detector_root"))


def _sim(root, bench, names):
    done = subprocess.run(["signoff", "sim", "signoff/detector.toml", bench, "--corner", "tt", "--schematic"],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = root / f"build/signoff/detector.sim.{bench}/spec/{bench}/tt"
    log = folder / ("command.log" if bench == "det_op" else "run.log")
    return read_values(log.read_text(), names)


@pytest.fixture(scope="module")
def op(root):
    return _sim(root, "det_op", ["i_mn0_na", "ratio_mn1", "ratio_mn2", "ir_l_p_mv", "n_mn1", "gm_r_l", "gain_dc",
                                 "margin_mv", "idd_ua"])


@pytest.fixture(scope="module")
def rf(root):
    return _sim(root, "det_rf", ["v_det_mv", "rect_na", "clamped_mv", "vout_mv", "falls"])


@pytest.fixture(scope="module")
def ac(root):
    return _sim(root, "det_ac", ["gain", "bw_khz"])


def test_operating_point_at_tt(op):
    assert op["i_mn0_na"] == pytest.approx(100, rel=1e-3)
    assert 1.05 < op["ratio_mn1"] < 1.25 and op["ratio_mn2"] == pytest.approx(op["ratio_mn1"], rel=1e-3)
    assert op["margin_mv"] > 0
    assert op["idd_ua"] == pytest.approx(2 * op["ratio_mn1"] * 0.1, rel=0.01)


def test_rf_bench_drives_the_worst_match_amplitude(rf):
    emf = math.sqrt(2 * 50 * 10 ** ((-45 - 30) / 10))
    assert rf["v_det_mv"] == pytest.approx(emf * 10 ** (7.35 / 20) * 1e3, rel=1e-4)
    assert rf["v_det_mv"] == pytest.approx(4.15, abs=0.01)
    assert rf["falls"] == 1


def test_rf_output_against_the_hand_calculation(op, rf):
    thermal = BOLTZMANN_Q * 300.15
    hand_mv = op["ir_l_p_mv"] * (rf["v_det_mv"] * 1e-3 / (op["n_mn1"] * thermal)) ** 2 / 4
    assert rf["vout_mv"] == pytest.approx(hand_mv, rel=0.25)


def test_transient_against_the_quasi_static_figure(root, rf):
    tran = _sim(root, "det_tran", ["tran_mv", "drift_mv"])
    assert abs(tran["drift_mv"]) < 0.01 * abs(tran["tran_mv"])
    assert tran["tran_mv"] == pytest.approx(rf["clamped_mv"], rel=0.15)


def test_baseband_gain_against_gm_rl(op, ac):
    assert ac["gain"] == pytest.approx(op["gm_r_l"], rel=0.10)
    assert ac["gain"] == pytest.approx(op["gain_dc"], rel=0.01)


def test_bandwidth_against_the_stepped_carrier(root, ac, rf):
    step = _sim(root, "det_step", ["step_mv", "rise_us", "bw_khz"])
    assert step["bw_khz"] == pytest.approx(ac["bw_khz"], rel=0.20)
    assert -step["step_mv"] == pytest.approx(rf["vout_mv"], rel=0.05)


def test_capacitance_at_det_is_the_gate_and_little_else(root):
    values = _sim(root, "det_cap", ["c_det_ff", "shift_ff"])
    assert 85 < values["c_det_ff"] < 125
    assert values["shift_ff"] == pytest.approx(values["c_det_ff"] - 119.3)


def test_load_drops_part_under_a_mismatched_load(tmp_path, op):
    # 45 Mohm across OUTN's 4.5 Mohm load takes its drop down by a factor 1.1
    shunted = _sim(_root(tmp_path, shunt=45e6), "det_op", ["ir_l_p_mv", "ir_l_n_mv", "ratio_mn1", "ratio_mn2"])
    assert shunted["ir_l_p_mv"] == pytest.approx(op["ir_l_p_mv"], rel=0.01)
    assert shunted["ir_l_n_mv"] * shunted["ratio_mn1"] / shunted["ratio_mn2"] == \
        pytest.approx(shunted["ir_l_p_mv"] / 1.1, rel=0.01)


def test_wrong_sign_reads_as_a_failure(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH, so the benches cannot run"
    swapped = _root(tmp_path, swap=True)
    rf = _sim(swapped, "det_rf", ["vout_mv", "falls"])
    assert rf["falls"] == 0 and rf["vout_mv"] < 0
    done = subprocess.run(["signoff", "sim", "signoff/detector.toml", "det_op", "--corner", "tt", "--schematic"],
                          cwd=swapped, capture_output=True, text=True, timeout=600)
    assert "OUTP - OUTN rises with DET" in done.stdout + done.stderr + "".join(
        path.read_text() for path in swapped.glob("build/signoff/detector.sim.det_op/spec/det_op/tt/*.log"))
