import math

import pytest

from nespi.spiral import kit_coils, ngspice

NO_INDUCTOR = """* sky130_fd_pr__ind_03_90 with its inductors left out
.subckt sky130_fd_pr__ind_03_90 a b ct sub
R1 a ct 1.0
R2 ct b 1.0
.ends sky130_fd_pr__ind_03_90
"""


def _coil_folder(root):
    folder = root / "nokit/libs.ref/sky130_fd_pr/spice"
    folder.mkdir(parents=True)
    return folder


def test_every_kit_coil_gets_a_row(tmp_path, capsys):
    found = {path.name.removesuffix(".model.spice") for path in kit_coils.coil_folder().glob(kit_coils.FILE_PATTERN)}
    assert found

    assert kit_coils.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in printed.splitlines() if line.startswith("sky130_fd_pr__ind_")}
    assert set(rows) == found
    for words in rows.values():
        assert "assumed" not in words
        assert all(math.isfinite(float(value)) for value in words[-6:])


def test_kit_l_is_the_sum_of_its_inductors(tmp_path):
    # L0 and L1 of sky130_fd_pr__ind_03_90 in series through ct
    hand_sum = 760.5e-12 + 760.5e-12
    coil = kit_coils.read_coil(kit_coils.coil_folder() / "sky130_fd_pr__ind_03_90.model.spice")
    assert coil.series_sum == pytest.approx(hand_sum, rel=1e-9, abs=0)
    assert kit_coils.kit_inductance(coil, tmp_path) == pytest.approx(hand_sum, rel=0.01)


def test_without_the_gds_the_geometry_is_assumed(tmp_path):
    rows = kit_coils.compare(tmp_path, gds=tmp_path / "absent.gds")
    assert rows and all(row.cell is None for row in rows)
    assert "An assumed coil has no drawn cell" in kit_coils.table(rows)


def test_missing_coils_fail(tmp_path, monkeypatch):
    with pytest.raises(kit_coils.KitCoilError, match="no such folder"):
        kit_coils.find_coils(pdk_root=str(tmp_path), pdk="nokit")

    _coil_folder(tmp_path)
    with pytest.raises(kit_coils.KitCoilError, match="no kit coil was found"):
        kit_coils.find_coils(pdk_root=str(tmp_path), pdk="nokit")

    monkeypatch.delenv("PDK_ROOT")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit_coils.KitCoilError, match="/opt/pdk/nokit/libs.ref/sky130_fd_pr/spice: no such folder"):
        kit_coils.find_coils()
    assert kit_coils.main([]) == 2


def test_a_coil_without_inductors_fails(tmp_path):
    (_coil_folder(tmp_path) / "sky130_fd_pr__ind_03_90.model.spice").write_text(NO_INDUCTOR)
    with pytest.raises(kit_coils.KitCoilError, match="holds no inductor"):
        kit_coils.find_coils(pdk_root=str(tmp_path), pdk="nokit")


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    coil = kit_coils.find_coils()[0]
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "No. of Data Rows : 1\nimag(z) = nan\n")
    with pytest.raises(ngspice.SimulationError, match="expected one"):
        kit_coils.kit_inductance(coil, tmp_path)
