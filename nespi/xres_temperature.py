"""Put the res_xhigh_po body's temperature coefficient back into a netlist, for a corner's temperature and resistor corner."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import corners
from .cells import xres_model
from .cells.gate_cap import GateCapError, read_params
from .cells.xres_params import DEFAULT
from .stack import StackError

# every width of the kit's device, and the device itself
DEVICE = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?", re.I)
SHEET = re.compile(r"\{\s*(\w+)\s*\*\s*leff\s*/")


class ScaleError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Body:
    """The body's card at one resistor corner, and the kit's sheet-resistance switch that the body is proportional to."""

    res: str
    switch: str
    expression: str
    rs: float
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        step = temp - self.tnom
        value = 1 + self.tc1 * step + self.tc2 * step * step
        if not value > 0:
            raise ScaleError(f"the body's coefficient gives a factor of {value:.4g} at {temp:g} C")
        return value

    def override(self, temp):
        """The switch's line, the kit's own expression times the factor.

        ngspice turns the kit's switch, whose value calls GAUSS, into a
        function, and keeps the last definition. Ours keeps the call so that
        it is treated the same way, and must come after the kit's models.
        """
        inner = self.expression.replace("{", "(").replace("}", ")")
        return f".param {self.switch} = {{{self.factor(temp):.10g}*({inner})}}"


def body(res, pdk_root=None, pdk=None):
    """The body's rs, tc1, tc2 and tnom at a resistor corner ('nom', 'high' or 'low'), read from the kit's files."""
    try:
        files = xres_model.model_files("tt", res, pdk_root, pdk)
        values = xres_model.terms(DEFAULT, files)
        params, _ = xres_model.read_subckt(files["models"])
        sheet = SHEET.match(params.get("rbody0", ("",))[0])
        if not sheet:
            raise ScaleError(f"{files['models']}: rbody0 is not proportional to a sheet-resistance parameter")
        switch = sheet.group(1)
        corner = read_params(files["res"])
    except (xres_model.ModelError, GateCapError, StackError) as error:
        raise ScaleError(str(error)) from None
    if switch not in corner:
        raise ScaleError(f"{files['res']}: no .param {switch}")
    return Body(res, switch, corner[switch][0], values["rs"], values["tc1_body"], values["tc2_body"],
                values["tnom_body"])


# netlist

def _logical(text, source):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ScaleError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif not (stripped[0].isalpha() or stripped[0] == "."):
            raise ScaleError(f"{source}:{number}: not a SPICE line: {stripped[:60]!r}")
        else:
            lines.append((number, stripped))
    return lines


def bodies(text, switch, source="netlist"):
    """Instance lines of res_xhigh_po in a netlist; a garbled netlist, or one already scaled, fails."""
    found, depth = [], 0
    for number, line in _logical(text, source):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ScaleError(f"{source}:{number}: .ends with no .subckt")
        elif keyword == ".param" and re.search(rf"\b{re.escape(switch)}\b", line, re.I):
            raise ScaleError(f"{source}:{number}: {switch} is already set, so the netlist was scaled before")
        elif keyword.startswith("x"):
            devices = [index for index, field in enumerate(fields) if DEVICE.fullmatch(field)]
            if not devices:
                continue
            if devices != [4] or any("=" not in field for field in fields[5:]):
                raise ScaleError(f"{source}:{number}: a res_xhigh_po instance must read 'X r0 r1 sub model "
                                 f"name=value ...': {line[:80]!r}")
            found.append(fields[0])
    if depth:
        raise ScaleError(f"{source}: {depth} .subckt without .ends")
    return found


def scale(text, temp, card, source="netlist"):
    """The netlist with every res_xhigh_po body scaled to temp, and the number of instances found."""
    if not math.isfinite(temp):
        raise ScaleError(f"temperature {temp} C is not a finite number")
    found = bodies(text, card.switch, source)
    if not found:
        raise ScaleError(f"{source}: no sky130_fd_pr__res_xhigh_po instance, so there is no body to scale")
    block = (f"* res_xhigh_po bodies at {temp:g} C, resistor corner {card.res}: rs {card.rs:g} ohm/sq, "
             f"tc1 {card.tc1:.6g}, tc2 {card.tc2:.6g} about {card.tnom:g} C\n{card.override(temp)}\n")
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() == ".end":
        return "\n".join(lines[:-1]) + "\n" + block + ".end\n", len(found)
    return "\n".join(lines) + "\n" + block, len(found)


def temperature(value):
    try:
        temp = float(value)
    except (TypeError, ValueError):
        raise ScaleError(f"temperature {value!r} is not a number") from None
    if not math.isfinite(temp):
        raise ScaleError(f"temperature {value!r} is not a finite number")
    return temp


def resistor_corner(value):
    try:
        return corners.stack_name(value, "resistor")
    except ValueError as error:
        raise ScaleError(str(error)) from None


def scale_file(source, target, temp, res, pdk_root=None, pdk=None):
    """Write the scaled copy of a netlist file; returns (instances, body factor)."""
    card = body(resistor_corner(res), pdk_root, pdk)
    temp = temperature(temp)
    try:
        text = Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ScaleError(f"{source}: cannot read the netlist ({getattr(error, 'strerror', None) or error})") from None
    scaled, count = scale(text, temp, card, str(source))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(scaled)
    return count, card.factor(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.xres_temperature",
                                     description="Scale every res_xhigh_po body of a netlist by the kit's "
                                                 "temperature coefficient, which ngspice drops.")
    parser.add_argument("netlist", help="extracted netlist, for example $SIGNOFF_NETLIST")
    parser.add_argument("-o", "--output", required=True, help="scaled copy to write")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"),
                        help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES"),
                        help="signoff's resistor corner typ, high or low (default $SIGNOFF_RES)")
    args = parser.parse_args(argv)
    try:
        if args.temp is None:
            raise ScaleError("no temperature: give --temp or set SIGNOFF_TEMP")
        if args.res is None:
            raise ScaleError("no resistor corner: give --res or set SIGNOFF_RES")
        if Path(args.output).resolve() == Path(args.netlist).resolve():
            raise ScaleError(f"{args.output}: the scaled copy must not replace its netlist")
        count, factor = scale_file(args.netlist, args.output, args.temp, args.res)
    except ScaleError as error:
        print(f"xres_temperature: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {count} res_xhigh_po bodies times {factor:.6f} at {float(args.temp):g} C, "
          f"resistor corner {args.res}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
