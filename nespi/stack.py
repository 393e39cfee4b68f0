"""SKY130 layer stack for the spiral, read at run time from the kit's own files."""

import dataclasses
import functools
import os
import re
from pathlib import Path

# ngspice ignores the kit's tref = 30 on its R models and applies the
# temperature coefficients about its own TNOM of 27 C.
TNOM = 27.0

CORNERS = ("nom", "high", "low")


class StackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Metal:
    name: str
    thickness: float        # um, technology LEF
    rsh_lef: float          # ohm/sq, technology LEF
    rsh: float              # ohm/sq at TNOM, kit resistor model
    dw: float               # um lost on each side, kit resistor model
    tc1: float              # 1/K
    tc2: float              # 1/K^2
    min_width: float        # um
    min_space: float        # um
    model: str              # kit resistor device

    def sheet(self, temp=TNOM):
        dt = temp - TNOM
        return self.rsh * (1 + self.tc1 * dt + self.tc2 * dt * dt)


@dataclasses.dataclass(frozen=True)
class Via:
    name: str
    size: float             # um
    space: float            # um
    enclosure_below: float  # um
    enclosure_above: float  # um
    resistance: float       # ohm per cut


@dataclasses.dataclass(frozen=True)
class Stack:
    met4: Metal
    met5: Metal
    via4: Via
    # capacitance in aF/um2 (area) and aF/um (fringe), Magic's nominal extraction
    met5_area_sub: float
    met5_fringe_sub: float
    met5_area_poly: float
    met5_fringe_poly: float
    met5_area_met4: float
    met5_fringe_met4: float
    met5_sidewall: float    # aF/um at unit spacing, as Magic's defaultsidewall
    met5_sidewall_offset: float
    met4_area_poly: float
    met4_fringe_poly: float
    met4_fringe_met5: float   # met4 edge up to met5 above
    poly_area_sub: float
    poly_fringe_sub: float
    met3_area_sub: float
    met3_fringe_sub: float
    # heights above the substrate in um, Magic's extraction
    met5_bottom: float
    met4_bottom: float
    poly_top: float
    # sheet resistance in ohm/sq, Magic's nominal extraction
    poly_rsh: float
    li_rsh: float
    met1_rsh: float
    # substrate under an unshielded coil; the kit gives neither, so these are
    # the inductor thesis's section 6.2.6 fit
    substrate_resistivity: float = 12.82e-2   # ohm m
    substrate_depth: float = 80.0             # um
    corner: str = "nom"
    sources: tuple = ()


DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_PDK = "sky130A"


def kit_dir(pdk_root=None, pdk=None):
    """The kit's folder, from the arguments or else PDK_ROOT and PDK (/opt/pdk and sky130A by default)."""
    return Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT,
                pdk or os.environ.get("PDK") or DEFAULT_PDK)


def kit_origin(pdk_root=None, pdk=None):
    """Where the kit's folder came from, for a user who set nothing."""
    kit = kit_dir(pdk_root, pdk)
    root = "PDK_ROOT" if pdk_root or os.environ.get("PDK_ROOT") else "PDK_ROOT not set, so"
    name = "PDK" if pdk or os.environ.get("PDK") else "PDK not set, so"
    return f"{root} {kit.parent}, {name} {kit.name}"


def missing_kit(pdk_root=None, pdk=None):
    """The one-line error for a kit folder that is not there."""
    return StackError(f"{kit_dir(pdk_root, pdk)}: no such kit ({kit_origin(pdk_root, pdk)}); "
                      f"set PDK_ROOT and PDK to an installed SKY130 kit")


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StackError(f"{path}: cannot read the kit file ({error.strerror})") from None


def _number(text, path, line):
    try:
        return float(text)
    except ValueError:
        raise StackError(f"{path}:{line}: cannot parse '{text}' as a number") from None


# LEF blocks outside LAYER, closed by END NAME or END KEYWORD
NAMED_BLOCKS = ("VIA", "VIARULE", "SITE", "MACRO")
PLAIN_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")


def read_lef(path):
    """LAYER blocks of a technology LEF as {layer: {KEYWORD: (line, [words])}}."""
    layers, current, skipping = {}, None, None
    for number, raw in enumerate(_read(path).splitlines(), 1):
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if skipping:
            if words[0] == "END" and words[1:2] == [skipping]:
                skipping = None
        elif current is None:
            if words[0] == "LAYER" and len(words) == 2:
                current = words[1]
                layers.setdefault(current, {})
            elif words[0] in NAMED_BLOCKS and len(words) > 1:
                skipping = words[1]
            elif words[0] in PLAIN_BLOCKS:
                skipping = words[0]
        elif words[0] == "END" and words[1:2] == [current]:
            current = None
        else:
            key, rest = words[0], words[1:]
            if key == "ENCLOSURE" and rest and rest[0] in ("BELOW", "ABOVE"):
                key, rest = f"ENCLOSURE {rest[0]}", rest[1:]
            layers[current].setdefault(key, (number, rest))
    return layers


