from ..floorplan import TRACK_PITCH, Part, Router, Row, place
from ..floorplan import heights as floorplan_heights
from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import tap_strip
from ..primitives.matched_pair import END, GATE_TO_CONTACT, device_row, matched_pair
from .examples import TEMPLATES
from .lines import HRES_LINES, PITCH

NAME = "rnet16_hres_half"

# The left pass device, Td and the right pass device are one matched row folded into ROWS rows at the node pitch.
# Every row holds PASS_SERIES fingers of each pass device and TD_SERIES fingers of Td, in the order left, Td, right.
# Every second row is drawn flipped, so that each row faces the next across one gate bar that both share, PG where
# the lower row is drawn upright and VG where it is flipped, and each stack turns from one row into the next on a
# metal-1 bridge across that bar.
ROWS = 4
PASS_SERIES = 2
TD_SERIES = 10
# each stack by its letter in the row, the pins at its two ends, and the nets of its ends in the first and last row
STACKS = (("A", "DA", "SA", "ML", "N"), ("C", "DC", "SC", "VG", "OUT"), ("B", "DB", "SB", "MR", "N"))
# the gate bar that a row shares with the row above it, by whether the row is flipped
SHARED = {False: "GAB", True: "GC"}

EDGE = 200
# the switches stand in a column right of the first and the last row; the p switch's n-well keeps 0.7 um from the
# thick-oxide island
COLUMN_GAP = 300
SWITCH_GAP = 300
TAP_GAP = 200
TAP_LENGTH = 1_000
WELL_MARGIN = 180
GROUND_GAP = 140
# the implant of the ground strip's taps reaches this far past their diffusion, so the strip stops short of the
# side edges by as much and its metal-1 rail alone runs on to them
IMPLANT = 125


def flipped(index):
    """Every second row is drawn flipped, the first upright."""
    return index % 2 == 0


def chains():
    """The net of every stack pin in each row, from the first row to the last.

    A stack runs through the first row from one end to the other, turns into the next row at the same strip, runs
    back, and so on. Td's drain, VG, is in the first row and its source, OUT, in the last."""
    nets = {index: {} for index in range(1, ROWS + 1)}
    for letter, first, second, low, high in STACKS:
        pins = (first, second)
        nets[1][first] = low
        for index in range(1, ROWS):
            nets[index][pins[index % 2]] = nets[index + 1][pins[index % 2]] = f"{letter}{index}"
        nets[ROWS][pins[ROWS % 2]] = high
    return nets


def pad_sides(nets, index):
    """Each strip's pad faces the row that its net continues in, and the pads of the stacks' ends face outwards."""
    sides = {}
    for pin, net in nets[index].items():
        if index > 1 and nets[index - 1].get(pin) == net:
            sides[pin] = "bottom"
        elif index < ROWS and nets[index + 1].get(pin) == net:
            sides[pin] = "top"
        else:
            sides[pin] = "bottom" if index == 1 else "top"
    return sides


def primitives():
    row = dict(kind="nfet_03v3_nvt", w=0.42, l=0.9, fingers=1, pattern="centre", centre_fingers=1, series=PASS_SERIES,
               centre_series=TD_SERIES, dummy_l=0.5, apart=True, shared_gate=True)
    nets = chains()
    parts = {f"row{index}": matched_pair(f"{NAME}_row{index}", **row, flipped=flipped(index),
                                         strip_pads=pad_sides(nets, index)) for index in range(1, ROWS + 1)}
    parts.update({
        "switch_n": device_row(f"{NAME}_switch_n", "nfet_01v8_lvt", 0.42, 0.5, 1, dummy_l=0.18),
        "switch_p": device_row(f"{NAME}_switch_p", "pfet_01v8_lvt", 0.42, 1, 1, dummy_l=0.35),
        "off": device_row(f"{NAME}_off", "nfet_01v8_lvt", 0.42, 0.5, 1, dummy_l=0.18),
        "supply": tap_strip(f"{NAME}_supply", "well", TAP_LENGTH / 1000),
        "ground": tap_strip(f"{NAME}_ground", "substrate", (PITCH - 2 * IMPLANT) / 1000),
    })
    return parts


