import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import benchroot
from nespi import temperature_benches, xres_temperature
from nespi.bias_measure import MeasureError
from nespi.cells import xres_model
from nespi.cells.xres_params import DEFAULT, Params
from nespi.spiral.ngspice import SimulationError, kit_library, read_values, run
from nespi.xres_temperature import ScaleError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/xres_temperature"
BOLTZMANN = 1.380649e-23

# the review's bar, one detector load unit
BAR = Params(w=0.35, l=38.16, units=1)

# the kit's library section of each resistor corner, transistors at tt
SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}

# the .spiceinit lines that signoff writes for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

BAR_NETLIST = """* one bar
.subckt bar R0 R1 SUB
X0 R0 R1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=38.16
.ends bar
"""


def _card(res):
    return xres_model.terms(BAR, xres_model.model_files("tt", res))


def _run(folder, deck, noisy=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + ["set enable_noisy_r"] * noisy) + "\n")
    return run(deck, folder)


def _bar_deck(res, temp, netlist):
    """The kit bar at 10 mV with its heads and body read apart, its capacitance with both ends tied, and a plain
    resistor chain with the cards' coefficients."""
    card = _card(res)
    return f"""* bar at {temp} C, resistor corner {res}
.lib {kit_library()} {SECTIONS[res]}
.include {netlist}
.temp {temp}
Xdc p 0 0 bar
Vdc p 0 10m
Xac n n 0 bar
Vac n 0 dc 0 ac 1
.model plainbody r tc1={card['tc1_body']!r} tc2={card['tc2_body']!r} tnom={card['tnom_body']!r}
.model plainhead r tc1={card['tc1_head']!r} tc2={card['tc2_head']!r} tnom={card['tnom_head']!r}
Rhead1 q q1 plainhead r={card['rhead']!r}
Rbody q1 q2 plainbody r={card['rbody']!r}
Rhead2 q2 0 plainhead r={card['rhead']!r}
Vplain q 0 10m
.control
op
let current = -i(Vdc)
let bar_ohm = 10m / current
let head_ohm = (v(p) - v(xdc.x0.x0.t1)) / current
let body_ohm = (v(xdc.x0.x0.t1) - v(xdc.x0.x0.t2)) / current
let plain_ohm = 10m / -i(Vplain)
print bar_ohm head_ohm body_ohm plain_ohm
ac lin 1 1meg 1meg
let cap_ff = imag(-i(Vac)) / (2 * pi * 1meg) / 1f
print cap_ff
.endc
.end
"""


def _measure(folder, res, temp, scaled):
    netlist = folder / "bar.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(BAR_NETLIST)
    if scaled:
        text, count = xres_temperature.scale(BAR_NETLIST, temp, xres_temperature.body(res))
        assert count == 1
        netlist.write_text(text)
    output = _run(folder, _bar_deck(res, temp, netlist))
    return read_values(output, ["bar_ohm", "head_ohm", "body_ohm", "plain_ohm", "cap_ff"])


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    """The kit bar as ngspice gives it, at tt, -40, 27 and 85 C."""
    root = tmp_path_factory.mktemp("flat")
    return {temp: _measure(root / f"t{temp}", "nom", temp, False) for temp in (-40, 27, 85)}


@pytest.fixture(scope="module")
def scaled(tmp_path_factory):
    """The bar through the step at every resistor corner, -40 and 85 C."""
    root = tmp_path_factory.mktemp("scaled")
    return {(res, temp): _measure(root / f"{res}_{temp}", res, temp, True)
            for res in SECTIONS for temp in (-40, 85)}


# the kit bar against a plain resistor with the card's coefficients

