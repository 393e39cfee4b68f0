"""Kit transistors the primitives may use, with the kit's own minimum sizes."""

import dataclasses
import functools
import math
import re

from ..stack import StackError, kit_dir

# Matched devices stay long-channel unless a caller asks otherwise.
LONG_CHANNEL_L = 2.0    # um


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str           # kit name without the library prefix
    polarity: str       # "n" or "p"
    wmin: float         # um
    lmin: float         # um

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


POLARITY = {"nfet_01v8": "n", "pfet_01v8": "p"}


@functools.lru_cache(maxsize=None)
def _magic_file(suffix, what, pdk_root=None, pdk=None):
    kit = kit_dir(pdk_root, pdk)
    path = kit / "libs.tech/magic" / f"{kit.name}.{suffix}"
    try:
        return path, path.read_text()
    except OSError as error:
        reason = error.strerror if kit.is_dir() else f"no kit {kit.name} under PDK_ROOT {kit.parent}"
        raise StackError(f"{path}: cannot read the kit's {what} ({reason})") from None


def magic_tech(pdk_root=None, pdk=None):
    """Path and text of the kit's Magic technology file, which holds the extraction rules."""
    return _magic_file("tech", "Magic technology file", pdk_root, pdk)


def _magic_tcl(pdk_root=None, pdk=None):
    return _magic_file("tcl", "Magic device generators", pdk_root, pdk)


def kit_defaults(name, keys, pdk_root=None, pdk=None):
    """Numbers of the kit's Magic device defaults for sky130_fd_pr__NAME (wmin, lmin, ...)."""
    path, text = _magic_tcl(pdk_root, pdk)
    match = re.search(r"proc sky130::sky130_fd_pr__" + re.escape(name) + r"_defaults \{\} \{\s*return \{(.*?)\}\s*\}",
                      text, re.S)
    if not match:
        raise StackError(f"{path}: no defaults for sky130_fd_pr__{name}")
    values = {}
    for key in keys:
        found = re.search(rf"\b{key}\s+([0-9.]+)", match.group(1))
        if not found:
            raise StackError(f"{path}: sky130_fd_pr__{name} defaults give no {key}")
        values[key] = float(found.group(1))
    return values


def mos(name, pdk_root=None, pdk=None):
    """The kit's transistor by name, its minimum W and L from the kit's Magic device defaults."""
    if name not in POLARITY:
        raise ValueError(f"device = {name!r} is not a transistor the primitives draw; "
                         f"use one of {', '.join(sorted(POLARITY))}")
    values = kit_defaults(name, ("wmin", "lmin"), pdk_root, pdk)
    return Mos(name, POLARITY[name], values["wmin"], values["lmin"])


def whole(name, value, least):
    """Refuse a count that is not a whole number or is under its minimum."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} must be a whole number")
    if value < least:
        raise ValueError(f"{name} = {value} is under its minimum of {least}")


def check_size(device, w, l, long_channel=True):
    """Refuse W and L the kit cannot build or that break the long-channel rule."""
    for label, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
            raise ValueError(f"{label} = {value!r} must be a positive, finite number of um")
    if w < device.wmin:
        raise ValueError(f"w = {w:g} um is under the kit's minimum of {device.wmin:g} um for {device.name}")
    if l < device.lmin:
        raise ValueError(f"l = {l:g} um is under the kit's minimum of {device.lmin:g} um for {device.name}")
    if long_channel and l < LONG_CHANNEL_L:
        raise ValueError(f"l = {l:g} um is under the long-channel minimum of {LONG_CHANNEL_L:g} um "
                         "(pass long_channel=False for a short device)")
