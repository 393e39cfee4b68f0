import dataclasses
import math

import pytest

from nespi import cli
from nespi.spiral import netlist
from nespi.spiral.layout import Params
from nespi.spiral.model import Geometry, PiModel, greenhouse_self, skin_factor, wheeler

from conftest import FIRST_CUT


def test_wheeler_by_hand(stack):
    # coil article example: N = 3, w = 10 um, s = 2 um, dout = 209.5 um
    d_out = 209.5
    d_in = 209.5 - 2 * (3 * 10 + 2 * 2)          # 141.5
    d_avg = (209.5 + 141.5) / 2                  # 175.5
    fill = (209.5 - 141.5) / (209.5 + 141.5)     # 0.193732
    hand = 2.25 * 4e-7 * math.pi * 3 ** 2 * d_avg * 1e-6 / (1 + 3.55 * fill)
    assert hand * 1e9 == pytest.approx(2.6459, rel=1e-4)
    assert wheeler(3, d_out, d_in) * 1e9 == pytest.approx(hand * 1e9, rel=1e-9)

    coil = PiModel(Geometry.from_params(Params(n=3, w=10, s=2, r=104.75), stack), stack)
    assert coil.l_wheeler * 1e9 == pytest.approx(hand * 1e9, rel=1e-9)
    assert coil.ls * 1e9 == pytest.approx((hand + coil.l_leads) * 1e9, rel=1e-12)


def test_lead_inductance_by_hand():
    # eq. 6.1 for a 30 um lead, 10 um wide, 1.2 um thick
    l, wt = 30.0, 11.2
    hand = 0.0002 * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l)) * 1e-9
    assert hand * 1e12 == pytest.approx(13.82, rel=1e-3)
    assert greenhouse_self(30.0, 10.0, 1.2) * 1e12 == pytest.approx(hand * 1e12, rel=1e-9)
    assert greenhouse_self(0.0, 10.0, 1.2) == 0.0


def test_rs_dc_is_sheet_times_squares(model, stack):
    m5, m4 = stack.met5, stack.met4
    assert (m5.rsh, m5.dw, m4.rsh, m4.dw) == pytest.approx((0.0275, 0.045, 0.046, 0.0125))

    # turns from their mid apothems 185 - 12k um, leads of 30 and 28 um, a 106 um
    # underpass and two via4 arrays of 36 cuts
    spiral = sum(16 * math.tan(math.pi / 8) * (185 - 12 * k) for k in range(8))
    squares5 = (spiral + 30.0 + 28.0) / (10.0 - 0.09)
    squares4 = 106.0 / (10.0 - 0.025)
    hand = 0.0275 * squares5 + 0.046 * squares4 + 2 * 0.38 / 36
    assert model.r_dc(27.0) == pytest.approx(hand, rel=1e-9)


def test_first_cut_rdc_regression_pin(model):
    # regression pin: the same code's figure, held against the hand sum above
    assert model.r_dc(27.0) == pytest.approx(21.71, abs=0.01)


def test_rs_follows_the_kit_temperature_coefficients(model):
    ratio = (model.r_dc(85.0) - model.r_via) / (model.r_dc(27.0) - model.r_via)
    assert ratio == pytest.approx(1 + 3.5e-3 * 58 - 7.5e-7 * 58 ** 2, rel=2e-3)


def test_skin_factor():
    # small t/delta: Rs/Rdc -> 1 + x^4/180
    assert skin_factor(0.0, 1.2, 10.0, 3.3e-8) == 1.0
    low = skin_factor(1e6, 1.2, 10.0, 3.3e-8)
    assert low == pytest.approx(1.0, abs=1e-6)
    delta = math.sqrt(3.3e-8 / (math.pi * 0.85e9 * 4e-7 * math.pi)) * 1e6
    x = 1.2 / ((1.2 / 10.0) ** (1 / 3) * delta)
    assert skin_factor(0.85e9, 1.2, 10.0, 3.3e-8) == pytest.approx(1 + x ** 4 / 180, rel=1e-5)
    assert skin_factor(3e9, 1.2, 10.0, 3.3e-8) > skin_factor(0.85e9, 1.2, 10.0, 3.3e-8)


