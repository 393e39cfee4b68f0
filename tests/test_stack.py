import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from nespi.layers import kit_layers
from nespi.stack import StackError, kit_dir, kit_origin, kit_temperatures, read_lef, read_mim, read_stack

KIT = "sky130A"
LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGIC = f"libs.tech/magic/{KIT}.tech"
MODELS = "libs.tech/combined/continuous/models_resistors.spice"
CORNER = "libs.tech/combined/continuous/parameters_res_nom.spice"
FILES = (LEF, MAGIC, MODELS, CORNER)


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, the stack tests need the installed kit"
    path = Path(root, KIT)
    assert path.is_dir(), f"{path} is not an installed kit"
    return path


@pytest.fixture(scope="module")
def stack(kit):
    return read_stack(pdk_root=str(kit.parent), pdk=KIT)


@pytest.fixture
def fake_root(kit, tmp_path):
    """The four kit files the stack needs, copied into a PDK tree of our own."""
    for relative in FILES:
        target = tmp_path / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit / relative, target)
    return tmp_path


def _read_fake(root):
    return read_stack(pdk_root=str(root), pdk=KIT)


def _edit(path, old, new):
    """Replace one line's text exactly once and return that line's number."""
    text = path.read_text()
    assert text.count(old) == 1, f"{path} no longer holds '{old}' exactly once"
    start = text.index(old)
    path.write_text(text.replace(old, new))
    return text.count("\n", 0, start) + 1


# known kit values

def test_met5(stack):
    met5 = stack.met5
    assert met5.thickness == pytest.approx(1.2)
    assert met5.rsh_lef == pytest.approx(0.0285)
    assert met5.rsh == pytest.approx(0.0275)
    assert met5.min_width == pytest.approx(1.6)
    assert met5.min_space == pytest.approx(1.6)
    assert met5.tc1 == pytest.approx(3.5e-3)
    assert met5.tc2 == pytest.approx(-7.5e-7, abs=0)
    assert met5.model == "sky130_fd_pr__res_generic_m5"


def test_met4(stack):
    met4 = stack.met4
    assert met4.thickness == pytest.approx(0.8)
    assert met4.min_width == pytest.approx(0.3)
    assert met4.min_space == pytest.approx(0.3)
    assert met4.tc1 == pytest.approx(3.424e-3)


def test_via4(stack):
    via = stack.via4
    assert via.size == pytest.approx(0.8)
    assert via.space == pytest.approx(0.8)
    assert via.enclosure_below == pytest.approx(0.19)
    assert via.enclosure_above == pytest.approx(0.31)


def test_met5_capacitance(stack):
    assert stack.met5_area_poly == pytest.approx(7.21)
    assert stack.met5_fringe_poly == pytest.approx(39.91)
    assert stack.met5_area_sub == pytest.approx(6.32)
    assert stack.met5_fringe_sub == pytest.approx(38.85)


def test_high_corner(kit):
    high = read_stack(pdk_root=str(kit.parent), pdk=KIT, corner="high")
    assert high.corner == "high"
    assert high.met5.rsh == pytest.approx(0.032)


def test_unknown_corner(kit):
    with pytest.raises(StackError, match="typical"):
        read_stack(pdk_root=str(kit.parent), pdk=KIT, corner="typical")


def test_unknown_kit(kit):
    with pytest.raises(StackError) as caught:
        read_stack(pdk_root=str(kit.parent), pdk="nokit")
    assert str(kit.parent / "nokit") in str(caught.value)


def test_kit_temperatures(kit):
    assert kit_temperatures(pdk_root=str(kit.parent), pdk=KIT) == (-40.0, 100.0)
    with pytest.raises(StackError, match="nokit: no such kit"):
        kit_temperatures(pdk_root=str(kit.parent), pdk="nokit")


def test_kit_without_liberty_corners(tmp_path):
    (tmp_path / "nokit/libs.ref").mkdir(parents=True)
    with pytest.raises(StackError, match="no Liberty corner"):
        kit_temperatures(pdk_root=str(tmp_path), pdk="nokit")


def test_unknown_kit_layers(kit):
    with pytest.raises(StackError, match="nokit.lyp"):
        kit_layers(pdk_root=str(kit.parent), pdk="nokit")


