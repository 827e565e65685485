from .. import devices
from ..magic import Rect
from .chain import ENDCAP, LI_PAST, chain

CONTACT = 170
# the gate contact sits this far above the diffusion (licon.14 asks 190), with its local interconnect
# reaching 80 nm up and down (li.5), so that it keeps 170 nm from the strips below
GATE_CONTACT_RISE = 270
POLY_SURROUND = 50
LI_SURROUND = 80


def rom_bit(name=None, w=0.42, l=0.4, rise=None, flip=False, kit=devices.KIT):
    """One nfet_01v8_lvt pull-down with its gate contact above the diffusion and its drain raised on local
    interconnect to a contact site `rise` um above the diffusion, where a cell one level up may draw the
    contact (mcon) to a metal-1 bit line. flip puts the drain on the right."""
    devices.kit(kit)
    rise_nm = devices.on_grid(devices.number(rise, "rise"), "rise") if rise is not None else None
    nets = ["VSS", "D"] if flip else ["D", "VSS"]
    probe = chain(name, "nfet_01v8_lvt", w, l, nets, ["READ"])
    w_nm = probe.diffusion[3] - probe.diffusion[1]
    least = w_nm + GATE_CONTACT_RISE + CONTACT + LI_SURROUND + CONTACT + CONTACT // 2
    if rise_nm is None or rise_nm < least:
        raise devices.ParameterError(f"rise: {rise!r} um, and the contact site must stand at least {least / 1000} um "
                                     "above the diffusion to clear the gate contact")

    bottom = probe.diffusion[1]
    drain = probe.pins["strip1" if flip else "strip0"][0]
    gate = probe.pins["gate0"][0]
    centre = (gate.x0 + gate.x1) // 2
    contact_y = bottom + w_nm + GATE_CONTACT_RISE
    site_y = bottom + rise_nm
    contact = Rect("polycont", centre - CONTACT // 2, contact_y, centre + CONTACT // 2, contact_y + CONTACT)
    pad = Rect("li", contact.x0, contact.y0 - LI_SURROUND, contact.x1, contact.y1 + LI_SURROUND)
    riser = Rect("li", drain.x0, drain.y1 - LI_PAST, drain.x1, site_y + CONTACT // 2)
    site = Rect("mcon", drain.x0, site_y - CONTACT // 2, drain.x1, site_y + CONTACT // 2)
    extra = [Rect("poly", gate.x0, gate.y1 - ENDCAP, gate.x1, contact.y1 + POLY_SURROUND), contact, pad, riser]
    if pad.x0 - riser.x1 < 170 and pad.x1 > riser.x0 - 170:
        raise devices.ParameterError(f"l: {l} um leaves the gate contact under 170 nm from the raised drain")
    return chain(name, "nfet_01v8_lvt", w, l, nets, ["READ"], extra=extra, template="rom_bit.spice.j2",
                 extra_pins={"D": [riser], "READ": [pad], "CONTACT": [site], "VSS": probe.pins["strip0" if flip else "strip1"]})


def contact(placed):
    """The contact that stores a 1 in a placed rom_bit."""
    return placed.pin("CONTACT")