def test_single_ended_shunt_is_half_the_differential(model):
    # Differential ports see the two shunts in series, single-ended only the one at P1.
    low = 1e7
    w = 2 * math.pi * low
    y = model.y_matrix(low)
    series = 1 / (model.rs(low) + 1j * w * model.ls) + 1j * w * model.cp
    shield = 1 / (1 / (1j * w * model.cox1) + model.rsub1 / (1 + 1j * w * model.rsub1 * model.csub1))
    bare = 1 / (1 / (1j * w * model.coxb1) + model.rbare1 / (1 + 1j * w * model.rbare1 * model.cbare1))
    assert y[0, 0] - series == pytest.approx(shield + bare)

    single = y[0, 0] + y[0, 1]
    differential = single * (y[1, 1] + y[1, 0]) / (single + y[1, 1] + y[1, 0])
    c1, c2 = model.cox1 + model.coxb1, model.cox2 + model.coxb2
    assert single.imag / w * 1e15 == pytest.approx(c1 * 1e15, rel=1e-3)
    assert differential.imag / single.imag == pytest.approx(c2 / (c1 + c2), rel=1e-3)
    assert differential.imag / single.imag == pytest.approx(0.5, abs=0.02)

    figures = model.figures(low)
    assert figures["l_diff"] == pytest.approx(model.ls, rel=0.01)
    assert figures["l_se"] == pytest.approx(model.ls, rel=0.01)


def _q_by_hand(model, f=0.85e9):
    """Differential and single-ended Q from the elements, by series and parallel sums."""
    w = 2 * math.pi * f

    def shunt(cox, r, c):
        return 1 / (1j * w * cox) + 1 / (1 / r + 1j * w * c)

    series = 1 / (1 / (model.rs(f) + 1j * w * model.ls) + 1j * w * model.cp)
    ports = [1 / (1 / shunt(model.cox1, model.rsub1, model.csub1) + 1 / shunt(model.coxb1, model.rbare1, model.cbare1)),
             1 / (1 / shunt(model.cox2, model.rsub2, model.csub2) + 1 / shunt(model.coxb2, model.rbare2, model.cbare2))]
    z_diff = 1 / (1 / series + 1 / (ports[0] + ports[1]))
    z_se = 1 / (1 / series + 1 / ports[0])
    return z_diff.imag / z_diff.real, z_se.imag / z_se.real


def test_first_cut_figures_regression_pin(model):
    # regression pins: the first cut's figures from the same code, with the
    # independent sum of the elements in test_first_cut_q_by_hand beside them
    figures = model.figures()
    assert model.ls * 1e9 == pytest.approx(23.99, abs=0.01)
    assert figures["q_diff"] == pytest.approx(4.86, abs=0.01)
    assert figures["q_se"] == pytest.approx(4.02, abs=0.01)
    assert figures["q_diff"] > figures["q_se"]
    assert figures["l_se"] > figures["l_diff"] > model.ls


@pytest.mark.parametrize("f", [0.85e9, 2e9])
def test_first_cut_q_by_hand(model, f):
    q_diff, q_se = _q_by_hand(model, f)
    figures = model.figures(f)
    assert figures["q_diff"] == pytest.approx(q_diff, rel=1e-9)
    assert figures["q_se"] == pytest.approx(q_se, rel=1e-9)


def test_shield_lowers_the_shunt_loss(stack):
    shielded = PiModel(Geometry.from_params(FIRST_CUT, stack), stack)
    bare = PiModel(Geometry.from_params(dataclasses.replace(FIRST_CUT, shield=False), stack), stack)
    assert shielded.rsub1 < bare.rsub1
    assert shielded.figures()["q_se"] > bare.figures()["q_se"]


def test_shield_resistance_counts(model):
    # Cox straight to VSS, as a plain extraction would write it, hides the shield's
    # loss: on the first cut it reads single-ended Q 3.7 % high and differential 2.0 %.
    tied = PiModel(model.geometry, model.stack)
    tied.rsub1 = tied.rsub2 = 1e-6
    poor = PiModel(model.geometry, model.stack)
    poor.rsub1 = poor.rsub2 = 60.0
    ours, lossless = model.figures(), tied.figures()
    assert lossless["q_se"] / ours["q_se"] - 1 == pytest.approx(0.037, abs=0.005)
    assert lossless["q_diff"] / ours["q_diff"] - 1 == pytest.approx(0.020, abs=0.005)
    assert ours["q_se"] > poor.figures()["q_se"]


