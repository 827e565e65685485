from ..primitives.chain import chain
from ..primitives.matched_pair import device_row, matched_pair
from .examples import TEMPLATES

NAME = "rnet16_input_stage"
BITS = 4
# 1.2 um, because the kit warns of a negative Eta0 for 0.42/1 um at ss and ff
UNIT = dict(kind="nfet_01v8_lvt", w=0.42, l=1.2)
SWITCH = dict(kind="nfet_01v8_lvt", w=0.42, l=1.2)
SOURCE_SERIES = 8

# Every unit runs from its leg's drain node to VSS, and two units share a strip of their drain node between two
# VSS strips. The tail (T, and W0 to W3 behind the switches) has 1 + 2·code units and each sink (D1 and N, and X
# and Y behind the switches) a quarter of that, so a quarter unit is four units in series and a half unit two.
# Odd and series legs stand at the ends of the rows.
LEG_ROWS = (
    ("D1", "D1a", "D1b", "D1c", "VSS", "W3", "VSS", "X3", "VSS", "W2", "VSS", "Y3", "VSS", "W3", "VSS", "T"),
    ("X0", "X0a", "VSS", "W3", "VSS", "X2", "VSS", "W1", "VSS", "Y2", "VSS", "W3", "VSS", "Y0a", "Y0"),
    ("N", "Na", "Nb", "Nc", "VSS", "W3", "VSS", "Y3", "VSS", "W2", "VSS", "X3", "VSS", "W3", "VSS", "X1"),
    ("Y1", "VSS", "W2", "VSS", "W3", "VSS", "W0", "VSS", "W1", "VSS", "W3", "VSS", "W2", "VSS"),
)


def primitives():
    parts = {
        "pair": matched_pair(f"{NAME}_pair", "nfet_03v3_nvt", 5, 0.9, 4),
        "source": device_row(f"{NAME}_source", "pfet_01v8_lvt", 0.42, 6, 1, series=SOURCE_SERIES, dummy_l=0.5),
        "source_flipped": device_row(f"{NAME}_source_flipped", "pfet_01v8_lvt", 0.42, 6, 1, series=SOURCE_SERIES,
                                     dummy_l=0.5, drain_left=True),
        "cascode": device_row(f"{NAME}_cascode", "pfet_01v8_lvt", 0.42, 3, 1, series=2),
    }
    for index, nets in enumerate(LEG_ROWS):
        parts[f"legs{index}"] = chain(f"{NAME}_legs{index}", nets=list(nets), gates=["IREFG"] * (len(nets) - 1), **UNIT)
    for drain, prefix in (("T", "W"), ("D1", "X"), ("N", "Y")):
        for low in (0, 2):
            parts[f"switch_{prefix}{low}"] = chain(f"{NAME}_switch_{prefix.lower()}{low}",
                                                   nets=[f"{prefix}{low}", drain, f"{prefix}{low + 1}"],
                                                   gates=[f"B{low}", f"B{low + 1}"], **SWITCH)
    return parts


def schematic():
    return netlist(primitives())


def netlist(parts):
    spice = TEMPLATES.get_template(f"{NAME}.spice.j2").render(parts={key: part.name for key, part in parts.items()},
                                                              legs=[parts[f"legs{index}"] for index in range(len(LEG_ROWS))])
    return "".join(part.spice for part in parts.values()) + spice
