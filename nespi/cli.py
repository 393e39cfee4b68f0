"""nespi command line."""

import argparse
import json
import sys
from pathlib import Path

from .stack import StackError, read_stack


def _geometry_arguments(parser):
    from .spiral.layout import Params

    defaults = Params()
    parser.add_argument("--n", type=int, default=defaults.n, help="turns")
    parser.add_argument("--w", type=float, default=defaults.w, help="width, um")
    parser.add_argument("--s", type=float, default=defaults.s, help="spacing, um")
    parser.add_argument("--r", type=float, default=defaults.r, help="outer radius across the flats, um")
    parser.add_argument("--strip", type=float, default=defaults.strip, help="shield strip width, um")
    parser.add_argument("--slot", type=float, default=defaults.slot, help="shield slot, um")
    parser.add_argument("--no-shield", action="store_true", help="draw no poly shield")


def _model_arguments(parser):
    _geometry_arguments(parser)
    parser.add_argument("--geometry", help="measured geometry (JSON from nespi spiral measure)")
    parser.add_argument("--freq", type=float, default=0.85e9, help="frequency, Hz")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    parser.add_argument("--corner", default="nom", help="metal corner: nom, high or low")


def _params(args):
    from .spiral.layout import Params

    return Params(n=args.n, w=args.w, s=args.s, r=args.r, strip=args.strip, slot=args.slot,
                  shield=not args.no_shield)


def _spiral_gds(args):
    from .spiral import layout

    record = layout.write(args.output, _params(args), read_stack())
    print(f"wrote {args.output} (n = {record['n']}, w = {record['w']:g} um, s = {record['s']:g} um, "
          f"r = {record['r']:g} um, shield {'on' if record['shield']['present'] else 'off'})")


def _model(args):
    from .spiral.model import Geometry, PiModel, check_frequency, check_temperature

    check_frequency(args.freq)
    check_temperature(args.temp)
    stack = read_stack(corner=args.corner)
    if args.geometry:
        try:
            measured = json.loads(Path(args.geometry).read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"nespi: {args.geometry}: cannot read the measured geometry ({error})")
        geometry = Geometry.from_measurement(measured)
        source = args.geometry
    else:
        geometry = Geometry.from_params(_params(args), stack)
        source = "command-line parameters"
    return PiModel(geometry, stack, frequency=args.freq), source


def _spiral_model(args):
    from .spiral import netlist

    model, source = _model(args)
    print(f"nespi_spiral pi model at {args.temp:g} C, metal corner {args.corner} ({source})")
    for name, value in model.elements(args.temp).items():
        print(f"  {name:14s} {value:10.4g}")
    figures = model.figures(args.freq, args.temp)
    print(f"at {args.freq / 1e9:g} GHz")
    print(f"  {'':14s} {'L (nH)':>10s} {'Q':>8s}")
    print(f"  {'differential':14s} {figures['l_diff'] * 1e9:10.3f} {figures['q_diff']:8.3f}")
    print(f"  {'single-ended':14s} {figures['l_se'] * 1e9:10.3f} {figures['q_se']:8.3f}")

    if args.spice:
        Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
        Path(args.spice).write_text(netlist.model_subckt(model, source))
    if args.extracted:
        Path(args.extracted).parent.mkdir(parents=True, exist_ok=True)
        Path(args.extracted).write_text(netlist.extracted(model, source))


def _spiral_ladder(args):
    from .spiral import ladder

    model, source = _model(args)
    print(f"* nespi_spiral pi model against a {args.sections}-section ladder ({source})")
    for line in ladder.report(model, args.sections, args.freq, args.temp):
        print(line)


def _stack(args):
    stack = read_stack(corner=args.corner)
    for metal in (stack.met4, stack.met5):
        print(f"{metal.name}: t {metal.thickness} um, {metal.rsh} ohm/sq ({metal.model}, LEF {metal.rsh_lef}), "
              f"dw {metal.dw:.4g} um, tc1 {metal.tc1}, tc2 {metal.tc2}, width {metal.min_width} um, "
              f"space {metal.min_space} um")
    via = stack.via4
    print(f"via4: {via.size} um, space {via.space} um, enclosure {via.enclosure_below} below "
          f"and {via.enclosure_above} above, {via.resistance} ohm")
    print(f"met5 to poly: {stack.met5_area_poly} aF/um2, {stack.met5_fringe_poly} aF/um; "
          f"to substrate: {stack.met5_area_sub} aF/um2, {stack.met5_fringe_sub} aF/um")
    for source in stack.sources:
        print(f"  read {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nespi")
    commands = parser.add_subparsers(dest="command", required=True)

    stack = commands.add_parser("stack", help="print the kit's layer stack")
    stack.add_argument("--corner", default="nom", help="resistor corner: nom, high or low")
    stack.set_defaults(run=_stack)

    spiral = commands.add_parser("spiral", help="the octagonal spiral")
    verbs = spiral.add_subparsers(dest="verb", required=True)

    gds = verbs.add_parser("gds", help="write the spiral's GDS and its recorded inputs")
    _geometry_arguments(gds)
    gds.add_argument("-o", "--output", default="build/gds/nespi_spiral.gds")
    gds.set_defaults(run=_spiral_gds)

    model = verbs.add_parser("model", help="print the pi model and write its SPICE views")
    _model_arguments(model)
    model.add_argument("--spice", help="write the inductor model subcircuit here")
    model.add_argument("--extracted", help="write the extracted nespi_spiral here")
    model.set_defaults(run=_spiral_model)

    ladder = verbs.add_parser("ladder", help="hold the pi model against a distributed ladder")
    _model_arguments(ladder)
    ladder.add_argument("--sections", type=int, default=64, help="ladder sections")
    ladder.set_defaults(run=_spiral_ladder)

    measure = verbs.add_parser("measure", help="measure a spiral GDS", add_help=False)
    measure.set_defaults(run=None, module="nespi.spiral.measure")
    check = verbs.add_parser("check", help="hold a measurement against the recorded inputs", add_help=False)
    check.set_defaults(run=None, module="nespi.spiral.check")

    argv = sys.argv[1:] if argv is None else argv
    if argv[:2] in (["spiral", "measure"], ["spiral", "check"]):
        from .spiral import check as check_module, measure as measure_module

        return (measure_module if argv[1] == "measure" else check_module).main(argv[2:])

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (StackError, ValueError) as error:
        print(f"nespi: {error}", file=sys.stderr)
        return 2
    return 0
