import dataclasses

import klayout.db as db
import pytest

import benchroot
from nespi.cells import xres_array, xres_model
from nespi.cells.xres_params import DEFAULT, Params, check, lmin, unit_nets, widths
from nespi.layers import layer
from nespi.original import copies
from nespi.spiral.ngspice import SimulationError, read_values
from nespi.stack import StackError

FIGURES = ["r_kohm", "cold_rise_pct", "hot_fall_pct"]

# refusals

def test_the_kit_widths_are_read_from_its_model_file():
    assert list(widths()) == [0.35, 0.69, 1.41, 2.85, 5.73]


def test_a_width_the_kit_does_not_offer_is_refused_with_the_list():
    with pytest.raises(ValueError, match=r"w = 0\.36 um .* offers 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um"):
        check(Params(w=0.36))
    check(Params(w=0.69))


def test_length_at_kit_minimum():
    # the kit's lmin is 0.5 um; Magic's 0.35 um body rule on the bar less 0.16 um of contact wants 0.51 um
    assert lmin("sky130_fd_pr__res_xhigh_po_0p35") == 0.51
    with pytest.raises(ValueError, match=r"l = 0\.505 um is under the minimum of 0\.51 um"):
        check(Params(l=0.505))
    check(Params(l=0.51))



@pytest.mark.parametrize("rules, message", [
    ("  width uhrpoly 350 \"x\"\n", "no uhrpoly width rule or no sky130_fd_pr__res_xhigh_po_0p35 device line"),
    ("  width uhrpoly 350 \"x\"\n device rsubcircuit sky130_fd_pr__res_xhigh_po_0p35 uhrpoly \\\n\txpc l=l+0.16\n", None),
], ids=["device_line_missing", "both_there"])
def test_magic_rules_without_the_body_rule_fail(tmp_path, rules, message):
    magic = tmp_path / "kit/libs.tech/magic"
    magic.mkdir(parents=True)
    (magic / "kit.tcl").write_text("proc sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults {} {\n"
                                   "    return {w 0.350 l 0.50 lmin 0.50 class resistor}\n}\n")
    (magic / "kit.tech").write_text(rules)
    if message:
        with pytest.raises(StackError, match=message):
            lmin("sky130_fd_pr__res_xhigh_po_0p35", str(tmp_path), "kit")
    else:
        assert lmin("sky130_fd_pr__res_xhigh_po_0p35", str(tmp_path), "kit") == 0.51

@pytest.mark.parametrize("field, value, message", [
    ("units", 0, "units = 0 is under its minimum of 1"),
    ("units", 2.0, "units = 2.0 must be a whole number"),
    ("dummies", 0, "dummies = 0 is under its minimum of 1"),
    ("l", 18.331, "off the 5 nm grid"),
    ("l", float("nan"), "must be a positive, finite number"),
    ("connection", "ladder", "must be one of series, parallel"),
])
def test_bad_input_is_refused(field, value, message):
    with pytest.raises(ValueError, match=message):
        check(dataclasses.replace(DEFAULT, **{field: value}))


def test_one_unit_and_one_dummy_pass():
    check(Params(units=1, dummies=1))


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(StackError, match="nokit/libs.tech/combined/rescap"):
        check(DEFAULT, pdk_root=str(tmp_path), pdk="nokit")


@pytest.mark.parametrize("order", [("0p35", "5p73"), ("5p73", "0p35")])
def test_widths_come_back_in_order_whatever_the_file_order(tmp_path, order):
    folder = tmp_path / "kit/libs.tech/combined/rescap"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_pr__model__res.model.spice").write_text("".join(
        f".subckt sky130_fd_pr__res_xhigh_po_{size} r0 r1 sub\n.ends\n" for size in order))
    assert list(widths(str(tmp_path), "kit")) == [0.35, 5.73]


# nets

@pytest.mark.parametrize("units", [1, 2, 3, 4])
def test_series_links_alternate_and_end_on_p_and_n(units):
    nets = unit_nets(Params(units=units, dummies=2))
    assert nets[:2] == nets[-2:] == [("VSS", "VSS")] * 2
    active = nets[2:-2]
    assert active[0][0] == "P"
    assert "N" in active[-1]
    for k in range(units - 1):
        side = 1 if k % 2 == 0 else 0
        assert active[k][side] == active[k + 1][side] == f"L{k + 1}"


def test_parallel_units_share_p_on_top_and_n_below():
    assert unit_nets(Params(units=3, connection="parallel"))[1:-1] == [("P", "N")] * 3


# layout

def _shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*layer(name)))).merged()


@pytest.mark.parametrize("p", [DEFAULT, Params(w=2.85, l=3.0, units=3, connection="parallel", dummies=2)],
                         ids=["default", "wide_parallel"])
def test_bars_are_straight_identical_and_labelled(p):
    layout, cell, record = xres_array.draw(p)
    bodies = list(_shapes(cell, "poly.res").each())
    assert len(bodies) == p.units + 2 * p.dummies
    assert {(body.bbox().width(), body.bbox().height()) for body in bodies} == {(round(p.w * 1000), round(p.l * 1000))}
    assert all(body.is_box() for body in _shapes(cell, "poly.drawing").each())
    labels = {shape.text.string for shape in cell.shapes(layout.find_layer(*layer("met1.label"))).each()}
    assert labels == {"P", "N", "VSS"}
    assert [(unit["top"], unit["bottom"]) for unit in record["units"][0]] == unit_nets(p)


def test_no_kit_cell_is_copied(tmp_path):
    path = tmp_path / "nespi_xres_array.gds"
    xres_array.write(path)
    assert copies(path) == []