def test_the_kit_bar_is_flat_over_temperature(flat):
    # ngspice 45 turns the body into a B source and drops its card; when this
    # fails, ngspice keeps the card and the step would count it twice
    assert flat[27]["bar_ohm"] / 1e3 == pytest.approx(281.25, abs=0.01)
    for temp in (-40, 85):
        assert flat[temp]["body_ohm"] == pytest.approx(flat[27]["body_ohm"], rel=1e-6)
        assert flat[temp]["bar_ohm"] == pytest.approx(flat[27]["bar_ohm"], rel=1e-4)


def test_the_heads_keep_their_card(flat):
    card = _card("nom")
    for temp in (-40, 27, 85):
        assert flat[temp]["head_ohm"] == pytest.approx(card["rhead"] * xres_model.scale(card, "head", temp), rel=1e-4)


def test_the_plain_resistor_follows_the_card(flat):
    rise = (flat[-40]["plain_ohm"] / flat[27]["plain_ohm"] - 1) * 100
    fall = (1 - flat[85]["plain_ohm"] / flat[27]["plain_ohm"]) * 100
    hand = {temp: xres_model.resistance(BAR, temp) for temp in (-40.0, 27.0, 85.0)}
    assert rise == pytest.approx((hand[-40.0] / hand[27.0] - 1) * 100, abs=0.005)
    assert fall == pytest.approx((1 - hand[85.0] / hand[27.0]) * 100, abs=0.005)
    assert rise == pytest.approx(17.76, abs=0.01)
    assert fall == pytest.approx(13.42, abs=0.01)
    assert flat[27]["plain_ohm"] / flat[27]["bar_ohm"] == pytest.approx(1 + _card("nom")["tc1_body"] * 2, rel=1e-4)


@pytest.mark.parametrize("res", SECTIONS)
@pytest.mark.parametrize("temp", [-40, 85])
def test_a_scaled_bar_meets_the_plain_resistor(scaled, res, temp):
    values = scaled[(res, temp)]
    error = values["bar_ohm"] / values["plain_ohm"] - 1
    assert abs(error) < 0.005
    assert abs(error) < 1e-4


@pytest.mark.parametrize("temp", [-40, 85])
def test_the_step_scales_the_body_alone(flat, scaled, temp):
    factor = xres_temperature.body("nom").factor(temp)
    assert scaled[("nom", temp)]["body_ohm"] == pytest.approx(flat[temp]["body_ohm"] * factor, rel=1e-6)
    assert scaled[("nom", temp)]["head_ohm"] == pytest.approx(flat[temp]["head_ohm"], rel=1e-9)
    assert scaled[("nom", temp)]["cap_ff"] == pytest.approx(flat[temp]["cap_ff"], rel=1e-9)


@pytest.mark.parametrize("res", SECTIONS)
@pytest.mark.parametrize("temp", [-40, 85])
def test_body_and_heads_meet_the_card_at_every_resistor_corner(scaled, res, temp):
    card = _card(res)
    assert scaled[(res, temp)]["body_ohm"] == pytest.approx(
        card["rbody"] * xres_temperature.body(res).factor(temp), rel=1e-4)
    assert scaled[(res, temp)]["head_ohm"] == pytest.approx(card["rhead"] * xres_model.scale(card, "head", temp),
                                                            rel=1e-4)


def test_the_capacitance_check_would_see_a_longer_bar(tmp_path, flat):
    # scaling l instead would move the bar's capacitance to substrate with it
    factor = xres_temperature.body("nom").factor(-40)
    longer = BAR_NETLIST.replace("l=38.16", f"l={(38.16 - 0.0592) * factor + 0.0592:.4f}")
    (tmp_path / "bar.spice").write_text(longer)
    values = read_values(_run(tmp_path, _bar_deck("nom", -40, tmp_path / "bar.spice")), ["bar_ohm", "cap_ff"])
    assert values["bar_ohm"] / flat[-40]["plain_ohm"] == pytest.approx(1, abs=0.005)
    assert values["cap_ff"] / flat[-40]["cap_ff"] - 1 > 0.1


