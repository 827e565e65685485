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


def example(name, primitive, kind, oxide):
    """A primitive in its ring, with every net of the primitive as a port and the ring as B."""
    cell = Cell(name)
    placed, ring = ringed(cell, primitive, f"{name}_ring", kind, oxide)
    for net in primitive.ports[:-1]:
        cell.port(net, placed.pin(net))
    cell.port("B", ring.pin("B"))
    spice = TEMPLATES.get_template("example.spice.j2").render(
        name=name, ports=primitive.ports, primitive=primitive.name, ring=ring.primitive.name)
    return cell, primitive.spice + ring.primitive.spice + spice


def matched_pair_example():
    pair = matched_pair("matched_pair_example_pair", "nfet_03v3_nvt", 2, 0.9, 2)
    return example("matched_pair_example", pair, "substrate", "thick")


def centre_apart_example():
    row = matched_pair("centre_apart_example_row", "nfet_03v3_nvt", 0.42, 0.9, 1, pattern="centre", centre_fingers=1,
                       series=4, dummy_l=0.5, apart=True)
    return example("centre_apart_example", row, "substrate", "thick")


def guard_ring_example():
    pair = matched_pair("guard_ring_example_pair", "pfet_01v8_lvt", 0.42, 1, 2, pattern="common_centroid")
    return example("guard_ring_example", pair, "well", "thin")


def ratio_mirror_example():
    mirror = ratio_mirror("ratio_mirror_example_mirror", "nfet_01v8_lvt", 0.42, 1, [1, 2, 1])
    return example("ratio_mirror_example", mirror, "substrate", "thin")
