import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from punchgrid import devices
from punchgrid.devices import ParameterError
from punchgrid.layout import Cell
from punchgrid.magic import FAR_NM, Rect
from punchgrid.primitives.guard_ring import guard_ring
from punchgrid.primitives.matched_pair import PAD_GAP, device_row, matched_pair
from punchgrid.primitives.ratio_mirror import ratio_mirror

ROOT = Path(__file__).parent.parent

ROWS = [dict(pattern="interdigitated"), dict(pattern="common_centroid"), dict(pattern="centre", centre_fingers=2),
        dict(pattern="interdigitated", series=3), dict(pattern="centre", fingers=3, centre_fingers=4, series=2),
        dict(pattern="common_centroid", kind="pfet_01v8_lvt", w=0.42, l=1, fingers=2)]

APART = dict(pattern="centre", fingers=1, centre_fingers=1, apart=True)
APART_ROWS = [dict(APART), dict(APART, w=0.42, series=4, dummy_l=0.5), dict(APART, w=0.42, series=8, dummy_l=0.5),
              dict(APART, kind="pfet_01v8_lvt", w=0.42, l=0.5, series=2), dict(APART, kind="nfet_01v8_lvt", l=1, series=3),
              dict(APART, w=0.42, series=2, centre_series=10, dummy_l=0.5), dict(APART, series=3, centre_series=1)]
# the outer devices on one gate, and rows drawn flipped, with the pads of their strips on either side
SHARED_ROWS = [dict(APART, shared_gate=True), dict(APART, w=0.42, series=2, centre_series=10, dummy_l=0.5, shared_gate=True),
               dict(APART, shared_gate=True, flipped=True),
               dict(APART, w=0.42, series=2, centre_series=10, dummy_l=0.5, shared_gate=True, flipped=True,
                    strip_pads={"SA": "bottom", "SC": "bottom", "SB": "bottom", "DA": "top", "DC": "top", "DB": "top"}),
               dict(pattern="centre", fingers=2, centre_fingers=2, centre_series=3, shared_gate=True)]


def pair(**options):
    arguments = dict(name="pair", kind="nfet_03v3_nvt", w=2, l=0.9, fingers=4)
    arguments.update(options)
    return matched_pair(**arguments)


def centroid(primitive, letter):
    positions = [finger.x for finger in primitive.fingers if finger.device == letter]
    return sum(positions) / len(positions)


def rects_of(tcl, layers):
    return [Rect(name, *(5 * int(value) for value in values)) for name, *values
            in re.findall(r"^pg_rect (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", tcl, re.M) if re.fullmatch(layers, name)]


def overlaps(rect, box):
    return rect.x0 < box[2] and box[0] < rect.x1 and rect.y0 < box[3] and box[1] < rect.y1


# matched pair structure

@pytest.mark.parametrize("options", ROWS + APART_ROWS + SHARED_ROWS)
def test_dummies_at_both_ends(options):
    fingers = pair(**options).fingers
    assert [finger.device == "dummy" for finger in fingers] == [True] + [False] * (len(fingers) - 2) + [True]
    for dummy, neighbour in ((fingers[0], fingers[1]), (fingers[-1], fingers[-2])):
        assert dummy.drain == dummy.source
        assert dummy.gate == neighbour.gate


@pytest.mark.parametrize("options, legs", [(dict(pattern="interdigitated"), "ABBAABBA"),
                                           (dict(pattern="common_centroid"), "AABBBBAA"),
                                           (dict(pattern="centre", centre_fingers=2), "AAAACCBBBB")])
def test_leg_pattern(options, legs):
    assert "".join(finger.device for finger in pair(**options).fingers[1:-1]) == legs


@pytest.mark.parametrize("pattern", ["interdigitated", "common_centroid"])
@pytest.mark.parametrize("fingers, series", [(2, 1), (4, 1), (6, 3)])
def test_centroids_coincide(pattern, fingers, series):
    primitive = pair(pattern=pattern, fingers=fingers, series=series)
    assert centroid(primitive, "A") == centroid(primitive, "B")


@pytest.mark.parametrize("fingers, centre_fingers, series", [(4, 2, 1), (3, 4, 2)])
def test_centre_device_in_the_middle(fingers, centre_fingers, series):
    primitive = pair(pattern="centre", fingers=fingers, centre_fingers=centre_fingers, series=series)
    last = primitive.fingers[-1].x
    assert centroid(primitive, "C") == last / 2
    mirrored = sorted(last - finger.x for finger in primitive.fingers if finger.device == "B")
    assert mirrored == [finger.x for finger in primitive.fingers if finger.device == "A"]


