import math

import pytest

import benchroot
from nespi.cells import gate_cap
from nespi.spiral.ngspice import read_values

VB_TT = 0.4635      # V, the bench's VB at tt


def _binned(p0, pl, pw, pp, leff, weff):
    return p0 + pl / leff + pw / weff + pp / (leff * weff)


def test_sum_by_hand_at_tt():
    # nshort_model.27 of combined/continuous/models_fet.spice, tt, 27 C, four units of W 2.5 L 2.5 um
    w = l = 2.5e-6
    cox = 3.9 * 8.854187817e-12 / 4.148e-9
    wcv, lcv = w, l - 2 * 9.87908e-9
    leff, weff = l - 2 * 1.1932e-8, w - 2 * 2.1859e-8
    ut_nom, ut = 1.380649e-23 * 303.15 / 1.602176634e-19, 1.380649e-23 * 300.15 / 1.602176634e-19

    phi = 0.4 + ut_nom * math.log(1.7e17 / 1.45e10)
    k1 = _binned(0.587413998701035, -8.006568159283508e-9, -1.393714976011039e-7, 1.92381429195579e-13, leff, weff)
    vth = (_binned(0.533942027629884, -2.186989503445662e-8, -2.349552079177494e-8, 1.066730385522279e-13, leff, weff)
           + k1 * math.sqrt(phi) * (math.sqrt(1 + 1.0325e-7 / leff) - 1)
           + 2 * 4.148e-9 * phi / weff
           + _binned(-0.324283365527323, -2.448678831857541e-8, 2.731866969755221e-8, 3.104285936316088e-14,
                     leff, weff) * (300.15 / 303.15 - 1))
    xdep = math.sqrt(2 * 11.7 * 8.854187817e-12 * phi / (1.602176634e-19 * 1.7e23))
    nfactor = _binned(2.441503227177515, 1.143935762157604e-6, 9.015534051668424e-7, -2.96797835130488e-12, leff, weff)
    n = 1 + nfactor * 11.7 * 8.854187817e-12 / xdep / cox
    m = 1 + k1 / (2 * math.sqrt(phi))
    share = 1 / (1 + math.exp(-(VB_TT - vth + 0.17287) / (n * 3.4037 * ut)))

    # terms in fF, because approx's default absolute tolerance of 1e-12 would pass any farads
    channel = 4 * cox * wcv * lcv * share * 2 / 3 * 1e15
    body = 4 * cox * wcv * lcv * (1 - share) * (m - 1) / m * 1e15
    cgso = cgdo = 2.449068e-10     # F/m
    overlap = 4 * (cgso + cgdo) * wcv * 1e15
    fringe = 4 * 2 * 1.4067e-12 * wcv * 1e15

    found, working = gate_cap.terms(VB_TT)
    found_ff = {name: value * 1e15 for name, value in found.items()}
    assert working["bin"] == "nshort_model.27"
    assert working["vth"] == pytest.approx(vth, rel=1e-9)
    assert found_ff["channel"] == pytest.approx(channel, rel=1e-9)
    assert found_ff["body"] == pytest.approx(body, rel=1e-9)
    assert found_ff["overlap"] == pytest.approx(overlap, rel=1e-9)
    assert found_ff["overlap"] == pytest.approx(4.898, abs=0.001)
    assert found_ff["fringe"] == pytest.approx(fringe, rel=1e-9)
    assert sum(found_ff.values()) == pytest.approx(112.8, rel=1e-3)


def test_printed_terms_add_up(capsys):
    assert gate_cap.main(["--vgs", str(VB_TT)]) == 0
    printed = read_values(capsys.readouterr().out, ["channel_ff", "body_ff", "overlap_ff", "fringe_ff", "c_gate_hand_ff"])
    total = printed.pop("c_gate_hand_ff")
    assert sum(printed.values()) == pytest.approx(total, rel=1e-3)


# the bench at tt, through signoff in a project root of its own

@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    root = benchroot.build(tmp_path_factory.mktemp("gate_root"), "nespi_ccpair", "DA DB GA GB S VSS", "ccpair_gate",
                           "tb_ccpair_gate.sp", ["nespi.cells", "nespi_ccpair"], ["nespi.netlists", "nespi_ccpair"])
    return benchroot.sim(root, "ccpair_gate", "tt", ["vb_v", "c_gate_ff", "da_ratio"])[0]


def test_bench_holds_the_hand_figure_at_tt(bench_tt):
    assert bench_tt["vb_v"] == pytest.approx(VB_TT, abs=1e-3)
    found, _ = gate_cap.terms(bench_tt["vb_v"])
    hand = sum(found.values()) * 1e15
    assert bench_tt["c_gate_ff"] > 0
    assert abs(gate_cap.within(bench_tt["c_gate_ff"], hand)) < 20
    assert 1.0 < bench_tt["da_ratio"] < 1.25


