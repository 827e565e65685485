import dataclasses
import math
import re

KIT = "sky130A"
GRID_NM = 5


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    polarity: str
    gate_layer: str
    l_bins_um: tuple
    w_min_um: float
    w_max_um: float
    gate_to_polycont_nm: int
    thick_oxide: bool = False

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# model bins of the kit's continuous models; tests compare them with the model file
KINDS = {
    "nfet_01v8_lvt": Kind("nfet_01v8_lvt", "n", "nmoslvt", ((0.15, 20.2),), 0.42, 1010, 275),
    "pfet_01v8_lvt": Kind("pfet_01v8_lvt", "p", "pmoslvt", ((0.35, 20.2),), 0.42, 1010, 320),
    "nfet_03v3_nvt": Kind("nfet_03v3_nvt", "n", "nnmos", ((0.5, 0.9),), 0.42, 101, 275, thick_oxide=True),
}


def kit(name):
    if name != KIT:
        raise ParameterError(f"kit: {name!r} is not a kit of this project (only {KIT})")
    return name


def kind(name):
    if name is None:
        raise ParameterError("kind: missing")
    short = re.sub(r"^sky130_fd_pr__", "", str(name))
    if short not in KINDS:
        raise ParameterError(f"kind: {name!r} is not an allowed device kind ({', '.join(KINDS)})")
    return KINDS[short]


def number(value, parameter):
    if value is None:
        raise ParameterError(f"{parameter}: missing")
    if isinstance(value, bool):
        raise ParameterError(f"{parameter}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{parameter}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise ParameterError(f"{parameter}: {value!r} is not a finite number")
    return result


def count(value, parameter, least=1):
    result = number(value, parameter)
    if result != int(result) or result < least:
        raise ParameterError(f"{parameter}: {value!r} is not a whole number of at least {least}")
    return int(result)


def on_grid(value_um, parameter):
    nm = value_um * 1000
    if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
        raise ParameterError(f"{parameter}: {value_um} um is off the {GRID_NM} nm manufacturing grid")
    return int(round(nm))


def length(device, value):
    l_um = number(value, "l")
    if not any(low - 1e-9 <= l_um <= high + 1e-9 for low, high in device.l_bins_um):
        bins = ", ".join(f"{low} to {high} um" for low, high in device.l_bins_um)
        raise ParameterError(f"l: {l_um} um is outside the model bins of {device.name} ({bins})")
    return on_grid(l_um, "l")


def width(device, value):
    w_um = number(value, "w")
    if not device.w_min_um - 1e-9 <= w_um <= device.w_max_um + 1e-9:
        raise ParameterError(f"w: {w_um} um is outside the model bins of {device.name} ({device.w_min_um} to {device.w_max_um} um)")
    return on_grid(w_um, "w")
