"""Compare a measured nespi_spiral (nespi.spiral.measure) with the generator's recorded inputs."""

import argparse
import json
import math
import sys
from pathlib import Path

from ..outputs import given
from ..stack import StackError

DBU = 0.001
ORTHOGONAL_TOLERANCE = DBU
# A 45 degree edge can only sit on steps of 0.005/sqrt(2) um, so we allow half
# a step on top of the usual one dbu.
DIAGONAL_TOLERANCE = 0.005 / math.sqrt(2) / 2 + DBU
R_TOLERANCE = 0.01
SLACK = 1e-9

ORTHOGONAL = ("up", "left", "right")
DIAGONAL = ("up_left", "up_right", "down_left", "down_right")
RAY_NAMES = {
    "up": "top ray", "left": "left ray", "right": "right ray",
    "up_left": "upper-left ray", "up_right": "upper-right ray",
    "down_left": "lower-left ray", "down_right": "lower-right ray",
}
ACROSS = {"left": "horizontal", "right": "horizontal", "top": "vertical", "bottom": "vertical"}
SUMMARY = {"n": "rays.up.n", "r": "rays.up.outer", "r_left": "rays.left.outer", "r_right": "rays.right.outer"}


def _show(value):
    if isinstance(value, float):
        return f"{round(value, 6):.6f}".rstrip("0").rstrip(".")
    return str(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class _Checker:
    def __init__(self, measured, recorded):
        self.measured, self.recorded = measured, recorded
        self.failures = []

    def fail(self, message):
        self.failures.append(message)

    def get(self, source, path, kind=None):
        """A nested entry, or None after a failure naming what is missing."""
        value = self.measured if source == "measured" else self.recorded
        for key in path.split("."):
            if not isinstance(value, dict) or key not in value:
                self.fail(f"{source}: no '{path}' entry")
                return None
            value = value[key]
        if kind == "number" and not _is_number(value):
            self.fail(f"{source}: '{path}' is {value!r}, not a number")
            return None
        if kind == "list" and not (isinstance(value, list) and all(_is_number(v) for v in value)):
            self.fail(f"{source}: '{path}' is not a list of numbers")
            return None
        return value

    # turns

    def summary(self):
        """The top-level n and r that the model reads must be the rays' own."""
        for key, path in SUMMARY.items():
            value = self.get("measured", key, "number")
            ray = self.get("measured", path, "number")
            if None not in (value, ray) and value != ray:
                self.fail(f"measured: '{key}' is {_show(value)}, but '{path}' reads {_show(ray)}")

    def turns(self):
        n = self.get("recorded", "n", "number")
        rays = {name: self.get("measured", f"rays.{name}") for name in ORTHOGONAL + DIAGONAL}
        if not all(isinstance(ray, dict) for ray in rays.values()):
            return
        for name in rays:
            count = self.get("measured", f"rays.{name}.n", "number")
            if None not in (n, count) and count != n:
                self.fail(f"n: measured {_show(count)} turns on the {RAY_NAMES[name]}, recorded {_show(n)}")

        for figure, key, noun, offset in (("w", "widths", "turn", 0), ("s", "spacings", "gap", 1)):
            target = self.get("recorded", figure, "number")
            if target is None:
                continue
            for group, tolerance, label in ((ORTHOGONAL, ORTHOGONAL_TOLERANCE, figure),
                                            (DIAGONAL, DIAGONAL_TOLERANCE, f"{figure} at 45 degrees")):
                lists = [(name, self.get("measured", f"rays.{name}.{key}", "list")) for name in group]
                for name, values in lists:
                    if values is not None and n is not None and len(values) != n - offset:
                        self.fail(f"measured: 'rays.{name}.{key}' holds {len(values)} values, "
                                  f"recorded n = {_show(n)} needs {_show(n - offset)}")
                self.worst(label, target, tolerance, noun, lists)

        r = self.get("recorded", "r", "number")
        if r is None:
            return
        outer = [(name, rays[name].get("outer")) for name in ORTHOGONAL]
        for name, value in outer:
            if not _is_number(value):
                self.fail(f"r: nothing measured on the {RAY_NAMES[name]}, recorded {_show(r)} um")
        values = [(name, value) for name, value in outer if _is_number(value)]
        if values:
            name, value = max(values, key=lambda item: abs(item[1] - r))
            if abs(value - r) > R_TOLERANCE + SLACK:
                self.fail(f"r: measured {_show(value)} um on the {RAY_NAMES[name]}, recorded {_show(r)} um, "
                          f"tolerance {_show(R_TOLERANCE)} um")

    def worst(self, label, target, tolerance, noun, rays):
        """One failure for the value furthest from target over every turn of every ray."""
        found = [(abs(value - target), value, name, index)
                 for name, values in rays if values is not None
                 for index, value in enumerate(values)]
        if not found:
            self.fail(f"{label}: no values measured on any ray, recorded {_show(target)} um")
            return
        deviation, value, name, index = max(found, key=lambda item: item[0])
        if deviation > tolerance + SLACK:
            self.fail(f"{label}: measured {_show(value)} um ({noun} {index + 1} from the centre, "
                      f"{RAY_NAMES[name]}), recorded {_show(target)} um, tolerance {_show(tolerance)} um")

    # shield

    def shield(self):
        shield = self.get("measured", "shield")
        if not isinstance(shield, dict):
            return
        strips = shield.get("strips")
        if not shield.get("present") or not strips:
            recorded = self.recorded.get("shield", {}) if isinstance(self.recorded, dict) else {}
            state = "present" if isinstance(recorded, dict) and recorded.get("present") else "absent"
            self.fail(f"shield: measured no poly strips, recorded {state}; the coil needs its patterned shield")
            return

        for figure, low, high in (("strip", "strip_min", "strip_max"), ("slot", "slot_min", "slot_max")):
            target = self.get("recorded", f"shield.{figure}", "number")
            if target is None:
                continue
            values = [shield.get(low), shield.get(high)]
            if not all(_is_number(value) for value in values):
                self.fail(f"shield {figure}: nothing measured, recorded {_show(target)} um")
                continue
            value = max(values, key=lambda value: abs(value - target))
            if abs(value - target) > ORTHOGONAL_TOLERANCE + SLACK:
                self.fail(f"shield {figure}: measured {_show(value)} um, recorded {_show(target)} um, "
                          f"tolerance {_show(ORTHOGONAL_TOLERANCE)} um")

        recorded_count = self.get("recorded", "shield.strips", "number")
        if recorded_count is not None and strips != recorded_count:
            self.fail(f"shield: measured {_show(strips)} poly strips, recorded {_show(recorded_count)}")
        counts = self.get("measured", "shield.quadrant_strips")
        wanted = self.get("recorded", "shield.quadrant_strips")
        if isinstance(counts, dict) and isinstance(wanted, dict):
            for quadrant in ACROSS:
                found, needed = counts.get(quadrant), wanted.get(quadrant)
                if not (_is_number(found) and _is_number(needed)):
                    self.fail(f"shield: no strip count for the {quadrant} quadrant")
                elif found != needed:
                    self.fail(f"shield: measured {_show(found)} strips in the {quadrant} quadrant, "
                              f"recorded {_show(needed)}")
        extent = self.get("measured", "shield.extent_um2", "number")
        edge = self.get("measured", "shield.extent_edge_um", "number")
        target = self.get("recorded", "shield.extent_um2", "number")
        if None not in (extent, edge, target):
            tolerance = ORTHOGONAL_TOLERANCE * edge
            if abs(extent - target) > tolerance + SLACK:
                self.fail(f"shield extent: measured {_show(extent)} um2 of poly with its slots closed, "
                          f"recorded {_show(target)} um2, tolerance {_show(tolerance)} um2")

        if shield.get("irregular"):
            self.fail(f"shield: measured {shield['irregular']} poly shapes that are not rectangular strips")

        orientation = shield.get("orientation")
        if not isinstance(orientation, dict):
            self.fail("measured: no 'shield.orientation' entry")
            orientation = {}
        for quadrant, needed in ACROSS.items():
            found = orientation.get(quadrant)
            if found is None:
                self.fail(f"shield: measured no strips in the {quadrant} quadrant")
            elif found != needed:
                self.fail(f"shield: {quadrant} quadrant strips measured {found}, must be {needed} "
                          f"to run across the current")

        frame = shield.get("frame")
        if not isinstance(frame, dict) or "closed_loop" not in frame:
            self.fail("measured: no 'shield.frame.closed_loop' entry")
        elif frame["closed_loop"]:
            self.fail("shield frame: measured a closed loop around the centre, must be open")

    # connectivity

    def nets(self):
        ports = self.get("measured", "ports")
        nets = self.get("measured", "nets")
        if not isinstance(ports, dict) or not isinstance(nets, dict):
            return
        for name, wanted in (("P1", "spiral"), ("P2", "spiral"), ("VSS", "shield")):
            port = ports.get(name)
            if not isinstance(port, dict):
                self.fail(f"{name}: no label measured")
            elif port.get("net") is None:
                self.fail(f"{name}: label at {port.get('at')} lands on no {port.get('layer')}")
            elif not port.get(wanted):
                holds = ", ".join(port.get("holds") or []) or "nothing"
                self.fail(f"{name}: measured on net {port['net']} (holds {holds}), not the {wanted}'s net")
        if "distinct" not in nets:
            self.fail("measured: no 'nets.distinct' entry")
        elif nets["distinct"] is not True:
            self.fail("nets: the spiral and the shield are measured on one net, must be distinct")
        if nets.get("strips_off_vss"):
            self.fail(f"shield: measured {nets['strips_off_vss']} poly strips off the VSS net")


def check(measured, recorded):
    for source, value in (("measured", measured), ("recorded", recorded)):
        if not isinstance(value, dict):
            return [f"{source}: expected a JSON object, got {type(value).__name__}"]
    checker = _Checker(measured, recorded)
    checker.summary()
    checker.turns()
    checker.shield()
    checker.nets()
    if not checker.failures:
        from .model import Geometry

        try:
            Geometry.from_measurement(measured)
        except ValueError as error:
            checker.fail(f"measured: the pi model cannot read it ({error})")
    return checker.failures


# drawn copper against the rebuilt outline

def _piece_tolerance(polygon):
    """DR-4 tolerance of an XOR piece, by the direction most of its edges run in."""
    diagonal = orthogonal = 0.0
    for edge in polygon.each_edge():
        if edge.dx() and edge.dy():
            diagonal += edge.length()
        else:
            orthogonal += edge.length()
    return DIAGONAL_TOLERANCE if diagonal > orthogonal else ORTHOGONAL_TOLERANCE


def thickness(polygon, dbu=DBU):
    """Mean width of a piece in um, twice its area over its perimeter (a sliver's width)."""
    return 2 * polygon.area() / polygon.perimeter() * dbu


def outline(gds, measured, recorded):
    """Failures of the drawn met5, via4 and met4 against the outline rebuilt from the recorded inputs."""
    import klayout.db as db

    from ..layers import layer
    from ..stack import read_stack
    from . import layout
    from .measure import MeasureError, load

    params = recorded.get("params") if isinstance(recorded, dict) else None
    if not isinstance(params, dict):
        return ["recorded: no 'params' entry, so no outline to rebuild"]
    try:
        p = layout.Params(**params)
    except TypeError as error:
        return [f"recorded: 'params' does not fit the generator ({error})"]
    failures = [f"recorded: '{name}' is {recorded.get(name)!r}, but 'params' has {getattr(p, name)!r}"
                for name in ("n", "w", "s", "r") if recorded.get(name) != getattr(p, name)]

    centre = measured.get("centre") if isinstance(measured, dict) else None
    if not (isinstance(centre, list) and len(centre) == 2 and all(_is_number(v) for v in centre)):
        return failures + ["measured: no 'centre' to place the rebuilt outline on"]
    stack = read_stack()
    try:
        rebuilt = layout.conductors(p, stack)
        drawing, cell = load(gds)
    except (ValueError, StackError, MeasureError) as error:
        return failures + [f"outline: {error}"]
    dbu = drawing.dbu
    shift = db.Vector(round(centre[0] / dbu), round(centre[1] / dbu))

    for name, region in rebuilt.items():
        index = drawing.find_layer(*layer(f"{name}.drawing"))
        drawn = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        pieces = [polygon for polygon in (drawn ^ region.moved(shift)).merged().each()
                  if thickness(polygon, dbu) > _piece_tolerance(polygon) + SLACK]
        if not pieces:
            continue
        largest = max(pieces, key=lambda polygon: polygon.area())
        spot = largest.bbox().center()
        total = sum(polygon.area() for polygon in pieces) * dbu * dbu
        failures.append(f"{name}: drawn and rebuilt outline differ in {len(pieces)} piece(s), "
                        f"{_show(total)} um2 in all; the largest, {_show(largest.area() * dbu * dbu)} um2, "
                        f"is at ({_show(spot.x * dbu)}, {_show(spot.y * dbu)}) um")
    return failures


class InputError(ValueError):
    pass


def _read(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not valid JSON ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.spiral.check",
                                     description="Check a measured nespi_spiral against its recorded inputs.")
    parser.add_argument("measured", type=given, help="JSON from nespi.spiral.measure")
    parser.add_argument("inputs", type=given, help="the generator's <name>.inputs.json")
    parser.add_argument("gds", type=given, help="the measured GDS, held against the outline rebuilt from the inputs")
    args = parser.parse_args(argv)
    try:
        measured, recorded = _read(args.measured), _read(args.inputs)
    except InputError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    try:
        failures = check(measured, recorded) + outline(args.gds, measured, recorded)
    except StackError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    except (TypeError, AttributeError, KeyError, ValueError) as error:
        # Anything malformed that the rules did not foresee must still fail.
        print(f"check: cannot compare {args.measured} with {args.inputs} ({error!r})", file=sys.stderr)
        return 2
    for failure in failures:
        print(failure)
    if failures:
        print(f"check: {len(failures)} failure(s) in {args.measured}", file=sys.stderr)
        return 1
    print(f"check: pass, {args.measured} agrees with {args.inputs} (n = {recorded['n']}, "
          f"w = {_show(recorded['w'])} um, s = {_show(recorded['s'])} um, r = {_show(recorded['r'])} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
