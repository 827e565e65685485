from ..layout import Cell
from ..magic import Rect
from ..primitives.guard_ring import guard_ring
from ..primitives.matched_pair import matched_pair
from ..primitives.ratio_mirror import ratio_mirror
from .examples import TEMPLATES

NAME = "rnet16_follower"
TRUNK_PITCH = 460


def primitives():
    return {
        "input": matched_pair(f"{NAME}_input", "nfet_03v3_nvt", 5, 0.9, 8),
        "chain": matched_pair(f"{NAME}_chain", "pfet_01v8_lvt", 0.84, 5, 1, series=4),
        "cascode": matched_pair(f"{NAME}_cascode", "pfet_01v8_lvt", 0.75, 0.5, 1),
        "mirror": matched_pair(f"{NAME}_mirror", "nfet_01v8_lvt", 0.42, 8, 1, series=2),
        "bias": ratio_mirror(f"{NAME}_bias", "nfet_01v8_lvt", 1, 4, [1, 2, 6]),
    }


def um(nm):
    return nm / 1000


def follower():
    parts = primitives()
    cell = Cell(NAME)

    # nmos group: bias row under the mirror row
    bias, mirror = parts["bias"], parts["mirror"]
    gap_n = 500
    n_inner = (max(bias.width_nm, mirror.width_nm), bias.height_nm + gap_n + mirror.height_nm)
    margin_n = 470
    mirror_y = margin_n + bias.height_nm + gap_n
    mirror_s = mirror.pins["S"][0].moved(margin_n, mirror_y)
    bias_s = bias.pins["S"][0].moved(margin_n, margin_n)
    tie_x = 12000
    nring = guard_ring(f"{NAME}_nring", "substrate", um(n_inner[0]), um(n_inner[1]), "thin",
                       pads=[("bottom", 25.0), ("top", um(tie_x)), ("top", um(mirror_s.centre[0])), ("left", um(bias_s.centre[1]))])
    ring_n = cell.place(nring, "nring", 0, 0)
    row_bias = cell.place(bias, "bias", margin_n, margin_n)
    row_mirror = cell.place(mirror, "mirror", margin_n, mirror_y)

    # channel one, then the native island and the cascode well
    out_y = nring.height_nm + 75 + 140 + 160
    d1_y = out_y + TRUNK_PITCH
    island_y = d1_y + 160 + 140 + 160
    native = parts["input"]
    tring = guard_ring(f"{NAME}_tring", "substrate", um(native.width_nm), um(native.height_nm), "thick", pads=[("bottom", um(tie_x))])
    ring_t = cell.place(tring, "tring", 0, island_y)
    pair = cell.place(native, "input", tring.inner[0], island_y + tring.inner[1])

    cascode = parts["cascode"]
    gap_c = 1000
    cring_x = 32000
    cring = guard_ring(f"{NAME}_cring", "well", um(2 * cascode.width_nm + gap_c), um(cascode.height_nm), "thin", pads=[("top", 4.5)])
    cring_y = island_y + (tring.height_nm - cring.height_nm) // 2 // 5 * 5
    ring_c = cell.place(cring, "cring", cring_x, cring_y)
    cas1 = cell.place(cascode, "cascode1", cring_x + cring.inner[0], cring_y + cring.inner[1])
    cas2 = cell.place(cascode, "cascode2", cring_x + cring.inner[0] + cascode.width_nm + gap_c, cring_y + cring.inner[1])

    # channel two, then the pmos well with the sources under the vbp diode
    f2_y = island_y + tring.height_nm + 365
    f1_y = f2_y + TRUNK_PITCH
    vbp_y = f1_y + TRUNK_PITCH
    well_y = vbp_y + 160 + 140
    chain = parts["chain"]
    shift, gap_p = 1600, 600
    p_inner = (chain.width_nm + shift, 2 * chain.height_nm + gap_p)
    margin_p = 650
    sources_at = (margin_p, well_y + margin_p)
    diode_at = (margin_p + shift, well_y + margin_p + chain.height_nm + gap_p)
    diode_da = chain.pins["DA"][0].moved(*diode_at)
    sources_s = chain.pins["S"][0].moved(*sources_at)
    vdd_tie_x = cring_x + 4500
    pring = guard_ring(f"{NAME}_pring", "well", um(p_inner[0]), um(p_inner[1]), "thin",
                       pads=[("bottom", um(vdd_tie_x)), ("top", um(diode_da.centre[0])), ("top", um(sources_s.centre[0]))])
    ring_p = cell.place(pring, "pring", 0, well_y)
    sources = cell.place(chain, "sources", *sources_at)
    diode = cell.place(chain, "diode", *diode_at)

    def drop(x, y0, y1):
        cell.via1(x, y0)
        cell.via1(x, y1)
        cell.add(Rect("m2", x - 160, min(y0, y1), x + 160, max(y0, y1)))

    def trunk(y, x0, x1):
        cell.add(Rect("m1", min(x0, x1) - 160, y - 160, max(x0, x1) + 160, y + 160))

    def link(first, second):
        """Metal 1 over the box that holds two pins, where nothing else lies in between."""
        cell.add(Rect("m1", min(first.x0, second.x0), min(first.y0, second.y0), max(first.x1, second.x1), max(first.y1, second.y1)))

    # supplies to the rings
    cell.add(Rect("m1", mirror_s.x0, mirror_s.y0, mirror_s.x1, ring_n.pin("B", 2).y1))
    left_pad = ring_n.pin("B", 3)
    cell.add(Rect("m1", left_pad.x0, bias_s.y0, bias_s.x1, bias_s.y1))
    drop(tie_x, ring_n.pin("B", 1).centre[1], ring_t.pin("B").centre[1])
    cell.add(Rect("m1", diode_da.x0, diode_da.y0, diode_da.x1, ring_p.pin("B", 1).y1))
    drop(sources_s.centre[0], sources_s.centre[1], ring_p.pin("B", 2).centre[1])
    drop(vdd_tie_x, ring_c.pin("B").centre[1], ring_p.pin("B", 0).centre[1])

    # tail
    native_s = pair.pin("S", 1)
    tail_x = native_s.centre[0]
    drop(tail_x, native_s.centre[1], row_bias.pin("D2").centre[1])

    # vbp: gates of the pmos rows, the diode's drain, the cascode gates and the nmos sink
    link(sources.pin("GB"), sources.pin("GA"))
    link(sources.pin("GA"), diode.pin("GB"))
    link(diode.pin("GB"), diode.pin("GA"))
    diode_db, diode_gb = diode.pin("DB"), diode.pin("GB", 1)
    cell.add(Rect("m1", diode_db.x0, diode_db.y0, diode_gb.x1, diode_gb.y1))
    sink = row_bias.pin("D1")
    vbp_xs = [sources.pin("GB").centre[0], sink.centre[0]]
    drop(vbp_xs[0], sources.pin("GB").centre[1], vbp_y)
    drop(sink.centre[0], sink.centre[1], vbp_y)
    for placed in (cas1, cas2):
        link(placed.pin("GB"), placed.pin("GA"))
        gate = placed.pin("GA")
        drop(gate.centre[0], gate.centre[1], vbp_y)
        vbp_xs.append(gate.centre[0])
    trunk(vbp_y, min(vbp_xs), max(vbp_xs))

    # fold nodes
    f1_x = sources.pin("DA").centre[0]
    drop(f1_x, pair.pin("DA").centre[1], sources.pin("DA").centre[1])
    cell.via1(f1_x, f1_y)
    cascode_f1 = cas1.pin("DA")
    drop(cascode_f1.centre[0], cascode_f1.centre[1], f1_y)
    trunk(f1_y, f1_x, cascode_f1.centre[0])

    f2_x = 18000
    drop(f2_x, pair.pin("DB").centre[1], f2_y)
    sources_f2 = sources.pin("DB")
    drop(sources_f2.centre[0], sources_f2.centre[1], f2_y)
    cascode_f2 = cas2.pin("DA")
    drop(cascode_f2.centre[0], cascode_f2.centre[1], f2_y)
    trunk(f2_y, f2_x, sources_f2.centre[0])

    # mirror input and output
    link(row_mirror.pin("GB"), row_mirror.pin("GA"))
    mirror_ga, mirror_da = row_mirror.pin("GA"), row_mirror.pin("DA")
    cell.add(Rect("m1", mirror_ga.x0, mirror_da.y1 - 180, mirror_da.x1, mirror_da.y1))
    cascode_d1 = cas1.pin("DB")
    drop(mirror_da.centre[0], mirror_da.centre[1], d1_y)
    drop(cascode_d1.centre[0], cascode_d1.centre[1], d1_y)
    trunk(d1_y, mirror_da.centre[0], cascode_d1.centre[0])

    feedback = pair.pin("GB")
    mirror_out = row_mirror.pin("DB")
    cascode_out = cas2.pin("DB")
    drop(feedback.centre[0], feedback.centre[1], out_y)
    drop(mirror_out.centre[0], mirror_out.centre[1], out_y)
    drop(cascode_out.centre[0], cascode_out.centre[1], out_y)
    out_trunk = Rect("m1", feedback.centre[0] - 160, out_y - 160, mirror_out.centre[0] + 160, out_y + 160)
    cell.add(out_trunk)

    # ports on metal of the top cell
    for name, rect in (("VDD", ring_p.pin("B", 1)), ("VSS", ring_n.pin("B", 0)), ("N", pair.pin("GA")),
                       ("OUT", out_trunk), ("IREF", row_bias.pin("D0"))):
        if rect is not out_trunk:
            cell.add(rect)
        cell.port(name, rect)

    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(
        parts={key: part.name for key, part in parts.items()}, rings=[nring.name, tring.name, cring.name, pring.name])
    netlist = "".join(part.spice for part in parts.values()) + "".join(ring.spice for ring in (nring, tring, cring, pring)) + spice
    return cell, netlist