def test_series_fingers_form_chains():
    primitive = pair(fingers=2, series=3)
    legs = {}
    for finger in primitive.fingers[1:-1]:
        legs.setdefault(finger.name.split("_")[0], []).append(finger)
    assert len(legs) == 4 and all(len(chain) == 3 for chain in legs.values())
    for chain in legs.values():
        assert len({finger.gate for finger in chain}) == 1
        internal = [finger.source for finger in chain[:-1]]
        assert internal == [finger.drain for finger in chain[1:]]
        others = [net for finger in primitive.fingers if finger not in chain for net in (finger.drain, finger.source)]
        assert not set(internal) & (set(others) | set(primitive.ports))


@pytest.mark.parametrize("options", ROWS)
def test_neighbours_share_a_strip(options):
    fingers = pair(**options).fingers
    for left, right in zip(fingers, fingers[1:]):
        assert left.source == right.drain
        assert left.source == "S" or left.device == right.device or "dummy" in (left.device, right.device)


@pytest.mark.parametrize("options", ROWS + APART_ROWS + SHARED_ROWS)
def test_pins_on_grid_inside_cell(options):
    primitive = pair(**options)
    assert set(primitive.pins) == set(primitive.ports) - {"B"}
    assert all(primitive.pins.values())
    for rect in [rect for rects in primitive.pins.values() for rect in rects]:
        assert all(value % devices.GRID_NM == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))
        assert 0 <= rect.x0 < rect.x1 <= primitive.width_nm and 0 <= rect.y0 < rect.y1 <= primitive.height_nm


# centre row cut apart

def gate_centres(primitive):
    starts = [5 * int(x) - FAR_NM for x in re.findall(r"^pg_finger \S+ \$params \S+ (\d+) \d+$", primitive.tcl, re.M)]
    assert len(starts) == len(primitive.fingers)
    return [start + finger.length / 2 for start, finger in zip(starts, primitive.fingers)]


def test_apart_ports():
    assert pair(**APART).ports == ["DA", "SA", "DB", "SB", "DC", "SC", "GA", "GB", "GC", "B"]


@pytest.mark.parametrize("options", APART_ROWS)
def test_apart_devices_share_no_strip(options):
    primitive = pair(**options)
    series = options.get("series", 1)
    legs = "".join(finger.device for finger in primitive.fingers[1:-1])
    assert legs == "A" * series + "C" * options.get("centre_series", series) + "B" * series
    nets = {}
    for letter, first, last in (("A", "DA", "SA"), ("C", "SC", "DC"), ("B", "SB", "DB")):
        chain = [finger for finger in primitive.fingers if finger.device == letter]
        assert (chain[0].drain, chain[-1].source) == (first, last)
        assert [finger.source for finger in chain[:-1]] == [finger.drain for finger in chain[1:]]
        assert {finger.gate for finger in chain} == {"G" + letter}
        nets[letter] = {net for finger in chain for net in (finger.drain, finger.source)}
    assert not nets["A"] & nets["C"] and not nets["C"] & nets["B"] and not nets["A"] & nets["B"]


def test_apart_spice_keeps_chain_nodes():
    primitive = pair(**APART, series=2)
    lines = [line.split()[:4] for line in primitive.spice.splitlines() if line.startswith("X")]
    assert lines == [["XDUMMY0", "DA", "GA", "DA"], ["XA0_0", "DA", "GA", "A0_1"], ["XA0_1", "A0_1", "GA", "SA"],
                     ["XC2_0", "SC", "GC", "C2_1"], ["XC2_1", "C2_1", "GC", "DC"], ["XB4_0", "SB", "GB", "B4_1"],
                     ["XB4_1", "B4_1", "GB", "DB"], ["XDUMMY1", "DB", "GB", "DB"]]


@pytest.mark.parametrize("options", APART_ROWS)
def test_apart_cuts_keep_strips_apart(options):
    primitive = pair(**options)
    for left, right in (("SA", "SC"), ("DC", "SB")):
        assert primitive.pins[right][0].centre[0] - primitive.pins[left][0].centre[0] == 590


