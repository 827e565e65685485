import pathlib

import jinja2

from ..layout import Cell
from ..primitives.guard_ring import guard_ring
from ..primitives.matched_pair import matched_pair
from ..primitives.ratio_mirror import ratio_mirror

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(pathlib.Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def ringed(cell, primitive, ring_name, kind, oxide, x=0, y=0):
    ring = guard_ring(ring_name, kind, primitive.width_nm / 1000, primitive.height_nm / 1000, oxide)
    placed_ring = cell.place(ring, ring_name, x, y)
    placed = cell.place(primitive, primitive.name, x + ring.inner[0], y + ring.inner[1])
    return placed, placed_ring


def matched_pair_example():
    pair = matched_pair("matched_pair_example_pair", "nfet_03v3_nvt", 2, 0.9, 2)
    cell = Cell("matched_pair_example")
    placed, ring = ringed(cell, pair, "matched_pair_example_ring", "substrate", "thick")
    for net in ("DA", "DB", "GA", "GB", "S"):
        cell.port(net, placed.pin(net))
    cell.port("B", ring.pin("B"))
    spice = TEMPLATES.get_template("matched_pair_example.spice.j2").render(pair=pair.name, ring=ring.primitive.name)
    return cell, pair.spice + ring.primitive.spice + spice


def guard_ring_example():
    pair = matched_pair("guard_ring_example_pair", "pfet_01v8_lvt", 0.42, 1, 2, pattern="common_centroid")
    cell = Cell("guard_ring_example")
    placed, ring = ringed(cell, pair, "guard_ring_example_ring", "well", "thin")
    for net in ("DA", "DB", "GA", "GB", "S"):
        cell.port(net, placed.pin(net))
    cell.port("B", ring.pin("B"))
    spice = TEMPLATES.get_template("guard_ring_example.spice.j2").render(pair=pair.name, ring=ring.primitive.name)
    return cell, pair.spice + ring.primitive.spice + spice


def ratio_mirror_example():
    mirror = ratio_mirror("ratio_mirror_example_mirror", "nfet_01v8_lvt", 0.42, 1, [1, 2, 1])
    cell = Cell("ratio_mirror_example")
    placed, ring = ringed(cell, mirror, "ratio_mirror_example_ring", "substrate", "thin")
    for net in ("D0", "D1", "D2", "S"):
        cell.port(net, placed.pin(net))
    cell.port("B", ring.pin("B"))
    spice = TEMPLATES.get_template("ratio_mirror_example.spice.j2").render(mirror=mirror.name, ring=ring.primitive.name)
    return cell, mirror.spice + ring.primitive.spice + spice
