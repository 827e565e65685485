import argparse
import pathlib
import sys

from .cells import bias, examples, follower, input_stage, resistor, rom
from .codes import CodeTableError

CELLS = {
    "rnet16_bias": bias.bias,
    "rnet16_follower": follower.follower,
    "rnet16_hres_half": resistor.resistor,
    "matched_pair_example": examples.matched_pair_example,
    "guard_ring_example": examples.guard_ring_example,
    "ratio_mirror_example": examples.ratio_mirror_example,
    "centre_apart_example": examples.centre_apart_example,
    "rnet16_rom": rom.rom,
    "rnet16_rom_checker": rom.checker,
    "rnet16_rom_inverse": rom.inverse,
    "rom_bit_example": rom.rom_bit_example,
}

# cells drawn as schematics only, for design studies, until their layout exists
SCHEMATICS = {
    "rnet16_input_stage": input_stage.schematic,
}


def render(folder):
    spice, tcl = pathlib.Path(folder, "spice"), pathlib.Path(folder, "tcl")
    spice.mkdir(parents=True, exist_ok=True)
    tcl.mkdir(parents=True, exist_ok=True)
    for name, make in CELLS.items():
        cell, netlist = make()
        (spice / f"{name}.spice").write_text(netlist)
        (tcl / f"{name}.tcl").write_text(cell.tcl())
    for name, make in SCHEMATICS.items():
        (spice / f"{name}.spice").write_text(make())


def main():
    parser = argparse.ArgumentParser(prog="python -m punchgrid.build", description="render every netlist and Magic script")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--list", action="store_true", help="print the cell names and render nothing")
    args = parser.parse_args()
    if args.list:
        print("\n".join(CELLS))
        return
    try:
        render(args.out)
    except CodeTableError as error:
        print(f"python -m punchgrid.build: {error}; nothing is built from this table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