@pytest.mark.parametrize("options", APART_ROWS)
def test_apart_centre_device_in_the_middle(options):
    primitive = pair(**options)
    last = primitive.fingers[-1].x
    assert centroid(primitive, "C") == last / 2
    centres = gate_centres(primitive)
    middle = [x for x, finger in zip(centres, primitive.fingers) if finger.device == "C"]
    assert sum(middle) / len(middle) == primitive.width_nm / 2
    left = [x for x, finger in zip(centres, primitive.fingers) if finger.device == "A"]
    right = [x for x, finger in zip(centres, primitive.fingers) if finger.device == "B"]
    assert sorted(primitive.width_nm - x for x in right) == left


@pytest.mark.parametrize("options", APART_ROWS)
def test_apart_dummies_tie_to_outer_drains(options):
    fingers = pair(**options).fingers
    assert (fingers[0].drain, fingers[0].gate) == ("DA", "GA")
    assert (fingers[-1].drain, fingers[-1].gate) == ("DB", "GB")


@pytest.mark.parametrize("options", APART_ROWS)
def test_apart_pads_clear_each_other(options):
    primitive = pair(**options)
    pads = [(net, rect) for net, rects in primitive.pins.items() for rect in rects]
    for index, (net, rect) in enumerate(pads):
        for other_net, other in pads[index + 1:]:
            if net != other_net:
                gap = max(other.x0 - rect.x1, rect.x0 - other.x1, other.y0 - rect.y1, rect.y0 - other.y1)
                assert gap >= 140, (net, other_net)


@pytest.mark.parametrize("fingers, centre_fingers, series, centre_series", [(4, 2, 1, 3), (3, 4, 2, 1), (2, 2, 1, 5)])
def test_centre_series_keeps_the_centre(fingers, centre_fingers, series, centre_series):
    primitive = pair(pattern="centre", fingers=fingers, centre_fingers=centre_fingers, series=series,
                     centre_series=centre_series)
    counts = Counter(finger.device for finger in primitive.fingers)
    assert (counts["A"], counts["B"], counts["C"]) == (fingers * series, fingers * series, centre_fingers * centre_series)
    last = primitive.fingers[-1].x
    assert centroid(primitive, "C") == last / 2
    mirrored = sorted(last - finger.x for finger in primitive.fingers if finger.device == "B")
    assert mirrored == [finger.x for finger in primitive.fingers if finger.device == "A"]


def test_centre_series_chains_only_the_centre():
    primitive = pair(**APART, series=2, centre_series=3)
    lines = [line.split()[:4] for line in primitive.spice.splitlines() if line.startswith("X")]
    assert lines == [["XDUMMY0", "DA", "GA", "DA"], ["XA0_0", "DA", "GA", "A0_1"], ["XA0_1", "A0_1", "GA", "SA"],
                     ["XC2_0", "SC", "GC", "C2_1"], ["XC2_1", "C2_1", "GC", "C2_2"], ["XC2_2", "C2_2", "GC", "DC"],
                     ["XB4_0", "SB", "GB", "B4_1"], ["XB4_1", "B4_1", "GB", "DB"], ["XDUMMY1", "DB", "GB", "DB"]]


@pytest.mark.parametrize("options", SHARED_ROWS)
def test_shared_gate_drives_both_outer_devices(options):
    primitive = pair(**options)
    assert [port for port in primitive.ports if port.startswith("G")] == ["GAB", "GC"]
    for finger in primitive.fingers:
        assert finger.gate == ("GC" if finger.device == "C" else "GAB")
    # one bar along the top reaches both ends of the row
    gate_top = primitive.pins["GAB"][0].centre[1]
    bars = [rect for rect in rects_of(primitive.tcl, "li") if rect.y0 < gate_top < rect.y1]
    assert [(rect.x0, rect.x1) for rect in bars] == [(0, primitive.width_nm)]


def mirrored(rect, height):
    return Rect(rect.layer, rect.x0, height - rect.y1, rect.x1, height - rect.y0)


