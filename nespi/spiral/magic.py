"""Magic's own extraction of the spiral cell: the capacitance from the coil's net to VSS."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..stack import kit_dir

SCRIPT = """crashbackups stop
if {{[catch {{
gds read "{gds}"
load "{cell}"
select top cell
extract do local
extract no resistance
ext2spice cthresh 0
extract all
ext2spice -o extracted.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


class MagicError(RuntimeError):
    pass


def capacitors(text):
    """Capacitors of an ext2spice netlist as {(net, net): farad}, names sorted."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([-+\d.eE]+)([fpnau]?)", words[3]) if len(words) >= 4 else None
        if not match:
            raise MagicError(f"cannot read the capacitor line '{line}'")
        key = tuple(sorted(words[1:3]))
        found[key] = found.get(key, 0.0) + float(match.group(1)) * scales.get(match.group(2), 1.0)
    return found


def extract(gds, cell="nespi_spiral", folder=None, timeout=300):
    """Capacitors that Magic extracts from the cell, with the kit's nominal rules."""
    if not shutil.which("magic"):
        raise MagicError("magic is not on PATH")
    kit = kit_dir()
    rc = kit / "libs.tech/magic" / f"{kit.name}.magicrc"
    if not rc.is_file():
        raise MagicError(f"{rc}: no Magic start-up file for the kit")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicError(f"{gds}: no such GDS file")
    with tempfile.TemporaryDirectory(prefix="nespi-magic-") as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / "extract.tcl").write_text(SCRIPT.format(gds=gds, cell=cell))
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                                  cwd=where, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic ran over {timeout} s on {gds}") from None
        log = done.stdout + done.stderr
        (where / "extract.log").write_text(log)
        netlist = where / "extracted.spice"
        if "SCRIPT FINISHED" not in log or not netlist.is_file():
            raise MagicError(f"magic did not extract {cell} from {gds}; see extract.log")
        return capacitors(netlist.read_text())
