"""Transistors of an extracted SPICE netlist, as Magic writes them."""

import dataclasses
from pathlib import Path


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    w: float    # um
    l: float    # um


def lines(path, error=ValueError):
    """The netlist's lines with continuation lines joined; raises error on an unreadable file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: cannot read the netlist ({failure})") from None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def transistors(path, error=ValueError):
    """Every MOS line (X or M, a model name holding "fet"); raises error on an unreadable
    file, a transistor without a readable w and l, or a netlist without transistors."""
    found = []
    for line in lines(path, error):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "xm" or not any("fet" in token for token in tokens):
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        try:
            w, l = float(values["w"]), float(values["l"])
            found.append(Transistor(tokens[0], *tokens[1:5], w, l))
        except (KeyError, ValueError, TypeError):
            raise error(f"{path}: transistor line without a readable w and l, or with fewer than four nets: {line.strip()}") from None
    if not found:
        raise error(f"{path}: no transistor in the netlist")
    return found