@pytest.mark.parametrize("options", APART_ROWS + [dict(APART, series=2, centre_series=5, shared_gate=True)])
def test_flipped_row_is_the_mirror_image(options):
    normal, flipped = pair(**options), pair(**options, flipped=True)
    assert flipped.height_nm == normal.height_nm and flipped.ports == normal.ports
    assert [finger.top for finger in flipped.fingers] == [not finger.top for finger in normal.fingers]
    for net, rects in normal.pins.items():
        assert flipped.pins[net] == [mirrored(rect, normal.height_nm) for rect in rects], net


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_strip_pads_on_the_side_asked_for(side):
    default, moved = pair(**APART, series=2), pair(**APART, series=2, strip_pads={"DA": side, "SC": side})
    for net, device_side in (("DA", "top"), ("SC", "bottom")):
        expected = default.pins[net] if side == device_side else [mirrored(rect, default.height_nm) for rect in default.pins[net]]
        assert moved.pins[net] == expected
    assert {net: moved.pins[net] for net in ("SA", "DC", "SB", "DB")} == {net: default.pins[net] for net in ("SA", "DC", "SB", "DB")}


def test_facing_rows_share_a_bar_and_join_their_strips():
    options = dict(APART, w=0.42, series=2, centre_series=10, dummy_l=0.5, shared_gate=True)
    turning = {"SA": "top", "SC": "top", "SB": "top", "DA": "bottom", "DC": "bottom", "DB": "bottom"}
    lower = pair(**options, strip_pads=turning)
    upper = pair(**options, flipped=True, strip_pads={net: "bottom" if side == "top" else "top" for net, side in turning.items()})
    rise = lower.pins["GAB"][0].y0 - upper.pins["GAB"][0].y0
    assert [rect.moved(0, rise) for rect in upper.pins["GAB"]] == lower.pins["GAB"]
    def gap(rect, near):
        return max(rect.x0 - near.x1, near.x0 - rect.x1, rect.y0 - near.y1, near.y0 - rect.y1)

    # the strips that turn overlap their partners across the bar, and no pad comes near a pad of another net
    for net in ("SA", "SC", "SB"):
        assert gap(upper.pins[net][0].moved(0, rise), lower.pins[net][0]) < 0
    for net, rects in upper.pins.items():
        for rect in rects:
            for other, near in [(other, near) for other, nears in lower.pins.items() for near in nears if other != net]:
                assert gap(rect.moved(0, rise), near) >= 140, (net, other)


@pytest.mark.parametrize("kind, w, l", [("nfet_03v3_nvt", 2, 0.9), ("pfet_01v8_lvt", 0.42, 1), ("nfet_01v8_lvt", 1.5, 0.15)])
def test_spice_has_one_line_per_finger(kind, w, l):
    primitive = pair(kind=kind, w=w, l=l, series=2)
    lines = primitive.spice.splitlines()
    assert lines[0].split() == [".subckt", "pair"] + primitive.ports and lines[-1] == ".ends pair"
    devices_lines = [line.split() for line in lines if line.startswith("X")]
    assert [words[0] for words in devices_lines] == ["X" + finger.name for finger in primitive.fingers]
    for words in devices_lines:
        assert words[4:6] == ["B", f"sky130_fd_pr__{kind}"]
        assert float(words[6].removeprefix("w=")) == w and float(words[7].removeprefix("l=")) == l
    assert not re.search(r"\b(m|nf)\s*=", primitive.spice)


# rows with the source below

BELOW_ROWS = [dict(), dict(fingers=3, series=1), dict(kind="pfet_01v8_lvt"), dict(w=0.42, l=0.5, dummy_l=None),
              dict(diode=True), dict(drain_left=True, fingers=3, series=1)]


def below(**options):
    arguments = dict(name="row", kind="nfet_01v8_lvt", w=2, l=2, fingers=2, series=2, dummy_l=0.5, source_below=True)
    arguments.update(options)
    return device_row(**arguments)


def diffusion_bottom(primitive):
    return {5 * int(y) - FAR_NM for y in re.findall(r"^pg_finger \S+ \$params \S+ \d+ (\d+)$", primitive.tcl, re.M)}


@pytest.mark.parametrize("options", BELOW_ROWS)
def test_source_below_keeps_the_devices_and_shortens_the_row(options):
    row, standard = below(**options), below(**options, source_below=False)
    assert row.spice == standard.spice and row.ports == standard.ports
    assert row.width_nm == standard.width_nm and row.height_nm < standard.height_nm


