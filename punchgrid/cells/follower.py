from ..floorplan import Part, Router, Row, place
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import LI_HALF, device_row, matched_pair
from .examples import TEMPLATES
from .lines import LINES, PITCH

NAME = "rnet16_follower"
CASCODE_GAP = 1270
CASCODE_STEP = 2200


def primitives():
    source = dict(kind="pfet_01v8_lvt", w=0.84, l=5, fingers=1, series=4, dummy_l=0.5)
    return {
        "pair": matched_pair(f"{NAME}_pair", "nfet_03v3_nvt", 5, 0.9, 6),
        "source": device_row(f"{NAME}_source", **source),
        "source_flipped": device_row(f"{NAME}_source_flipped", **source, drain_left=True),
        "cascode": device_row(f"{NAME}_cascode", "pfet_01v8_lvt", 0.75, 0.5, 1, series=2),
        "mirror": matched_pair(f"{NAME}_mirror", "nfet_01v8_lvt", 0.42, 8, 1, dummy_l=0.5),
        "tail": device_row(f"{NAME}_tail", "nfet_01v8_lvt", 1, 2, 6, dummy_l=0.5),
        "ground": tap_strip(f"{NAME}_ground", "substrate", PITCH / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", PITCH / 1000),
    }


def floorplan(parts):
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("tail", parts["tail"]),), gap=300),
        Row((Part("mirror", parts["mirror"]),), gap=300),
        Row((Part("pair", parts["pair"]),), gap=620),
        Row((Part("source1", parts["source"]),), gap=500),
        Row((Part("source2", parts["source_flipped"]),), gap=500),
        Row((Part("supply", parts["supply"]),), gap=300),
    ]


def heights():
    """Heights of the rows of the follower, which the bias cell shares so that the two abut."""
    placed, _ = place(Cell(NAME), floorplan(primitives()))
    return {key: part.y for key, part in placed.items()}


def follower():
    parts = primitives()
    cell = Cell(NAME)
    placed, _ = place(cell, floorplan(parts))
    pair, tail, mirror = placed["pair"], placed["tail"], placed["mirror"]
    sources = placed["source1"], placed["source2"]

    # cascodes beside the pair, F2 side on top, in a well that reaches the sources
    cascode = parts["cascode"]
    cascode_x = pair.x + pair.primitive.width_nm + CASCODE_GAP
    upper_y = pair.y + pair.primitive.height_nm - cascode.height_nm
    cascodes = (cell.place(cascode, "cascode1", cascode_x, upper_y - CASCODE_STEP),
                cell.place(cascode, "cascode2", cascode_x, upper_y))
    well_top = placed["supply"].y + placed["supply"].primitive.height_nm
    cell.add(Rect("nwell", cascode_x - 400, upper_y - CASCODE_STEP - 400, PITCH, sources[0].y),
             Rect("nwell", 0, sources[0].y - 300, PITCH, well_top))

    router = Router(cell)
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    track = dict(LINES)
    track.update({"OUT": pair.y + 1400, "D1": pair.y + 2100, "N": pair.y + 4900, "F1": pair.y + 5700,
                  "VDD": sources[0].y - 200, "F2": sources[1].y - 250, "OUT_HIGH": sources[1].y + 550})

    # supplies
    tail_s = tail.pin("S")
    router.riser("VSS", tail_s.centre[0], tail_s.centre[1], to_y=ground.centre[1])
    mirror_s = mirror.pin("S")
    router.riser("VSS", mirror_s.centre[0], mirror_s.centre[1], to_y=ground.centre[1])
    upper_s = sources[1].pin("S")
    cell.add(Rect("m1", upper_s.x0, upper_s.y0, upper_s.x1, supply.y1))
    lower_s = sources[0].pin("S")
    router.riser("VDD", lower_s.centre[0], lower_s.centre[1], track["VDD"])
    router.riser("VDD", PITCH // 3, supply.centre[1], track["VDD"])

    # tail to the pair's common source, through a pad on its top bar
    tail_d, pair_s = tail.pin("DA"), pair.pin("S")
    t_x = tail_d.x0 + 1200
    cell.add(Rect("mcon", t_x - LI_HALF, pair_s.centre[1] - LI_HALF, t_x + LI_HALF, pair_s.centre[1] + LI_HALF))
    router.riser("T", t_x, tail_d.centre[1], to_y=pair_s.centre[1])

    # bias lines
    tail_g = tail.pin("GA", 1)
    router.riser("IREFF", tail_g.centre[0], tail_g.centre[1], track["IREFF"])
    for gate in [source.pin("GA") for source in sources] + [placed.pin("GA", 1) for placed in cascodes]:
        router.riser("VBP", gate.centre[0], gate.centre[1], track["VBP"])

    # mirror, its diode side on D1
    mirror_ga, mirror_gb, mirror_da = mirror.pin("GA"), mirror.pin("GB"), mirror.pin("DA")
    cell.add(Rect("m1", mirror_gb.x0, mirror_gb.y0, mirror_ga.x1, mirror_ga.y1),
             Rect("m1", mirror_ga.x0, mirror_da.y1 - 180, mirror_da.x1, mirror_da.y1))
    router.riser("D1", mirror_da.centre[0], mirror_da.centre[1], track["D1"])
    lower_d = cascodes[0].pin("DA")
    router.riser("D1", lower_d.centre[0], lower_d.centre[1], track["D1"])

    # output: mirror, feedback gate, and the upper cascode through a second track
    mirror_db = mirror.pin("DB")
    router.riser("OUT", mirror_db.centre[0], mirror_db.centre[1], track["OUT"])
    feedback = pair.pin("GB")
    router.riser("OUT", feedback.centre[0], feedback.centre[1], track["OUT"])
    upper_d = cascodes[1].pin("DA")
    router.riser("OUT", upper_d.centre[0], upper_d.centre[1], track["OUT_HIGH"])
    router.bridge("OUT", PITCH // 2 + 1000, track["OUT"], track["OUT_HIGH"])

    # input
    gate = pair.pin("GA", 1)
    router.riser("N", gate.centre[0], gate.centre[1], track["N"])

    # fold nodes
    pair_da, pair_db = pair.pin("DA"), pair.pin("DB")
    router.riser("F1", pair_da.x1 - 600, pair_da.centre[1], track["F1"])
    router.riser("F2", PITCH // 2, pair_db.centre[1], track["F2"])
    for net, source, placed_cascode in (("F1", sources[0], cascodes[0]), ("F2", sources[1], cascodes[1])):
        drain = source.pin("DA")
        router.riser(net, drain.centre[0], drain.centre[1], track[net])
        strip = placed_cascode.pin("S")
        router.riser(net, strip.centre[0], strip.centre[1], track[net])

    # tracks across their risers, the bias lines across the cell
    spans = {}
    for net, rect in router.shapes["m2"]:
        low, high = spans.get(net, (rect.x0, rect.x1))
        spans[net] = (min(low, rect.x0), max(high, rect.x1))
    for name, y in track.items():
        net = name.removesuffix("_HIGH")
        if name in LINES:
            router.track(net, y, 0, PITCH)
        else:
            router.track(net, y, *spans[net])
    router.check()

    # ports on metal of the top cell
    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in ("N", "OUT", "IREFF", "VBP"):
        cell.port(name, [shape for net, shape in router.shapes["m3"] if net == name][-1])

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    netlist = "".join(part.spice for part in parts.values()) + spice
    return cell, netlist