def floorplan(parts):
    """The folded matched row, its first row at the bottom and each row over the gate bar it shares with the row
    below, with the switches right of the first and the last row, then the ground strip."""
    column = {1: (Part("switch_p", parts["switch_p"], gap=COLUMN_GAP),
                  Part("supply", parts["supply"], gap=TAP_GAP)),
              ROWS: (Part("switch_n", parts["switch_n"], gap=COLUMN_GAP),
                     Part("off", parts["off"], gap=SWITCH_GAP))}
    rows = []
    below = None
    for index in range(1, ROWS + 1):
        key = f"row{index}"
        gap = 0
        if below is not None:
            # the shared bar of the row below lies where this row has the same bar, counted from the top of the
            # tallest part beside the row below
            shared = SHARED[flipped(index - 1)]
            lower, upper = parts[f"row{index - 1}"], parts[key]
            gap = lower.pins[shared][0].centre[1] - upper.pins[shared][0].centre[1] - below
        row = (Part(key, parts[key]),) + column.get(index, ())
        rows.append(Row(row, gap=gap, indent=EDGE))
        below = max(part.primitive.height_nm for part in row)
    rows.append(Row((Part("ground", parts["ground"]),), gap=GROUND_GAP, indent=IMPLANT))
    return rows


def heights():
    """Heights of the rows of the resistor half, for a cell that abuts it row by row."""
    return floorplan_heights(NAME, floorplan(primitives()))


def resistor():
    parts = primitives()
    cell = Cell(NAME)
    placed, _ = place(cell, floorplan(parts))
    rows = {index: placed[f"row{index}"] for index in range(1, ROWS + 1)}
    switch_n, switch_p, off = placed["switch_n"], placed["switch_p"], placed["off"]
    ground, supply = placed["ground"].pin("B"), placed["supply"].pin("B")
    ground = Rect("m1", 0, ground.y0, PITCH, ground.y1)

    # the p switch and the supply tap in one n-well, which encloses the p diffusion by WELL_MARGIN
    boxes = (switch_p.box, placed["supply"].box)
    cell.add(Rect("nwell", switch_p.x + END - GATE_TO_CONTACT - WELL_MARGIN, min(box[1] for box in boxes),
                  max(box[2] for box in boxes), max(box[3] for box in boxes)))

    # VG's track at Td's drain in the first row; ML, MR and OUT share the track above it, where OUT's riser from
    # the last row stops clear of VG's via; PG one track higher, and N at its pins in the last row
    nets = chains()
    pins = {net: rows[index].pin(pin) for index, row in nets.items() for pin, net in row.items()}
    track = dict(HRES_LINES)
    track["VG"] = pins["VG"].centre[1]
    track["ML"] = track["MR"] = track["OUT"] = track["VG"] + TRACK_PITCH
    track["PG"] = track["ML"] + TRACK_PITCH
    track["N"] = pins["N"].centre[1]

    router = Router(cell)

    def up(net, pin, to=None):
        x, y = pin.centre
        if to is None:
            router.riser(net, x, y, track[net])
        else:
            router.riser(net, x, y, to_y=to)

    # the stacks turn on metal-1 bridges between facing pads, and their ends go to the tracks
    for index in range(1, ROWS + 1):
        for pin, net in nets[index].items():
            if index < ROWS and nets[index + 1].get(pin) == net:
                low, high = rows[index].pin(pin), rows[index + 1].pin(pin)
                cell.add(Rect("m1", low.x0, low.y0, low.x1, high.y1))
            elif net in track:
                up(net, rows[index].pin(pin))

    # pass gates on the left end of their bars, Td's gates on the right end; facing rows share a bar and its pads
    for net, pin, end in (("PG", "GAB", 0), ("VG", "GC", -1)):
        for centre in sorted({row.pin(pin, end).centre for row in rows.values()}):
            router.riser(net, *centre, track[net])

    # switches: the transmission gate from VG to PG, and the pull-down of PG
    up("VG", switch_p.pin("DA"))
    up("PG", switch_p.pin("S"))
    up("HOFF", switch_p.pin("GA", 0))
    up("VG", switch_n.pin("DA"))
    up("PG", switch_n.pin("S"))
    up("HOFF_N", switch_n.pin("GA", 0))
    up("PG", off.pin("DA"))
    up("HOFF", off.pin("GA", 1))
    up("VSS", off.pin("S"), to=ground.centre[1])

    spans = {}
    for net, rect in router.shapes["m2"]:
        low, high = spans.get(net, (rect.x0, rect.x1))
        spans[net] = (min(low, rect.x0), max(high, rect.x1))
    for net, y in track.items():
        if net in HRES_LINES:
            router.track(net, y, 0, PITCH)
        elif net == "ML":
            router.track(net, y, 0, spans[net][1])
        elif net == "MR":
            router.track(net, y, spans[net][0], PITCH)
        else:
            router.track(net, y, *spans[net])
    router.check()

    for name, pad in (("VDD", supply), ("VSS", ground)):
        cell.add(pad)
        cell.port(name, pad)
    for name in ("N", "ML", "MR", "VG", "OUT", "HOFF", "HOFF_N"):
        cell.port(name, router.track_of(name))
    cell.label("PG", router.track_of("PG"))

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()},
                                                              rows=nets)
    netlist = "".join(part.spice for part in parts.values()) + spice
    return cell, netlist
