import re
from collections import Counter

import pytest

from punchgrid.cells import resistor
from punchgrid.cells.lines import HRES_LINES, PITCH
from punchgrid.primitives.matched_pair import END, GATE_TO_CONTACT

PINS = ["VDD", "VSS", "N", "ML", "MR", "VG", "OUT", "HOFF", "HOFF_N"]
NVT = "sky130_fd_pr__nfet_03v3_nvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture(scope="module")
def drawn():
    return resistor.resistor()


def flatten(netlist):
    """Every transistor of the top cell as (path, drain, gate, source, bulk, model, w, l) with the top cell's nets."""
    blocks, top = {}, None
    for header, body in re.findall(r"^\.subckt (.+)\n((?:(?!\.ends).*\n)*)\.ends", netlist, re.M):
        name, *ports = header.split()
        blocks[name] = (ports, [line.split() for line in body.splitlines() if line.startswith("X")])
        top = name
    found = []

    def walk(name, nets, path):
        ports, lines = blocks[name]
        local = dict(zip(ports, nets))
        for words in lines:
            if words[-1] in blocks:
                walk(words[-1], [local.get(net, f"{path}{net}") for net in words[1:-1]], f"{path}{words[0].lower()}.")
            else:
                size = dict(word.split("=") for word in words[6:])
                found.append((path + words[0].lower(), *[local.get(net, f"{path}{net}") for net in words[1:5]],
                              words[5], float(size["w"]), float(size["l"])))

    walk(top, blocks[top][0], "")
    return top, blocks[top][0], found


def active(found):
    return [device for device in found if device[1] != device[3]]


def stack(found, start, end):
    """The devices of the one path of channels from start to end through nets that only two devices share."""
    devices, net, chain = [device for device in active(found) if device[5] == NVT], start, []
    while net != end:
        (device,) = [device for device in devices if net in (device[1], device[3]) and device not in chain]
        chain.append(device)
        net = device[3] if device[1] == net else device[1]
    return chain


def test_pins_in_order(drawn):
    cell, netlist = drawn
    top, ports, _ = flatten(netlist)
    assert (top, ports) == (resistor.NAME, PINS)
    assert [name for name, _ in cell.ports] == PINS
    assert [name for name, _ in cell.labels] == ["PG"]


@pytest.mark.parametrize("start, end, gate, count", [("ML", "N", "PG", 8), ("VG", "OUT", "VG", 40), ("MR", "N", "PG", 8)])
def test_stacks_follow_the_table(drawn, start, end, gate, count):
    chain = stack(flatten(drawn[1])[2], start, end)
    assert len(chain) == count
    assert {(device[2], device[4], device[5], device[6], device[7]) for device in chain} == {(gate, "VSS", NVT, 0.42, 0.9)}


def test_switches_follow_the_table(drawn):
    found = Counter((frozenset((device[1], device[3])), *device[2:3], *device[4:]) for device in active(flatten(drawn[1])[2])
                    if device[5] != NVT)
    assert found == Counter([(frozenset(("VG", "PG")), "HOFF_N", "VSS", NFET, 0.42, 0.5),
                             (frozenset(("VG", "PG")), "HOFF", "VDD", PFET, 0.42, 1.0),
                             (frozenset(("PG", "VSS")), "HOFF", "VSS", NFET, 0.42, 0.5)])


def test_every_device_in_a_stack_or_a_switch(drawn):
    found = active(flatten(drawn[1])[2])
    assert len(found) == 8 + 40 + 8 + 3


def test_dummies_only_at_row_ends(drawn):
    _, netlist = drawn
    for index in range(1, resistor.ROWS + 1):
        primitive = resistor.primitives()[f"row{index}"]
        legs = "".join(finger.device[0] for finger in primitive.fingers)
        assert legs == "d" + "A" * resistor.PASS_SERIES + "C" * resistor.TD_SERIES + "B" * resistor.PASS_SERIES + "d"