@pytest.mark.parametrize("options", BELOW_ROWS)
def test_source_below_bar_runs_under_the_diffusion(options):
    row = below(**options)
    w_nm = int(options.get("w", 2) * 1000)
    (bottom,) = diffusion_bottom(row)
    sources = row.pins["S"]
    assert [(rect.x0, rect.x1) for rect in sources] == [(0, 320), (row.width_nm - 320, row.width_nm)]
    assert all(rect.y1 == bottom - PAD_GAP for rect in sources)
    bar = [rect for rect in rects_of(row.tcl, "m1") if rect.x0 == 0 and rect.x1 == row.width_nm]
    assert [(rect.y0, rect.y1) for rect in bar] == [(sources[0].y0, sources[0].y1)]
    # the drains and gates stay above the diffusion, PAD_GAP clear of the source strips' metal
    assert all(rect.y0 >= bottom + w_nm for net in set(row.pins) - {"S"} for rect in row.pins[net])
    for rect in row.pins["DA"]:
        if rect.x1 - rect.x0 > 320:
            assert rect.y0 >= bottom + w_nm + PAD_GAP


@pytest.mark.parametrize("options", BELOW_ROWS)
def test_source_below_pads_clear_each_other(options):
    row = below(**options)
    pads = [(net, rect) for net, rects in row.pins.items() for rect in rects]
    for index, (net, rect) in enumerate(pads):
        for other_net, other in pads[index + 1:]:
            if net != other_net:
                gap = max(other.x0 - rect.x1, rect.x0 - other.x1, other.y0 - rect.y1, rect.y0 - other.y1)
                assert gap >= 140, (net, other_net)
        assert 0 <= rect.y0 < rect.y1 <= row.height_nm


@pytest.mark.parametrize("value", [1, "yes", None])
def test_source_below_rejects(value):
    with pytest.raises(ParameterError, match="^source_below: "):
        below(source_below=value)


# parameter errors

@pytest.mark.parametrize("options, message", [
    (dict(l=0.45), "l: .*bins"), (dict(l=0.95), "l: .*bins"), (dict(kind="pfet_01v8_lvt", l=0.3), "l: .*bins"),
    (dict(kind="nfet_01v8_lvt", l=20.205), "l: .*bins"), (dict(kind="pfet_01v8_lvt", l=20.205), "l: .*bins"),
    (dict(w=0.415), "w: .*bins"), (dict(w=101.005), "w: .*bins"),
    (dict(kind="nfet_01v8"), "kind: "), (dict(kind="sky130_fd_pr__pfet_g5v0d10v5"), "kind: "), (dict(kit="nokit"), "kit: "),
    (dict(kind=None), "kind: missing"), (dict(w=None), "w: missing"), (dict(l=None), "l: missing"),
    (dict(fingers=None), "fingers: missing"), (dict(name=None), "name: "), (dict(name="1pair"), "name: "),
    (dict(w="abc"), "w: .*not a number"), (dict(l="1.2.3"), "l: .*not a number"),
    (dict(w=float("nan")), "w: .*finite"), (dict(fingers=True), "fingers: .*not a number"),
    (dict(kind="nfet_01v8_lvt", l=0.9012), "l: .*grid"), (dict(w=2.0001), "w: .*grid"),
    (dict(fingers=3), "fingers: .*odd"), (dict(pattern="common_centroid", fingers=3), "fingers: .*odd"),
    (dict(fingers=0), "fingers: "), (dict(pattern="zigzag"), "pattern: "),
    (dict(pattern="centre"), "centre_fingers: missing"), (dict(centre_fingers=2), "centre_fingers: "),
    (dict(pattern="common_centroid", centre_fingers=2), "centre_fingers: "),
    (dict(series=0), "series: "), (dict(series=1.5), "series: "),
    (dict(APART, fingers=2), "fingers: 2, and apart allows only 1"),
    (dict(APART, centre_fingers=2), "centre_fingers: 2, and apart allows only 1"),
    (dict(apart=True), "apart: .*centre pattern"), (dict(pattern="common_centroid", apart=True), "apart: .*centre pattern"),
    (dict(APART, apart=1), "apart: "),
    (dict(centre_series=2), "centre_series: only the centre pattern"),
    (dict(pattern="common_centroid", centre_series=1), "centre_series: only the centre pattern"),
    (dict(APART, centre_series=0), "centre_series: "), (dict(APART, centre_series=1.5), "centre_series: "),
    (dict(shared_gate=True), "shared_gate: only the centre pattern"), (dict(APART, shared_gate=1), "shared_gate: "),
    (dict(APART, flipped="yes"), "flipped: "), (dict(flipped=True), "flipped: only a row cut apart"), (dict(strip_pads={"DA": "top"}), "strip_pads: only a row cut apart"),
    (dict(APART, strip_pads={"S": "top"}), "strip_pads: "), (dict(APART, strip_pads=["DA"]), "strip_pads: "),
    (dict(APART, strip_pads={"DA": "up"}), "strip_pads: the side of DA, 'up', is not"),
])
def test_matched_pair_rejects(options, message):
    with pytest.raises(ParameterError, match="^" + message):
        pair(**options)


