"""signoff benches of nespi_bias that need its netlist: drain-source margins, start-up current and loop gain."""

import argparse
import cmath
import dataclasses
import math
import os
import sys
from pathlib import Path

from .spiral.ngspice import SimulationError, read_values, run

CELL = "nespi_bias"
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}

# the OTA's output devices, which the loop bench moves off the gate line
DRIVERS = {("n", "EA"), ("p", "LD")}

# detector's MN0 on IOUT
LOAD = """Vout iout mn0 0
""" + "".join(f"XMN0{index} mn0 mn0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5\n" for index in range(4))


class MeasureError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def channel(self):
        return {self.drain, self.source}

    def dummy(self):
        return self.drain == self.gate == self.source == self.body

    def probe(self, instance="xdut"):
        return f"@m.{instance}.{self.name.lower()}.m{self.model}"


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing before it: {line!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, cell=CELL):
    """Port names and body lines of one subcircuit."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return fields[2:], body
                body.append(inner)
            raise MeasureError(f"subcircuit {cell} has no .ends")
    raise MeasureError(f"no subcircuit {cell} in the netlist")


def devices(text, cell=CELL):
    """Every kit MOS instance of the cell, dummies included."""
    found = []
    for line in subcircuit(text, cell)[1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        models = [index for index, field in enumerate(fields) if field.lower() in MOS_MODELS]
        if not models:
            continue
        if models[0] != 5:
            raise MeasureError(f"MOS instance without drain, gate, source and body: {line!r}")
        found.append(Device(fields[0], *(net.upper() for net in fields[1:5]), fields[5].lower()))
    if not found:
        raise MeasureError(f"subcircuit {cell} holds no nfet_01v8 or pfet_01v8")
    return found


def split_gate_line(text, cell=CELL, net="PG", driven="PGO"):
    """The netlist with the OTA's output devices moved from the gate line to a net of their own.

    A device's drain and source may come either way round from an extraction,
    so the terminal on the gate line is the one renamed. SPICE names are
    compared without case, because Magic writes inner nets in lower case.
    """
    taken = {field.upper() for line in subcircuit(text, cell)[1] for field in line.split()[1:5]}
    if driven in taken:
        raise MeasureError(f"net {driven} is already used in {cell}")
    moved = 0
    out = []
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and fields[5].lower() in MOS_MODELS:
            terminals = [field.upper() for field in fields[1:4]]
            if (MOS_MODELS[fields[5].lower()], terminals[1]) in DRIVERS and net in (terminals[0], terminals[2]):
                fields[1 if terminals[0] == net else 3] = driven
                moved += 1
                line = " ".join(fields)
        out.append(line)
    if not moved:
        raise MeasureError(f"no OTA output device of {cell} has a terminal on {net}")
    return "\n".join(out) + "\n"


def thermal_voltage(temp):
    return BOLTZMANN_Q * (temp + 273.15)


def margins(found, values, temp):
    """Drain-source margin of every working transistor, in V, smallest first.

    A transistor counts as saturated when |vds| is above both the model's
    vdsat and 4 U_T. BSIM4's vdsat falls to about 2 U_T in weak inversion,
    where the drain current is still 13 % short of its saturated value.
    """
    floor = 4 * thermal_voltage(temp)
    result = []
    for device in working(found):
        vds, vdsat = (values.get(f"{key}_{device.name.lower()}") for key in ("vds", "vdsat"))
        for label, value in (("vds", vds), ("vdsat", vdsat)):
            if value is None or not math.isfinite(value):
                raise MeasureError(f"no {label} for {device.name}")
        result.append((abs(vds) - max(abs(vdsat), floor), device))
    if not result:
        raise MeasureError("no working transistor to take a margin of")
    return sorted(result, key=lambda item: item[0])


def working(found, startup="SU"):
    """Transistors that carry the core's currents: no dummies, nothing of the start-up branch."""
    return [device for device in found if not device.dummy() and startup not in
            (device.drain, device.gate, device.source)]


def startup_current(found, values, startup="SU", ground="VSS"):
    """Current that the start-up branch returns to ground, A: every transistor on SU with its channel on VSS."""
    branch = [device for device in found if startup in (device.drain, device.gate, device.source)
              and ground in device.channel and not device.dummy()]
    if not branch:
        raise MeasureError(f"no start-up transistor on {startup} returns to {ground}")
    total = 0.0
    for device in branch:
        value = values.get(f"id_{device.name.lower()}")
        if value is None or not math.isfinite(value):
            raise MeasureError(f"no drain current for {device.name}")
        total += abs(value)
    return total