def test_extraction_ends_cox_on_the_shield_nodes(model):
    text = netlist.extracted(model, "test")
    assert "xL1 P1 P2 VSS S1 S2 inductor" in text
    assert f"Cox1 P1 S1 {model.cox1:.6g}" in text and f"Cox2 P2 S2 {model.cox2:.6g}" in text
    subckt = netlist.model_subckt(model, "test")
    assert ".subckt inductor P1 P2 VSS S1 S2" in subckt
    assert "Rsub1 S1 VSS" in subckt and "Csub1 S1 VSS" in subckt
    assert "sky130_fd_pr__res_generic_m5 w=10.0000 l=7581.7650" in subckt
    assert "sky130_fd_pr__res_generic_m4 w=10.0000 l=106.0000" in subckt
    assert " m=" not in subckt + text


def test_measured_geometry_gives_the_same_model(tmp_path, stack):
    from nespi.spiral import layout
    from nespi.spiral.measure import measure

    params = Params(n=5, w=6, s=1.6, r=120)
    layout.write(tmp_path / "coil.gds", params, stack)
    measured = Geometry.from_measurement(measure(tmp_path / "coil.gds"))
    drawn = Geometry.from_params(params, stack)
    assert measured == drawn
    assert PiModel(measured, stack).ls == PiModel(drawn, stack).ls


def test_garbled_measurement_is_refused():
    with pytest.raises(ValueError, match="measurement lacks or garbles"):
        Geometry.from_measurement({"n": 8, "w": 10})


def test_cli_prints_elements_and_figures(capsys, tmp_path):
    spice, extracted = tmp_path / "inductor.spice", tmp_path / "nespi_spiral.spice"
    assert cli.main(["spiral", "model", "--spice", str(spice), "--extracted", str(extracted)]) == 0
    out = capsys.readouterr().out
    for name in ("Ls_nH", "Rs_ohm", "Cp_fF", "Cox1_fF", "Rsub1_ohm", "Csub1_fF", "differential", "single-ended"):
        assert name in out
    assert spice.read_text().startswith("* inductor")
    assert ".subckt nespi_spiral P1 P2 VSS" in extracted.read_text()


def test_cli_refuses_bad_geometry(capsys):
    assert cli.main(["spiral", "model", "--w", "1.5"]) == 2
    assert "w = 1.5 um is under met5's minimum width" in capsys.readouterr().err


def test_shield_resistance_by_hand(model):
    # frame: met1 and li1 bars of 5 um in parallel, fed along 4 (195 + 2.5) um a side, tied at one end
    per_um = 1 / (5 / 0.125 + 5 / 12.8)
    assert model.r_frame == pytest.approx(per_um * 4 * 197.5 / 6, rel=1e-9)
    # strips: one under the flat runs 94 um under metal, 5 um from the frame,
    # and 4 quadrants of 78 such strips lie under the flats
    one = 48.2 / 1.5 * (5 + 94 / 3)
    assert one / (4 * 78) == pytest.approx(3.74, abs=0.01)
    assert 0.65 < model.r_strips / (one / (4 * 78)) < 1.0
    assert model.rsub1 == model.rsub2 == pytest.approx(2 * (model.r_strips + model.r_frame))


def test_shield_capacitance_by_hand(model):
    # The silicon under the 390 um square shield, 80 um deep, sets Csub. The strips
    # run on under the frame's contacts, which adds 3 %, and the poly in series
    # takes 1 % back.
    silicon = 8.854e-12 * 11.7 * (390e-6) ** 2 / 80e-6
    assert silicon * 1e15 == pytest.approx(197, rel=0.01)
    assert 2 * model.csub1 * 1e15 == pytest.approx(silicon * 1e15, rel=0.03)


