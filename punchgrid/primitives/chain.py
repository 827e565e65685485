from .. import devices
from ..magic import Rect, Script
from .matched_pair import GATE_TO_CONTACT, LI_HALF, TEMPLATES, Finger, Primitive, microns, sizes

# what the kit's generator draws past the diffusion, in nm
WELL_SIDE = 180
WELL_END = 310
ENDCAP = 130
LI_PAST = 20


def chain(name=None, kind=None, w=None, l=None, nets=None, gates=None, extra=(), extra_pins=None,
          template="chain.spice.j2", kit=devices.KIT):
    """Fingers in series on one diffusion, with local interconnect on every strip and no gate contacts.

    nets holds the net of every strip from left to right, and gates the gate net of every finger. Pins are
    strip0.. (local interconnect over the contacts) and gate0.. (the bare poly), in the primitive's frame.
    extra holds shapes in that frame that a caller such as rom_bit adds, and extra_pins their pins."""
    devices.kit(kit)
    device, w_nm, l_nm = sizes(name, kind, w, l)
    if not isinstance(gates, (list, tuple)) or not gates:
        raise devices.ParameterError(f"gates: {gates!r} is not a list of gate nets")
    if not isinstance(nets, (list, tuple)) or len(nets) != len(gates) + 1:
        raise devices.ParameterError(f"nets: {nets!r} is not one net more than there are gates ({len(gates)})")
    for net in [*nets, *gates]:
        if not isinstance(net, str) or not net.isidentifier() or net == "B":
            raise devices.ParameterError(f"nets: {net!r} is not a net name")

    well = device.polarity == "p"
    left = WELL_SIDE if well else 0
    bottom = WELL_END if well else ENDCAP
    pitch = l_nm + 2 * GATE_TO_CONTACT
    strips = [left + GATE_TO_CONTACT + index * pitch for index in range(len(nets))]
    diffusion = (strips[0] - GATE_TO_CONTACT, strips[-1] + GATE_TO_CONTACT)
    width = max([diffusion[1] + left] + [rect.x1 for rect in extra])
    height = max([w_nm + 2 * bottom] + [rect.y1 for rect in extra])

    pins = {}
    for index, x in enumerate(strips):
        pins[f"strip{index}"] = [Rect("li", x - LI_HALF, bottom - LI_PAST, x + LI_HALF, bottom + w_nm + LI_PAST)]
    fingers = []
    script = Script()
    script.start(name)
    for index, gate in enumerate(gates):
        x = strips[index] + GATE_TO_CONTACT
        pins[f"gate{index}"] = [Rect("poly", x, bottom - ENDCAP, x + l_nm, bottom + w_nm + ENDCAP)]
        fingers.append(Finger(f"F{index}", "chain", nets[index], gate, nets[index + 1], index, True, l_nm))
        params = {"w": microns(w_nm), "l": microns(l_nm), "nf": 1, "guard": 0, "topc": 0, "botc": 0, "viagate": 0,
                  "viasrc": 0, "viadrn": 0}
        script.finger(device.name, params, device.gate_layer, x, bottom)
    script.gather()
    script.rects(extra)
    script.add(f"save {name}")
    pins.update(extra_pins or {})

    ports = list(dict.fromkeys([*nets, *gates])) + ["B"]
    spice = TEMPLATES.get_template(template).render(
        name=name, ports=ports, fingers=fingers, model=device.model, w=microns(w_nm), microns=microns)
    return Primitive(name, ports, spice, script.text(), width, height, pins, fingers,
                     diffusion=(diffusion[0], bottom, diffusion[1], bottom + w_nm))