def core_current(found, values, leg="RB", gate="PG"):
    legs = [device for device in found if device.gate == gate and leg in device.channel]
    if len(legs) != 1:
        raise MeasureError(f"{len(legs)} bank units drive {leg}, expected one")
    value = values.get(f"id_{legs[0].name.lower()}")
    if value is None or not math.isfinite(value) or value == 0:
        raise MeasureError(f"no drain current for {legs[0].name}")
    return abs(value)


def loop_figures(frequencies, gains):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain T, positive at DC for negative feedback.

    The crossing is the first fall of |T| through 1, interpolated on log
    frequency; the phase is unwrapped from the lowest frequency.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("loop gain needs at least two points of frequency and gain")
    if any(not math.isfinite(abs(gain)) for gain in gains):
        raise MeasureError("loop gain has a point that is not finite")
    if gains[0].real <= 0 or abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain at {frequencies[0]:g} Hz is {gains[0]:.4g}, not a positive gain above 1")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    for index in range(1, len(gains)):
        low, high = abs(gains[index - 1]), abs(gains[index])
        if low >= 1 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            span = math.log(frequencies[index]) - math.log(frequencies[index - 1])
            ugf = math.exp(math.log(frequencies[index - 1]) + share * span)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return ugf, 180 + phase
    raise MeasureError(f"loop gain never falls through 1 up to {frequencies[-1]:g} Hz")


# ngspice decks

def environment(name, bench):
    """A variable that signoff sets for a command bench, or a MeasureError naming it."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{bench}: {name} is not set; signoff runs this bench")
    return value


def op_deck(header, netlist, found):
    lines = [f"* {CELL} operating point of every transistor", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"XDUT vdd 0 iout {CELL}", LOAD, ".control", "set num_threads=1", "op"]
    for device in found:
        if device.dummy():
            continue
        for key in ("vds", "vdsat", "id"):
            lines.append(f"let {key}_{device.name.lower()} = {device.probe()}[{key}]")
            lines.append(f"print {key}_{device.name.lower()}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist):
    # Middlebrook: Tv = -v(PGO) / v(PG) with the voltage injected, Ti = i(into PGO) / i(into PG)
    # with the current injected, T = (Tv Ti - 1) / (Tv + Ti + 2)
    return f"""* {CELL} loop gain at the gate line by double injection
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
XDUT vdd 0 iout {CELL}
{LOAD}
Vinj xdut.pg xdut.pgo dc 0 ac 1
Iinj 0 xdut.pgo dc 0 ac 0
.control
set num_threads=1
ac dec 40 10 100meg
let tv = -v(xdut.pgo) / v(xdut.pg)
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 10 100meg
let ix = -i(Vinj)
let ti = (1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im
.endc
.end
"""


def read_loop(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: ngspice wrote no loop gain ({error.strerror})") from None
    frequencies, gains = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, real, _, imaginary = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}: cannot read the line {line!r}") from None
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    return frequencies, gains


def measure_margin(folder, header, netlist_path, temp):
    found = devices(Path(netlist_path).read_text())
    output = run(op_deck(header, netlist_path, found), folder)
    names = [f"{key}_{device.name.lower()}" for device in found if not device.dummy() for key in ("vds", "vdsat", "id")]
    values = read_values(output, names)
    ordered = margins(found, values, temp)
    core = core_current(found, values)
    startup = startup_current(found, values)
    smallest, device = ordered[0]
    print(f"margin_mv = {smallest * 1e3:.4g}")
    print(f"margin_device: {device.name} (drain {device.drain}, gate {device.gate}, source {device.source}), "
          f"vds {values['vds_' + device.name.lower()]:.4g} V")
    print(f"core_na = {core / 1e-9:.5g}")
    print(f"startup_na = {startup / 1e-9:.4g}")
    print(f"startup_pct = {startup / core * 100:.4g}")


def measure_loop(folder, header, netlist_path):
    split = Path(folder) / "split.spice"
    split.parent.mkdir(parents=True, exist_ok=True)
    split.write_text(split_gate_line(Path(netlist_path).read_text()))
    run(loop_deck(header, split), folder)
    ugf, margin = loop_figures(*read_loop(Path(folder) / "loop.txt"))
    print(f"ugf_khz = {ugf / 1e3:.4g}")
    print(f"pm_deg = {margin:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.bias_measure")
    parser.add_argument("bench", choices=("margin", "loop"))
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR", args.bench)) / args.bench
        header = environment("SIGNOFF_HEADER", args.bench)
        netlist = environment("SIGNOFF_NETLIST", args.bench)
        if args.bench == "margin":
            measure_margin(folder, header, netlist, float(environment("SIGNOFF_TEMP", args.bench)))
        else:
            measure_loop(folder, header, netlist)
    except (MeasureError, SimulationError, OSError, ValueError) as error:
        print(f"bias_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