def test_cp_by_hand(model):
    # centreline length of each turn: 16 tan(22.5 deg) times its mid apothem, 185 - 12k um
    lengths = [16 * math.tan(math.pi / 8) * (185 - 12 * k) for k in range(8)]
    total = sum(lengths)
    assert total == pytest.approx(7581.77, abs=0.01)

    # A crossing is 10 x 10 um of met5 over met4 with both fringes, and sits near
    # the end of the turn it crosses, about 41 um before the jog, at the voltage of
    # the turns inside it.
    crossing = 10 * 10 * 68.33 + 2 * 10 * 82.82 + 2 * 10 * 46.98
    shares = [(sum(lengths[k + 1:]) + 41) / total for k in range(7)]
    underpass = crossing * sum(share ** 2 for share in shares)

    # Neighbouring turns 2 um apart, 155 aF/um over (2 + 0.5) um of met5 sidewall,
    # along the inner edge of the outer turn, at one turn's share of the voltage.
    side = 155 / (2 + 0.5)
    gaps = sum(side * 16 * math.tan(math.pi / 8) * (190 - 12 * k - 11) * (lengths[k] / total) ** 2
               for k in range(7))

    # each term on its own, so that a part that is lost cannot hide in the sum
    assert underpass * 1e-3 == pytest.approx(17.07, abs=0.01)
    assert gaps * 1e-3 == pytest.approx(7.54, abs=0.01)
    # in aF, because approx's default absolute tolerance of 1e-12 would swallow farads
    assert model.cp_underpass * 1e18 == pytest.approx(underpass, rel=0.03)
    assert model.cp_turns * 1e18 == pytest.approx(gaps, rel=0.03)
    assert model.cp == model.cp_underpass + model.cp_turns


def test_cox_by_port_by_hand(model, stack):
    # Each port takes half of the coil over the shield, and P2 the met4 underpass
    # too, 106 x 10 um over poly with both fringes.
    underpass = 106.0 * (10.0 * 10.01 + 2 * 38.11)
    assert (stack.met4_area_poly, stack.met4_fringe_poly) == pytest.approx((10.01, 38.11))
    assert (model.cox2 - model.cox1) * 1e18 == pytest.approx(underpass, rel=1e-6)

    # the leads, 30 um at P1 and 28 um at P2, over the bare substrate
    lead = 10.0 * stack.met5_area_sub + 2 * stack.met5_fringe_sub
    assert (model.coxb1 - model.coxb2) * 1e18 == pytest.approx(2.0 * lead, rel=1e-6)


def test_half_the_strips_lower_single_ended_q(tmp_path, stack):
    from nespi.layers import layer
    from nespi.spiral import layout
    from nespi.spiral.measure import measure

    # every other strip of each quadrant, so the slots grow from 0.5 to 2.5 um
    drawing, cell, _ = layout.draw(FIRST_CUT, stack)
    poly = cell.shapes(drawing.layer(*layer("poly.drawing")))
    for shape in list(poly.each()):
        middle = shape.bbox().center()
        across = middle.y if abs(middle.x) > abs(middle.y) else middle.x
        if (across - 250) // 2000 % 2:
            poly.erase(shape)
    drawing.write(str(tmp_path / "half.gds"))
    half = PiModel(Geometry.from_measurement(measure(tmp_path / "half.gds")), stack)
    full = PiModel(Geometry.from_params(FIRST_CUT, stack), stack)

    assert half.geometry.shield.strips == 384 and full.geometry.shield.strips == 768
    assert half.shield_cover() == pytest.approx(full.shield_cover(), rel=0.01)
    # The silicon under the covered extent, in series with the poly, sets Csub, and
    # closing the 2.5 um slots leaves that extent as it was.
    assert half.geometry.shield.extent == pytest.approx(full.geometry.shield.extent, rel=0.01)
    assert half.csub1 * 1e15 == pytest.approx(full.csub1 * 1e15, rel=0.01)
    assert half.r_strips == pytest.approx(2 * full.r_strips, rel=0.1)
    assert half.r_frame == pytest.approx(full.r_frame)
    assert half.figures()["q_se"] < full.figures()["q_se"]


def test_missing_poly_couples_to_the_substrate(tmp_path, stack):
    from nespi.layers import layer
    from nespi.spiral import layout
    from nespi.spiral.measure import measure

    # the right quadrant's strips taken out, a quarter of the coil left bare
    drawing, cell, _ = layout.draw(FIRST_CUT, stack)
    poly = cell.shapes(drawing.layer(*layer("poly.drawing")))
    for shape in list(poly.each()):
        middle = shape.bbox().center()
        if middle.x > abs(middle.y):
            poly.erase(shape)
    drawing.write(str(tmp_path / "three.gds"))
    three = PiModel(Geometry.from_measurement(measure(tmp_path / "three.gds")), stack)
    full = PiModel(Geometry.from_params(FIRST_CUT, stack), stack)
    bare = PiModel(Geometry.from_params(dataclasses.replace(FIRST_CUT, shield=False), stack), stack)

    assert three.shield_cover() == pytest.approx(0.75 * full.shield_cover(), rel=0.01)
    assert three.coxb1 > 10 * full.coxb1
    assert bare.figures()["q_se"] < three.figures()["q_se"] < full.figures()["q_se"]


