from .. import devices
from ..magic import Rect, Script
from .matched_pair import LI_HALF, PAD_HALF, TEMPLATES, Primitive

CONTACT = 170
KINDS = ("substrate", "well")

# tap diffusion and contact types, and the diffusion's surround of its contacts
TAPS = {
    ("substrate", "thin"): ("psd", "psc", 0),
    ("substrate", "thick"): ("mvpsd", "mvpsc", 60),
    ("well", "thin"): ("nsd", "nsc", 0),
}
CLEARANCE_UM = {"thin": 0.3, "thick": 0.4}
WELL_SURROUND = 180
STRIP_END = 120


def guard_ring(name=None, kind=None, width=None, height=None, oxide="thin", clearance=None, pads=None, kit=devices.KIT):
    """pads: (side, position in um from the ring's lower left corner) for each metal-1 pad; the middle of every side if None."""
    devices.kit(kit)
    if not name or not str(name).isidentifier():
        raise devices.ParameterError(f"name: {name!r} is not a cell name")
    if kind not in KINDS:
        raise devices.ParameterError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    if oxide not in ("thin", "thick"):
        raise devices.ParameterError(f"oxide: {oxide!r} is not thin or thick")
    if (kind, oxide) not in TAPS:
        raise devices.ParameterError(f"oxide: a {kind} ring is drawn on {oxide} oxide by no kit rule here")
    width_nm = devices.on_grid(positive(width, "width"), "width")
    height_nm = devices.on_grid(positive(height, "height"), "height")
    clearance_nm = devices.on_grid(positive(CLEARANCE_UM[oxide] if clearance is None else clearance, "clearance"), "clearance")
    if clearance_nm < CLEARANCE_UM[oxide] * 1000:
        raise devices.ParameterError(f"clearance: {clearance_nm / 1000} um is under the {CLEARANCE_UM[oxide]} um that the rings keep")

    diffusion, contact, surround = TAPS[kind, oxide]
    band = CONTACT + 2 * surround
    well = WELL_SURROUND if kind == "well" else 0
    margin = well + band + clearance_nm
    outer = (0, 0, width_nm + 2 * margin, height_nm + 2 * margin)
    inner = (margin, margin, margin + width_nm, margin + height_nm)

    # ring centre line
    low = well + band // 2
    x0, y0, x1, y1 = low, low, outer[2] - low, outer[3] - low
    half = band // 2
    rects = []
    if well:
        rects.append(Rect("nwell", *outer))
    for rx0, ry0, rx1, ry1 in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                               (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
        rects.append(Rect(diffusion, rx0, ry0, rx1, ry1))
    inset = 300
    for rx0, ry0, rx1, ry1 in ((x0 + inset, y0 - 85, x1 - inset, y0 + 85), (x0 + inset, y1 - 85, x1 - inset, y1 + 85),
                               (x0 - 85, y0 + inset, x0 + 85, y1 - inset), (x1 - 85, y0 + inset, x1 + 85, y1 - inset)):
        if rx1 - rx0 >= CONTACT and ry1 - ry0 >= CONTACT:
            rects.append(Rect(contact, rx0, ry0, rx1, ry1))
    for rx0, ry0, rx1, ry1 in ((x0 - LI_HALF, y0 - LI_HALF, x1 + LI_HALF, y0 + LI_HALF), (x0 - LI_HALF, y1 - LI_HALF, x1 + LI_HALF, y1 + LI_HALF),
                               (x0 - LI_HALF, y0 - LI_HALF, x0 + LI_HALF, y1 + LI_HALF), (x1 - LI_HALF, y0 - LI_HALF, x1 + LI_HALF, y1 + LI_HALF)):
        rects.append(Rect("li", rx0, ry0, rx1, ry1))

    # pads on the ring
    pins = []
    if pads is None:
        across, up = outer[2] // 10 * 5 / 1000, outer[3] // 10 * 5 / 1000
        pads = [("bottom", across), ("top", across), ("left", up), ("right", up)]
    centres = []
    for side, position in pads:
        at = devices.on_grid(devices.number(position, "pads"), "pads")
        low, high = (x0, x1) if side in ("bottom", "top") else (y0, y1)
        if side not in ("bottom", "top", "left", "right") or not low + PAD_HALF <= at <= high - PAD_HALF:
            raise devices.ParameterError(f"pads: {side} {position} is not on a side of the ring")
        centres.append({"bottom": (at, y0), "top": (at, y1), "left": (x0, at), "right": (x1, at)}[side])
    for cx, cy in centres:
        rects.append(Rect("mcon", cx - LI_HALF, cy - LI_HALF, cx + LI_HALF, cy + LI_HALF))
        pad = Rect("m1", cx - PAD_HALF, cy - PAD_HALF, cx + PAD_HALF, cy + PAD_HALF)
        rects.append(pad)
        pins.append(pad)

    return tap_primitive(name, kind, oxide, rects, outer[2], outer[3], pins, inner)


def tap_primitive(name, kind, oxide, rects, width, height, pins, inner=None):
    script = Script()
    script.start(name)
    script.rects(rects)
    script.add(f"save {name}")
    spice = TEMPLATES.get_template("guard_ring.spice.j2").render(name=name, kind=kind, oxide=oxide)
    return Primitive(name, ["B"], spice, script.text(), width, height, {"B": pins}, inner=inner)


def positive(value, parameter):
    result = devices.number(value, parameter)
    if result <= 0:
        raise devices.ParameterError(f"{parameter}: {value!r} is not a positive length")
    return result


def tap_strip(name=None, kind=None, length=None, oxide="thin", kit=devices.KIT):
    """A straight row of taps under a metal-1 rail, for a row of devices that shares its well or substrate."""
    devices.kit(kit)
    if not name or not str(name).isidentifier():
        raise devices.ParameterError(f"name: {name!r} is not a cell name")
    if (kind, oxide) not in TAPS:
        raise devices.ParameterError(f"kind: a {kind!r} strip on {oxide!r} oxide is drawn by no kit rule here")
    length_nm = devices.on_grid(positive(length, "length"), "length")
    diffusion, contact, surround = TAPS[kind, oxide]
    band = CONTACT + 2 * surround
    well = WELL_SURROUND if kind == "well" else 0
    rail = 2 * PAD_HALF
    height = max(band, rail) + 2 * well
    middle = height // 2
    rects = []
    if well:
        rects.append(Rect("nwell", 0, 0, length_nm, height))
    x0, x1 = well, length_nm - well
    inset = max(surround, STRIP_END)
    rects += [Rect(diffusion, x0, middle - band // 2, x1, middle + band - band // 2),
              Rect(contact, x0 + inset, middle - CONTACT // 2, x1 - inset, middle + CONTACT - CONTACT // 2),
              Rect("li", x0, middle - LI_HALF, x1, middle + LI_HALF),
              Rect("mcon", x0 + 60, middle - LI_HALF, x1 - 60, middle + LI_HALF)]
    pad = Rect("m1", x0, middle - PAD_HALF, x1, middle + PAD_HALF)
    rects.append(pad)
    return tap_primitive(name, kind, oxide, rects, length_nm, height, [pad])
