"""Fail a GDS of ours that contains a cell copied from the kit's sky130_fd_pr library."""

import argparse
import dataclasses
import functools
import sys
from pathlib import Path

import klayout.db as db

from . import gds
from .layers import kit_layers, layer
from .stack import StackError, kit_dir

KIT_GDS = "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

LAYERS = ("diff.drawing", "tap.drawing", "poly.drawing", "met1.drawing")

# Cadence orientation names. The mirror about x comes before the rotation, in GDS as in db.Trans.
ORIENTATIONS = (
    ("R0", db.Trans(0, False, 0, 0)),
    ("R90", db.Trans(1, False, 0, 0)),
    ("R180", db.Trans(2, False, 0, 0)),
    ("R270", db.Trans(3, False, 0, 0)),
    ("MX", db.Trans(0, True, 0, 0)),
    ("MXR90", db.Trans(1, True, 0, 0)),
    ("MY", db.Trans(2, True, 0, 0)),
    ("MYR90", db.Trans(3, True, 0, 0)),
)


class OriginalError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    cell: str
    kit_cell: str
    reason: str             # "name", "shapes" or "embedded"
    orientation: str = ""   # of the kit cell in ours
    at: tuple = ()          # lower left of the kit cell's box in ours, um, for "embedded"

    def __str__(self):
        if self.reason == "name":
            return f"cell {self.cell} has the name of a kit cell"
        if self.reason == "embedded":
            return (f"cell {self.cell} holds the shapes of kit cell {self.kit_cell} placed {self.orientation} "
                    f"at ({self.at[0]:g}, {self.at[1]:g})")
        return f"cell {self.cell} has the shapes of kit cell {self.kit_cell} placed {self.orientation}"


@dataclasses.dataclass(frozen=True)
class _Kit:
    dbu: float
    names: frozenset
    by_signature: dict      # signature -> [(kit cell name, regions placed at the origin)]
    by_anchor: dict         # anchor key -> [(kit cell name, orientation, regions about the anchor)]


def read_gds(path):
    """Read a GDS, raising OriginalError if it is missing, unreadable or has no cells."""
    return gds.read(path, OriginalError)


def copies(gds_path, kit_gds=None):
    return copies_in(read_gds(gds_path), kit_gds)


def copies_in(layout, kit_gds=None):
    return _compare(layout, _kit(kit_gds))


def _kit(kit_gds=None):
    if kit_gds is None:
        try:
            kit_gds = kit_dir() / KIT_GDS
        except StackError as error:
            raise OriginalError(str(error)) from None
    return _read_kit(str(Path(kit_gds).resolve()))


@functools.lru_cache(maxsize=None)
def _read_kit(path):
    try:
        layout = read_gds(path)
    except OriginalError as error:
        raise OriginalError(f"kit library: {error}") from None

    by_signature = {}
    by_anchor = {}
    for cell in layout.each_cell():
        regions = _flat(layout, cell)
        if regions:
            placed = _placed(regions, ORIENTATIONS[0][1])
            by_signature.setdefault(_signature(placed), []).append((cell.name, placed))
            for name, trans in ORIENTATIONS:
                turned = {pair: region.transformed(trans) for pair, region in regions.items()}
                pair, polygon = _anchor(turned)
                origin = polygon.bbox().p1
                about = {key: region.moved(-origin.x, -origin.y) for key, region in turned.items()}
                by_anchor.setdefault(_key(pair, polygon), []).append((cell.name, name, about))
    names = frozenset(cell.name for cell in layout.each_cell())
    return _Kit(layout.dbu, names, by_signature, by_anchor)


def _compare(layout, kit):
    findings = []
    scale = layout.dbu / kit.dbu
    for cell in layout.each_cell():
        if cell.name in kit.names:
            findings.append(Finding(cell.name, cell.name, "name"))

        regions = _flat(layout, cell, scale)
        if not regions:
            continue
        equal = set()
        for kit_cell, orientation in _equal_shapes(regions, kit):
            equal.add(kit_cell)
            if kit_cell != cell.name:
                findings.append(Finding(cell.name, kit_cell, "shapes", orientation))
        for kit_cell, orientation, at in _embedded(regions, kit):
            if kit_cell not in equal and kit_cell != cell.name:
                findings.append(Finding(cell.name, kit_cell, "embedded", orientation,
                                        (round(at.x * layout.dbu, 3), round(at.y * layout.dbu, 3))))
    return findings


def _anchor(regions):
    """The largest polygon of the first compared layer that the cell has."""
    order = _anchor_order()
    pair = min(regions, key=lambda key: (order.get(key, len(order)), key))
    polygon = max(regions[pair].each(), key=lambda shape: (shape.area(), str(shape)))
    return pair, polygon


def _key(pair, polygon):
    # A turned polygon keeps its holes in the order they had before the turn, while a
    # merged one lists them afresh, so the holes are sorted to make the key.
    origin = polygon.bbox().p1
    moved = polygon.moved(-origin.x, -origin.y)
    holes = sorted(str(db.SimplePolygon(list(moved.each_point_hole(n)), True)) for n in range(moved.holes()))
    return pair, str(db.SimplePolygon(list(moved.each_point_hull()), True)), tuple(holes)