def test_silicon_resistance_left_out(model, stack):
    # The silicon under the shield is a capacitor only. Its resistance, rho depth / A
    # with the thesis's substrate, in series with that capacitance barely moves Q.
    f = 0.85e9
    w = 2 * math.pi * f
    area = model.geometry.shield.extent * 1e-12
    depth = stack.substrate_depth * 1e-6
    r_silicon = stack.substrate_resistivity * depth / area
    c_silicon = 8.854e-12 * 11.7 * area / depth
    assert r_silicon == pytest.approx(65.3, abs=0.1)
    c_poly = 1 / (1 / (2 * model.csub1) - 1 / c_silicon)

    def q_se(series_r):
        branch = 1 / (1j * w * c_poly / 2) + 1 / (1j * w * c_silicon / 2) + 2 * series_r
        shield = 1 / (1 / model.rsub1 + 1 / branch)
        z = 1 / (1 / (model.rs(f) + 1j * w * model.ls) + 1j * w * model.cp
                 + 1 / (1 / (1j * w * model.cox1) + shield) + model.bare_shunt(1, f))
        return z.imag / z.real, shield.real

    (q_without, r_without), (q_with, r_with) = q_se(0.0), q_se(r_silicon)
    assert q_without == pytest.approx(model.figures()["q_se"], rel=1e-6)
    assert abs(r_with / r_without - 1) < 0.001
    assert abs(q_with / q_without - 1) < 0.0001

    # the same 65 ohm across the shield instead would take 8 to 9 % off its resistance
    across = 1 / (1 / model.rsub1 + 1 / (2 * r_silicon))
    assert 0.08 < 1 - across / model.rsub1 < 0.09


# Inputs past the model's range are refused, naming the parameter and its range.
@pytest.mark.parametrize("arguments, words", [
    (["--r", "1e9"], ["r = 1e+09 um", "at most 208.66 um"]),
    (["--r", "208.665"], ["r = 208.665 um", "200000 um2"]),
    (["--freq", "-1"], ["freq = -1.0 Hz", "1 MHz to 10 GHz"]),
    (["--freq", "0"], ["freq = 0.0 Hz", "1 MHz"]),
    (["--freq", "10.001e9"], ["freq = 10001000000.0 Hz", "to 10 GHz"]),
    (["--temp", "nan"], ["temp = nan C", "-40 to 100 C"]),
    (["--temp", "1e6"], ["temp = 1000000.0 C", "-40 to 100 C"]),
    (["--temp", "-40.5"], ["temp = -40.5 C", "-40 to 100 C"]),
    (["--temp", "100.5"], ["temp = 100.5 C", "-40 to 100 C"]),
], ids=lambda value: " ".join(value) if isinstance(value, list) and value[0].startswith("--") else None)
def test_cli_refuses_out_of_range(capsys, arguments, words):
    assert cli.main(["spiral", "model"] + arguments) == 2
    error = capsys.readouterr().err
    for word in words:
        assert word in error, error


@pytest.mark.parametrize("arguments", [["--r", "208.66"], ["--freq", "10e9"], ["--temp", "-40"], ["--temp", "100"]],
                         ids=" ".join)
def test_cli_takes_the_range_edges(capsys, arguments):
    assert cli.main(["spiral", "model"] + arguments) == 0


def test_measured_lists_are_held():
    from nespi.spiral.model import _numbers

    assert _numbers([1, 2.5], "rays.up.widths", 2) == [1.0, 2.5]
    for values in ([1.0], [1.0, 2.0, 3.0], [1.0, math.nan], [math.nan, 1.0], [1.0, "2"], "12"):
        with pytest.raises(ValueError, match="rays.up.widths"):
            _numbers(values, "rays.up.widths", 2)