def test_no_pdk_root_reads_the_default(monkeypatch, stack):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("PDK", raising=False)
    assert kit_dir() == Path("/opt/pdk/sky130A")
    assert kit_origin() == "PDK_ROOT not set, so /opt/pdk, PDK not set, so sky130A"
    assert read_stack().met5 == stack.met5


def test_kit_origin_names_what_was_set(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    assert kit_origin() == f"PDK_ROOT {tmp_path}, PDK not set, so sky130A"
    assert kit_origin(pdk="nokit") == f"PDK_ROOT {tmp_path}, PDK nokit"


@pytest.mark.parametrize("read", [read_stack, kit_temperatures, read_mim])
def test_no_such_kit_under_the_default(monkeypatch, read):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("PDK", "nokit")
    kit_temperatures.cache_clear()
    message = "/opt/pdk/nokit: no such kit (PDK_ROOT not set, so /opt/pdk, PDK nokit); set PDK_ROOT and PDK"
    with pytest.raises(StackError, match=re.escape(message)):
        read()


# copied kit files

def test_copy_reads_like_kit(fake_root, stack):
    copy = _read_fake(fake_root)
    assert dataclasses.replace(copy, sources=()) == dataclasses.replace(stack, sources=())
    assert copy.sources == tuple(str(fake_root / KIT / relative) for relative in FILES)


@pytest.mark.parametrize("relative", FILES, ids=lambda relative: Path(relative).name)
def test_missing_file(fake_root, relative):
    path = fake_root / KIT / relative
    path.unlink()
    with pytest.raises(StackError, match="cannot read") as caught:
        _read_fake(fake_root)
    assert str(path) in str(caught.value)


def test_missing_layer(fake_root):
    path = fake_root / KIT / LEF
    text, count = re.subn(r"^LAYER met5\n.*?^END met5\n", "", path.read_text(), flags=re.M | re.S)
    assert count == 1
    path.write_text(text)
    with pytest.raises(StackError, match="no LAYER met5") as caught:
        _read_fake(fake_root)
    assert str(path) in str(caught.value)


# Each case takes one value out of a copied file, so the message must name the file and what is missing.
MISSING = [
    (LEF, "  THICKNESS 1.2 ;", "", "LAYER met5 has no THICKNESS"),
    (MAGIC, " defaultareacap     allm5 metal5 6.32", "", "defaultareacap allm5 metal5"),
    (MODELS, ".param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3", "",
     "no parameter tc1sky130_fd_pr__res_generic_m5"),
]


@pytest.mark.parametrize("relative, old, new, message", MISSING, ids=["lef", "magic", "models"])
def test_missing_value(fake_root, relative, old, new, message):
    path = fake_root / KIT / relative
    _edit(path, old, new)
    with pytest.raises(StackError, match=re.escape(message)) as caught:
        _read_fake(fake_root)
    assert str(path) in str(caught.value)


GARBLED = [
    (LEF, "THICKNESS 1.2 ;", "THICKNESS 1.2x ;", "1.2x"),
    (MAGIC, "defaultareacap     allm5 metal5 6.32", "defaultareacap     allm5 metal5 6.3q2", "6.3q2"),
    (MODELS, "tc1sky130_fd_pr__res_generic_m5=   3.500e-3", "tc1sky130_fd_pr__res_generic_m5=   3.5oe-3",
     "3.5oe-3"),
    (CORNER, "{0.0275+corner_factor*0.0}", "{0.0275+corner_factor*O.0}", "corner_factor*O.0"),
]


@pytest.mark.parametrize("relative, old, new, shown", GARBLED, ids=["lef", "magic", "models", "corner"])
def test_garbled_line(fake_root, relative, old, new, shown):
    path = fake_root / KIT / relative
    line = _edit(path, old, new)
    with pytest.raises(StackError) as caught:
        _read_fake(fake_root)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}:"), message
    assert shown in message


def test_layer_lines_of_vias_stay_out(tmp_path):
    lef = tmp_path / "tech.tlef"
    lef.write_text("LAYER met5\n  THICKNESS 1.2 ;\nEND met5\n"
                   "VIA M5_PR DEFAULT\n  LAYER met5 ;\n    RECT -1 -1 1 1 ;\nEND M5_PR\n"
                   "LAYER via4\n  WIDTH 0.8 ;\nEND via4\n")
    layers = read_lef(lef)
    assert set(layers) == {"met5", "via4"}
    assert set(layers["met5"]) == {"THICKNESS"}
    assert layers["via4"]["WIDTH"] == (9, ["0.8"])
