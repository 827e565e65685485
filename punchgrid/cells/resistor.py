from ..floorplan import M2_PAD_HALF, Part, Router, Row, place
from ..floorplan import heights as floorplan_heights
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import device_row, matched_pair
from ..primitives.ratio_mirror import ratio_mirror
from .examples import TEMPLATES
from .lines import HRES_LINES, PITCH

NAME = "rnet16_hres_half"
LOAD_GAP = 200
WELL_GAP = 600
ISLAND_GAP = 900
SWITCH_GAP = 200
# the pair and the tail sit further right than the island gap needs, so that their risers clear each other
# and the mirror's riser to X
PAIR_SHIFT = 1010
TAIL_SHIFT = 900
EDGE = 200
TRACKS = {"X": 4_400, "P2": 5_100, "T": 5_800, "N": 6_500, "ML": 7_200, "MR": 7_200, "VG": 7_900,
          "P1": 3_700, "Q": 3_000, "VSS": 2_300}


def primitives():
    resistor = dict(kind="nfet_03v3_nvt", w=0.42, l=0.9, fingers=1, pattern="centre", centre_fingers=1, series=4,
                    dummy_l=0.5, apart=True)
    load = ratio_mirror(f"{NAME}_load", "pfet_01v8_lvt", 2, 1.75, [1, 1], dummy_l=0.5)
    return {
        "outer": matched_pair(f"{NAME}_outer", **resistor),
        "inner": matched_pair(f"{NAME}_inner", **resistor),
        "pair": matched_pair(f"{NAME}_pair", "nfet_03v3_nvt", 0.55, 0.9, 1),
        "load": load,
        "mirror": ratio_mirror(f"{NAME}_mirror", "nfet_01v8_lvt", 0.42, 4, [1, 1], dummy_l=0.5),
        "tail": device_row(f"{NAME}_tail", "nfet_01v8_lvt", 1, 2, 1, dummy_l=0.5),
        "off": device_row(f"{NAME}_off", "nfet_01v8_lvt", 0.42, 0.5, 1),
        "ground": tap_strip(f"{NAME}_ground", "substrate", PITCH / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", (2 * load.width_nm + LOAD_GAP) / 1000),
    }


def floorplan(parts):
    """Loads and the NMOS mirror over the supply, then the two resistor rows with the pair, tail and switch beside them."""
    return [
        Row((Part("supply", parts["supply"]),), indent=EDGE),
        Row((Part("load1", parts["load"]), Part("load2", parts["load"], gap=LOAD_GAP),
             Part("mirror", parts["mirror"], gap=WELL_GAP), Part("off", parts["off"], gap=SWITCH_GAP)), gap=300,
            indent=EDGE),
        Row((Part("inner", parts["inner"]), Part("tail", parts["tail"], gap=ISLAND_GAP + TAIL_SHIFT)), gap=700,
            indent=EDGE),
        Row((Part("outer", parts["outer"]), Part("pair", parts["pair"], gap=ISLAND_GAP + PAIR_SHIFT)), gap=300,
            indent=EDGE),
        Row((Part("ground", parts["ground"]),), gap=300),
    ]


def heights():
    """Heights of the rows of the resistor half, which the bias cell shares so that the two abut."""
    return floorplan_heights(NAME, floorplan(primitives()))


def resistor():
    parts = primitives()
    cell = Cell(NAME)
    placed, top = place(cell, floorplan(parts))
    outer, inner, pair = placed["outer"], placed["inner"], placed["pair"]
    loads = placed["load1"], placed["load2"]
    mirror, tail, off = placed["mirror"], placed["tail"], placed["off"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    cell.add(Rect("nwell", 0, 0, loads[1].box[2] + 300, loads[0].box[3] + 300))

    router = Router(cell)
    track = dict(HRES_LINES)
    track.update(TRACKS)

    def up(net, pin, to=None):
        x, y = pin.centre
        if to is None:
            router.riser(net, x, y, track[net])
        else:
            router.riser(net, x, y, to_y=to)

    # resistor rows, joined where each chain turns
    for net, pin in (("A1", "SA"), ("B1", "SB"), ("C1", "SC")):
        router.riser(net, outer.pin(pin).centre[0], outer.pin(pin).centre[1], to_y=inner.pin(pin).centre[1])

    # gates of both rows, on metal-1 bars at the row ends
    for side in (0, 1):
        low = inner.pin("GC", side)
        high = outer.pin("GA" if side == 0 else "GB")
        cell.add(Rect("m1", low.x0, low.y0, high.x1, high.y1))

    # pass gates and the Td drain
    up("VG", outer.pin("GA"))
    up("VG", outer.pin("GB"))
    up("VG", outer.pin("DC"))
    up("VG", loads[0].pin("D1"))
    up("VG", off.pin("DA"))

    # Td source, feedback gate and the NMOS mirror output
    up("X", inner.pin("DC"))
    up("X", pair.pin("GB"))
    up("X", mirror.pin("D1"))

    # node
    up("N", inner.pin("DA"))
    up("N", inner.pin("DB"))
    up("N", pair.pin("GA", 1))

    # tail, its two via pads joined because they land closer than the metal-2 spacing
    up("T", pair.pin("S"))
    up("T", tail.pin("DA"))
    left, right = sorted((pair.pin("S").centre[0], tail.pin("DA").centre[0]))
    cell.add(Rect("m2", left, track["T"] - M2_PAD_HALF, right, track["T"] + M2_PAD_HALF))

    # pair drains to the loads, and the second load into the mirror
    up("P1", pair.pin("DA"))
    up("P1", loads[0].pin("D0", 1))
    up("P2", pair.pin("DB"))
    up("P2", loads[1].pin("D0", 1))
    up("Q", loads[1].pin("D1"))
    up("Q", mirror.pin("D0"))

    # bias and switch lines
    up("IREFR", tail.pin("GA", 1))
    up("HOFF", off.pin("GA", 1))

    # supplies
    for load in loads:
        up("VDD", load.pin("S"), to=supply.centre[1])
    up("VSS", tail.pin("S"))
    up("VSS", off.pin("S"), to=ground.centre[1])
    up("VSS", mirror.pin("S"))

    # ends of the resistor
    up("ML", outer.pin("DA"))
    up("MR", outer.pin("DB"))

    spans = {}
    for net, rect in router.shapes["m2"]:
        low, high = spans.get(net, (rect.x0, rect.x1))
        spans[net] = (min(low, rect.x0), max(high, rect.x1))
    for net, y in track.items():
        if net in HRES_LINES:
            router.track(net, y, 0, PITCH)
        elif net == "ML":
            router.track(net, y, 0, spans[net][1])
        elif net == "MR":
            router.track(net, y, spans[net][0], PITCH)
        elif net == "VSS":
            # the mirror reaches the ground strip on the switch's riser, clear of the pair
            rise = off.pin("S").centre[0]
            router.track(net, y, spans[net][0], rise)
            router.riser("VSS", rise, ground.centre[1], y)
        else:
            router.track(net, y, *spans[net])
    router.check()

    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in ("N", "ML", "MR", "IREFR", "HOFF"):
        cell.port(name, router.track_of(name))
    cell.label("X", router.track_of("X"))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    netlist = "".join(part.spice for part in parts.values()) + spice
    return cell, netlist
