import pytest

from nespi.spiral import layout, magic
from nespi.spiral.layout import Params
from nespi.spiral.model import Geometry, PiModel
from nespi.stack import read_stack

# Magic takes no fringe shielding across the 45 degree gaps of the octagon (a
# parallel pair of 45 degree met5 lines 2 um apart extracts like two lone lines),
# so it must read higher than the model, by about a fifth on these coils.
LOW, HIGH = 1.0, 1.35


@pytest.mark.parametrize("shield", [True, False], ids=["shield", "bare"])
def test_cox_against_magic(tmp_path, shield):
    stack = read_stack()
    params = Params(shield=shield)
    layout.write(tmp_path / "nespi_spiral.gds", params, stack)
    found = magic.extract(tmp_path / "nespi_spiral.gds", folder=tmp_path / "magic")
    to_vss = sum(value for nets, value in found.items() if "VSS" in nets and ("P1" in nets or "P2" in nets))
    model = PiModel(Geometry.from_params(params, stack), stack)
    cox = model.cox1 + model.cox2 + model.coxb1 + model.coxb2
    assert LOW < to_vss / cox < HIGH, f"Magic {to_vss * 1e15:.1f} fF, model {cox * 1e15:.1f} fF"


def test_capacitor_lines():
    text = "* x\nC0 P2 VSS 0.97243p\nC1 VSS P2 10f\nR1 a b 5\n"
    assert magic.capacitors(text) == {("P2", "VSS"): pytest.approx(0.98243e-12)}
    with pytest.raises(magic.MagicError, match="cannot read"):
        magic.capacitors("C0 P2 VSS lots\n")
    with pytest.raises(magic.MagicError, match="cannot read"):
        magic.capacitors("C0 P2 VSS\n")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="no such GDS"):
        magic.extract(tmp_path / "none.gds")
