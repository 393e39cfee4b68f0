import subprocess
import sys

import klayout.db as db
import pytest

from nespi.layers import layer
from nespi.original import KIT_GDS, OriginalError, copies, copies_in
from nespi.spiral import layout
from nespi.stack import kit_dir, read_stack

# Has diff, tap, poly and met1, no subcells, and no symmetry, so exactly one orientation matches.
KIT_CELL = "sky130_fd_pr__rf_nfet_01v8_mcM04W5p00L0p15"
RENAMED = "nespi_nfet"


@pytest.fixture(scope="module")
def kit():
    library = db.Layout()
    library.read(str(kit_dir() / KIT_GDS))
    return library


@pytest.fixture(scope="module")
def spiral(tmp_path_factory):
    path = tmp_path_factory.mktemp("original") / "nespi_spiral.gds"
    layout.write(path, layout.Params(), read_stack())
    return path


def _paste(kit, path, name=KIT_CELL, trans=None, nudge=False):
    ours = db.Layout()
    ours.dbu = kit.dbu
    cell = ours.create_cell(name)
    cell.copy_tree(kit.cell(KIT_CELL))
    if trans is not None:
        cell.transform(trans)
    if nudge:
        poly = ours.find_layer(*layer("poly.drawing"))
        next(iter(cell.shapes(poly).each())).transform(db.Trans(1, 0))
    ours.write(str(path))
    return path


def _shape_findings(findings):
    return {(finding.kit_cell, finding.orientation) for finding in findings if finding.reason == "shapes"}


def _run(*args):
    return subprocess.run([sys.executable, "-m", "nespi.original", *map(str, args)],
                          capture_output=True, text=True, timeout=60)


# copies of a kit cell

def test_kit_name_fails(kit, tmp_path):
    findings = copies(_paste(kit, tmp_path / "named.gds"))
    assert any(finding.reason == "name" and finding.kit_cell == KIT_CELL for finding in findings)


def test_renamed_copy_fails_by_shapes(kit, tmp_path):
    findings = copies(_paste(kit, tmp_path / "renamed.gds", RENAMED))
    assert all(finding.cell == RENAMED for finding in findings)
    assert (KIT_CELL, "R0") in _shape_findings(findings)


# Cadence orientations by where each takes the point (1, 2): MX mirrors y, MY mirrors x,
# and MXR90 and MYR90 mirror first, then turn by 90 degrees.
ORIENTATIONS = {
    "R0": ((1, 2), db.Trans.R0),
    "R90": ((-2, 1), db.Trans.R90),
    "R180": ((-1, -2), db.Trans.R180),
    "R270": ((2, -1), db.Trans.R270),
    "MX": ((1, -2), db.Trans.M0),
    "MY": ((-1, 2), db.Trans.M90),
    "MXR90": ((2, 1), db.Trans.M45),
    "MYR90": ((-2, -1), db.Trans.M135),
}


def _turn(name):
    point, code = ORIENTATIONS[name]
    trans = db.Trans(code)
    assert trans.trans(db.Point(1, 2)) == db.Point(*point)
    return trans


@pytest.mark.parametrize("name", ORIENTATIONS)
def test_turned_copy_fails_by_shapes(kit, tmp_path, name):
    findings = copies(_paste(kit, tmp_path / "turned.gds", RENAMED, _turn(name)))
    assert _shape_findings(findings) == {(KIT_CELL, name)}


def test_nudged_poly_passes(kit, tmp_path):
    assert copies(_paste(kit, tmp_path / "nudged.gds", RENAMED, nudge=True)) == []


def test_spiral_passes(spiral):
    assert copies(spiral) == []


# inputs the check cannot use

def test_missing_kit_fails(spiral, tmp_path):
    result = _run(spiral, "--kit-gds", tmp_path / "nokit.gds")
    assert result.returncode == 1
    assert "nokit.gds" in result.stderr
    assert "kit_copies" not in result.stdout


@pytest.mark.parametrize("content", [None, b"not a gds\n", "empty"])
def test_unusable_gds_fails(tmp_path, content):
    path = tmp_path / "ours.gds"
    if content == "empty":
        db.Layout().write(str(path))
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(OriginalError, match="ours.gds"):
        copies(path)


# command line

def test_cli_pass(spiral):
    result = _run(spiral)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 cell checked" in result.stdout
    assert result.stdout.splitlines()[-1] == "kit_copies = 0"


def test_cli_fail(kit, spiral, tmp_path):
    copied = _paste(kit, tmp_path / "named.gds")
    expected = len(copies(copied))
    result = _run(spiral, copied)
    assert result.returncode == 1
    assert KIT_CELL in result.stdout
    assert result.stdout.splitlines()[-1] == f"kit_copies = {expected}"


@pytest.mark.parametrize("name", ["nespi_nmirror", "nespi_pmirror", "nespi_ccpair"])
def test_primitives_pass(tmp_path, name):
    from nespi.cells import ccpair, mirror

    path = tmp_path / f"{name}.gds"
    if name == "nespi_ccpair":
        ccpair.write(path)
    else:
        mirror.write(path, mirror.DEFAULTS[name])
    assert copies(path) == []


# a kit cell flattened into a larger cell of ours

