import dataclasses
import pathlib

import jinja2

from .. import devices
from ..magic import Rect, Script

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(pathlib.Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)

PATTERNS = ("interdigitated", "common_centroid", "centre")

# drawing rules in nm, beyond what the generator draws
GATE_TO_CONTACT = 145
STRIP_HALF_M1 = 115
LI_HALF = 85
PAD_HALF = 160
PAD_GAP = 140
LANDING_RISE = 420
DRAIN_RISE = 445
SOURCE_RISE = 460
DRAIN_DROP = 460
END = 2 * PAD_HALF + PAD_GAP + STRIP_HALF_M1
SINGLE_PAD = 320

# A cut keeps its two strips 590 nm apart, because the diffusion ends 145 nm past a strip's centre and
# thick-oxide diffusions must stay 300 nm apart (diff/tap.15a). Thin-oxide rows take the same pitch, though
# 560 nm would do for them.
CUT = "|"
CUT_PITCH = 590


@dataclasses.dataclass(frozen=True)
class Finger:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    x: int
    top: bool
    length: int = 0


@dataclasses.dataclass
class Primitive:
    name: str
    ports: list
    spice: str
    tcl: str
    width_nm: int
    height_nm: int
    pins: dict
    fingers: list = dataclasses.field(default_factory=list)
    inner: tuple = None
    diffusion: tuple = None

    @property
    def size_um(self):
        return (self.width_nm / 1000, self.height_nm / 1000)