# the judge

@pytest.mark.parametrize("factor", [0.8001, 1.1999])
def test_within_passes_inside_the_limit(factor):
    assert gate_cap.within(100.0 * factor, 100.0) == pytest.approx(100 * (factor - 1))


@pytest.mark.parametrize("factor", [0.7999, 1.2001])
def test_within_refuses_just_past_the_limit(factor):
    with pytest.raises(gate_cap.GateCapError, match="past 20 %"):
        gate_cap.within(100.0 * factor, 100.0)


@pytest.mark.parametrize("simulated, hand", [(-107.8, 112.8), (107.8, 0.0), (float("nan"), 112.8), (None, 112.8)])
def test_within_refuses_a_figure_that_is_not_a_capacitance(simulated, hand):
    with pytest.raises(ValueError, match="not a positive number"):
        gate_cap.within(simulated, hand)


# missing and garbled model files

MODEL = """.subckt sky130_fd_pr__nfet_01v8 d g s b
.model nshort_model.1 nmos
+ lmin = 2E-6 lmax = 4E-6 wmin = 1E-6 wmax = 3E-6 binunit = 2
+ toxe = TOXE epsrox = 3.9 dlc = 9.87908E-9 dwc = 0 lint = 1.1932E-8 wint = 2.1859E-8
+ tnom = 30 ndep = 1.7E17 vth0 = 0.53 k1 = 0.58 lpe0 = 1E-7 k3 = 2 w0 = 0 kt1 = -0.32
+ nfactor = 2.4 voffcv = -0.17 noff = 3.4 cgso = {2.449068E-10/ratio} cgdo = 2.449068E-10 cf = 1.4E-12
.ends sky130_fd_pr__nfet_01v8
"""


def _files(tmp_path, toxe="4.148E-9", ratio=".param ratio = 1\n"):
    (tmp_path / "models.spice").write_text(MODEL.replace("TOXE", toxe))
    (tmp_path / "global.spice").write_text(ratio)
    (tmp_path / "corner.spice").write_text("* tt\n")
    return {"models": tmp_path / "models.spice", "global": tmp_path / "global.spice",
            "corner": tmp_path / "corner.spice"}


def test_a_small_model_reads(tmp_path):
    found, working = gate_cap.terms(VB_TT, files=_files(tmp_path))
    assert working["bin"] == "nshort_model.1"
    assert all(value > 0 for value in found.values())


def test_a_bias_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(gate_cap.GateCapError, match="not a bias"):
        gate_cap.terms(float("nan"), files=_files(tmp_path))


def test_a_missing_model_file_fails(tmp_path):
    files = _files(tmp_path)
    files["models"].unlink()
    with pytest.raises(gate_cap.GateCapError, match="models.spice: cannot read"):
        gate_cap.terms(VB_TT, files=files)


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(gate_cap.GateCapError, match="nokit/libs.tech/combined/continuous/models_fet.spice"):
        gate_cap.terms(VB_TT, files=gate_cap.model_files(pdk_root=str(tmp_path), pdk="nokit"))


def test_a_garbled_value_fails_naming_file_and_parameter(tmp_path):
    with pytest.raises(gate_cap.GateCapError, match=r"models.spice: bin nshort_model.1 toxe = '4.1x48E-9' cannot be read"):
        gate_cap.terms(VB_TT, files=_files(tmp_path, toxe="4.1x48E-9"))


@pytest.mark.parametrize("old, new, message", [
    ("toxe = TOXE ", "", "models.spice: bin nshort_model.1 has no toxe"),
    ("wmax = 3E-6", "wmax = 2E-6", "0 bins of sky130_fd_pr__nfet_01v8 hold W 2.5 um"),
    ("binunit = 2", "binunit = 2 llc = 1E-9", "sets llc = 1e-09, which the sum leaves out"),
], ids=["missing_parameter", "no_bin_for_the_size", "bin_term_left_out"])
def test_a_model_the_sum_cannot_use_fails(tmp_path, old, new, message):
    files = _files(tmp_path)
    files["models"].write_text(MODEL.replace(old, new))
    with pytest.raises(gate_cap.GateCapError, match=message):
        gate_cap.terms(VB_TT, files=files)


def test_an_undefined_global_parameter_fails(tmp_path):
    with pytest.raises(gate_cap.GateCapError, match="parameter ratio is not defined"):
        gate_cap.terms(VB_TT, files=_files(tmp_path, ratio="* nothing\n"))