def test_the_override_must_follow_the_kit_models(tmp_path):
    # ngspice keeps the last definition of the switch, so a copy included before the models does nothing
    text, _ = xres_temperature.scale(BAR_NETLIST, 85, xres_temperature.body("nom"))
    (tmp_path / "bar.spice").write_text(text)
    deck = _bar_deck("nom", 85, tmp_path / "bar.spice").split("\n")
    deck[1], deck[2] = deck[2], deck[1]
    values = read_values(_run(tmp_path, "\n".join(deck)), ["bar_ohm", "plain_ohm"])
    assert values["bar_ohm"] / values["plain_ohm"] - 1 > 0.1


# noise

def _noise_deck():
    return f"""* bar noise at 27 C
.lib {kit_library()} tt
.temp 27
X0 n 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=38.16
Inoise 0 n dc 0 ac 1
.control
op
noise v(n) Inoise lin 1 1k 1k
print onoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    root = tmp_path_factory.mktemp("noise")
    return {noisy: read_values(_run(root / str(noisy), _noise_deck(), noisy), ["onoise_spectrum"])["onoise_spectrum"]
            for noisy in (False, True)}


def _thermal_nv(ohm, temp=27.0):
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * ohm) / 1e-9


def test_without_enable_noisy_r_only_the_heads_are_heard(noise):
    card = _card("nom")
    heads = 2 * card["rhead"] * xres_model.scale(card, "head", 27.0)
    assert noise[False] / 1e-9 == pytest.approx(_thermal_nv(heads), rel=0.01)
    assert noise[False] / 1e-9 == pytest.approx(1.93, abs=0.01)


def test_with_enable_noisy_r_the_body_is_heard(noise):
    assert noise[True] / 1e-9 == pytest.approx(_thermal_nv(281.25e3), rel=0.01)
    assert noise[True] / 1e-9 == pytest.approx(68.28, abs=0.05)


def test_enable_noisy_r_moves_the_mismatch_draws(tmp_path):
    # the reason signoff's [spice] init leaves it out: every mismatch sample would change
    deck = f"""* two bars with mismatch