def test_odd_centre_fingers_named():
    with pytest.raises(ParameterError, match="^centre_fingers: "):
        pair(pattern="centre", centre_fingers=1)


@pytest.mark.parametrize("options", [dict(l=0.5), dict(l=0.9), dict(w=0.42), dict(w=101),
                                     dict(kind="pfet_01v8_lvt", l=0.35), dict(kind="nfet_01v8_lvt", l=20.2)])
def test_limits_accepted(options):
    assert pair(**options).fingers


def ring(**options):
    arguments = dict(name="ring", kind="substrate", width=3, height=2.2)
    arguments.update(options)
    return guard_ring(**arguments)


@pytest.mark.parametrize("options, message", [
    (dict(kind="ptap"), "kind: "), (dict(kind=None), "kind: "), (dict(kind="well", oxide="thick"), "oxide: "),
    (dict(oxide="medium"), "oxide: "), (dict(width=0), "width: "), (dict(width=-1), "width: "),
    (dict(height="abc"), "height: "), (dict(width=None), "width: missing"), (dict(height=2.2001), "height: .*grid"),
    (dict(clearance=0.295), "clearance: "), (dict(oxide="thick", clearance=0.395), "clearance: "),
    (dict(kit="nokit"), "kit: "), (dict(name=None), "name: "),
])
def test_guard_ring_rejects(options, message):
    with pytest.raises(ParameterError, match="^" + message):
        ring(**options)


# guard ring geometry

RINGS = [dict(), dict(oxide="thick"), dict(kind="well"), dict(clearance=0.5), dict(kind="well", width=12, height=0.5)]


@pytest.mark.parametrize("options", RINGS)
def test_guard_ring_keeps_inner_box_clear(options):
    primitive = ring(**options)
    x0, y0, x1, y1 = primitive.inner
    assert (x1 - x0, y1 - y0) == (round(options.get("width", 3) * 1000), round(options.get("height", 2.2) * 1000))
    assert not [rect for rect in rects_of(primitive.tcl, "(?!nwell).*") if overlaps(rect, primitive.inner)]
    clearance = round(options.get("clearance", 0.4 if options.get("oxide") == "thick" else 0.3) * 1000)
    grown = (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance)
    assert not [rect for rect in rects_of(primitive.tcl, ".*sd") if overlaps(rect, grown)]


@pytest.mark.parametrize("options", RINGS)
def test_guard_ring_is_closed(options):
    primitive = ring(**options)
    taps = rects_of(primitive.tcl, ".*sd")
    assert len(taps) == 4
    bottom, top = sorted((rect for rect in taps if rect.x1 - rect.x0 > rect.y1 - rect.y0), key=lambda rect: rect.y0)
    left, right = sorted((rect for rect in taps if rect.x1 - rect.x0 <= rect.y1 - rect.y0), key=lambda rect: rect.x0)
    x0, y0, x1, y1 = primitive.inner
    assert left.x1 <= x0 and right.x0 >= x1 and bottom.y1 <= y0 and top.y0 >= y1
    for side in (bottom, top):
        assert side.x0 <= left.x0 and side.x1 >= right.x1
    for side in (left, right):
        assert side.y0 <= bottom.y0 and side.y1 >= top.y1


def test_well_ring_covers_cell_with_nwell():
    primitive = ring(kind="well")
    assert rects_of(primitive.tcl, "nwell") == [Rect("nwell", 0, 0, primitive.width_nm, primitive.height_nm)]
    assert not rects_of(ring().tcl, "nwell")


# kit model bins

