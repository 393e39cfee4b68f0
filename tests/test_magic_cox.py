import dataclasses

import pytest

from nespi.layers import layer
from nespi.spiral import layout, magic
from nespi.spiral.layout import Params
from nespi.spiral.model import OCTAGON, Geometry, PiModel, _fringe_kept
from nespi.stack import read_stack

from conftest import FIRST_CUT

# Magic takes no fringe shielding across the 45 degree gaps of the octagon (a
# parallel pair of 45 degree met5 lines 2 um apart extracts like two lone lines),
# so it must read above the model. Given back the fringe of the diagonal half of
# the facing edges, the model must land within TOLERANCE of Magic.
TOLERANCE = 0.05


def as_magic_reads(model, stack):
    """Cox to VSS with the facing fringe of the diagonal sides left unshielded."""
    g = model.geometry
    facing = sum(OCTAGON * (g.outer_edge(k) - g.w + g.outer_edge(k + 1)) for k in range(g.n - 1))
    if g.shield:
        fringe, height, share = stack.met5_fringe_poly, stack.met5_bottom - stack.poly_top, model.cover
    else:
        fringe, height, share = stack.met5_fringe_sub, stack.met5_bottom, 1.0
    diagonal = facing / 2 * fringe * (1 - _fringe_kept(g.s, height)) * share * 1e-18
    return model.cox1 + model.cox2 + model.coxb1 + model.coxb2 + diagonal


@pytest.mark.parametrize("params", [
    Params(), Params(shield=False), FIRST_CUT, dataclasses.replace(FIRST_CUT, shield=False),
], ids=["default", "default_bare", "first_cut", "first_cut_bare"])
def test_cox_against_magic(tmp_path, params):
    stack = read_stack()
    layout.write(tmp_path / "nespi_spiral.gds", params, stack)
    found = magic.extract(tmp_path / "nespi_spiral.gds", folder=tmp_path / "magic")
    to_vss = sum(value for nets, value in found.items() if "VSS" in nets and ("P1" in nets or "P2" in nets))
    model = PiModel(Geometry.from_params(params, stack), stack)
    cox = model.cox1 + model.cox2 + model.coxb1 + model.coxb2
    expected = as_magic_reads(model, stack)
    print(f"\nMagic {to_vss * 1e15:.2f} fF, model {cox * 1e15:.2f} fF, with the diagonal fringe "
          f"{expected * 1e15:.2f} fF ({100 * (to_vss / expected - 1):+.2f} %)")
    assert cox < to_vss, f"Magic {to_vss * 1e15:.1f} fF, model {cox * 1e15:.1f} fF"
    assert to_vss / expected == pytest.approx(1, abs=TOLERANCE), \
        f"Magic {to_vss * 1e15:.1f} fF, model with the diagonal fringe {expected * 1e15:.1f} fF"


def _split(path, params, stack):
    """The spiral with its inner via4 array removed, so that Magic reads the coil
    with the P1 lead as one net and the underpass with the P2 lead as another."""
    drawing, cell, _ = layout.draw(params, stack)
    shapes = cell.shapes(drawing.layer(*layer("via4.drawing")))
    inner = [shape for shape in shapes.each() if shape.bbox().center().y > -params.r / layout.DBU]
    assert inner, "no via4 inside the outer turn"
    for shape in inner:
        shapes.erase(shape)
    drawing.write(str(path))
    return path


# Magic against the model's split: half the coil and the P1 lead at P1, half the
# coil, the P2 lead and the underpass at P2. The underpass net is small and Magic
# reads it 6 to 17 % above the model, so it has a looser bound than the coil's.
PORT_TOLERANCE = {"P1": 0.05, "P2": 0.2}


@pytest.mark.parametrize("params", [
    Params(), Params(shield=False), FIRST_CUT, dataclasses.replace(FIRST_CUT, shield=False),
], ids=["default", "default_bare", "first_cut", "first_cut_bare"])
def test_cox_by_port_against_magic(tmp_path, params):
    stack = read_stack()
    found = magic.extract(_split(tmp_path / "nespi_spiral.gds", params, stack), folder=tmp_path / "magic")
    model = PiModel(Geometry.from_params(params, stack), stack)
    g = model.geometry
    lead1 = (g.lead1 * g.w * stack.met5_area_sub + 2 * g.lead1 * stack.met5_fringe_sub) * 1e-18
    port1, port2 = model.cox1 + model.coxb1, model.cox2 + model.coxb2
    diagonal = as_magic_reads(model, stack) - port1 - port2

    expected = {"P1": 2 * (port1 - lead1) + lead1 + diagonal, "P2": port2 - port1 + lead1}
    for port, wanted in expected.items():
        got = found[(port, "VSS")]
        assert got / wanted == pytest.approx(1, abs=PORT_TOLERANCE[port]), \
            f"{port}: Magic {got * 1e15:.2f} fF, model {wanted * 1e15:.2f} fF"

    # P1 to P2 is then the n - 1 crossings, met5 over met4 with both fringes
    crossing = (g.w * g.underpass_width * stack.met5_area_met4 + 2 * g.underpass_width * stack.met5_fringe_met4
                + 2 * g.w * stack.met4_fringe_met5) * 1e-18
    assert found[("P1", "P2")] / ((g.n - 1) * crossing) == pytest.approx(1, abs=0.1)


def test_capacitor_lines():
    text = "* x\nC0 P2 VSS 0.97243p\nC1 VSS P2 10f\nR1 a b 5\n"
    found = magic.capacitors(text)
    assert list(found) == [("P2", "VSS")]
    assert found[("P2", "VSS")] * 1e15 == pytest.approx(982.43)
    with pytest.raises(magic.MagicError, match="cannot read"):
        magic.capacitors("C0 P2 VSS lots\n")
    with pytest.raises(magic.MagicError, match="cannot read"):
        magic.capacitors("C0 P2 VSS\n")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="no such GDS"):
        magic.extract(tmp_path / "none.gds")