def _lef_value(layers, layer, keyword, path, index=0):
    if layer not in layers:
        raise StackError(f"{path}: no LAYER {layer}")
    if keyword not in layers[layer]:
        raise StackError(f"{path}: LAYER {layer} has no {keyword}")
    line, words = layers[layer][keyword]
    if len(words) <= index:
        raise StackError(f"{path}:{line}: {keyword} of {layer} has no value")
    return _number(words[index], path, line)


def _lef_spacing(layers, layer, path):
    """Spacing at zero width from a SPACING line or a PARALLELRUNLENGTH table."""
    if layer not in layers:
        raise StackError(f"{path}: no LAYER {layer}")
    if "SPACING" in layers[layer]:
        return _lef_value(layers, layer, "SPACING", path)
    if "SPACINGTABLE" in layers[layer]:
        text = _read(path).splitlines()
        start = layers[layer]["SPACINGTABLE"][0]
        for number in range(start, min(start + 6, len(text))):
            match = re.search(r"\bWIDTH\s+0(?:\.0*)?\s+(\S+)", text[number])
            if match:
                return _number(match.group(1).rstrip(";"), path, number + 1)
    raise StackError(f"{path}: LAYER {layer} gives no spacing")


def read_magic_extract(path):
    """Lines of Magic's extract section that hold for its nominal variant."""
    lines, section, active = [], None, False
    for number, raw in enumerate(_read(path).splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if section is None:
            if words == ["extract"]:
                section, active = "extract", True
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            active = words[1:] == ["*"] or "()" in "".join(words[1:]).split(",")
            continue
        if words[0] == "style":
            active = True
            continue
        if active:
            lines.append((number, words))
    if section is None:
        raise StackError(f"{path}: no extract section")
    return lines


def _magic_value(lines, path, keyword, *types):
    """Last number of the first nominal line with this keyword and these leading types."""
    for number, words in lines:
        if words[0] == keyword and tuple(words[1:1 + len(types)]) == types:
            values = words[1 + len(types):]
            if not values:
                raise StackError(f"{path}:{number}: {keyword} {' '.join(types)} has no value")
            return _number(values[0], path, number), number, values
    raise StackError(f"{path}: no nominal '{keyword} {' '.join(types)}' line")


def _spice_params(path):
    params = {}
    for number, raw in enumerate(_read(path).splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            line = ".param" + line[1:]
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            params.setdefault(name, (number, value))
    return params


def _corner_value(params, name, path):
    """A parameter written as {A+corner_factor*B} or a plain number, with corner_factor = 1."""
    if name not in params:
        raise StackError(f"{path}: no parameter {name}")
    number, text = params[name]
    match = re.fullmatch(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", text)
    if match:
        return _number(match.group(1), path, number) + _number(match.group(2), path, number)
    return _number(re.sub(r"[uU]$", "e-6", text), path, number)


def _metal(name, lef, lef_path, models, models_path, corner_params, corner_path):
    device = f"sky130_fd_pr__res_generic_{name.replace('met', 'm')}"
    short = name.replace("met", "m")
    model_dw = _corner_value(models, f"{short}_dw", models_path) * 1e6
    corner_dw = _corner_value(corner_params, f"sw_{short}_dw", corner_path) * 1e6
    return Metal(
        name=name,
        thickness=_lef_value(lef, name, "THICKNESS", lef_path),
        rsh_lef=_lef_value(lef, name, "RESISTANCE", lef_path, index=1),
        rsh=_corner_value(corner_params, f"sw_{device}_rs", corner_path),
        dw=-corner_dw / 2 - model_dw / 2,
        tc1=_corner_value(models, f"tc1{device}", models_path),
        tc2=_corner_value(models, f"tc2{device}", models_path),
        min_width=_lef_value(lef, name, "WIDTH", lef_path),
        min_space=_lef_spacing(lef, name, lef_path),
        model=device,
    )


@functools.lru_cache(maxsize=None)
def kit_temperatures(pdk_root=None, pdk=None):
    """Lowest and highest temperature, C, of the kit's characterised corners (its Liberty names)."""
    kit = kit_dir(pdk_root, pdk)
    if not kit.is_dir():
        raise missing_kit(pdk_root, pdk)
    found = [int(value.replace("n", "-")) for path in kit.glob("libs.ref/*/lib/*.lib")
             for value in re.findall(r"_(n?\d+)C_", path.name)]
    if not found:
        raise StackError(f"{kit}: no Liberty corner under libs.ref/*/lib names a temperature")
    return float(min(found)), float(max(found))


def read_stack(pdk_root=None, pdk=None, corner="nom"):
    """The stack of the kit under PDK_ROOT, at a resistor corner (nom, high or low)."""
    if corner not in CORNERS:
        raise StackError(f"resistor corner '{corner}' is not one of {', '.join(CORNERS)}")
    kit = kit_dir(pdk_root, pdk)
    if not kit.is_dir():
        raise missing_kit(pdk_root, pdk)
    lef_path = kit / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    magic_path = kit / f"libs.tech/magic/{kit.name}.tech"
    models_path = kit / "libs.tech/combined/continuous/models_resistors.spice"
    corner_path = kit / f"libs.tech/combined/continuous/parameters_res_{corner}.spice"

    lef = read_lef(lef_path)
    magic = read_magic_extract(magic_path)
    models = _spice_params(models_path)
    corner_params = _spice_params(corner_path)

    def cap(keyword, *types):
        return _magic_value(magic, magic_path, keyword, *types)[0]

    def resist(types):
        return _magic_value(magic, magic_path, "resist", types)[0] / 1000.0

    def height(types):
        bottom, line, values = _magic_value(magic, magic_path, "height", types)
        if len(values) < 2:
            raise StackError(f"{magic_path}:{line}: height {types} has no thickness")
        return bottom, bottom + _number(values[1], magic_path, line)

    sidewall, line, values = _magic_value(magic, magic_path, "defaultsidewall", "allm5", "metal5")
    if len(values) < 2:
        raise StackError(f"{magic_path}:{line}: defaultsidewall allm5 has no offset")

    return Stack(
        met4=_metal("met4", lef, lef_path, models, models_path, corner_params, corner_path),
        met5=_metal("met5", lef, lef_path, models, models_path, corner_params, corner_path),
        via4=Via(
            name="via4",
            size=_lef_value(lef, "via4", "WIDTH", lef_path),
            space=_lef_value(lef, "via4", "SPACING", lef_path),
            enclosure_below=max(_lef_value(lef, "via4", "ENCLOSURE BELOW", lef_path, index=i) for i in (0, 1)),
            enclosure_above=max(_lef_value(lef, "via4", "ENCLOSURE ABOVE", lef_path, index=i) for i in (0, 1)),
            resistance=_lef_value(lef, "via4", "RESISTANCE", lef_path),
        ),
        met5_area_sub=cap("defaultareacap", "allm5", "metal5"),
        met5_fringe_sub=cap("defaultperimeter", "allm5", "metal5"),
        met5_area_poly=cap("defaultoverlap", "allm5", "metal5", "allpolynonres", "active"),
        met5_fringe_poly=cap("defaultsideoverlap", "allm5", "metal5", "allpolynonres", "active"),
        met5_area_met4=cap("defaultoverlap", "allm5", "metal5", "allm4", "metal4"),
        met5_fringe_met4=cap("defaultsideoverlap", "allm5", "metal5", "allm4", "metal4"),
        met5_sidewall=sidewall,
        met5_sidewall_offset=_number(values[1], magic_path, line),
        met4_area_poly=cap("defaultoverlap", "allm4", "metal4", "allpolynonres", "active"),
        met4_fringe_poly=cap("defaultsideoverlap", "allm4", "metal4", "allpolynonres", "active"),
        met4_fringe_met5=cap("defaultsideoverlap", "allm4", "metal4", "allm5", "metal5"),
        poly_area_sub=cap("defaultareacap", "*poly", "active"),
        poly_fringe_sub=cap("defaultperimeter", "*poly", "active"),
        met3_area_sub=cap("defaultareacap", "allm3", "metal3"),
        met3_fringe_sub=cap("defaultperimeter", "allm3", "metal3"),
        met5_bottom=height("allm5")[0],
        met4_bottom=height("allm4")[0],
        poly_top=height("allpoly")[1],
        poly_rsh=resist("(allpolynonres)/active"),
        li_rsh=resist("(allli)/locali"),
        met1_rsh=resist("(allm1)/metal1"),
        corner=corner,
        sources=(str(lef_path), str(magic_path), str(models_path), str(corner_path)),
    )


@dataclasses.dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 at one corner: C = area_cap (w + dw) (l + dw)."""
    corner: str
    area_cap: float     # F/um2
    dw: float           # um added to each side

    def capacitance(self, side):
        return self.area_cap * (side + self.dw) ** 2

    def side_for(self, capacitance):
        """Side of a square plate of this capacitance, um."""
        return (capacitance / self.area_cap) ** 0.5 - self.dw


def read_mim(pdk_root=None, pdk=None, corner="nom"):
    """The kit's MiM capacitance per area and width bias at a corner (nom, high or low)."""
    if corner not in CORNERS:
        raise StackError(f"MiM corner '{corner}' is not one of {', '.join(CORNERS)}")
    kit = kit_dir(pdk_root, pdk)
    if not kit.is_dir():
        raise missing_kit(pdk_root, pdk)
    path = kit / f"libs.tech/combined/continuous/parameters_cap_{corner}.spice"
    params = _spice_params(path)
    return Mim(corner=corner, area_cap=_corner_value(params, "sw_cap_mim_ca", path),
               dw=_corner_value(params, "sw_cap_mim_dw", path) * 1e6)
