from ..floorplan import M2_RISER_HALF, Part, Router, Row, place
from ..floorplan import heights as floorplan_heights
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import LI_HALF, PAD_GAP, PAD_HALF, STRIP_HALF_M1, device_row, matched_pair
from .examples import TEMPLATES
from .lines import LINES, PITCH

NAME = "rnet16_follower"

# Vertical steps of the floorplan in nm, each the least that the rules allow.
# The pair's lower drain bar keeps the metal-1 spacing to the VSS rail.
RAIL_GAP = 140
# The sinks stand in a column at the pair's right edge, and the pads and bars at their ends lie between the pair's,
# so that the column abuts the pair and the next node's pair. The first sink's source bar lies on the
# rail with its diffusion 270 nm clear of the tap. SINK_GAP leaves the first sink's drain jog a via pad between its
# diffusion and the second sink's source bar, and the cascodes' poly keeps 210 nm from the second sink's gate contacts.
SINK_DROP = -265
SINK_GAP = 165
CASCODE_DROP = -135
# The tail's source bar keeps the metal-1 spacing to the pair's source pads.
ROW_GAP = 140
# Above the tail and the first source, from the bottom of their row: the capacitor's poly 210 nm over the first
# source's gate contacts, the second source's poly 210 nm over the tail's, and the VDD rail's metal 140 nm over the
# gate pads at the top of the capacitor and the second source.
CAP_LIFT = 1_665
SOURCE_LIFT = 2_760
RAIL_OVERLAP = 40

# Horizontal steps in nm. The cascodes' n-well keeps the 825 nm of hvi.5 from the pair's thick-oxide diffusion.
CASCODE_INDENT = 300
CASCODE_GAP = 300
TAIL_GAP = 300
CAP_GAP = 300

# n-well: the cascodes' part reaches below their generators' wells and stops short of the next node's pair on the
# right; the first source's part ends past that source
WELL_BELOW = 100
WELL_INSIDE = 190
WELL_RIGHT = 27_500
WELL_PAST = 300

# metal-3 tracks of the nets without a line, in nm from the cell's bottom edge: OUT under the line IREFF, VG over the
# cascodes, F1 over the pair, D1 and F2 over the first source; N lies at the height of its gate pad
TRACKS = {"OUT": 1_300, "VG": 7_300, "F1": 10_000, "D1": 12_000, "F2": 12_700}
# riser of T from a pad on the pair's source bar to the tail's drain pad
T_X = 8_655
# risers to the VSS rail from the tail's source bar and from the second sink's
TAIL_VSS_X = 1_500
SINK_VSS_X = 28_800


def primitives():
    source = dict(kind="pfet_01v8_lvt", w=0.84, l=5, fingers=1, series=3, dummy_l=0.5)
    sink = dict(kind="nfet_01v8_lvt", w=2, l=2, fingers=2, series=2, dummy_l=0.5, source_below=True)
    return {
        "pair": matched_pair(f"{NAME}_pair", "nfet_03v3_nvt", 7, 0.9, 6),
        "source": device_row(f"{NAME}_source", **source),
        "cascode": device_row(f"{NAME}_cascode", "pfet_01v8_lvt", 1.5, 0.5, 1, series=2),
        "sink": device_row(f"{NAME}_sink", **sink),
        "tail": device_row(f"{NAME}_tail", "nfet_01v8_lvt", 2, 7, 1, dummy_l=0.5, source_below=True),
        "cap": device_row(f"{NAME}_cap", "pfet_01v8_lvt", 2, 2.5, 2, dummy_l=0.5, source_below=True),
        "ground": tap_strip(f"{NAME}_ground", "substrate", PITCH / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", PITCH / 1000),
    }


def floorplan(parts):
    """The column at the pair's right edge first: the two sinks and above them the two cascodes. Then the pair, which
    steps back down to the rail, the tail and the first source over it, the MOS capacitor over the first source, and
    the second source over the tail. Rows that share a height with an earlier one step down with a negative gap."""
    pair, sink, cascode = parts["pair"], parts["sink"], parts["cascode"]
    tail, source, cap = parts["tail"], parts["source"], parts["cap"]
    column = pair.width_nm
    column_top = SINK_DROP + 2 * sink.height_nm + SINK_GAP + CASCODE_DROP + cascode.height_nm
    row_height = max(tail.height_nm, source.height_nm)
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("sink1", sink),), gap=SINK_DROP, indent=column),
        Row((Part("sink2", sink),), gap=SINK_GAP, indent=column),
        Row((Part("cascode1", cascode), Part("cascode2", cascode, gap=CASCODE_GAP)), gap=CASCODE_DROP,
            indent=column + CASCODE_INDENT),
        Row((Part("pair", pair),), gap=RAIL_GAP - column_top),
        Row((Part("tail", tail), Part("source1", source, gap=TAIL_GAP)), gap=ROW_GAP),
        Row((Part("cap", cap),), gap=CAP_LIFT - row_height, indent=source.width_nm + CAP_GAP),
        Row((Part("source2", source),), gap=SOURCE_LIFT - CAP_LIFT - cap.height_nm),
        Row((Part("supply", parts["supply"]),),
            gap=max(CAP_LIFT + cap.height_nm, SOURCE_LIFT + source.height_nm) - RAIL_OVERLAP - SOURCE_LIFT
            - source.height_nm),
    ]