def _embed(kit, path, nudge=False, turn=db.Trans(db.Trans.M45)):
    from nespi.cells import mirror

    ours, cell, _ = mirror.draw(mirror.DEFAULTS["nespi_nmirror"])
    copy = ours.create_cell("pasted")
    copy.copy_tree(kit.cell(KIT_CELL))
    if nudge:
        poly = ours.find_layer(*layer("poly.drawing"))
        next(iter(copy.shapes(poly).each())).transform(db.Trans(1, 0))

    # the copy's lower left 2 um right of the mirror, on the mirror's baseline
    offset = cell.bbox().right + 2000
    turned = copy.bbox().transformed(turn)
    place = db.Trans(db.Vector(offset - turned.left, -turned.bottom)) * turn
    cell.insert(db.CellInstArray(copy.cell_index(), place))
    cell.flatten(True)

    # a met1 wire of ours running into the copy's box from outside
    met1 = ours.layer(*layer("met1.drawing"))
    box = cell.bbox()
    cell.shapes(met1).insert(db.Box(offset - 1500, 0, offset + 100, 300))
    assert cell.bbox() == box
    ours.write(str(path))
    return path


# This kit cell's largest poly has holes, which a turned polygon lists in another
# order than our merged copy, so the anchor's key sorts them.
@pytest.mark.parametrize("name", ORIENTATIONS)
def test_embedded_copy_fails(kit, tmp_path, name):
    findings = copies(_embed(kit, tmp_path / "embedded.gds", turn=_turn(name)))
    embedded = {(finding.cell, finding.kit_cell, finding.orientation) for finding in findings
                if finding.reason == "embedded"}
    assert ("nespi_nmirror", KIT_CELL, name) in embedded


def test_embedded_nudged_copy_passes(kit, tmp_path):
    assert copies(_embed(kit, tmp_path / "nudged.gds", nudge=True)) == []


METAL_CELL = "sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield"


def _metal_beside(kit, path, plate):
    from nespi.cells import mirror

    ours, cell, _ = mirror.draw(mirror.DEFAULTS["nespi_nmirror"])
    copy = ours.create_cell("pasted")
    copy.copy_tree(kit.cell(METAL_CELL))
    offset = cell.bbox().right + 2000
    cell.insert(db.CellInstArray(copy.cell_index(), db.Trans(offset, 0)))
    cell.flatten(True)
    if plate:
        # one met1 plate of ours over the whole copy
        box = cell.bbox()
        cell.shapes(ours.layer(*layer("met1.drawing"))).insert(
            db.Box(offset - 500, box.bottom - 500, box.right + 500, box.top + 500))
    ours.write(str(path))
    return path


def test_metal_kit_cell_beside_ours_fails(kit, tmp_path):
    findings = copies(_metal_beside(kit, tmp_path / "metal.gds", plate=False))
    assert ("nespi_nmirror", METAL_CELL) in {(finding.cell, finding.kit_cell) for finding in findings
                                             if finding.reason == "embedded"}


def test_metal_inside_a_plate_of_ours_passes(kit, tmp_path):
    assert copies(_metal_beside(kit, tmp_path / "plate.gds", plate=True)) == []


# every kit cell, embedded in every orientation

# The test coils have none of the compared layers, so they are compared on their
# drawn layers only where ours has none of them either, never inside a cell with met1.
COILS = {f"sky130_fd_pr__rf_test_coil{number}" for number in (1, 2, 3)}

# Kit cells missed besides the three coils, none in any orientation
HOLE_ORDER_MISSES = {"R0": 0, "R90": 0, "R180": 0, "R270": 0, "MX": 0, "MY": 0, "MXR90": 0, "MYR90": 0}


@pytest.fixture(scope="module")
def embedded_misses(kit):
    """Every kit cell flattened into a cell of ours beside a met1 box, and the cells missed by orientation."""
    cells = [cell for cell in kit.each_cell() if not cell.bbox().empty()]
    misses = {name: set() for name in ORIENTATIONS}
    for kit_cell in cells:
        for name in ORIENTATIONS:
            ours = db.Layout()
            ours.dbu = kit.dbu
            top = ours.create_cell("nespi_top")
            copy = ours.create_cell("pasted")
            copy.copy_tree(kit_cell)
            top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(100000, 0)) * _turn(name)))
            top.shapes(ours.layer(*layer("met1.drawing"))).insert(db.Box(0, 0, 1000, 1000))
            top.flatten(True)
            found = {(finding.cell, finding.kit_cell) for finding in copies_in(ours)
                     if finding.reason == "embedded"}
            if ("nespi_top", kit_cell.name) not in found:
                misses[name].add(kit_cell.name)
    return len(cells), misses


def test_embedded_misses_are_the_listed_ones(embedded_misses):
    cells, misses = embedded_misses
    assert cells == 290
    assert all(COILS <= missed for missed in misses.values())
    assert {name: len(missed - COILS) for name, missed in misses.items()} == HOLE_ORDER_MISSES


def test_every_kit_cell_is_found_embedded_in_every_orientation(embedded_misses):
    _, misses = embedded_misses
    assert not any(missed - COILS for missed in misses.values())


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a kit cell without diff, tap, poly or met1 is compared on its own drawn layers "
                          "only in a cell of ours that has none of those four")
def test_kit_coils_are_found_inside_a_cell_with_met1(embedded_misses):
    _, misses = embedded_misses
    assert not any(missed & COILS for missed in misses.values())
