from .. import devices
from .matched_pair import dummy_length, row, sizes


def ratio_mirror(name=None, kind=None, w=None, l=None, ratio=None, series=1, dummy_l=None, kit=devices.KIT):
    """Unit legs on one diffusion: the diode's legs first, then each output's, all on one gate."""
    devices.kit(kit)
    device, w_nm, l_nm = sizes(name, kind, w, l)
    dummy_nm = dummy_length(device, l_nm, dummy_l)
    series = devices.count(series, "series")
    if not isinstance(ratio, (list, tuple)) or len(ratio) < 2:
        raise devices.ParameterError(f"ratio: {ratio!r} is not a list of unit counts, the diode's first and at least one output")
    units = [devices.count(value, "ratio") for value in ratio]
    for position, value in enumerate(units[1:-1], 1):
        if value % 2:
            raise devices.ParameterError(f"ratio: output {position} has {value} units, and only the last output may have an odd count")

    letters = [str(position) for position in range(len(units))]
    legs = [letter for letter, value in zip(letters, units) for _ in range(value)]
    top = dict.fromkeys(letters, True)
    ports = ["D" + letter for letter in letters] + ["S", "B"]
    return row(name, device, w_nm, l_nm, legs, series, top, dict.fromkeys(letters, "D0"), ports, diodes={"0"},
               template="ratio_mirror.spice.j2", dummy_nm=dummy_nm)
