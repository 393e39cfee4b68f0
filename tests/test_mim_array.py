import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

import benchroot
from nespi.cells import mim_array
from nespi.cells.mim_array_params import CONFIGS, DEFAULT, MimParams, check, kit_terms, mim, placement, wiring
from nespi.layers import layer
from nespi.spiral.ngspice import SimulationError, read_values
from nespi.stack import StackError

TARGET_FF = 1323.8      # the match's series MiM at nom, doc/spiral.rst

# refusals

@pytest.mark.parametrize("params, message", [
    (MimParams(unit=1.995), r"unit = 1\.995 um is under the kit's minimum side of 2 um"),
    (MimParams(unit=30.005), r"unit = 30\.005 um is over the kit's maximum side of 30 um"),
    (MimParams(unit=12.712), r"unit = 12\.712 um is off the 5 nm grid"),
    (MimParams(unit=float("inf")), r"unit = inf"),
    (MimParams(units=5), r"units = 5 do not fit 2 rows of 2 columns \(at most 4\)"),
    (MimParams(units=0), r"units = 0 is under its minimum of 1"),
    (MimParams(rows=0, units=1), r"rows = 0 is under its minimum of 1"),
    (MimParams(columns=0, units=1), r"columns = 0 is under its minimum of 1"),
    (MimParams(rows=2.0), r"rows = 2\.0 must be a whole number"),
    (MimParams(ring=1), r"ring = 1 must be true or false"),
    (MimParams(device="nokit"), r"device = 'nokit' is not a MiM the array draws; use cap_mim_m3_1"),
], ids=["unit_small", "unit_large", "unit_off_grid", "unit_inf", "units_over", "units_zero", "rows_zero",
        "columns_zero", "rows_float", "ring_int", "nokit"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        check(params)


@pytest.mark.parametrize("params", [MimParams(unit=2.0), MimParams(unit=30.0), MimParams(units=1),
                                    MimParams(rows=1, columns=1, units=1, ring=False)])
def test_accepts_the_limits(params):
    check(params)


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(StackError, match="nokit/libs.tech/magic/nokit.tcl"):
        mim("cap_mim_m3_1", pdk_root=str(tmp_path), pdk="nokit")


@pytest.mark.parametrize("sides, limits", [("wmin 2.0 lmin 3.0 wmax 30.0 lmax 20.0", (3.0, 20.0)),
                                           ("wmin 3.0 lmin 2.0 wmax 20.0 lmax 30.0", (3.0, 20.0))])
def test_square_units_take_the_tighter_side(tmp_path, sides, limits):
    (tmp_path / "fake/libs.tech/magic").mkdir(parents=True)
    (tmp_path / "fake/libs.tech/magic/fake.tcl").write_text(
        "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n    return {" + sides + "}\n}\n")
    device = mim("cap_mim_m3_1", pdk_root=str(tmp_path), pdk="fake")
    assert (device.wmin, device.wmax) == limits


# placement and drawing

def test_ring_surrounds_the_used_units():
    grid = placement(MimParams(rows=2, columns=3, units=4))
    assert len(grid) == 4 and all(len(row) == 5 for row in grid)
    assert grid[1] == ["dummy", "TOP", "TOP", "TOP", "dummy"]
    assert grid[2] == ["dummy", "TOP", "dummy", "dummy", "dummy"]
    assert grid[0] == grid[3] == ["dummy"] * 5


def test_default_comes_within_a_percent_of_the_match():
    terms = kit_terms("nom")
    unit_ff = terms["area_cap"] * (DEFAULT.unit + terms["dw"]) ** 2 * 1e15
    assert abs(DEFAULT.units * unit_ff / TARGET_FF - 1) < 0.01


def _shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name))))


@pytest.mark.parametrize("config", sorted(CONFIGS))
def test_drawn_units_and_ports(config):
    params = CONFIGS[config]
    layout, cell, record = mim_array.draw(params)
    assert layout.top_cell().name == params.name
    capm = _shapes(cell, "capm.drawing")
    side = round(params.unit * 1000)
    assert capm.count() == sum(map(len, placement(params))) == len(record["units"])
    assert all(plate.bbox().width() == plate.bbox().height() == side for plate in capm.each())
    assert (capm - _shapes(cell, "met3.drawing")).is_empty()
    labels = {}
    for metal in ("met3", "met4"):
        for shape in cell.shapes(cell.layout().layer(*layer(f"{metal}.label"))).each():
            labels[shape.text.string] = metal
    assert labels == {"TOP": "met4", "BOT": "met3"}


def test_a_unit_short_draws_one_capm_less():
    layout, cell, _ = mim_array.draw(dataclasses.replace(DEFAULT, ring=False, units=3))
    assert layout.dbu and _shapes(cell, "capm.drawing").count() == 4


def test_netlist_puts_the_top_plate_first(tmp_path):
    text = benchroot.schematic("nespi.netlists.mim_array", tmp_path / "mim.spice")
    assert text.count("+ TOP BOT \n+ sky130_fd_pr__cap_mim_m3_1") == DEFAULT.units
    assert text.count("+ BOT BOT \n+ sky130_fd_pr__cap_mim_m3_1") == 16 - DEFAULT.units
    assert text.count("w='12.71' l='12.71'") == 16
    assert " m=" not in text


