from ..floorplan import Part, Router, Row, place
from ..floorplan import heights as floorplan_heights
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import LI_HALF, device_row, matched_pair
from .examples import TEMPLATES
from .lines import LINES, PITCH

NAME = "rnet16_follower"
COLUMN_GAP = 800
CASCODE_GAP = 300
SOURCE_GAP = 780
OUT_JOG = 1200


def primitives():
    source = dict(kind="pfet_01v8_lvt", w=0.84, l=5, fingers=1, series=4, dummy_l=0.5)
    mirror = dict(kind="nfet_01v8_lvt", w=0.84, l=8, fingers=1, dummy_l=0.5)
    return {
        "pair": matched_pair(f"{NAME}_pair", "nfet_03v3_nvt", 10, 0.9, 6),
        "source": device_row(f"{NAME}_source", **source),
        "source_flipped": device_row(f"{NAME}_source_flipped", **source, drain_left=True),
        "cascode": device_row(f"{NAME}_cascode", "pfet_01v8_lvt", 0.75, 0.5, 1, series=2),
        "mirror_low": device_row(f"{NAME}_mirror_low", **mirror),
        "mirror_high": device_row(f"{NAME}_mirror_high", **mirror, drain_left=True),
        "mirror_diode": device_row(f"{NAME}_mirror_diode", **mirror, diode=True, drain_left=True),
        "tail": device_row(f"{NAME}_tail", "nfet_01v8_lvt", 2, 2, 3, dummy_l=0.5),
        "ground": tap_strip(f"{NAME}_ground", "substrate", PITCH / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", PITCH / 1000),
    }


def floorplan(parts):
    """The pair with the tail and the mirror's four rows in a column beside it, then the sources with a cascode at
    each row's end. Each mirror device is two rows in series, the output below the diode."""
    column = parts["pair"].width_nm + COLUMN_GAP
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("pair", parts["pair"]), Part("tail", parts["tail"], gap=COLUMN_GAP)), gap=300),
        Row((Part("out_low", parts["mirror_low"]),), gap=300 - parts["pair"].height_nm + parts["tail"].height_nm,
            indent=column),
        Row((Part("out_high", parts["mirror_high"]),), gap=300, indent=column),
        Row((Part("diode_high", parts["mirror_diode"]),), gap=300, indent=column),
        Row((Part("diode_low", parts["mirror_low"]),), gap=300, indent=column),
        Row((Part("source1", parts["source"]), Part("cascode1", parts["cascode"], gap=CASCODE_GAP)),
            gap=SOURCE_GAP),
        Row((Part("cascode2", parts["cascode"]), Part("source2", parts["source_flipped"], gap=CASCODE_GAP)), gap=500),
        Row((Part("supply", parts["supply"]),), gap=300),
    ]


def heights():
    """Heights of the rows of the follower, which the bias cell shares so that the two abut."""
    return floorplan_heights(NAME, floorplan(primitives()))


