from ..floorplan import Part, Router, Row, place
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import device_row
from ..primitives.ratio_mirror import ratio_mirror
from . import follower
from .examples import TEMPLATES
from .lines import LINES

NAME = "rnet16_bias"


def primitives():
    mirror = ratio_mirror(f"{NAME}_nmos", "nfet_01v8_lvt", 2, 2, [8, 2], dummy_l=0.5)
    diode = device_row(f"{NAME}_vbp", "pfet_01v8_lvt", 0.84, 5, 1, series=4, diode=True, dummy_l=0.5)
    width = max(mirror.width_nm, diode.width_nm)
    return {
        "nmos": mirror,
        "diode": diode,
        "ground": tap_strip(f"{NAME}_ground", "substrate", width / 1000),
        "supply": tap_strip(f"{NAME}_supply", "well", width / 1000),
    }


def floorplan(parts):
    rows = follower.heights()
    nmos = parts["nmos"].height_nm
    diode = parts["diode"].height_nm
    return [
        Row((Part("ground", parts["ground"]),)),
        Row((Part("nmos", parts["nmos"]),), gap=rows["tail"] - parts["ground"].height_nm),
        Row((Part("diode", parts["diode"]),), gap=rows["source1"] - rows["tail"] - nmos),
        Row((Part("supply", parts["supply"]),), gap=rows["supply"] - rows["source1"] - diode),
    ]


def bias():
    parts = primitives()
    cell = Cell(NAME)
    placed, _ = place(cell, floorplan(parts))
    width = parts["ground"].width_nm
    nmos, diode = placed["nmos"], placed["diode"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    cell.add(Rect("nwell", 0, diode.y - 300, width, placed["supply"].y + parts["supply"].height_nm))

    router = Router(cell)
    source = nmos.pin("S")
    router.riser("VSS", source.centre[0], source.centre[1], to_y=ground.centre[1])
    reference = nmos.pin("D0", 1)
    router.riser("IREFF", reference.centre[0], reference.centre[1], LINES["IREFF"])
    sink = nmos.pin("D1")
    router.riser("VBP", sink.centre[0], sink.centre[1], LINES["VBP"])
    gate = diode.pin("DA")
    router.riser("VBP", gate.centre[0], gate.centre[1], LINES["VBP"])
    strip = diode.pin("S")
    cell.add(Rect("m1", strip.x0, strip.y0, strip.x1, supply.y1))
    for net, y in LINES.items():
        router.track(net, y, 0, width)
    router.check()

    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in LINES:
        cell.port(name, router.track_of(name))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()})
    return cell, "".join(part.spice for part in parts.values()) + spice