# the extracted array at tt and both MiM corners, through signoff in a root of its own

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    root = benchroot.build(tmp_path_factory.mktemp("mim_root"), "nespi_mim_array", "TOP BOT", "mim", "tb_mim.sp",
                           ["nespi.cells.mim_array"], ["nespi.netlists.mim_array"])
    figures, netlist = {}, None
    for corner in ("tt", "ss_cold", "ff_hot"):
        values, folder = benchroot.sim(root, "mim", corner, ["c_ff"])
        figures[corner] = values["c_ff"]
        netlist = netlist or (folder / "cells.spice").read_text()
    return figures, netlist


@pytest.mark.parametrize("corner, mim_corner", [("tt", "nom"), ("ss_cold", "high"), ("ff_hot", "low")])
def test_extracted_array_holds_the_hand_sum(bench, corner, mim_corner):
    figures, netlist = bench
    terms = kit_terms(mim_corner)
    units, side = DEFAULT.units, DEFAULT.unit

    # area times camimc plus perimeter times cpmimc
    area = units * side * side
    perimeter = units * 4 * side
    legacy_ff = (area * terms["camimc"] + perimeter * terms["cpmimc"]) * 1e15

    # the model simulated, area_cap (s + dw)^2 a unit, written out as the same two terms and the corners
    fringe = terms["area_cap"] * terms["dw"] / 2
    model_ff = (area * terms["area_cap"] + perimeter * fringe + units * terms["area_cap"] * terms["dw"] ** 2) * 1e15

    # TOP to BOT, and TOP to the substrate, which the bench ties to ground
    wiring_ff = (wiring(netlist, "TOP", "BOT") + wiring(netlist, "TOP", "untied_substrate")) * 1e15

    simulated = figures[corner]
    assert abs(simulated / legacy_ff - 1) < 0.02
    assert abs(simulated / model_ff - 1) < 0.02
    assert abs((simulated - wiring_ff) / model_ff - 1) < 1e-4
    assert 0 < wiring_ff < 0.012 * model_ff


# missing and garbled inputs

def test_a_log_without_the_figure_fails():
    with pytest.raises(SimulationError, match="0 lines for c_ff"):
        read_values("c_f = 1336.8\nNote: Simulation executed from .control section\n", ["c_ff"])


def test_a_garbled_figure_fails():
    with pytest.raises(SimulationError, match="0 lines for c_ff"):
        read_values("c_ff = 13x36.8\n", ["c_ff"])


NETLIST = """.subckt nespi_mim_array TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=12.71 w=12.71
Cw0 BOT TOP 4e-15
Cw1 TOP BOT 2e-15
Cw2 TOP untied_substrate 1e-15
.ends
"""


@pytest.mark.parametrize("first, second", [("TOP", "BOT"), ("BOT", "TOP")])
def test_wiring_takes_both_orders(first, second):
    assert wiring(NETLIST, first, second) * 1e15 == pytest.approx(6.0)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("4e-15", "4x-15"), "cannot be read"),
    (NETLIST.replace(".subckt", "*"), "no subcircuit"),
    (NETLIST.replace("TOP untied_substrate", "BOT untied_substrate").replace("Cw0 BOT TOP", "Cw0 BOT X")
     .replace("Cw1 TOP BOT", "Cw1 X BOT"), "net TOP has no wiring"),
])
def test_wiring_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        wiring(text, "TOP", "BOT")


def _kit(tmp_path, legacy="+ camimc=  2.00e-15  ; F/um2\n+ cpmimc = 0.19e-15 ; F/um\n"):
    combined = tmp_path / "fake/libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "rescap").mkdir()
    (combined / "continuous/models_capacitors.spice").write_text(
        ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1\n+ w=1 l=1\n"
        ".param  wc = {w+sw_cap_mim_dw*1e6}\n+ lc = {l+sw_cap_mim_dw*1e6}\n"
        "+ carea = {sw_cap_mim_ca*wc*lc*(1)}\nc1 c0  c1 c = {carea}\n.ends sky130_fd_pr__cap_mim_m3_1\n")
    (combined / "continuous/parameters_cap_nom.spice").write_text(
        ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    (combined / "rescap/res_typical__cap_typical__lin.spice").write_text(".param\n" + legacy)
    return str(tmp_path), "fake"


def test_kit_terms_from_a_small_kit(tmp_path):
    assert kit_terms("nom", *_kit(tmp_path)) == pytest.approx(
        {"area_cap": 2e-15, "dw": 0.15, "camimc": 2e-15, "cpmimc": 0.19e-15}, abs=0)


@pytest.mark.parametrize("legacy, message", [
    ("+ camimc=  2.00e-15\n", "0 readable lines for cpmimc"),
    ("+ camimc=  2.0x0e-15\n+ cpmimc = 0.19e-15\n", "0 readable lines for camimc"),
    ("+ camimc=  2.00e-15\n+ camimc=  2.10e-15\n+ cpmimc = 0.19e-15\n", "2 readable lines for camimc"),
])
def test_kit_terms_refuse_a_garbled_corner(tmp_path, legacy, message):
    with pytest.raises(StackError, match=message):
        kit_terms("nom", *_kit(tmp_path, legacy))


def test_kit_terms_refuse_a_changed_model(tmp_path):
    root, pdk = _kit(tmp_path)
    models = Path(root, pdk, "libs.tech/combined/continuous/models_capacitors.spice")
    models.write_text(models.read_text().replace("sw_cap_mim_ca*wc*lc", "sw_cap_mim_ca*wc*wc"))
    with pytest.raises(StackError, match="no longer area_cap"):
        kit_terms("nom", root, pdk)


def test_kit_terms_refuse_an_unknown_corner():
    with pytest.raises(StackError, match="MiM corner 'nokit'"):
        kit_terms("nokit")