.lib {kit_library()} tt_mm
.option seed=3
X1 p 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=38.16
V1 p 0 10m
X2 q 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=38.16
V2 q 0 10m
.control
op
let first_ohm = 10m / -i(V1)
let second_ohm = 10m / -i(V2)
print first_ohm second_ohm
.endc
.end
"""
    quiet, noisy = (read_values(_run(tmp_path / str(flag), deck, flag), ["first_ohm", "second_ohm"])
                    for flag in (False, True))
    assert noisy["first_ohm"] == pytest.approx(quiet["first_ohm"], rel=1e-9)
    assert abs(noisy["second_ohm"] / quiet["second_ohm"] - 1) > 1e-4


# the coefficient at each resistor corner, from the kit's card

@pytest.mark.parametrize("res, rs", [("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)])
def test_the_coefficient_takes_the_corner_s_sheet(res, rs):
    card = xres_temperature.body(res)
    assert card.rs == rs
    assert card.tc1 == pytest.approx(-1.47e-3 - 5e-7 * rs, rel=1e-12)
    assert card.tc2 == pytest.approx(2.7e-6, rel=1e-12)
    assert card.tnom == 25
    for temp in (-40.0, 85.0):
        step = temp - 25
        assert card.factor(temp) == pytest.approx(1 + card.tc1 * step + card.tc2 * step * step, rel=1e-12)
    assert card.switch == "sw_sky130_fd_pr__res_xhigh_po_rs"
    assert card.override(85).startswith(f".param {card.switch} = {{{card.factor(85):.10g}*(")


def test_the_three_corners_give_three_factors():
    factors = [xres_temperature.body(res).factor(85) for res in ("low", "nom", "high")]
    assert factors[0] > factors[1] > factors[2]
    assert factors[1] == pytest.approx(0.8615, abs=1e-4)


def _kit_copy(tmp_path, name, old, new):
    files = xres_model.model_files("tt", "nom")
    for key, path in files.items():
        copy = tmp_path / path.name
        copy.write_text(path.read_text().replace(old, new) if path.name == name else path.read_text())
        files[key] = copy
    return files


@pytest.mark.parametrize("name, old, new, message", [
    ("models_resistors.spice", "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff",
     "rbody0 = {leff*sw_sky130_fd_pr__res_xhigh_po_rs", "rbody0 of sky130_fd_pr__res_xhigh_po is not"),
    ("models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tnom = 25", "resbody has no tc2"),
    ("parameters_res_nom.spice", ".param sw_sky130_fd_pr__res_xhigh_po_rs", ".param sw_other_rs",
     "sw_sky130_fd_pr__res_xhigh_po_rs is not defined"),
], ids=["body_not_proportional", "no_tc2", "no_switch"])
def test_a_kit_card_the_step_cannot_read_fails(tmp_path, monkeypatch, name, old, new, message):
    files = _kit_copy(tmp_path, name, old, new)
    monkeypatch.setattr(xres_model, "model_files", lambda *args, **kwargs: files)
    with pytest.raises(ScaleError, match=message):
        xres_temperature.body("nom")


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(ScaleError, match="nokit/libs.tech/combined/continuous"):
        xres_temperature.body("nom", pdk_root=str(tmp_path), pdk="nokit")


def test_a_card_that_turns_the_body_negative_fails():
    card = xres_temperature.Body("nom", "rs", "2000", 2000.0, -2.47e-3, 0.0, 25.0)
    assert card.factor(425.0) == pytest.approx(0.012, rel=1e-9)
    with pytest.raises(ScaleError, match="gives a factor of -0.00035 at 430 C"):
        card.factor(430.0)


# the netlist

def test_every_bar_is_found_and_the_netlist_kept():
    text = (CASES / "two_bars.spice").read_text()
    card = xres_temperature.body("nom")
    assert xres_temperature.bodies(text, card.switch) == ["X0", "X1"]
    scaled, count = xres_temperature.scale(text, 85, card)
    assert count == 2
    assert scaled.startswith(text)
    assert scaled[len(text):].count(f".param {card.switch} =") == 1


def test_an_end_line_stays_last():
    text = (CASES / "two_bars.spice").read_text() + ".end\n"
    scaled, _ = xres_temperature.scale(text, 85, xres_temperature.body("nom"))
    assert scaled.rstrip().split("\n")[-1] == ".end"
    assert scaled.index(".param sw_sky130") < scaled.rindex(".end")


def test_a_netlist_with_no_bar_fails():
    # a restored figure from a netlist with no body would be the flat figure under another name
    with pytest.raises(ScaleError, match="no sky130_fd_pr__res_xhigh_po instance"):
        xres_temperature.scale((CASES / "no_bars.spice").read_text(), 85, xres_temperature.body("nom"))


GARBLED = {
    "continuation_first": ("* two res_xhigh_po", "+ l=1\n* two res_xhigh_po", "continuation with no line before it"),
    "ends_alone": (".subckt two_bars A B C VSS\n", "", ".ends with no .subckt"),
    "no_ends": (".ends two_bars\n", "", "1 .subckt without .ends"),
    "binary": ("X2 C A", "\x00\x7f\x12 C A", "not a SPICE line"),
    "bar_short_a_node": ("X0 A mid VSS", "X0 A VSS", "must read 'X r0 r1 sub model"),
    "bar_bad_parameter": ("X0 A mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.16",
                          "X0 A mid VSS sky130_fd_pr__res_xhigh_po_0p35 38.16", "must read 'X r0 r1 sub model"),
    "scaled_before": (".ends two_bars\n", ".ends two_bars\n.param sw_sky130_fd_pr__res_xhigh_po_rs = 1\n",
                      "already set, so the netlist was scaled before"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_netlist_fails(case):
    old, new, message = GARBLED[case]
    text = (CASES / "two_bars.spice").read_text()
    assert old in text
    with pytest.raises(ScaleError, match=message):
        xres_temperature.scale(text.replace(old, new, 1), 85, xres_temperature.body("nom"))


def test_a_scaled_netlist_cannot_be_scaled_again():
    card = xres_temperature.body("nom")
    once, _ = xres_temperature.scale((CASES / "two_bars.spice").read_text(), 85, card)
    with pytest.raises(ScaleError, match="scaled before"):
        xres_temperature.scale(once, -40, card)


# the command line

def _cli(tmp_path, *args, temp=None, res=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_TEMP": temp} if temp is not None else {})
    environment.update({"SIGNOFF_RES": res} if res is not None else {})
    return subprocess.run([sys.executable, "-m", "nespi.xres_temperature", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_the_command_reads_signoff_s_corner(tmp_path):
    out = tmp_path / "scaled.spice"
    done = _cli(tmp_path, CASES / "two_bars.spice", "-o", out, temp="-40", res="high")
    assert done.returncode == 0, done.stderr
    factor = xres_temperature.body("high").factor(-40)
    assert f"2 res_xhigh_po bodies times {factor:.6f} at -40 C" in done.stdout
    assert f"{{{factor:.10g}*((2000.0+corner_factor*300.0)" in out.read_text()


@pytest.mark.parametrize("temp, res, message", [
    (None, "typ", "no temperature: give --temp or set SIGNOFF_TEMP"),
    ("85", None, "no resistor corner: give --res or set SIGNOFF_RES"),
    ("hot", "typ", "temperature 'hot' is not a number"),
    ("nan", "typ", "temperature 'nan' is not a finite number"),
    ("85", "medium", "resistor corner 'medium' is not one of typ, high, low"),
], ids=["no_temp", "no_corner", "temp_not_a_number", "temp_nan", "unknown_corner"])
def test_a_missing_or_bad_corner_fails(tmp_path, temp, res, message):
    out = tmp_path / "scaled.spice"
    done = _cli(tmp_path, CASES / "two_bars.spice", "-o", out, temp=temp, res=res)
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_a_missing_netlist_fails(tmp_path):
    done = _cli(tmp_path, tmp_path / "absent.spice", "-o", tmp_path / "scaled.spice", temp="85", res="typ")
    assert done.returncode == 1
    assert "absent.spice: cannot read the netlist" in done.stderr


def test_the_copy_may_not_replace_its_netlist(tmp_path):
    netlist = tmp_path / "two_bars.spice"
    netlist.write_text((CASES / "two_bars.spice").read_text())
    done = _cli(tmp_path, netlist, "-o", netlist, temp="85", res="typ")
    assert done.returncode == 1
    assert "must not replace its netlist" in done.stderr
    assert netlist.read_text() == (CASES / "two_bars.spice").read_text()


def test_a_netlist_with_no_bar_fails_on_the_command_line(tmp_path):
    out = tmp_path / "scaled.spice"
    done = _cli(tmp_path, CASES / "no_bars.spice", "-o", out, temp="85", res="typ")
    assert done.returncode == 1
    assert "no sky130_fd_pr__res_xhigh_po instance" in done.stderr
    assert not out.exists()


# the benches' own parts

@pytest.mark.parametrize("deck", ["benches/tb_det_ac.sp", "benches/tb_bias_op.sp"])
def test_the_probe_is_placed_and_read_after_the_first_op(deck):
    body = temperature_benches.deck_body(ROOT / deck)
    control = body.index(".control")
    assert body[control - 2].startswith("Xxres_probe xres_probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=18.33")
    first_op = body.index("op", control)
    assert body[first_op + 1:first_op + 3] == temperature_benches.PROBE_READ
    assert ".end" not in body and not body[0].startswith("* tb_")


@pytest.mark.parametrize("text, message", [
    ("", "no title line"),
    ("* title\nR1 a 0 1\n.end\n", "0 .control lines"),
    ("* title\n.control\nprint 1\n.endc\n.end\n", "no op in the control section"),
], ids=["empty", "no_control", "no_op"])
def test_a_deck_the_bench_cannot_use_fails(tmp_path, text, message):
    (tmp_path / "tb.sp").write_text(text)
    with pytest.raises(MeasureError, match=message):
        temperature_benches.deck_body(tmp_path / "tb.sp")


@pytest.mark.parametrize("error", [0.49, -0.49, 0.0])
def test_a_probe_inside_the_limit_passes(error):
    temperature_benches.check_probe(error)


@pytest.mark.parametrize("error", [0.51, -0.51, float("nan")])
def test_a_probe_past_the_limit_fails(error):
    with pytest.raises(MeasureError, match="the bodies were not scaled as written"):
        temperature_benches.check_probe(error)


def test_the_probe_is_held_to_the_card_at_the_corner():
    card = xres_model.terms(Params(units=1), xres_model.model_files("ff", "low"))
    body = card["rbody"] * xres_temperature.body("low").factor(85)
    heads = 2 * card["rhead"] * xres_model.scale(card, "head", 85)
    assert temperature_benches.probe_error_pct(body + heads, 85, "ff", "low") == pytest.approx(0, abs=1e-9)
    assert temperature_benches.probe_error_pct((body + heads) * 1.01, 85, "ff", "low") == pytest.approx(1, rel=1e-9)


def test_a_name_printed_twice_fails():
    assert temperature_benches.printed("a = 1\nb = 2.5e-3\nlet x = 3\n") == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(SimulationError, match="printed a twice"):
        temperature_benches.printed("a = 1\na = 2\n")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_RES"):
        monkeypatch.delenv(name, raising=False)
    assert temperature_benches.main(["det_ac"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the bias bench end to end, on the schematic at 85 C

@pytest.fixture(scope="module")
def bias_inputs(tmp_path_factory):
    root = tmp_path_factory.mktemp("bias_tc")
    benchroot.schematic("nespi.netlists.bias", root / "nespi_bias.spice")
    (root / "header.spice").write_text(f".lib {kit_library()} tt\n.temp 85\n.param vdd=1.8\n")
    (root / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return root


def _bias_bench(root, folder, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(root))
    temperature_benches.measure("bias_op", folder, root / "header.spice", root / "nespi_bias.spice", 85.0, "tt", "typ")


def test_the_bias_bench_reads_the_restored_resistor(bias_inputs, tmp_path, monkeypatch, capsys):
    _bias_bench(bias_inputs, tmp_path, monkeypatch)
    values = read_values(capsys.readouterr().out, ["r_kohm", "core_over_ptat", "body_factor", "bodies",
                                                   "probe_error_pct"])
    assert values["r_kohm"] == pytest.approx(xres_model.resistance(DEFAULT, 85.0) / 1e3, rel=0.005)
    assert values["body_factor"] == pytest.approx(xres_temperature.body("nom").factor(85.0), rel=1e-5)
    assert values["bodies"] == 6
    assert abs(values["probe_error_pct"]) < 0.01
    assert 0.9 < values["core_over_ptat"] < 1.1


def test_the_probe_fails_an_override_that_ngspice_ignores(bias_inputs, tmp_path, monkeypatch, capsys):
    # a plain number loses to the kit's switch, which ngspice has made a function because it calls GAUSS
    monkeypatch.setattr(xres_temperature.Body, "override",
                        lambda card, temp: f".param {card.switch} = {card.factor(temp) * card.rs:.6g}")
    with pytest.raises(MeasureError, match=r"reads \+16\.\d+ % off .* not scaled as written"):
        _bias_bench(bias_inputs, tmp_path, monkeypatch)
    assert "core_na" not in capsys.readouterr().out