def test_model_bins_agree_with_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    text = Path(root, "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    for kind in devices.KINDS.values():
        model = re.search(rf"^M{kind.model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", text, re.M).group(1)
        bins = [dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", body)) for body in
                re.findall(rf"^\.model\s+{model}\.\d+\s+[np]mos\s*\n((?:\+.*\n)+)", text, re.M | re.I)]
        assert bins, f"no bins of {model} in the kit"
        spans = [(round(float(b["lmin"]) * 1e9), round(float(b["lmax"]) * 1e9)) for b in bins]
        for low, high in kind.l_bins_um:
            for nm in range(round(low * 1000), round(high * 1000) + 1, devices.GRID_NM):
                assert any(start <= nm <= end for start, end in spans), f"{kind.name}: l of {nm} nm is in no kit bin"
        assert min(round(float(b["wmin"]) * 1e9) for b in bins) == round(kind.w_min_um * 1000), kind.name
        assert max(round(float(b["wmax"]) * 1e9) for b in bins) == round(kind.w_max_um * 1000), kind.name


# geometry primitives

@pytest.mark.parametrize("corners, message", [((0, 0, 3, 10), "grid"), ((0, 0, 0, 10), "empty"), ((0, 10, 10, 5), "empty")])
def test_rect_rejects_off_grid_and_empty(corners, message):
    with pytest.raises(ValueError, match=message):
        Rect("m1", *corners)


@pytest.mark.parametrize("x, y", [(7, 0), (0, 7)])
def test_place_rejects_off_grid(x, y):
    with pytest.raises(ValueError, match="off the grid"):
        Cell("top").place(ring(), "ring", x, y)


@pytest.mark.parametrize("order", [1, -1])
def test_bounding_box_takes_extremes(order):
    cell = Cell("top")
    cell.add(*[Rect("m1", -100, 0, 50, 400), Rect("m1", 0, -200, 300, 100)][::order])
    assert cell.bounding_box() == (-100, -200, 300, 400)


# build

def test_build_renders_every_cell(tmp_path):
    command = [sys.executable, "-m", "punchgrid.build"]
    names = subprocess.run(command + ["--list"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert names
    subprocess.run(command + ["--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in names:
        assert f".subckt {name} " in (tmp_path / "spice" / f"{name}.spice").read_text()
        tcl = (tmp_path / "tcl" / f"{name}.tcl").read_text()
        assert "if {[catch {" in tcl
        for cell in re.findall(r"(?m)^load (\S+) -silent$", tcl):
            assert f"file delete -force {cell}.mag\nload {cell} -silent" in tcl
        assert re.search(r"\} message\]\} \{\n\s*puts stderr [^\n]*\n\s*exit 1\n\}\nquit -noprompt\n$", tcl)


def test_ratio_mirror_legs_and_diode():
    mirror = ratio_mirror("mirror", "nfet_01v8_lvt", 1, 4, [1, 2, 6])
    legs = [finger.device for finger in mirror.fingers[1:-1]]
    assert legs == ["0"] + ["1"] * 2 + ["2"] * 6
    assert all(finger.gate == "D0" for finger in mirror.fingers)
    assert mirror.ports == ["D0", "D1", "D2", "S", "B"]
    assert any(finger.drain == "D0" or finger.source == "D0" for finger in mirror.fingers[1:-1])
    for finger in mirror.fingers[1:-1]:
        assert "S" in (finger.drain, finger.source)


def test_ratio_mirror_pins_inside():
    mirror = ratio_mirror("mirror", "pfet_01v8_lvt", 0.84, 5, [2, 2, 3], series=2)
    for net in ("D0", "D1", "D2", "S"):
        for rect in mirror.pins[net]:
            assert 0 <= rect.x0 < rect.x1 <= mirror.width_nm and 0 <= rect.y0 < rect.y1 <= mirror.height_nm
            assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))


@pytest.mark.parametrize("ratio, message", [
    (None, "^ratio: "), ([4], "^ratio: "), ("1,2", "^ratio: "), ([1, 3, 2], "^ratio: output 1 has 3 units"),
    ([1, 0], "^ratio: "), ([1, "x"], "^ratio: "), ([1, 2.5], "^ratio: "),
])
def test_ratio_mirror_rejects(ratio, message):
    with pytest.raises(ParameterError, match=message):
        ratio_mirror("mirror", "nfet_01v8_lvt", 1, 4, ratio)


def test_ratio_mirror_rejects_kit_and_length():
    with pytest.raises(ParameterError, match="^kit: "):
        ratio_mirror("mirror", "nfet_01v8_lvt", 1, 4, [1, 2], kit="nokit")
    with pytest.raises(ParameterError, match="^l: "):
        ratio_mirror("mirror", "pfet_01v8_lvt", 1, 0.3, [1, 2])
