"""GDS layer numbers by the kit's names (met5.drawing), from its KLayout layer properties."""

import functools
import os
import re
from pathlib import Path

from .stack import StackError


@functools.lru_cache(maxsize=None)
def kit_layers(pdk_root=None, pdk=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set and no pdk_root was given")
    kit = pdk or os.environ.get("PDK") or "sky130A"
    path = Path(root, kit, "libs.tech/klayout/tech", f"{kit}.lyp")
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"{path}: cannot read the kit's layer properties ({error.strerror})") from None
    table = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        table.setdefault(name, (int(layer), int(datatype)))
    if not table:
        raise StackError(f"{path}: no 'name - layer/datatype' entries")
    return table


def layer(name, pdk_root=None, pdk=None):
    table = kit_layers(pdk_root, pdk)
    if name not in table:
        raise StackError(f"layer {name} is not in the kit's layer properties")
    return table[name]