def heights():
    """Heights of the rows of the follower, which the bias cell shares so that the two abut."""
    return floorplan_heights(NAME, floorplan(primitives()))


def follower():
    parts = primitives()
    cell = Cell(NAME)
    placed, top = place(cell, floorplan(parts))
    pair, tail, cap = placed["pair"], placed["tail"], placed["cap"]
    sinks = placed["sink1"], placed["sink2"]
    cascodes = placed["cascode1"], placed["cascode2"]
    sources = placed["source1"], placed["source2"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")

    # one n-well: the cascodes in the column, the first source and the capacitor beside the tail, and the second
    # source's row with the VDD rail
    cell.add(Rect("nwell", cascodes[0].x + WELL_INSIDE, cascodes[0].y + WELL_BELOW, WELL_RIGHT,
                  sources[0].y + 2 * WELL_BELOW),
             Rect("nwell", sources[0].x, sources[0].y + WELL_BELOW, max(sources[0].box[2], cap.box[2]) + WELL_PAST, top),
             Rect("nwell", 0, sources[1].y + WELL_BELOW, PITCH, top))

    router = Router(cell)
    track = dict(LINES)
    track.update(TRACKS)

    # supplies: the first sink's source bar lies on the VSS rail
    for x, row in ((TAIL_VSS_X, tail), (SINK_VSS_X, sinks[1])):
        router.riser("VSS", x, row.pin("S").centre[1], to_y=ground.centre[1])
    strip = sources[0].pin("S")
    router.riser("VDD", strip.centre[0], strip.centre[1], to_y=supply.centre[1])
    strip = sources[1].pin("S")
    cell.add(Rect("m1", strip.x0, strip.y0, strip.x1, supply.y1))
    # the capacitor's drain strip joins its source bar to the rail
    drain, bar = cap.pin("DA"), cap.pin("S")
    x = drain.centre[0]
    cell.add(Rect("m1", x - STRIP_HALF_M1, bar.y0, x + STRIP_HALF_M1, supply.y1))

    # bias lines
    for sink in sinks:
        gate = sink.pin("GA")
        router.riser("IREFF", gate.centre[0], gate.centre[1], track["IREFF"])
    for gate in (cascodes[0].pin("GA"), cascodes[1].pin("GA"), sources[0].pin("GA"), sources[1].pin("GA", 1)):
        router.riser("VBP", gate.centre[0], gate.centre[1], track["VBP"])

    # tail to the pair's common source, through a pad on its top bar
    t_y = pair.pin("S").centre[1]
    cell.add(Rect("mcon", T_X - LI_HALF, t_y - LI_HALF, T_X + LI_HALF, t_y + LI_HALF))
    router.riser("T", T_X, t_y, to_y=tail.pin("DA").centre[1])

    # D1: the first sink's drain, carried on metal 1 above its diffusion, PAD_GAP clear of its strips and of the
    # second sink's source bar, to the column of the D1 cascode's drain; and the gates of the tail and the capacitor
    drain = sinks[0].pin("DA")
    cascode_drain = cascodes[0].pin("DA")
    x = cascode_drain.centre[0]
    jog_top = sinks[1].y - PAD_GAP
    cell.add(Rect("m1", x - PAD_HALF, drain.y0 + PAD_GAP, drain.x1, jog_top))
    jog_y = (jog_top - PAD_HALF) // 5 * 5
    router.riser("D1", x, jog_y, to_y=cascode_drain.centre[1])
    router.riser("D1", x, cascode_drain.centre[1], track["D1"])
    for gate in (tail.pin("GA", 1), cap.pin("GA")):
        router.riser("D1", gate.centre[0], gate.centre[1], track["D1"])

    # output: the second sink's drain, the feedback gate; VG from the second cascode's drain
    for pin in (sinks[1].pin("DA"), pair.pin("GB", 1)):
        router.riser("OUT", pin.centre[0], pin.centre[1], track["OUT"])
    pin = cascodes[1].pin("DA")
    router.riser("VG", pin.centre[0], pin.centre[1], track["VG"])

    # input, on a track at the height of its gate pad
    gate = pair.pin("GA", 1)
    track["N"] = gate.centre[1]
    router.riser("N", gate.centre[0], gate.centre[1], track["N"])

    # fold nodes
    bar = pair.pin("DA")
    router.riser("F1", bar.x1 - PAD_HALF, bar.centre[1], track["F1"])
    bar = pair.pin("DB")
    router.riser("F2", bar.x1 - PAD_HALF, bar.centre[1], track["F2"])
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

    # ports on metal of the top cell, and labels on the inner nets that the benches probe
    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in ("N", "OUT", "VG", "IREFF", "VBP"):
        cell.port(name, router.track_of(name))
    for name in ("D1", "F1"):
        cell.label(name, router.track_of(name))
    cell.label("T", Rect("m2", T_X - M2_RISER_HALF, t_y - M2_RISER_HALF, T_X + M2_RISER_HALF, t_y + M2_RISER_HALF))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    netlist = "".join(part.spice for part in parts.values()) + spice
    return cell, netlist
