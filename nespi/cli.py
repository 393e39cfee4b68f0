"""nespi command line."""

import argparse
import json
import sys
import warnings
from pathlib import Path

from . import outputs
from .configs import describe
from .outputs import INTO_BUILD, given
from .stack import StackError, kit_dir, kit_origin, read_stack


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
    parser.add_argument("--geometry", type=given, help="measured geometry (JSON from nespi spiral measure)")
    parser.add_argument("--freq", type=float, default=0.85e9, help="frequency, Hz")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    parser.add_argument("--corner", default="nom", help="metal corner: nom, high or low")


def _params(args):
    from .spiral.layout import Params

    return Params(n=args.n, w=args.w, s=args.s, r=args.r, strip=args.strip, slot=args.slot,
                  shield=not args.no_shield)


def _into_build(parser):
    parser.add_argument(INTO_BUILD, action="store_true",
                        help="allow outputs inside the project's build/, as make does; signoff judges that tree")


def _spiral_gds(args):
    from . import drawing
    from .spiral import layout

    path = outputs.check(args.output, "-o", suffix=".gds", into_build=args.into_build)
    outputs.check(path.with_suffix(".inputs.json"), "the recorded inputs of -o", into_build=args.into_build)
    drawn, _, record = layout.draw(_params(args), read_stack())
    with outputs.together([path]) as (staged,):
        drawing.write(staged, drawn, record)
    print(f"wrote {path} (n = {record['n']}, w = {record['w']:g} um, s = {record['s']:g} um, "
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

    wanted = {"--spice": args.spice, "--extracted": args.extracted, "-o": args.output}
    for option, path in wanted.items():
        if path is not None:
            outputs.check(path, option, into_build=args.into_build)
    outputs.distinct(wanted)
    model, source = _model(args)
    subcircuit = netlist.check_name(args.name or netlist.coil_name(model.geometry))
    print(f"nespi_spiral pi model at {args.temp:g} C, metal corner {args.corner} ({source})")
    for name, value in model.elements(args.temp).items():
        print(f"  {name:14s} {value:10.4g}")
    figures = model.figures(args.freq, args.temp)
    print(f"at {args.freq / 1e9:g} GHz")
    print(f"  {'':14s} {'L (nH)':>10s} {'Q':>8s}")
    print(f"  {'differential':14s} {figures['l_diff'] * 1e9:10.3f} {figures['q_diff']:8.3f}")
    print(f"  {'single-ended':14s} {figures['l_se'] * 1e9:10.3f} {figures['q_se']:8.3f}")

    texts = {}
    if args.spice:
        texts[args.spice] = netlist.model_subckt(model, source)
    if args.extracted:
        texts[args.extracted] = netlist.extracted(model, source)
    if args.output:
        texts[args.output] = netlist.coil_subckt(model, source, subcircuit)
    with outputs.together(list(texts)) as staged:
        for path, text in zip(staged, texts.values()):
            path.write_text(text)
    if args.output:
        print(f"wrote {args.output} (subcircuit {subcircuit} on P1, P2 and VSS)")


def _spiral_sweep(args):
    from .spiral import sweep

    frequencies = sweep.band(args.start, args.stop, args.points)
    if args.touchstone is not None:
        outputs.check(args.touchstone, "--touchstone", suffix=".s2p")
    if args.plot is not None:
        outputs.check(args.plot, "--plot", suffix=".png")
    outputs.distinct({"--touchstone": args.touchstone, "--plot": args.plot})
    model, source = _model(args)
    sweep.run(model, source, frequencies, args.temp, args.corner, args.name, args.touchstone, args.plot)


def _spiral_ladder(args):
    from .spiral import ladder

    ladder.check_sections(args.sections)
    model, source = _model(args)
    print(f"* nespi_spiral pi model against a {args.sections}-section ladder ({source})")
    for line in ladder.report(model, args.sections, args.freq, args.temp):
        print(line)


def _spiral_size(args):
    from .spiral import layout, sizer

    if args.top < 1:
        raise ValueError(f"top = {args.top} must be at least 1 coil")
    stack = read_stack()
    sizer.check_spacing(args.s, stack)
    for line in sizer.article_report(sizer.article_case(stack)):
        print(line)
    found = sizer.size(args.l, args.freq, args.area, stack, s=args.s, port=args.port, shield=not args.no_shield)
    print(f"{len(found)} coils reach {args.l * 1e9:g} nH at {args.freq / 1e9:g} GHz ({args.port}) "
          f"inside {args.area:g} um2; best Q first")
    print(f"  {'n':>3s} {'w um':>6s} {'s um':>6s} {'r um':>9s} {'L nH':>8s} {'Q':>6s} {'cell um2':>9s}")
    for coil in found[:args.top]:
        p = coil.params
        print(f"  {p.n:3d} {p.w:6g} {p.s:6g} {p.r:9.3f} {coil.l * 1e9:8.3f} {coil.q:6.3f} {layout.cell_area(p):9.0f}")


def _spiral_match(args):
    from .spiral import match
    from .spiral.layout import MAX_CELL_AREA

    s11_limit, gain_limit = _match_limits(args.limits)
    circuit = match.circuit_of(args.gate, args.bypass, args.pad, args.freq)
    floor = gain_limit + match.check_value(args.gain_margin, "--gain-margin", "dB")
    match.check_value(args.area, "--area", "um2", open_below=True, most=MAX_CELL_AREA)
    match.check_value(args.top, "--top", "coils")
    kit = match.Kit()
    match.check_spacing(args.s, kit.stack)
    if args.coil:
        return _match_evaluate(args, kit, circuit, s11_limit, floor)
    if args.gate_range or args.trim is not None or args.series is not None:
        raise ValueError("--gate-range, --trim and --series: each needs --coil")
    print(f"match search: worst |S11| over {len(match.POINTS)} points (MiM, metal and temperature corners), "
          f"worst gain at least {floor:g} dB, cell inside {args.area:g} um2")
    _print_circuit(circuit, kit)
    pick, found = match.best(kit, circuit, s11_limit, floor, args.area, s=args.s)
    if pick is None:
        miss = f", the best reaching {found[0].worst_s11:.2f} dB" if found else ""
        raise ValueError(f"no coil of the grid matches to {s11_limit:g} dB at every point{miss}")
    for line in match.report(pick):
        print(line)
    print("next best coils")
    for other in found[1:args.top]:
        p = other.params
        print(f"  n {p.n:2d} w {p.w:4g} r {p.r:6g}: worst |S11| {other.worst_s11:6.2f} dB, "
              f"worst gain {other.worst_gain:5.2f} dB")


def _print_circuit(circuit, kit):
    print(f"at {circuit.frequency / 1e9:g} GHz: gate {circuit.c_gate * 1e15:g} fF, "
          f"bypass {circuit.c_bypass * 1e12:g} pF, pad {circuit.pad(kit.stack) * 1e15:.1f} fF at RFIN")


def _match_evaluate(args, kit, circuit, s11_limit, floor):
    from .spiral import layout, match

    try:
        n, w, r = args.coil.split(",")
        params = layout.Params(n=int(n), w=float(w), s=args.s, r=float(r))
    except ValueError:
        raise ValueError(f"--coil {args.coil!r} must be n,w,r (turns, um, um)") from None
    if (args.trim is None) != (args.series is None):
        raise ValueError("--coil needs --trim and --series together (fF at the nominal MiM corner), "
                         "or neither to centre them")
    if args.trim is None:
        found, y_coil = match.centre_coil(params, kit, circuit, floor)
        _print_circuit(circuit, kit)
        print(f"trim and series MiM centred on the worst |S11|, worst gain at least {floor:g} dB")
    else:
        most = match.MAX_CAPACITANCE * 1e15
        trim = match.check_value(args.trim, "--trim", "fF", most=most) * 1e-15
        series = match.check_value(args.series, "--series", "fF", open_below=True, most=most) * 1e-15
        y_coil = match.coil_admittances(params, kit, circuit, exact=True)
        s11, gain = match.response(y_coil, trim, series, kit, circuit)
        found = match.Match(params, trim, series, tuple(s11), tuple(gain))
        _print_circuit(circuit, kit)
    for line in match.report(found):
        print(line)
    misses = sum(s11 > s11_limit for s11 in found.s11_db)
    print(f"{misses} of {len(match.POINTS)} points miss the {s11_limit:g} dB |S11| limit")
    if not args.gate_range:
        return

    span = match.gate_span(y_coil, found.c_trim, found.c_series, kit, circuit, s11_limit, floor)
    if span is None:
        raise ValueError(f"no gate range: the match misses {s11_limit:g} dB or {floor:g} dB of gain "
                         f"at {args.gate:g} fF")
    print(f"gate range {span[0] * 1e15:.2f} to {span[1] * 1e15:.2f} fF: worst |S11| at most {s11_limit:g} dB "
          f"and worst gain at least {floor:g} dB")


def _match_limits(path):
    from .spiral.match import LIMITS, read_limits

    return read_limits(LIMITS if path is None else path)


def _stack(args):
    stack = read_stack(corner=args.corner)
    print(f"kit {kit_dir()} ({kit_origin()})")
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
    # no default, so a trial coil never lands on the built cell's GDS
    gds.add_argument("-o", "--output", required=True, type=given,
                     help="GDS to write, required; the recorded inputs go beside it as .inputs.json")
    _into_build(gds)
    gds.set_defaults(run=_spiral_gds)

    model = verbs.add_parser("model", help="print the pi model and write its SPICE views")
    _model_arguments(model)
    model.add_argument("--spice", type=given, help="write the inductor model subcircuit here")
    model.add_argument("--extracted", type=given, help="write the extracted nespi_spiral here")
    model.add_argument("-o", "--output", type=given,
                       help="write the whole pi model as one subcircuit on P1, P2 and VSS here")
    model.add_argument("--name", type=given, help="name of that subcircuit (coil_n10_w6_s2_r140 style if not given)")
    _into_build(model)
    model.set_defaults(run=_spiral_model)

    sweep = verbs.add_parser("sweep", help="L, Q and R over a band, self-resonance, Touchstone file and plot")
    _model_arguments(sweep)
    sweep.add_argument("--start", type=float, default=0.1e9, help="first frequency, Hz")
    sweep.add_argument("--stop", type=float, default=3e9, help="last frequency, Hz")
    sweep.add_argument("--points", type=int, default=30, help="frequencies from start to stop")
    sweep.add_argument("--touchstone", type=given, help="write the two-port here (.s2p)")
    sweep.add_argument("--plot", type=given, help="write L and Q against frequency here (.png)")
    sweep.add_argument("--name", type=given, help="name of the coil (coil_n10_w6_s2_r140 style if not given)")
    sweep.set_defaults(run=_spiral_sweep)

    ladder = verbs.add_parser("ladder", help="hold the pi model against a distributed ladder")
    _model_arguments(ladder)
    ladder.add_argument("--sections", type=int, default=64, help="ladder sections")
    ladder.set_defaults(run=_spiral_ladder)

    size = verbs.add_parser("size", help="the coil with the best Q for a target L")
    size.add_argument("--l", type=float, required=True, help="target L, H")
    size.add_argument("--freq", type=float, default=0.85e9, help="frequency, Hz")
    size.add_argument("--area", type=float, default=155000.0, help="largest cell, um2")
    size.add_argument("--s", type=float, default=2.0, help="spacing, um")
    size.add_argument("--port", default="diff", help="diff, or se with P2 on ground")
    size.add_argument("--no-shield", action="store_true", help="size an unshielded coil")
    size.add_argument("--top", type=int, default=10, help="coils to print")
    size.set_defaults(run=_spiral_size)

    match = verbs.add_parser("match", help="size coil, capacitance at DET and series MiM together")
    match.add_argument("--limits", default=None, type=given,
                       help="specification with s11 and match_gain (default: the project's signoff/wakeup.limits.toml)")
    match.add_argument("--gain-margin", type=float, default=1.0, help="dB over the gain limit")
    match.add_argument("--area", type=float, default=155000.0, help="largest spiral cell, um2")
    match.add_argument("--s", type=float, default=2.0, help="spacing, um")
    match.add_argument("--freq", type=float, default=0.85e9, help="frequency, Hz")
    # tt figure of benches/tb_det_cap.sp on the extracted nespi_detector, as Circuit.c_gate
    match.add_argument("--gate", type=float, default=119.3, help="detector capacitance at DET, fF")
    match.add_argument("--bypass", type=float, default=10.0, help="bypass MiM on VB, pF")
    match.add_argument("--pad", type=float, help="capacitance at RFIN, fF (a 60 um met5 pad if not given)")
    match.add_argument("--top", type=int, default=10, help="coils to print")
    match.add_argument("--coil", type=given,
                       help="n,w,r: this coil instead of a search, centred unless --trim and --series are given")
    match.add_argument("--trim", type=float, help="trim MiM, fF at nom")
    match.add_argument("--series", type=float, help="series MiM, fF at nom")
    match.add_argument("--gate-range", action="store_true",
                       help="with --coil, the gates about --gate over which the match holds")
    match.set_defaults(run=_spiral_match)

    measure = verbs.add_parser("measure", help="measure a spiral GDS", add_help=False)
    measure.set_defaults(run=None)
    check = verbs.add_parser("check", help="hold a measurement against the recorded inputs", add_help=False)
    check.set_defaults(run=None)

    greenhouse = verbs.add_parser("greenhouse", help="Greenhouse sum of a spiral GDS", add_help=False)
    greenhouse.set_defaults(run=None)
    kit_coils = verbs.add_parser("kit-coils", help="the model against the kit's fixed coils", add_help=False)
    kit_coils.set_defaults(run=None)

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["spiral"] and argv[1:2] in (["measure"], ["check"], ["greenhouse"], ["kit-coils"]):
        from .spiral import check as check_module, greenhouse as greenhouse_module, kit_coils as kit_coils_module
        from .spiral import measure as measure_module

        modules = {"measure": measure_module, "check": check_module, "greenhouse": greenhouse_module,
                   "kit-coils": kit_coils_module}
        try:
            return modules[argv[1]].main(argv[2:])
        except OSError as error:
            print(f"nespi: {describe(error)}", file=sys.stderr)
            return 2

    args = parser.parse_args(argv)
    try:
        # An input that slips past the checks into numpy's overflow or NaN ends
        # here as one line, not as a stream of warnings and a wrong figure.
        with warnings.catch_warnings():
            warnings.simplefilter("error", RuntimeWarning)
            args.run(args)
    except RuntimeWarning as warning:
        print(f"nespi: the arithmetic failed on these inputs ({warning})", file=sys.stderr)
        return 2
    except (StackError, ValueError) as error:
        print(f"nespi: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"nespi: {describe(error)}", file=sys.stderr)
        return 2
    return 0
