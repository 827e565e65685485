from ..floorplan import Part, Router, Row, place
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import device_row
from . import follower, resistor
from .examples import TEMPLATES
from .lines import HRES_LINES, INPUT_LINES, LINES

NAME = "rnet16_bias"
SINK_STRINGS = 5
SINK_GAP = 600
SWITCH_GAP = 400
GROUND_JOIN = 4_000
INPUT_GAP = 300


def primitives():
    reference = device_row(f"{NAME}_ireff", "nfet_01v8_lvt", 2, 2, 8, diode=True, dummy_l=0.5)
    sink = device_row(f"{NAME}_sink", "nfet_01v8_lvt", 2, 2, SINK_STRINGS, series=2, dummy_l=0.5)
    diode = device_row(f"{NAME}_vbp", "pfet_01v8_lvt", 0.84, 5, 1, series=4, diode=True, dummy_l=0.5)
    resistor_diode = device_row(f"{NAME}_irefr", "nfet_01v8_lvt", 1, 2, 1, diode=True, dummy_l=0.5)
    switch = device_row(f"{NAME}_hoff", "nfet_01v8_lvt", 0.42, 0.5, 1)
    input_diode = device_row(f"{NAME}_irefg", "nfet_01v8_lvt", 1.68, 1.2, 8, diode=True, dummy_l=0.5)
    width = max(reference.width_nm, sink.width_nm, diode.width_nm,
                resistor_diode.width_nm + SWITCH_GAP + switch.width_nm)
    return {
        "reference": reference,
        "sink": sink,
        "diode": diode,
        "resistor_diode": resistor_diode,
        "switch": switch,
        "input_diode": input_diode,
        "ground": tap_strip(f"{NAME}_ground", "substrate", width / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", width / 1000),
    }


def floorplan(parts):
    """The follower's rows, then the resistor half's rows above them, as the node stacks the two."""
    rows = follower.heights()
    upper = {key: rows["top"] + y for key, y in resistor.heights().items()}
    reference = parts["reference"].height_nm
    sink = parts["sink"].height_nm
    diode = parts["diode"].height_nm
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("reference", parts["reference"]),), gap=rows["tail"] - parts["ground"].height_nm),
        Row((Part("sink", parts["sink"]),), gap=SINK_GAP),
        Row((Part("diode", parts["diode"]),), gap=rows["source1"] - rows["tail"] - reference - SINK_GAP - sink),
        Row((Part("supply", parts["supply"]),), gap=rows["supply"] - rows["source1"] - diode),
        Row((Part("resistor_diode", parts["resistor_diode"]), Part("switch", parts["switch"], gap=SWITCH_GAP)),
            gap=upper["inner"] - rows["top"]),
        Row((Part("resistor_ground", parts["ground"]),),
            gap=upper["ground"] - upper["inner"] - parts["resistor_diode"].height_nm),
        Row((Part("input_diode", parts["input_diode"]),), gap=INPUT_GAP, indent=INPUT_GAP),
    ]


def bias():
    parts = primitives()
    cell = Cell(NAME)
    placed, _ = place(cell, floorplan(parts))
    width = parts["ground"].width_nm
    reference, sink, diode = placed["reference"], placed["sink"], placed["diode"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    cell.add(Rect("nwell", 0, diode.y - 300, width, placed["supply"].y + parts["supply"].height_nm))

    router = Router(cell)
    # IREFF diode and the sink strings into the VBP diode, each string two units in series
    for row in (reference, sink):
        source = row.pin("S", 1)
        router.riser("VSS", source.centre[0], source.centre[1], to_y=ground.centre[1])
    for pin in (reference.pin("DA"), sink.pin("GA")):
        router.riser("IREFF", pin.centre[0], pin.centre[1], LINES["IREFF"])
    drain = sink.pin("DA")
    router.riser("VBP", drain.centre[0], drain.centre[1], LINES["VBP"])
    gate = diode.pin("DA")
    router.riser("VBP", gate.centre[0], gate.centre[1], LINES["VBP"])
    strip = diode.pin("S")
    cell.add(Rect("m1", strip.x0, strip.y0, strip.x1, supply.y1))

    # resistor reference and its switch
    base = placed["supply"].y + parts["supply"].height_nm
    lines = dict(LINES)
    lines.update({net: base + y for net, y in HRES_LINES.items()})
    resistor_diode, switch = placed["resistor_diode"], placed["switch"]
    upper_ground = placed["resistor_ground"].pin("B")
    for pin in (resistor_diode.pin("DA"), switch.pin("DA")):
        router.riser("IREFR", pin.centre[0], pin.centre[1], lines["IREFR"])
    gate = switch.pin("GA", 1)
    router.riser("HOFF", gate.centre[0], gate.centre[1], lines["HOFF"])
    for pin in (resistor_diode.pin("S"), switch.pin("S")):
        router.riser("VSS", pin.centre[0], pin.centre[1], to_y=upper_ground.centre[1])
    router.riser("VSS", GROUND_JOIN, ground.centre[1], to_y=upper_ground.centre[1])

    # input stage reference, above the resistor half's ground rail
    input_base = placed["resistor_ground"].y + parts["ground"].height_nm
    lines.update({net: input_base + y for net, y in INPUT_LINES.items()})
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
