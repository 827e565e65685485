import re

import pytest

from punchgrid.cells import follower
from punchgrid.cells.lines import LINES, PITCH
from punchgrid.floorplan import place
from punchgrid.layout import Cell

# instance: (primitive, nets in port order) of the folded cascode with the native pair
INSTANCES = {
    "Xp": ("pair", "F1 F2 N OUT T VSS"),
    "Xs1": ("source", "F1 VBP VDD VDD"),
    "Xs2": ("source", "F2 VBP VDD VDD"),
    "Xc1": ("cascode", "D1 VBP F1 VDD"),
    "Xc2": ("cascode", "VG VBP F2 VDD"),
    "Xk1": ("sink", "D1 IREFF VSS VSS"),
    "Xk2": ("sink", "OUT IREFF VSS VSS"),
    "Xt": ("tail", "T D1 VSS VSS"),
    "Xm": ("cap", "VDD D1 VDD VDD"),
}
# primitive: (model, w, l of the active fingers, active fingers, dummies' l)
SIZES = {
    "pair": ("nfet_03v3_nvt", 7, 0.9, 12, 0.9),
    "source": ("pfet_01v8_lvt", 0.84, 5, 3, 0.5),
    "cascode": ("pfet_01v8_lvt", 1.5, 0.5, 2, 0.5),
    "sink": ("nfet_01v8_lvt", 2, 2, 4, 0.5),
    "tail": ("nfet_01v8_lvt", 2, 7, 1, 0.5),
    "cap": ("pfet_01v8_lvt", 2, 2.5, 2, 0.5),
}
PMOS = ("cascode1", "cascode2", "source1", "source2", "cap")


@pytest.fixture(scope="module")
def drawn():
    cell, netlist = follower.follower()
    parts = follower.primitives()
    placed, _ = place(Cell("follower"), follower.floorplan(parts))
    return cell, netlist, parts, placed


def subckt(netlist, name):
    return re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", netlist).group(0).splitlines()


def test_pins_and_instances(drawn):
    _, netlist, parts, _ = drawn
    lines = subckt(netlist, follower.NAME)
    assert lines[0] == f".subckt {follower.NAME} VDD VSS N OUT VG IREFF VBP"
    found = {words[0]: (words[-1], " ".join(words[1:-1])) for words in map(str.split, lines[1:-1])}
    expected = {name: (parts[key].name, nets) for name, (key, nets) in INSTANCES.items()}
    expected.update(Xground=(parts["ground"].name, "VSS"), Xsupply=(parts["supply"].name, "VDD"))
    assert found == expected


@pytest.mark.parametrize("key", SIZES)
def test_device_sizes(drawn, key):
    _, netlist, parts, _ = drawn
    model, w, l, count, dummy_l = SIZES[key]
    fingers = [line.split() for line in subckt(netlist, parts[key].name)[1:-1]]
    assert {words[5] for words in fingers} == {f"sky130_fd_pr__{model}"}
    active = [words for words in fingers if not words[0].startswith("XDUMMY")]
    assert len(active) == count and len(fingers) == count + 2
    assert all(words[6:] == [f"w={w:g}", f"l={l:g}"] for words in active)
    assert all(words[6:] == [f"w={w:g}", f"l={dummy_l:g}"] for words in fingers if words[0].startswith("XDUMMY"))


def test_matched_parts_drawn_alike(drawn):
    *_, placed = drawn
    for first, second in (("source1", "source2"), ("cascode1", "cascode2"), ("sink1", "sink2")):
        assert placed[first].primitive is placed[second].primitive


def test_cell_spans_the_pitch_and_the_lines_cross_it(drawn):
    cell, *_ = drawn
    x0, y0, x1, _ = cell.bounding_box()
    assert (x0, y0, x1) == (0, 0, PITCH)
    ports = dict(cell.ports)
    for net, y in LINES.items():
        rect = ports[net]
        assert rect.layer == "m3" and (rect.x0, rect.x1) == (0, PITCH) and rect.centre[1] == y


def test_ports_and_labels_on_metal(drawn):
    cell, *_ = drawn
    assert [name for name, _ in cell.ports] == ["VDD", "VSS", "N", "OUT", "VG", "IREFF", "VBP"]
    assert sorted(name for name, _ in cell.labels) == ["D1", "F1", "T"]
    assert all(rect.layer in ("m1", "m2", "m3") for _, rect in cell.ports + cell.labels)


def overlap(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def test_one_well_holds_every_pmos_part(drawn):
    cell, _, _, placed = drawn
    wells = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects if rect.layer == "nwell"]
    joined, rest = [placed["supply"].box], list(wells)
    while rest:
        touching = [box for box in rest if any(overlap(box, other) for other in joined)]
        assert touching, "an n-well rectangle stands apart from the well of the VDD rail"
        joined += touching
        rest = [box for box in rest if box not in touching]
    for key in PMOS:
        x0, y0, x1, y1 = placed[key].box
        centre = ((x0 + x1) // 2, (y0 + y1) // 2)
        assert any(overlap(centre + centre, well) for well in wells), key


def edge_pads(placed, x, side):
    """y ranges of the metal-1 pads of the placed rows that end at x, on their left (0) or right (1) end."""
    found = []
    for row in placed:
        for rect in [rect.moved(row.x, row.y) for rects in row.primitive.pins.values() for rect in rects]:
            if (rect.x0, rect.x1)[side] == x == row.box[0 if side == 0 else 2]:
                found.append((rect.y0, rect.y1))
    return found


def assert_apart(first, second):
    for low, high in first:
        assert all(low >= top + 140 or high + 140 <= bottom for bottom, top in second), (low, high)


def test_column_pads_clear_the_pair_and_the_next_node(drawn):
    """The column abuts the pair's right end, and the cell abuts the next node's copy at the pitch, so the pads at
    the ends of the rows there alternate in y with the spacing of metal 1."""
    *_, placed = drawn
    rows = [row for key, row in placed.items() if key not in ("ground", "supply")]
    column = placed["pair"].box[2]
    inner = edge_pads(rows, column, 0)
    assert len(inner) == 4 and placed["sink1"].x == placed["sink2"].x == column
    assert_apart(inner, edge_pads([placed["pair"]], column, 1))
    outer = edge_pads(rows, PITCH, 1)
    assert len(outer) == 4
    assert_apart(outer, edge_pads(rows, 0, 0))


def test_heights_for_the_bias_cell(drawn):
    cell, *_ = drawn
    found = follower.heights()
    assert {"tail", "source1", "supply", "top"} <= set(found)
    assert found["top"] == cell.bounding_box()[3]