def _embedded(regions, kit):
    """Yield (kit cell, orientation, lower left) where a kit cell's shapes sit whole in ours.

    Every polygon of ours is looked up by its shape against each kit cell's anchor. At a
    hit, every shape of a kit device (a cell with poly or diffusion) must lie within ours,
    so wiring of ours that lands on the copy does not hide it. A kit cell of metal alone
    must equal our shapes clipped to its box, because a bare rectangle lies within any
    larger wire.
    """
    device = set(_anchor_order()) - {_layer_pairs()[0][LAYERS.index("met1.drawing")]}
    found = set()
    for pair, region in regions.items():
        for polygon in region.each():
            for kit_cell, orientation, about in kit.by_anchor.get(_key(pair, polygon), ()):
                if kit_cell in found:
                    continue
                origin = polygon.bbox().p1
                moved = {key: part.moved(origin.x, origin.y) for key, part in about.items()}
                window = db.Box()
                for part in moved.values():
                    window += part.bbox()
                if device & set(moved):
                    copied = all((part - regions.get(key, db.Region())).is_empty() for key, part in moved.items())
                else:
                    clip = db.Region(window)
                    layers = set(moved) | {key for key, ours in regions.items() if not (ours & clip).is_empty()}
                    copied = all(((regions.get(key, db.Region()) & clip) ^ moved.get(key, db.Region())).is_empty()
                                 for key in layers)
                if copied:
                    found.add(kit_cell)
                    yield kit_cell, orientation, window.p1


def _equal_shapes(regions, kit):
    """Yield (kit cell, orientation) for every kit cell whose shapes equal these."""
    found = set()
    for name, trans in ORIENTATIONS:
        # Bring ours back by the inverse, so the orientation is the one the kit cell has in ours.
        placed = _placed(regions, trans.inverted())
        for kit_cell, kit_regions in kit.by_signature.get(_signature(placed), ()):
            if kit_cell not in found and _same(placed, kit_regions):
                found.add(kit_cell)
                yield kit_cell, name


@functools.lru_cache(maxsize=None)
def _anchor_order():
    """Poly first: a gate is the least common shape in a layout."""
    compared, _ = _layer_pairs()
    poly = compared[LAYERS.index("poly.drawing")]
    return {pair: rank for rank, pair in enumerate([poly] + [pair for pair in compared if pair != poly])}


@functools.lru_cache(maxsize=None)
def _layer_pairs():
    try:
        compared = [layer(name) for name in LAYERS]
        drawn = sorted({pair for name, pair in kit_layers().items() if name.endswith(".drawing")})
    except StackError as error:
        raise OriginalError(str(error)) from None
    return compared, drawn


def _flat(layout, cell, scale=1.0):
    compared, drawn = _layer_pairs()
    regions = _regions(layout, cell, compared, scale)
    if not regions:
        # Cells without diffusion, poly or met1 (MiM capacitors, the kit's test coils) are
        # compared on every drawn layer they have instead.
        regions = _regions(layout, cell, drawn, scale)
    return regions


def _regions(layout, cell, pairs, scale):
    regions = {}
    for pair in pairs:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if scale != 1.0:
            region.transform(db.ICplxTrans(scale))
        region.merge()
        if not region.is_empty():
            regions[pair] = region
    return regions


def _placed(regions, trans):
    turned = {pair: region.transformed(trans) for pair, region in regions.items()}
    box = db.Box()
    for region in turned.values():
        box += region.bbox()
    return {pair: region.moved(-box.left, -box.bottom) for pair, region in turned.items()}


def _signature(placed):
    box = db.Box()
    for region in placed.values():
        box += region.bbox()
    per_layer = tuple(sorted((pair, region.area(), region.count()) for pair, region in placed.items()))
    return per_layer, box.width(), box.height()


def _same(ours, theirs):
    return ours.keys() == theirs.keys() and all((ours[pair] ^ theirs[pair]).is_empty() for pair in ours)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nespi.original",
        description="Fail any GDS that contains a cell of the kit's sky130_fd_pr library, by name or by shapes.")
    parser.add_argument("gds", nargs="+", help="GDS of ours")
    parser.add_argument("--kit-gds", help=f"kit library (default $PDK_ROOT/$PDK/{KIT_GDS})")
    args = parser.parse_args(argv)

    try:
        kit = _kit(args.kit_gds)
    except OriginalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = 0
    failed = False
    for path in args.gds:
        try:
            layout = read_gds(path)
        except OriginalError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        findings = _compare(layout, kit)
        for finding in findings:
            print(f"{path}: {finding}")
        cells = layout.cells()
        print(f"{path}: {cells} cell{'s' * (cells != 1)} checked, {len(findings)} kit copies")
        total += len(findings)

    # The sign-off tool reads the figure, so it is only printed once every file was checked.
    if failed:
        return 1
    print(f"kit_copies = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