def microns(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def legs_of(pattern, fingers, centre_fingers, apart=False):
    if pattern == "interdigitated":
        if fingers == 1:
            return ["A", "B"]
        if fingers % 2:
            raise devices.ParameterError(f"fingers: {fingers} is odd, and the interdigitated pattern ABBA needs an even count (or 1 for AB)")
        return list("ABBA" * (fingers // 2))
    if pattern == "common_centroid":
        if fingers % 2:
            raise devices.ParameterError(f"fingers: {fingers} is odd, and the common-centroid pattern needs an even count")
        return list("A" * (fingers // 2) + "B" * fingers + "A" * (fingers // 2))
    if pattern == "centre":
        if apart:
            return ["A", CUT, "C", CUT, "B"]
        if centre_fingers % 2:
            raise devices.ParameterError(f"centre_fingers: {centre_fingers} is odd, and the centre device sits between two common-source strips")
        return list("A" * fingers + "C" * centre_fingers + "B" * fingers)
    raise devices.ParameterError(f"pattern: {pattern!r} is not one of {', '.join(PATTERNS)}")


def boundaries(legs, order=("S", "D")):
    """Net of every strip between legs: a strip between two legs of different devices must be the common source."""
    for first in order:
        nets, state = [], first
        for index in range(len(legs) + 1):
            if state == "D":
                sides = {legs[i] for i in (index - 1, index) if 0 <= i < len(legs)}
                if len(sides) != 1:
                    break
                nets.append("D" + sides.pop())
            else:
                nets.append("S")
            state = "S" if state == "D" else "D"
        else:
            return nets
    raise devices.ParameterError(f"pattern: the legs {''.join(legs)} can't share one diffusion")


def matched_pair(name=None, kind=None, w=None, l=None, fingers=None, pattern="interdigitated", series=1,
                 centre_fingers=None, dummy_l=None, apart=False, centre_series=None, shared_gate=False,
                 flipped=False, strip_pads=None, kit=devices.KIT):
    """A matched row of two devices A and B, or of three with C in the centre.

    In the centre pattern the centre device may have its own count of series fingers (centre_series), and the two
    outer devices may share one gate (shared_gate), drawn as one bar on A's side and brought out as GAB.
    A row cut apart may be drawn flipped, as its mirror image with A's gate at the bottom, so that two rows face
    each other across one gate bar. strip_pads, for a row cut apart, puts the pad of a strip net on the side given
    as "top" or "bottom" instead of the side of its device's gate, so that a net that continues in the row above or
    below has its pad facing that row."""
    devices.kit(kit)
    device, w_nm, l_nm = sizes(name, kind, w, l)
    dummy_nm = dummy_length(device, l_nm, dummy_l)
    fingers = devices.count(fingers, "fingers")
    series = devices.count(series, "series")
    if pattern == "centre":
        centre_fingers = devices.count(centre_fingers, "centre_fingers")
        centre_series = series if centre_series is None else devices.count(centre_series, "centre_series")
    else:
        for parameter, value in (("centre_fingers", centre_fingers), ("centre_series", centre_series)):
            if value is not None:
                raise devices.ParameterError(f"{parameter}: only the centre pattern has a centre device (pattern is {pattern!r})")
    for parameter, value in (("apart", apart), ("shared_gate", shared_gate), ("flipped", flipped)):
        if not isinstance(value, bool):
            raise devices.ParameterError(f"{parameter}: {value!r} is not True or False")
    if apart and pattern != "centre":
        raise devices.ParameterError(f"apart: only the centre pattern cuts its devices apart (pattern is {pattern!r})")
    if flipped and not apart:
        raise devices.ParameterError("flipped: only a row cut apart is drawn flipped")
    if shared_gate and pattern != "centre":
        raise devices.ParameterError(f"shared_gate: only the centre pattern has two outer devices on one side (pattern is {pattern!r})")
    if apart and (fingers, centre_fingers) != (1, 1):
        parameter, value = ("fingers", fingers) if fingers != 1 else ("centre_fingers", centre_fingers)
        raise devices.ParameterError(f"{parameter}: {value}, and apart allows only 1, because every device is then one leg on its own diffusion")

    legs = legs_of(pattern, fingers, centre_fingers, apart)
    letters = sorted(set(legs) - {CUT})
    top = {letter: side != flipped for letter, side in (("A", True), ("B", pattern == "centre"), ("C", False))}
    strip_pads = strip_sides(strip_pads, apart)
    gates = {letter: "GAB" if shared_gate and letter in "AB" else "G" + letter for letter in letters}
    counts = {letter: centre_series if letter == "C" else series for letter in letters}
    gate_ports = list(dict.fromkeys(gates.values()))
    if apart:
        ports = [net + letter for letter in letters for net in "DS"] + gate_ports + ["B"]
        return row(name, device, w_nm, l_nm, legs, counts, top, gates, ports, dummy_nm=dummy_nm,
                   nets=["DA", "SA", "SC", "DC", "SB", "DB"], strip_pads=strip_pads)
    ports = ["D" + letter for letter in letters] + gate_ports + ["S", "B"]
    return row(name, device, w_nm, l_nm, legs, counts, top, gates, ports, dummy_nm=dummy_nm)


def strip_sides(strip_pads, apart):
    """The side of each strip net's pad that strip_pads asks for, as True for the top."""
    if strip_pads is None:
        return {}
    if not apart:
        raise devices.ParameterError("strip_pads: only a row cut apart brings every strip out on a pad of its own")
    nets = ("DA", "SA", "DB", "SB", "DC", "SC")
    if not isinstance(strip_pads, dict) or not set(strip_pads) <= set(nets):
        raise devices.ParameterError(f"strip_pads: {strip_pads!r} does not map strip nets ({', '.join(nets)}) to sides")
    sides = {"top": True, "bottom": False}
    for net, side in strip_pads.items():
        if side not in sides:
            raise devices.ParameterError(f"strip_pads: the side of {net}, {side!r}, is not 'top' or 'bottom'")
    return {net: sides[side] for net, side in strip_pads.items()}


def device_row(name=None, kind=None, w=None, l=None, fingers=None, series=1, diode=False, dummy_l=None, drain_left=False,
               source_below=False, kit=devices.KIT):
    """One device of parallel fingers on one diffusion, each finger a chain of series fingers.

    source_below puts the common source on a metal-1 bar under the diffusion, and the drain bar level with the gate
    bar above it, which saves the landing and the source bar over the drains."""
    devices.kit(kit)
    if not isinstance(source_below, bool):
        raise devices.ParameterError(f"source_below: {source_below!r} is not True or False")
    device, w_nm, l_nm = sizes(name, kind, w, l)
    dummy_nm = dummy_length(device, l_nm, dummy_l)
    fingers = devices.count(fingers, "fingers")
    series = devices.count(series, "series")
    ports = ["DA", "S", "B"] if diode else ["DA", "GA", "S", "B"]
    return row(name, device, w_nm, l_nm, ["A"] * fingers, series, {"A": True}, {"A": "DA" if diode else "GA"}, ports,
               diodes={"A"} if diode else (), dummy_nm=dummy_nm, order=("D", "S") if drain_left else ("S", "D"),
               source_below=source_below)


def dummy_length(device, l_nm, dummy_l):
    """End dummies of a long-channel row may be shorter than its fingers, because they only complete its edges."""
    if dummy_l is None:
        return l_nm
    dummy_nm = devices.length(device, dummy_l)
    if dummy_nm > l_nm:
        raise devices.ParameterError(f"dummy_l: {dummy_l} um is longer than the fingers ({l_nm / 1000} um)")
    return dummy_nm


def sizes(name, kind, w, l):
    if not name or not str(name).isidentifier():
        raise devices.ParameterError(f"name: {name!r} is not a cell name")
    device = devices.kind(kind)
    return device, devices.width(device, w), devices.length(device, l)


def row(name, device, w_nm, l_nm, legs, series, top, gates, ports, diodes=(), template="matched_pair.spice.j2", dummy_nm=None,
        order=("S", "D"), nets=None, source_below=False, strip_pads=None):
    """One diffusion of fingers along x, with a dummy at each end and the nets brought out on bars.

    series is the number of fingers in series in every leg, or a number for each letter. A cut in the legs starts a
    new diffusion, and the caller then names the net of every strip in nets. strip_pads maps a net of one strip to
    the side of its pad, True for the top, where that is not the side of its device's gate."""
    nets = nets or boundaries(legs, order)
    letters = sorted(set(legs) - {CUT})
    counts = series if isinstance(series, dict) else dict.fromkeys(letters, series)
    dummy_nm = l_nm if dummy_nm is None else dummy_nm

    # fingers along x, dummies at both ends
    chain = []
    strip = 1
    for index, letter in enumerate(legs):
        if letter == CUT:
            # a cut spaces its two strips like a finger without a gate
            chain.append(Finger(f"CUT{index}", CUT, nets[index], None, nets[index + 1], strip, False,
                                CUT_PITCH - 2 * GATE_TO_CONTACT))
            continue
        nodes = [nets[index]] + [f"{letter}{index}_{step}" for step in range(1, counts[letter])] + [nets[index + 1]]
        for step in range(counts[letter]):
            chain.append(Finger(f"{letter}{index}_{step}", letter, nodes[step], gates[letter], nodes[step + 1], strip,
                                top[letter], l_nm))
            strip += 1
    left = Finger("DUMMY0", "dummy", nets[0], gates[legs[0]], nets[0], 0, top[legs[0]], dummy_nm)
    right = Finger("DUMMY1", "dummy", nets[-1], gates[legs[-1]], nets[-1], strip, top[legs[-1]], dummy_nm)
    chain = [left] + chain + [right]
    strips = len(chain) + 1

    # strips and nets
    strip_x = [END]
    for finger in chain:
        strip_x.append(strip_x[-1] + finger.length + 2 * GATE_TO_CONTACT)
    strip_net = [nets[0]] + [finger.drain for finger in chain[1:-1]] + [nets[-1], nets[-1]]
    drains = {"D" + letter: letter for letter in letters}
    if CUT in legs:
        # no common source, so each device brings out its own
        drains.update({"S" + letter: letter for letter in letters})
    strips_of = {net: [index for index in range(1, strips - 1) if strip_net[index] == net] for net in ["S", *drains]}
    width = strip_x[-1] + END

    # vertical stack, with the diffusion at 0 to w
    up = [] if source_below else ["S"]
    up += [net for net, letter in drains.items() if top[letter] and letter not in diodes]
    down = [net for net, letter in drains.items() if not top[letter]]
    stacked_up = any(len(strips_of[net]) > 1 for net in up)
    stacked_down = any(len(strips_of[net]) > 1 for net in down)
    gap = device.gate_to_polycont_nm
    gate_top = w_nm + gap
    landing = gate_top + LANDING_RISE
    # with the source below, the drain bar crosses the gate bar on metal 1, clear of the gate's end pads and
    # PAD_GAP above the source strips' metal, which reaches the diffusion's top edge
    drain_top = max(gate_top, w_nm + PAD_GAP + PAD_HALF) if source_below else landing + DRAIN_RISE
    source_bar = drain_top + SOURCE_RISE
    source_below_bar = -(PAD_GAP + PAD_HALF)
    gate_bottom = -gap
    drain_bottom = gate_bottom - DRAIN_DROP
    floor = drain_bottom - PAD_HALF if stacked_down else min(gate_bottom - PAD_HALF, -SINGLE_PAD)
    ceiling = source_bar + PAD_HALF if stacked_up else max(gate_top + PAD_HALF, w_nm + SINGLE_PAD)
    if source_below:
        floor = min(floor, source_below_bar - PAD_HALF)
        ceiling = max((drain_top if stacked_up else gate_top) + PAD_HALF, w_nm + SINGLE_PAD)
    left_pad = (0, END - STRIP_HALF_M1 - PAD_GAP)
    right_pad = (width - left_pad[1], width)

    rects, pins = [], {}

    def pin(net, rect):
        pins.setdefault(net, []).append(rect.moved(0, -floor))

    def end_pads(net, y, span):
        x0, x1 = span
        rects.append(Rect("li", x0, y - LI_HALF, x1, y + LI_HALF))
        for pad_x0, pad_x1 in (left_pad, right_pad):
            if pad_x0 >= x0 and pad_x1 <= x1:
                centre = (pad_x0 + pad_x1) // 2
                rects.append(Rect("mcon", centre - LI_HALF, y - LI_HALF, centre + LI_HALF, y + LI_HALF))
                pad = Rect("m1", pad_x0, y - PAD_HALF, pad_x1, y + PAD_HALF)
                rects.append(pad)
                pin(net, pad)

    def single_pad(net, index, upward):
        x = strip_x[index]
        pad = Rect("m1", x - SINGLE_PAD // 2, w_nm if upward else -SINGLE_PAD, x + SINGLE_PAD // 2, w_nm + SINGLE_PAD if upward else 0)
        rects.append(pad)
        pin(net, pad)

    def finger_x(index):
        return strip_x[index] + GATE_TO_CONTACT

    # gate bars, the outermost on each side running to the cell's edge for the pins
    for side in (True, False):
        spans = []
        for net in dict.fromkeys(gates[letter] for letter in letters if top[letter] == side):
            members = [index for index, finger in enumerate(chain) if finger.gate == net]
            spans.append([finger_x(members[0]), finger_x(members[-1]) + chain[members[-1]].length, net])
        spans.sort()
        if spans:
            spans[0][0], spans[-1][1] = 0, width
        for x0, x1, net in spans:
            if x0 > 0 and x1 < width:
                raise devices.ParameterError(f"pattern: the gate of {net} reaches neither end of the row")
            end_pads(net, gate_top if side else gate_bottom, (x0, x1))

    # diodes, tied to their gate bar
    for letter in diodes:
        for index in strips_of["D" + letter]:
            x = strip_x[index]
            rects += [Rect("m1", x - STRIP_HALF_M1, w_nm, x + STRIP_HALF_M1, gate_top + 145),
                      Rect("mcon", x - LI_HALF, gate_top - LI_HALF, x + LI_HALF, gate_top + LI_HALF)]

    # drains, as bars where a side has a net of several strips
    for net, letter in drains.items():
        if letter in diodes:
            continue
        members = strips_of[net]
        upward = (strip_pads or {}).get(net, top[letter])
        if not (stacked_up if upward else stacked_down):
            single_pad(net, members[0], upward)
            continue
        y = drain_top if upward else drain_bottom
        for index in members:
            low, high = (w_nm, y + PAD_HALF) if upward else (y - PAD_HALF, 0)
            rects.append(Rect("m1", strip_x[index] - STRIP_HALF_M1, low, strip_x[index] + STRIP_HALF_M1, high))
        bar = Rect("m1", strip_x[members[0]] - PAD_HALF, y - PAD_HALF, strip_x[members[-1]] + PAD_HALF, y + PAD_HALF)
        rects.append(bar)
        pin(net, bar)

    # common source, on a metal-1 bar under the diffusion (the dummies' ties keep PAD_GAP above it) or lifted to
    # local interconnect above the drain bars
    if source_below:
        y = source_below_bar
        for index in strips_of["S"]:
            x = strip_x[index]
            rects.append(Rect("m1", x - STRIP_HALF_M1, y, x + STRIP_HALF_M1, min(2 * STRIP_HALF_M1, w_nm)))
        rects.append(Rect("m1", 0, y - PAD_HALF, width, y + PAD_HALF))
        for pad_x0, pad_x1 in (left_pad, right_pad):
            pin("S", Rect("m1", pad_x0, y - PAD_HALF, pad_x1, y + PAD_HALF))
    elif stacked_up:
        for index in strips_of["S"]:
            x = strip_x[index]
            rects += [Rect("m1", x - STRIP_HALF_M1, w_nm, x + STRIP_HALF_M1, landing + 145),
                      Rect("mcon", x - LI_HALF, landing - LI_HALF, x + LI_HALF, landing + LI_HALF),
                      Rect("li", x - LI_HALF, landing - 165, x + LI_HALF, source_bar + LI_HALF)]
        end_pads("S", source_bar, (0, width))
    elif strips_of["S"]:
        single_pad("S", strips_of["S"][0], True)

    # dummies shorted to their inner strip, low in the diffusion to keep clear of the pads
    for index in (0, strips - 2):
        x0, x1 = strip_x[index] - STRIP_HALF_M1, strip_x[index + 1] + STRIP_HALF_M1
        rects.append(Rect("m1", x0, 0, x1, min(2 * STRIP_HALF_M1, w_nm)))

    # magic script
    script = Script()
    script.start(name)
    for index, finger in enumerate(chain):
        if finger.device == CUT:
            continue
        params = {"w": microns(w_nm), "l": microns(finger.length), "nf": 1, "guard": 0, "topc": int(finger.top),
                  "botc": int(not finger.top), "viagate": 0, "viasrc": 100, "viadrn": 100}
        script.finger(device.name, params, device.gate_layer, finger_x(index), -floor)
    script.gather()
    script.rects([rect.moved(0, -floor) for rect in rects])
    script.add(f"save {name}")

    fingers = [finger for finger in chain if finger.device != CUT]
    spice = TEMPLATES.get_template(template).render(
        name=name, ports=ports, fingers=fingers, model=device.model, w=microns(w_nm), microns=microns)
    return Primitive(name, ports, spice, script.text(), width, ceiling - floor, pins, fingers)
