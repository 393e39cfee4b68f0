"""A routing channel of vertical met3 tracks, one a net, reached by horizontal stubs from the cells' pins."""

import dataclasses

import klayout.db as db

from ..drawing import box, cut_array, um
from ..rules import VIA1, VIA1_MET, VIA1_SPACE, VIA2, VIA2_MET, VIA2_SPACE, VIA3, VIA3_MET, VIA3_SPACE

# kit rules, um
SPACE = {"met2": 0.14, "met3": 0.3, "met4": 0.3}

# channel, um
TRACK = 0.5
WIDE = 2.0
TRACK_SPACE = 0.5           # over the 0.4 um that m3.3cd asks beside wide metal
PAD = 0.37                  # met2 or met4 height at a track's cuts
TRACK_END = 0.1             # met3 beyond the outermost pad
TRACK_LENGTH = 1.0          # at least, for m3.6

CUT_LAYERS = {"met1": ("via", VIA1, VIA1_SPACE, VIA1_MET), "met3": ("via2", VIA2, VIA2_SPACE, VIA2_MET)}


@dataclasses.dataclass(frozen=True)
class Pin:
    """Where a stub lands on a cell's metal, all in dbu of the top cell.

    The stub is met2 for a met1 or met3 pin and met4 for a met4 pin. It spans
    y - height / 2 to y + height / 2 and ends over the pin, at most reach past
    the pin's edge nearest the channel. cuts is False where the cell already
    holds the via under the stub's end.
    """
    net: str
    layer: str
    area: db.Box
    y: int
    height: int
    reach: int = None
    cuts: bool = True


class Channel:
    """Tracks from x = left rightwards in the order of nets; wide nets get WIDE um of met3."""

    def __init__(self, nets, wide=(), left=0):
        if len(set(nets)) != len(nets):
            raise ValueError(f"a net is listed twice in the channel: {', '.join(nets)}")
        self.nets = list(nets)
        self.columns = {}
        x = left
        for net in nets:
            width = um(WIDE if net in wide else TRACK)
            self.columns[net] = (x, x + width)
            x += width + um(TRACK_SPACE)
        self.left, self.right = left, x - um(TRACK_SPACE)

    def route(self, pen, pins, obstacles=None):
        """Draw every pin's stub and cuts and the tracks; returns each net's track box.

        obstacles holds the cells' own met2, met3 and met4 as Regions. A stub
        may touch only what its own end touches there.
        """
        drawn = {layer: {} for layer in ("met2", "met3", "met4", "via", "via2", "via3")}

        def add(layer, net, shape):
            drawn[layer].setdefault(net, db.Region()).insert(shape)

        spans, pads = {}, {}
        ends = []
        for pin in pins:
            if pin.net not in self.columns:
                raise ValueError(f"net {pin.net} has no track in the channel")
            left, right = self.columns[pin.net]
            if pin.area.left <= self.right:
                raise ValueError(f"pin of {pin.net} at x = {pin.area.left} dbu is not right of the channel")
            low, high = pin.y - pin.height // 2, pin.y - pin.height // 2 + pin.height
            if low < pin.area.bottom - pin.height or high > pin.area.top + pin.height:
                raise ValueError(f"stub of {pin.net} at y = {pin.y} dbu misses its pin {pin.area}")
            reach = pin.area.right if pin.reach is None else min(pin.area.right, pin.area.left + pin.reach)
            landing = box(pin.area.left, max(low, pin.area.bottom), reach, min(high, pin.area.top))
            stub_layer = "met4" if pin.layer == "met4" else "met2"
            if pin.layer not in ("met1", "met3", "met4"):
                raise ValueError(f"pin of {pin.net} on {pin.layer}: the channel reaches met1, met3 and met4")

            # cuts down to the pin
            if pin.cuts and pin.layer in CUT_LAYERS:
                name, size, space, margin = CUT_LAYERS[pin.layer]
                cuts = cut_array(landing.left, landing.bottom, landing.right, landing.top, um(size), um(space),
                                 um(margin))
                if not cuts:
                    raise ValueError(f"no {name} fits where the stub of {pin.net} meets its pin {pin.area}")
                for cut in cuts:
                    add(name, pin.net, cut)
            stub = box(left, low, landing.right, high)
            add(stub_layer, pin.net, stub)
            ends.append((stub_layer, pin.net, stub & landing))

            # cuts up to the track
            pad_low = min(low, pin.y - um(PAD) // 2)
            pad = box(left, pad_low, right, max(high, pad_low + um(PAD)))
            add(stub_layer, pin.net, pad)
            pads.setdefault((stub_layer, pin.net), []).append(pad)
            spans.setdefault(pin.net, []).append(pad)

        # Pads of one net that overlap get one array of cuts, because two
        # arrays offset from each other would merge into oversized cuts.
        for (stub_layer, net), boxes in pads.items():
            via, size, space, margin = (("via2", VIA2, VIA2_SPACE, VIA2_MET) if stub_layer == "met2"
                                        else ("via3", VIA3, VIA3_SPACE, VIA3_MET))
            for pad in db.Region(boxes).merged().each():
                pad = pad.bbox()
                for cut in cut_array(pad.left, pad.bottom, pad.right, pad.top, um(size), um(space), um(margin)):
                    add(via, net, cut)

        tracks = {}
        for net, pads in spans.items():
            left, right = self.columns[net]
            low = min(pad.bottom for pad in pads) - um(TRACK_END)
            high = max(max(pad.top for pad in pads) + um(TRACK_END), low + um(TRACK_LENGTH))
            tracks[net] = box(left, low, right, high)
            add("met3", net, tracks[net])

        _check(drawn, ends, obstacles or {})
        for layer, nets in drawn.items():
            for region in nets.values():
                pen.shapes(f"{layer}.drawing").insert(region.merged())
        return tracks


def _check(drawn, ends, obstacles):
    """Refuse shorts and spacing errors between nets, and between a stub and the cells' metal it does not land on."""
    for layer, space in SPACE.items():
        nets = {net: region.merged() for net, region in drawn[layer].items()}
        names = sorted(nets)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                if not (nets[first] & nets[second]).is_empty() or \
                        not nets[first].separation_check(nets[second], um(space)).is_empty():
                    place = (nets[first].sized(um(space)) & nets[second].sized(um(space))).bbox()
                    raise ValueError(f"{layer} of {first} and {second} closer than {space} um near {place}")
        cells = obstacles.get(layer)
        if cells is None or cells.is_empty():
            continue
        for net, region in nets.items():
            own = db.Region()
            for end_layer, end_net, end in ends:
                if end_layer == layer and end_net == net and not end.empty():
                    own += cells.interacting(db.Region(end))
            foreign = cells - own
            if not (region & foreign).is_empty() or not region.separation_check(foreign, um(space)).is_empty():
                place = (region.sized(um(space)) & foreign).bbox()
                raise ValueError(f"{layer} of {net} runs into a cell's own {layer} near {place}")
