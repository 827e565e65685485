from ..floorplan import Part, Router, Row, place
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import device_row
from . import follower, resistor
from .examples import TEMPLATES
from .lines import HRES_LINES, INPUT_LINES, LINES

NAME = "rnet16_bias"
# six strings of two units in series sink 30 nA from the VBP diode, the current of each follower source
SINK_STRINGS = 6
RAIL_GAP = 140
ROW_GAP = 300
INPUT_GAP = 300
# the inverter keeps clear of the resistor half's thick-oxide rows at the right edge
INVERTER_X = 1_000
INVERTER_GAP = 1_000
WELL_MARGIN = 300
GROUND_JOIN = 12_000


def primitives():
    reference = device_row(f"{NAME}_ireff", "nfet_01v8_lvt", 2, 2, 8, diode=True, dummy_l=0.5)
    sink = device_row(f"{NAME}_sink", "nfet_01v8_lvt", 2, 2, SINK_STRINGS, series=2, dummy_l=0.5)
    diode = device_row(f"{NAME}_vbp", "pfet_01v8_lvt", 0.84, 5, 1, series=3, diode=True, dummy_l=0.5)
    input_diode = device_row(f"{NAME}_irefg", "nfet_01v8_lvt", 1.68, 1.2, 8, diode=True, dummy_l=0.5)
    width = max(reference.width_nm, sink.width_nm, diode.width_nm, input_diode.width_nm + INPUT_GAP)
    return {
        "reference": reference,
        "sink": sink,
        "diode": diode,
        "inverter_p": device_row(f"{NAME}_inverter_p", "pfet_01v8_lvt", 0.42, 1, 1),
        "inverter_n": device_row(f"{NAME}_inverter_n", "nfet_01v8_lvt", 0.42, 0.5, 1),
        "input_diode": input_diode,
        "ground": tap_strip(f"{NAME}_ground", "substrate", width / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", width / 1000),
    }


def floorplan(parts):
    """The follower's band with its rails at the follower's heights and the VBP diode at the height of the follower's
    second source, then the resistor half's band with the inverter, then the IREFG diode over the half's ground rail."""
    rows = follower.heights()
    half = {key: rows["top"] + y for key, y in resistor.heights().items()}
    reference, sink, diode = parts["reference"], parts["sink"], parts["diode"]
    ground = parts["ground"].height_nm
    inverter = parts["inverter_p"].height_nm
    sink_top = ground + RAIL_GAP + reference.height_nm + ROW_GAP + sink.height_nm
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("reference", reference),), gap=RAIL_GAP),
        Row((Part("sink", sink),), gap=ROW_GAP),
        Row((Part("diode", diode),), gap=rows["source2"] - sink_top),
        Row((Part("supply", parts["supply"]),), gap=rows["supply"] - rows["source2"] - diode.height_nm),
        Row((Part("inverter_p", parts["inverter_p"]),
             Part("inverter_n", parts["inverter_n"], gap=INVERTER_GAP)), gap=ROW_GAP, indent=INVERTER_X),
        Row((Part("upper_ground", parts["ground"]),), gap=half["ground"] - rows["top"] - ROW_GAP - inverter),
        Row((Part("input_diode", parts["input_diode"]),), gap=INPUT_GAP, indent=INPUT_GAP),
    ]


def bias():
    parts = primitives()
    cell = Cell(NAME)
    placed, _ = place(cell, floorplan(parts))
    width = parts["ground"].width_nm
    reference, sink, diode = placed["reference"], placed["sink"], placed["diode"]
    inverter_p, inverter_n = placed["inverter_p"], placed["inverter_n"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    upper_ground = placed["upper_ground"].pin("B")

    # one n-well from the follower's well band up over the inverter's p device
    top = placed["supply"].y + parts["supply"].height_nm
    cell.add(Rect("nwell", 0, diode.y + 100, width, top),
             Rect("nwell", 0, top - 100, inverter_p.box[2] + WELL_MARGIN, inverter_p.box[3] + WELL_MARGIN))

    router = Router(cell)
    lines = dict(LINES)
    follower_top = follower.heights()["top"]
    lines.update({net: follower_top + y for net, y in HRES_LINES.items()})
    input_base = placed["upper_ground"].y + parts["ground"].height_nm
    lines.update({net: input_base + y for net, y in INPUT_LINES.items()})

    # IREFF diode and the sink strings into the VBP diode
    for row in (reference, sink):
        source = row.pin("S", 1)
        router.riser("VSS", source.centre[0], source.centre[1], to_y=ground.centre[1])
    for pin in (reference.pin("DA"), sink.pin("GA")):
        router.riser("IREFF", pin.centre[0], pin.centre[1], lines["IREFF"])
    for pin in (sink.pin("DA"), diode.pin("DA")):
        router.riser("VBP", pin.centre[0], pin.centre[1], lines["VBP"])
    strip = diode.pin("S")
    cell.add(Rect("m1", strip.x0, strip.y0, strip.x1, supply.y1))

    # HOFF inverter
    for device in (inverter_p, inverter_n):
        gate = device.pin("GA")
        router.riser("HOFF", gate.centre[0], gate.centre[1], lines["HOFF"])
        drain = device.pin("DA")
        router.riser("HOFF_N", drain.centre[0], drain.centre[1], lines["HOFF_N"])
    source = inverter_p.pin("S")
    router.riser("VDD", source.centre[0], source.centre[1], to_y=supply.centre[1])
    source = inverter_n.pin("S")
    router.riser("VSS", source.centre[0], source.centre[1], to_y=upper_ground.centre[1])
    router.riser("VSS", GROUND_JOIN, ground.centre[1], to_y=upper_ground.centre[1])

    # IREFG diode over the upper ground rail
    input_diode = placed["input_diode"]
    router.riser("IREFG", input_diode.pin("DA").centre[0], input_diode.pin("DA").centre[1], lines["IREFG"])
    source = input_diode.pin("S", 1)
    router.riser("VSS", source.centre[0], source.centre[1], to_y=upper_ground.centre[1])

    for net, y in lines.items():
        router.track(net, y, 0, width)
    router.check()

    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    cell.add(upper_ground)
    for name in lines:
        cell.port(name, router.track_of(name))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    return cell, "".join(part.spice for part in parts.values()) + spice
