import pytest

from punchgrid.devices import ParameterError
from punchgrid.floorplan import M2_SPACE, M3_SPACE, TRACK_LEAST, Part, Router, Row, heights, place
from punchgrid.layout import Cell
from punchgrid.magic import Rect
from punchgrid.primitives.guard_ring import tap_strip
from punchgrid.primitives.matched_pair import device_row, matched_pair

from test_primitives import rects_of


def strip(length=3):
    return tap_strip("strip", "substrate", length)


# placer

def test_rows_stack_with_their_gaps():
    low, high = strip(3), strip(5)
    placed, top = place(Cell("top"), [Row((Part("a", low), Part("b", low, gap=400)), indent=200),
                                      Row((Part("c", high),), gap=300)])
    assert (placed["a"].x, placed["a"].y) == (200, 0)
    assert placed["b"].x == 200 + low.width_nm + 400
    assert placed["c"].y == low.height_nm + 300
    assert top == low.height_nm + 300 + high.height_nm


def test_row_height_is_its_tallest_part():
    short, tall = strip(), device_row("tall", "nfet_01v8_lvt", 1, 1, 2)
    for parts in ((short, tall), (tall, short)):
        _, top = place(Cell("top"), [Row(tuple(Part(f"p{index}", part) for index, part in enumerate(parts)))])
        assert top == tall.height_nm


# router

def risers(first, second, gap):
    router = Router(Cell("top"))
    router.riser(first, 1000, 1000, to_y=5000)
    router.riser(second, 1000 + 320 + gap, 1000, to_y=5000)
    return router


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
def test_risers_at_the_spacing_pass(nets):
    risers(*nets, M2_SPACE).check()


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
def test_risers_just_inside_the_spacing_fail(nets):
    with pytest.raises(ValueError, match="m2 of"):
        risers(*nets, M2_SPACE - 5).check()


def test_one_net_may_overlap_itself():
    risers("A", "A", -320).check()


@pytest.mark.parametrize("gap, fails", [(M3_SPACE, False), (M3_SPACE - 5, True)])
def test_tracks_keep_the_metal3_spacing(gap, fails):
    router = Router(Cell("top"))
    router.track("A", 1000, 0, 5000)
    router.track("B", 1000 + 370 + gap, 0, 5000)
    if fails:
        with pytest.raises(ValueError, match="m3 of"):
            router.check()
    else:
        router.check()


def test_short_track_is_widened_to_the_metal3_area():
    router = Router(Cell("top"))
    router.track("N", 1000, 2000, 2370)
    rect = router.shapes["m3"][0][1]
    assert rect.x1 - rect.x0 == TRACK_LEAST and rect.x0 <= 2000 and rect.x1 >= 2370


def test_riser_to_a_track_lands_on_both_metals():
    router = Router(Cell("top"))
    router.riser("A", 1000, 500, 3000)
    layers = [rect.layer for rect in router.cell.rects]
    assert layers.count("via1") == 1 and layers.count("via2") == 1
    assert [net for net, _ in router.shapes["m3"]] == ["A"]


# rows of one device

def test_device_row_puts_the_drain_where_asked():
    right = device_row("right", "pfet_01v8_lvt", 0.84, 5, 1, series=4)
    left = device_row("left", "pfet_01v8_lvt", 0.84, 5, 1, series=4, drain_left=True)
    assert right.pins["DA"][0].x0 > right.pins["S"][0].x0
    assert left.pins["DA"][0].x0 < left.pins["S"][0].x0
    assert [finger.drain for finger in left.fingers[1:2]] == ["DA"]


def test_diode_row_has_no_gate_port():
    diode = device_row("diode", "nfet_01v8_lvt", 0.42, 8, 1, diode=True)
    assert diode.ports == ["DA", "S", "B"]
    assert all(finger.gate == "DA" for finger in diode.fingers)


def test_short_dummies_shorten_the_row():
    long = matched_pair("long", "nfet_01v8_lvt", 0.42, 8, 1)
    short = matched_pair("short", "nfet_01v8_lvt", 0.42, 8, 1, dummy_l=0.5)
    assert long.width_nm - short.width_nm == 2 * 7500
    dummies = [line for line in short.spice.splitlines() if line.startswith("XDUMMY")]
    assert len(dummies) == 2 and all(line.endswith("l=0.5") for line in dummies)
    assert all(line.endswith("l=8") for line in short.spice.splitlines() if line.startswith("XA") or line.startswith("XB"))


@pytest.mark.parametrize("dummy_l, message", [(8.005, "dummy_l: "), (0.1, "l: "), ("x", "l: ")])
def test_dummy_length_rejected(dummy_l, message):
    with pytest.raises(ParameterError, match="^" + message):
        matched_pair("pair", "nfet_01v8_lvt", 0.42, 8, 1, dummy_l=dummy_l)


def test_dummy_as_long_as_the_fingers_accepted():
    assert matched_pair("pair", "nfet_01v8_lvt", 0.42, 8, 1, dummy_l=8).fingers


# tap strips

@pytest.mark.parametrize("kind, diffusion", [("substrate", "psd"), ("well", "nsd")])
def test_tap_contact_stays_inside_its_diffusion_ends(kind, diffusion):
    primitive = tap_strip("strip", kind, 4)
    tap = rects_of(primitive.tcl, diffusion)[0]
    contact = rects_of(primitive.tcl, ".sc")[0]
    assert contact.x0 - tap.x0 >= 120 and tap.x1 - contact.x1 >= 120
    assert bool(rects_of(primitive.tcl, "nwell")) == (kind == "well")
    assert primitive.pins["B"][0].layer == "m1"


@pytest.mark.parametrize("options, message", [(dict(kind="ptap"), "kind: "), (dict(kind="well", oxide="thick"), "kind: "),
                                              (dict(length=0), "length: "), (dict(length=None), "length: missing"),
                                              (dict(name="1strip"), "name: "), (dict(kit="nokit"), "kit: ")])
def test_tap_strip_rejects(options, message):
    arguments = dict(name="strip", kind="substrate", length=3)
    arguments.update(options)
    with pytest.raises(ParameterError, match="^" + message):
        tap_strip(**arguments)


def test_rect_on_grid_for_every_placed_part():
    parts = [strip(3), device_row("row", "nfet_01v8_lvt", 2, 2, 3, dummy_l=0.5)]
    cell = Cell("top")
    place(cell, [Row((Part("a", parts[0]),)), Row((Part("b", parts[1]),), gap=300)])
    assert all(placed.x % 5 == 0 and placed.y % 5 == 0 for placed in cell.placed)
    assert isinstance(cell.placed[0].pin("B"), Rect)


# labels

def test_label_names_a_net_without_a_port():
    cell = Cell("top")
    cell.add(Rect("m3", 0, 0, 700, 370))
    cell.label("X", Rect("m3", 0, 0, 700, 370))
    lines = cell.tcl().splitlines()
    assert "label X c m3" in lines
    assert not any(line.startswith("pg_port X") for line in lines)


def test_heights_give_every_part_and_the_top():
    low, high = strip(3), strip(5)
    rows = [Row((Part("a", low),)), Row((Part("b", high),), gap=300)]
    found = heights("top", rows)
    assert found == {"a": 0, "b": low.height_nm + 300, "top": low.height_nm + 300 + high.height_nm}