def follower():
    parts = primitives()
    cell = Cell(NAME)
    placed, top = place(cell, floorplan(parts))
    pair, tail = placed["pair"], placed["tail"]
    out_low, out_high = placed["out_low"], placed["out_high"]
    diode_high, diode_low = placed["diode_high"], placed["diode_low"]
    sources = placed["source1"], placed["source2"]
    cascodes = placed["cascode1"], placed["cascode2"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    cell.add(Rect("nwell", 0, sources[0].y - 300, PITCH, top))

    router = Router(cell)
    track = dict(LINES)
    pair_top = pair.y + parts["pair"].height_nm
    track.update({"T": pair_top - 2725, "N": pair_top - 2025, "OUT": pair_top - 1275, "D1": sources[0].y - 275,
                  "VDD": sources[0].y - 275, "F1": sources[0].y + 1325, "F2": sources[1].y - 250})

    # supplies
    tail_s = tail.pin("S")
    router.riser("VSS", tail_s.centre[0], tail_s.centre[1], to_y=ground.centre[1])
    for row in (out_low, diode_low):
        strip = row.pin("S")
        router.riser("VSS", strip.centre[0], strip.centre[1], to_y=ground.centre[1])
    upper_s = sources[1].pin("S")
    cell.add(Rect("m1", upper_s.x0, upper_s.y0, upper_s.x1, supply.y1))
    lower_s = sources[0].pin("S")
    router.riser("VDD", lower_s.centre[0], lower_s.centre[1], track["VDD"])
    router.riser("VDD", PITCH // 4, supply.centre[1], track["VDD"])

    # tail to the pair's common source, through a pad on its top bar
    tail_d, pair_s = tail.pin("DA"), pair.pin("S", 1)
    s_x = pair_s.x0 - 600
    cell.add(Rect("mcon", s_x - LI_HALF, pair_s.centre[1] - LI_HALF, s_x + LI_HALF, pair_s.centre[1] + LI_HALF))
    router.riser("T", s_x, pair_s.centre[1], track["T"])
    router.riser("T", tail_d.x0 + 800, tail_d.centre[1], track["T"])

    # bias lines
    tail_g = tail.pin("GA", 1)
    router.riser("IREFF", tail_g.centre[0], tail_g.centre[1], track["IREFF"])
    for gate in (sources[0].pin("GA", 1), sources[1].pin("GA"), cascodes[0].pin("GA"), cascodes[1].pin("GA", 1)):
        router.riser("VBP", gate.centre[0], gate.centre[1], track["VBP"])

    # mirror, every gate on the diode by a metal-1 bar at the column's left end, and each device's two rows
    # joined where its chain turns
    low, high = out_low.pin("GA"), diode_low.pin("GA")
    cell.add(Rect("m1", low.x0, low.y0, high.x1, high.y1))
    for upper, lower, net in ((out_high, out_low, "MO"), (diode_high, diode_low, "MD")):
        top_pin, bottom_pin = upper.pin("S"), lower.pin("DA")
        router.riser(net, top_pin.centre[0], top_pin.centre[1], to_y=bottom_pin.centre[1])
    gate = diode_low.pin("GA", 1)
    router.riser("D1", gate.centre[0], gate.centre[1], track["D1"])
    drain = cascodes[0].pin("DA")
    router.riser("D1", drain.centre[0], drain.centre[1], track["D1"])

    # output: mirror, feedback gate and the F2 cascode; the mirror's pin is carried right on metal 1, clear of
    # the ground riser of the upper rows
    out = out_high.pin("DA")
    cell.add(Rect("m1", out.x0, out.y0, out.x1 + OUT_JOG, out.y1))
    router.riser("OUT", out.x1 + OUT_JOG - 160, out.centre[1], track["OUT"])
    for pin in (pair.pin("GB"), cascodes[1].pin("DA")):
        router.riser("OUT", pin.centre[0], pin.centre[1], track["OUT"])

    # input
    gate = pair.pin("GA", 1)
    router.riser("N", gate.centre[0], gate.centre[1], track["N"])

    # fold nodes
    pair_da, pair_db = pair.pin("DA"), pair.pin("DB")
    router.riser("F1", pair_da.x1 - 600, pair_da.centre[1], track["F1"])
    router.riser("F2", pair_db.x1 - 1800, pair_db.centre[1], track["F2"])
    for net, source, cascode in (("F1", sources[0], cascodes[0]), ("F2", sources[1], cascodes[1])):
        for pin in (source.pin("DA"), cascode.pin("S")):
            router.riser(net, pin.centre[0], pin.centre[1], track[net])

    # tracks across their risers, the bias lines across the cell
    spans = {}
    for net, rect in router.shapes["m2"]:
        low, high = spans.get(net, (rect.x0, rect.x1))
        spans[net] = (min(low, rect.x0), max(high, rect.x1))
    for net, y in track.items():
        router.track(net, y, 0, PITCH) if net in LINES else router.track(net, y, *spans[net])
    router.check()

    # ports on metal of the top cell
    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in ("N", "OUT", "IREFF", "VBP"):
        cell.port(name, router.track_of(name))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    netlist = "".join(part.spice for part in parts.values()) + spice
    return cell, netlist