def test_the_schematic_has_one_instance_per_drawn_unit(tmp_path):
    text = benchroot.schematic("nespi.netlists.xres_array", tmp_path / "nespi_xres_array.spice")
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == DEFAULT.units + 2 * DEFAULT.dummies
    assert text.count("l='18.33'") == DEFAULT.units + 2 * DEFAULT.dummies


# the hand calculation

def test_sum_by_hand_at_tt():
    found = xres_model.terms(DEFAULT)
    sheet = found["rs"]                              # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs at tt
    squares = found["leff"] / found["width"]         # l less 0.0592 um, over w less 0.056 um and the narrow-bar term
    body = sheet * squares
    head = found["rhead"]                            # each end, 188.2 / (width + 1.41)
    assert sheet == 2000.0
    assert found["leff"] == pytest.approx(18.33 - 0.0592)
    assert found["width"] == pytest.approx(0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    assert head == pytest.approx(188.2 / (found["width"] + 1.41))
    assert body == pytest.approx(found["rbody"], rel=1e-12)

    # the model's temperature coefficients about its tnom of 25 C
    dt = 27.0 - found["tnom_body"]
    body_27 = body * (1 + found["tc1_body"] * dt + found["tc2_body"] * dt ** 2)
    head_27 = head * (1 + found["tc1_head"] * dt + found["tc2_head"] * dt ** 2)
    total = DEFAULT.units * (body_27 + 2 * head_27)
    assert total == pytest.approx(xres_model.resistance(DEFAULT, 27.0), rel=1e-12)
    assert total == pytest.approx(537.3e3, rel=1e-4)
    assert DEFAULT.units * (body + 2 * head) == pytest.approx(540e3, rel=1e-3)


def test_the_model_falls_as_it_warms():
    r = {temp: xres_model.resistance(DEFAULT, temp) for temp in (-40.0, 27.0, 85.0)}
    assert r[-40.0] > r[27.0] > r[85.0]


# the bench at tt, through signoff in a project root of its own

@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    root = benchroot.build(tmp_path_factory.mktemp("xres_root"), "nespi_xres_array", "P N VSS", "xres", "tb_xres.sp",
                           ["nespi.cells.xres_array"], ["nespi.netlists.xres_array"])
    return benchroot.sim(root, "xres", "tt", FIGURES)[0]


def test_bench_holds_the_hand_figure_at_tt(bench_tt):
    hand = xres_model.resistance(DEFAULT, 27.0) / 1e3
    assert abs(bench_tt["r_kohm"] / hand - 1) < 0.02
    assert abs(bench_tt["r_kohm"] / 540 - 1) < 0.01


# ngspice 45 turns a resistor whose r depends on v() into a B source and drops
# the model's tc1 and tc2 (skywater-pdk issue 169), so the kit's body is flat
# over temperature in simulation. strict: this fails loudly once that changes.
@pytest.mark.xfail(strict=True, reason="ngspice drops the res_xhigh_po body's tc1 and tc2")
def test_bench_falls_as_it_warms(bench_tt):
    assert bench_tt["cold_rise_pct"] > 1
    assert bench_tt["hot_fall_pct"] > 1


# missing and garbled inputs

def test_an_ngspice_output_without_the_figure_fails():
    with pytest.raises(SimulationError, match="0 lines for r_kohm"):
        read_values("cold_rise_pct = 1.0\nhot_fall_pct = 1.0\n", FIGURES)


def test_an_ngspice_output_with_the_figure_twice_fails():
    with pytest.raises(SimulationError, match="2 lines for r_kohm"):
        read_values("r_kohm = 539.9\nr_kohm = 540.1\ncold_rise_pct = 1\nhot_fall_pct = 1\n", FIGURES)


def _files(tmp_path, old="", new=""):
    files = xres_model.model_files()
    for key, path in files.items():
        copy = tmp_path / path.name
        copy.write_text(path.read_text().replace(old, new) if key == "models" else path.read_text())
        files[key] = copy
    return files


def test_a_copy_of_the_kit_files_reads_the_same(tmp_path):
    assert xres_model.resistance(files=_files(tmp_path)) == xres_model.resistance()


def test_a_missing_model_file_fails(tmp_path):
    files = _files(tmp_path)
    files["res"].unlink()
    with pytest.raises(xres_model.ModelError, match="parameters_res_nom.spice: cannot read"):
        xres_model.terms(files=files)


@pytest.mark.parametrize("old, new, message", [
    ("+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/", "+ rbody0 = {leff*sw_sky130_fd_pr__res_xhigh_po_rs/",
     "rbody0 of sky130_fd_pr__res_xhigh_po is not RS"),
    (".model resbody r tc1", ".model resbodx r tc1", "no .model resbody"),
    ("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6", ".model resbody has no tnom"),
    ("rhead0 = {188.2/", "rhead0 = {188.2x/", "rhead0 = .* cannot be read"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  sky130_fd_pr__res_xhigh r0", "no subcircuit"),
], ids=["body_not_a_sum", "no_body_model", "no_tnom", "garbled_head", "no_subcircuit"])
def test_a_model_the_sum_cannot_use_fails(tmp_path, old, new, message):
    files = _files(tmp_path, old, new)
    assert files["models"].read_text() != xres_model.model_files()["models"].read_text()
    with pytest.raises(xres_model.ModelError, match=message):
        xres_model.terms(files=files)


def test_a_kit_that_is_not_there_fails_in_the_sum(tmp_path):
    with pytest.raises(xres_model.ModelError, match="nokit/libs.tech/combined/continuous/models_resistors.spice"):
        xres_model.terms(files=xres_model.model_files(pdk_root=str(tmp_path), pdk="nokit"))
