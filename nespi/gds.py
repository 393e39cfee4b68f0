"""Reading our GDS files: one message for a missing, unreadable or empty file."""

from pathlib import Path

import klayout.db as db

from .layers import layer


def read(path, error=ValueError):
    """The layout of a GDS; raises error if the file is missing, unreadable or holds no cells."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: KLayout cannot read this GDS ({str(failure).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise error(f"{path}: the GDS holds no cells")
    return layout


def cell(layout, path, name, error=ValueError):
    """The cell called name, or else the only top cell."""
    if layout.has_cell(name):
        return layout.cell(name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise error(f"{path}: no cell {name} and {len(tops)} top cells to choose from")
    return layout.cell(tops[0])


def index(layout, name):
    """Layer index of a kit layer name in this layout, or None where it has no shapes."""
    number, datatype = layer(name)
    return layout.find_layer(number, datatype)


def texts(layout, cell, names):
    """Texts of the cell itself on these kit layers (met1.label, ...) as {text: [point]}."""
    found = {}
    for name in names:
        number = index(layout, name)
        if number is None:
            continue
        for shape in cell.shapes(number).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found


def connectivity(layout, cell, conductors, cuts, stack, derived=None):
    """Nets of a cell from kit layer names (poly, licon1, poly.res, ...) and the pairs that touch.

    A name without a purpose is the drawing layer.

    derived names layers made from two others, as {"sd": ("-", "diff", "poly")},
    so that a gate splits its island into source and drain.
    """
    derived = derived or {}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    operands = [name for _, first, second in derived.values() for name in (first, second)]
    for name in dict.fromkeys(conductors + cuts + tuple(operands)):
        if name in derived:
            continue
        number = index(layout, name if "." in name else f"{name}.drawing")
        regions[name] = l2n.make_layer(number, name) if number is not None else l2n.make_layer(name)
    for name, (operator, first, second) in derived.items():
        if operator not in ("-", "&"):
            raise ValueError(f"derived layer {name}: operator {operator!r} is neither '-' nor '&'")
        regions[name] = regions[first] - regions[second] if operator == "-" else regions[first] & regions[second]
        l2n.register(regions[name], name)
    for name in conductors:
        l2n.connect(regions[name])
    for lower, upper in stack:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions
