from ..codes import read_table
from ..layout import Cell
from ..magic import Rect
from ..primitives.chain import ENDCAP, WELL_END, chain
from ..primitives.guard_ring import guard_ring
from ..primitives.matched_pair import GATE_TO_CONTACT, LI_HALF
from ..primitives.rom_bit import GATE_CONTACT_RISE, rom_bit
from .examples import TEMPLATES
from .lines import PITCH

NAME = "rnet16_rom"
BITS = 4

# heights in nm: diffusions, the contact row between them, metal-1 tracks and metal-2 lines
N_BOTTOM = 200
WIDTH = 420
P_BOTTOM = 1450
TOP = P_BOTTOM + WIDTH + WELL_END
CONTACT_Y = N_BOTTOM + WIDTH + GATE_CONTACT_RISE
CONTACT_MIDDLE = CONTACT_Y + 85
VSS_RAIL = (0, 230)
VDD_RAIL = (1910, TOP)
Q_TRACK = (370, 600)
BL_TRACK = (1540, 1770)
READ_LINE = (400, 580)
PRE_N_LINE = (1560, 1740)
WELL_BOTTOM = P_BOTTOM - WELL_END

# x of the nets in a pair of bits, from its left strip; the right bit is the mirror image about the middle strip
P_LENGTH = 2.0
P_PITCH = 2290
PAIR = 6 * P_PITCH
FIRST_PAIR = 325
TAP = 290
TAP_GAP = 270
INVERTER = 0
BIT = 1200
KEEPER = 3300
N_PITCH = 640
BL_CONTACT = 340
Q_CONTACT = 4150
SHARED_PRE_N = 3 * P_PITCH

MCON = 170
M1_SURROUND = 30
M1_END = 60
PAD_HALF = 160
EXAMPLE_GAP = 600
VIA_HALF = 130


def primitives():
    bit_rise = ((BL_TRACK[0] + BL_TRACK[1]) // 2 - N_BOTTOM) / 1000
    nmos = dict(kind="nfet_01v8_lvt", w=WIDTH / 1000, l=0.35)
    return {
        "pmos": chain(f"{NAME}_pmos", "pfet_01v8_lvt", WIDTH / 1000, P_LENGTH, ["QA", "VDD", "BLA", "VDD", "BLB", "VDD", "QB"],
                      ["BLA", "QA", "PRE_N", "PRE_N", "QB", "BLB"]),
        "inverter_left": chain(f"{NAME}_inverter_left", nets=["Q", "VSS"], gates=["BL"], **nmos),
        "inverter_right": chain(f"{NAME}_inverter_right", nets=["VSS", "Q"], gates=["BL"], **nmos),
        "keeper_left": chain(f"{NAME}_keeper_left", nets=["VSS", "M", "BL"], gates=["PRE_N", "Q"], **nmos),
        "keeper_right": chain(f"{NAME}_keeper_right", nets=["BL", "M", "VSS"], gates=["Q", "PRE_N"], **nmos),
        "bit_left": rom_bit(f"{NAME}_bit_left", WIDTH / 1000, 0.4, bit_rise),
        "bit_right": rom_bit(f"{NAME}_bit_right", WIDTH / 1000, 0.4, bit_rise, flip=True),
    }


def pair_origins():
    second = FIRST_PAIR + PAIR + GATE_TO_CONTACT + 2 * TAP_GAP + TAP + GATE_TO_CONTACT
    return [FIRST_PAIR, second]


def tap_x():
    return FIRST_PAIR + PAIR + GATE_TO_CONTACT + TAP_GAP


def mirrored(origin, x, right):
    return origin + (PAIR - x if right else x)


def strip_at(primitive, index, x, well=False):
    """Placement of a chain whose strip `index` lands on x."""
    local = primitive.pins[f"strip{index}"][0]
    return x - (local.x0 + LI_HALF), (P_BOTTOM - WELL_END) if well else (N_BOTTOM - ENDCAP)


def stack(cell, x, line):
    """A gate contact's local interconnect up to a metal-2 line, through mcon and via1."""
    cell.add(Rect("mcon", x - MCON // 2, CONTACT_Y, x + MCON // 2, CONTACT_Y + MCON),
             Rect("m1", x - PAD_HALF, CONTACT_MIDDLE - PAD_HALF, x + PAD_HALF, CONTACT_MIDDLE + PAD_HALF),
             Rect("via1", x - VIA_HALF, CONTACT_MIDDLE - VIA_HALF, x + VIA_HALF, CONTACT_MIDDLE + VIA_HALF),
             Rect("m2", x - PAD_HALF, min(CONTACT_MIDDLE - PAD_HALF, line[0]), x + PAD_HALF,
                  max(CONTACT_MIDDLE + PAD_HALF, line[1])))


def gate_contact(cell, x, poly):
    """A poly contact in the contact row on a poly bridge (x0, x1, y0, y1), with its local interconnect."""
    x0, x1, y0, y1 = poly
    cell.add(Rect("poly", x0, y0, x1, y1),
             Rect("polycont", x - MCON // 2, CONTACT_Y, x + MCON // 2, CONTACT_Y + MCON),
             Rect("li", x - MCON // 2, CONTACT_Y - 80, x + MCON // 2, CONTACT_Y + MCON + 80))


def mcon_on(cell, x, y):
    cell.add(Rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2))


def rail_strip(cell, x, down):
    """Local interconnect from a source strip to its rail, with the mcon on the rail."""
    if down:
        low, high = VSS_RAIL[0] + M1_SURROUND, N_BOTTOM
    else:
        low, high = P_BOTTOM + WIDTH, VDD_RAIL[1] - 50
    cell.add(Rect("li", x - LI_HALF, low, x + LI_HALF, high))
    contact = (low, low + MCON) if down else (high - MCON, high)
    cell.add(Rect("mcon", x - LI_HALF, contact[0], x + LI_HALF, contact[1]))


def draw_bit(cell, parts, origin, right, bit):
    """The n-channel devices of one bit under its half of the pair, their gate contacts and local routing."""
    side = "right" if right else "left"
    at = lambda x: mirrored(origin, x, right)
    nets = {}

    inverter = parts[f"inverter_{side}"]
    x, y = strip_at(inverter, 1 if right else 0, at(INVERTER))
    cell.place(inverter, f"inverter{bit}", x, y)
    x, y = strip_at(parts[f"bit_{side}"], 1 if right else 0, at(BIT))
    placed_bit = cell.place(parts[f"bit_{side}"], f"bit{bit}", x, y)
    keeper = parts[f"keeper_{side}"]
    x, y = strip_at(keeper, 2 if right else 0, at(KEEPER))
    cell.place(keeper, f"keeper{bit}", x, y)

    # sources to ground
    for offset in (INVERTER + N_PITCH, BIT + 690, KEEPER):
        rail_strip(cell, at(offset), down=True)

    # inverter gate (BL), keeper gate (Q) and the clocked keeper's gate (PRE_N)
    inverter_gate = sorted((at(INVERTER + GATE_TO_CONTACT), at(INVERTER + GATE_TO_CONTACT + 350)))
    gate_contact(cell, at(BL_CONTACT), (*inverter_gate, N_BOTTOM + WIDTH, P_BOTTOM - ENDCAP + 80))
    keep_gate = sorted((at(KEEPER + N_PITCH + GATE_TO_CONTACT - 80), at(KEEPER + N_PITCH + GATE_TO_CONTACT + 350)))
    gate_contact(cell, at(Q_CONTACT), (*keep_gate, N_BOTTOM + WIDTH + 75, P_BOTTOM - ENDCAP + 80))
    clock_gate = sorted((at(KEEPER + GATE_TO_CONTACT), at(KEEPER + GATE_TO_CONTACT + 350)))
    clock_x = at(KEEPER + GATE_TO_CONTACT + 175)
    gate_contact(cell, clock_x, (*clock_gate, N_BOTTOM + WIDTH, CONTACT_Y + MCON + 50))
    stack(cell, clock_x, PRE_N_LINE)
    read = placed_bit.pin("READ")
    stack(cell, (read.x0 + read.x1) // 2, READ_LINE)

    # Q: inverter drain up to the p-channel drain, then the Q track to the keeper gate
    q_x = at(INVERTER)
    cell.add(Rect("li", at(0) - LI_HALF, N_BOTTOM + WIDTH - 20, at(0) + LI_HALF, P_BOTTOM + 20))
    mcon_on(cell, q_x, (Q_TRACK[0] + Q_TRACK[1]) // 2)
    q_contact = at(Q_CONTACT)
    cell.add(Rect("mcon", q_contact - MCON // 2, CONTACT_Y, q_contact + MCON // 2, CONTACT_Y + MCON),
             Rect("m1", q_contact - MCON // 2 - M1_SURROUND, Q_TRACK[0], q_contact + MCON // 2 + M1_SURROUND,
                  CONTACT_Y + MCON + M1_END))
    low, high = sorted((q_x, q_contact))
    q_track = Rect("m1", low - MCON // 2 - M1_END, Q_TRACK[0], high + MCON // 2 + M1_END, Q_TRACK[1])
    cell.add(q_track)
    nets[f"CODE{bit}"] = q_track

    # BL: keeper drain up to the p-channel drain, then the BL track to the inverter gate and the contact site
    bl_x = at(KEEPER + 2 * N_PITCH)
    cell.add(Rect("li", bl_x - LI_HALF, N_BOTTOM + WIDTH - 20, bl_x + LI_HALF, P_BOTTOM + 20))
    mcon_on(cell, bl_x, (BL_TRACK[0] + BL_TRACK[1]) // 2)
    bl_contact = at(BL_CONTACT)
    cell.add(Rect("mcon", bl_contact - MCON // 2, CONTACT_Y, bl_contact + MCON // 2, CONTACT_Y + MCON),
             Rect("m1", bl_contact - MCON // 2 - M1_SURROUND, CONTACT_Y - M1_END, bl_contact + MCON // 2 + M1_SURROUND,
                  BL_TRACK[1]))
    low, high = sorted((bl_x, bl_contact))
    bl_track = Rect("m1", low - MCON // 2 - M1_END, BL_TRACK[0], high + MCON // 2 + M1_END, BL_TRACK[1])
    cell.add(bl_track)
    nets[f"BL{bit}"] = bl_track
    nets[f"D{bit}"] = placed_bit.pin("D")
    return placed_bit, nets


def draw_pair(cell, parts, origin, first_bit):
    placed = cell.place(parts["pmos"], f"pmos{first_bit // 2}", *strip_at(parts["pmos"], 0, origin, well=True))
    for strip in (1, 3, 5):
        rail_strip(cell, origin + strip * P_PITCH, down=False)

    # both precharge gates on one bridge under the middle strip
    left = placed.pin("gate2")
    right = placed.pin("gate3")
    gate_contact(cell, origin + SHARED_PRE_N, (left.x0, right.x1, CONTACT_Y - 80, P_BOTTOM - 75))
    stack(cell, origin + SHARED_PRE_N, PRE_N_LINE)

    bits, nets = [], {}
    for right in (False, True):
        placed_bit, found = draw_bit(cell, parts, origin, right, first_bit + right)
        bits.append(placed_bit)
        nets.update(found)
    return bits, nets


def draw_taps(cell):
    x = tap_x()
    cell.add(Rect("nsd", x, P_BOTTOM, x + TAP, P_BOTTOM + WIDTH),
             Rect("nsc", x + 60, P_BOTTOM + 125, x + TAP - 60, P_BOTTOM + 125 + MCON),
             Rect("li", x + 60, P_BOTTOM + 45, x + TAP - 60, VDD_RAIL[1] - 50),
             Rect("mcon", x + 60, VDD_RAIL[1] - 50 - MCON, x + TAP - 60, VDD_RAIL[1] - 50),
             Rect("psd", x, N_BOTTOM, x + TAP, N_BOTTOM + WIDTH),
             Rect("psc", x + 60, N_BOTTOM + 125, x + TAP - 60, N_BOTTOM + 125 + MCON),
             Rect("li", x + 60, VSS_RAIL[0] + M1_SURROUND, x + TAP - 60, N_BOTTOM + 125 + MCON + 80),
             Rect("mcon", x + 60, VSS_RAIL[0] + M1_SURROUND, x + TAP - 60, VSS_RAIL[0] + M1_SURROUND + MCON))


def rom():
    parts = primitives()
    cell = Cell(NAME)
    bits, nets = [], {}
    for index, origin in enumerate(pair_origins()):
        found_bits, found = draw_pair(cell, parts, origin, 2 * index)
        bits += found_bits
        nets.update(found)
    draw_taps(cell)

    lines = {"VSS": Rect("m1", 0, VSS_RAIL[0], PITCH, VSS_RAIL[1]), "VDD": Rect("m1", 0, VDD_RAIL[0], PITCH, VDD_RAIL[1]),
             "READ": Rect("m2", 0, READ_LINE[0], PITCH, READ_LINE[1]), "PRE_N": Rect("m2", 0, PRE_N_LINE[0], PITCH, PRE_N_LINE[1])}
    cell.add(Rect("nwell", 0, WELL_BOTTOM, PITCH, TOP), *lines.values())
    for name in ("VDD", "VSS", "PRE_N", "READ"):
        cell.port(name, lines[name])
    for kind in ("CODE", "D", "BL"):
        for bit in range(BITS):
            rect = nets[f"{kind}{bit}"]
            if kind == "D":
                cell.add(rect)
            cell.port(f"{kind}{bit}", rect)

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(instances=instances(parts), bits=range(BITS))
    cell.contacts = [placed.pin("CONTACT") for placed in bits]
    return cell, "".join(part.spice for part in parts.values()) + spice


def instances(parts):
    """Instance lines of the node ROM, with each primitive's ports mapped onto the ROM's nets."""
    found = []

    def add(name, part, mapping):
        found.append((name, [mapping.get(port, port) for port in part.ports], part.name))

    for pair in range(BITS // 2):
        a, b = 2 * pair, 2 * pair + 1
        add(f"pmos{pair}", parts["pmos"], {"QA": f"CODE{a}", "QB": f"CODE{b}", "BLA": f"BL{a}", "BLB": f"BL{b}", "B": "VDD"})
        for bit, side in ((a, "left"), (b, "right")):
            common = {"Q": f"CODE{bit}", "BL": f"BL{bit}", "M": f"M{bit}", "D": f"D{bit}", "B": "VSS"}
            add(f"inverter{bit}", parts[f"inverter_{side}"], common)
            add(f"keeper{bit}", parts[f"keeper_{side}"], common)
            add(f"bit{bit}", parts[f"bit_{side}"], common)
    return found


NODES = 16
TABLES = {"rnet16_rom_checker": "codes/rnet16_rom_checker.csv", "rnet16_rom_inverse": "codes/rnet16_rom_inverse.csv"}


def array(name):
    """Sixteen node ROMs side by side, with the contacts of the table's ones drawn over them."""
    table = read_table(TABLES[name], NODES, BITS)
    node, node_spice = rom()
    child = node.as_subcell()
    cell = Cell(name)
    placed = [cell.place(child, f"node{index}", index * PITCH, 0) for index in range(NODES)]
    for net in ("VDD", "VSS", "PRE_N", "READ"):
        rect = placed[0].pin(net)
        cell.add(rect)
        cell.port(net, rect)
    for index, row in enumerate(table):
        for bit, value in enumerate(row):
            if value:
                cell.add(node.contacts[bit].moved(index * PITCH, 0))
            rect = placed[index].pin(f"CODE{bit}")
            cell.add(rect)
            cell.port(f"C{index}_{bit}", rect)
    spice = TEMPLATES.get_template("rnet16_rom_array.spice.j2").render(name=name, table=table)
    return cell, node_spice + spice


def checker():
    return array("rnet16_rom_checker")


def inverse():
    return array("rnet16_rom_inverse")


def rom_bit_example():
    """Two bits on one bit line in a substrate ring, the left one with its contact and the right one without."""
    bit = rom_bit("rom_bit_example_bit", WIDTH / 1000, 0.4, 1.2)
    cell = Cell("rom_bit_example")
    ring = guard_ring("rom_bit_example_ring", "substrate", (2 * bit.width_nm + EXAMPLE_GAP) / 1000, bit.height_nm / 1000)
    placed_ring = cell.place(ring, "ring", 0, 0)
    x, y = ring.inner[:2]
    one = cell.place(bit, "one", x, y)
    zero = cell.place(bit, "zero", x + bit.width_nm + EXAMPLE_GAP, y)
    site = one.pin("CONTACT")
    line = Rect("m1", site.x0 - M1_END, site.y0 - M1_SURROUND, zero.pin("CONTACT").x1 + M1_END, site.y1 + M1_SURROUND)
    cell.add(site, line)
    cell.port("BL", line)
    for net, placed_bit in (("D", zero), ("READ1", one), ("READ0", zero), ("S1", one), ("S0", zero)):
        rect = placed_bit.pin({"D": "D", "READ1": "READ", "READ0": "READ", "S1": "VSS", "S0": "VSS"}[net])
        cell.add(rect)
        cell.port(net, rect)
    cell.port("B", placed_ring.pin("B"))
    spice = (f".subckt rom_bit_example BL D READ1 READ0 S1 S0 B\n"
             f"Xone BL S1 READ1 B {bit.name}\nXzero D S0 READ0 B {bit.name}\n"
             f"Xring B {ring.name}\n.ends rom_bit_example\n")
    return cell, bit.spice + ring.spice + spice