def test_vg_is_never_pulled_down(drawn):
    for device in active(flatten(drawn[1])[2]):
        assert {device[1], device[3]} != {"VG", "VSS"}


def test_stacks_turn_at_one_strip():
    nets = resistor.chains()
    seen = Counter((net, pin) for row in nets.values() for pin, net in row.items())
    for (net, pin), count in seen.items():
        rows = [index for index, row in nets.items() if row.get(pin) == net]
        if net in {net for stack in resistor.STACKS for net in stack[3:]}:
            assert count == 1
        else:
            assert count == 2 and rows[1] == rows[0] + 1


def test_turning_strips_face_each_other():
    nets = resistor.chains()
    for index in range(1, resistor.ROWS):
        low, high = resistor.pad_sides(nets, index), resistor.pad_sides(nets, index + 1)
        for pin, net in nets[index].items():
            joined = nets[index + 1].get(pin) == net
            assert (low[pin] == "top" and high[pin] == "bottom") == joined, (index, pin)
    assert set(resistor.pad_sides(nets, 1).values()) == {"top", "bottom"}
    assert {pin for pin, side in resistor.pad_sides(nets, 1).items() if side == "bottom"} == {"DA", "DC", "DB"}


def test_rows_share_their_facing_bars(drawn):
    cell, _ = drawn
    rows = sorted((placed for placed in cell.placed if placed.instance.startswith("row")), key=lambda placed: placed.y)
    assert [placed.instance for placed in rows] == [f"row{index}" for index in range(1, resistor.ROWS + 1)]
    for index, (low, high) in enumerate(zip(rows, rows[1:]), 1):
        shared = "GAB" if index % 2 else "GC"
        assert low.pins(shared)[0] == high.pins(shared)[0]


def test_parts_beside_the_rows_overlap_nothing(drawn):
    cell, _ = drawn
    others = [placed for placed in cell.placed if not placed.instance.startswith("row")]
    for index, placed in enumerate(others):
        for other in cell.placed:
            if other is not placed and (other in others[:index] or other.instance.startswith("row")):
                a, b = placed.box, other.box
                assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (placed.instance, other.instance)


def test_td_drain_is_one_strip_of_the_first_row():
    nets = resistor.chains()
    assert [(index, pin) for index, row in nets.items() for pin, net in row.items() if net == "VG"] == [(1, "DC")]


def test_short_device_names(drawn):
    # ngspice cuts a device's name to 21 characters, so the names under a bench's instance must stay unique
    names = [f"m.xright.{device[0]}.msky130"[:21] for device in flatten(drawn[1])[2]]
    assert len(set(names)) == len(names)


def test_cell_at_the_pitch(drawn):
    cell, _ = drawn
    x0, y0, x1, y1 = cell.bounding_box()
    assert (x0, y0, x1) == (0, 0, PITCH)
    for placed in cell.placed:
        assert 0 <= placed.box[0] and placed.box[2] <= PITCH


def test_lines_cross_both_edges(drawn):
    cell, _ = drawn
    tracks = {name: rect for name, rect in cell.ports if rect.layer == "m3"}
    for net, y in HRES_LINES.items():
        assert (tracks[net].x0, tracks[net].x1, tracks[net].centre[1]) == (0, PITCH, y)
    assert tracks["ML"].x0 == 0 and tracks["MR"].x1 == PITCH
    assert tracks["ML"].centre[1] == tracks["MR"].centre[1]


def test_well_keeps_clear_of_the_island(drawn):
    cell, _ = drawn
    (well,) = [rect for rect in cell.rects if rect.layer == "nwell"]
    rows = [placed for placed in cell.placed if placed.instance.startswith("row")]
    diffusion = max(placed.box[2] for placed in rows) - (END - GATE_TO_CONTACT)
    # the thick-oxide implant reaches 185 nm past the diffusion and keeps 0.7 um from an n-well (hvi.5)
    assert well.x0 - diffusion >= 185 + 700
