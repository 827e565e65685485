import argparse
import os
import sys
from dataclasses import dataclass

from . import spicefiles
from .headroom import HeadroomError, find_stack, parse_sides
from .spicefiles import SpiceFileError

QUANTITIES = spicefiles.QUANTITIES + ("id",)


@dataclass(frozen=True)
class Fold:
    side: tuple
    point: str
    current: float


def parse_nominal(text):
    nominal = spicefiles.parse_number(text, "--nominal-na")
    if nominal <= 0:
        raise HeadroomError(f"--nominal-na: {text} is not a positive current")
    return nominal


def stack_current(stack, readings, side, label):
    """Current from the first net of the side to the second, taken at the finger on the first net."""
    values = [spicefiles.normalised(readings[finger.path], finger.kind) for finger in stack.fingers]
    across = sum(value.vds if forward else -value.vds for value, forward in zip(values, stack.forward))
    value = values[0] if stack.ends[0] == side[0] else values[-1]
    name = f"{side[0]} to {side[1]} at point {label}"
    if value.id < 0:
        raise HeadroomError(f"negative drain current {value.id:g} A in the stack {name}")

    # ngspice prints the channel current without its direction, so the direction follows from the
    # voltage across the stack in nfet signs: when positive, a pfet stack conducts from its start
    # to its end and an nfet stack from its end to its start
    from_start = (across >= 0) == (stack.fingers[0].kind == "p")
    if from_start != (stack.ends[0] == side[0]):
        raise HeadroomError(f"the current of the stack {name} flows from {side[1]} to {side[0]}")
    return value.id


def run(environ, sides):
    points, circuit, _ = spicefiles.load(environ, QUANTITIES)
    resolved = spicefiles.by_instance(points, circuit)

    folds = []
    for side in sides:
        instance, stack = find_stack(circuit, side)
        for label, readings in resolved[instance]:
            spicefiles.check_polarity(stack.fingers, readings, label)
            current = stack_current(stack, readings, side, label)
            folds.append(Fold(side, label, 1e9 * current))
    least = min(folds, key=lambda fold: fold.current)
    return least, len(points)


def main(arguments=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.fold")
    parser.add_argument("sides", nargs="+", metavar="FROM:TO")
    parser.add_argument("--nominal-na", required=True)
    options = parser.parse_args(arguments)
    try:
        sides = parse_sides(options.sides)
        nominal = parse_nominal(options.nominal_na)
        least, points = run(os.environ if environ is None else environ, sides)
    except (HeadroomError, SpiceFileError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    print(f"fold_min_pct = {100 * least.current / nominal:.2f}")
    print(f"least fold {least.side[0]} to {least.side[1]} at input {least.point} V: {least.current:.3f} nA "
          f"against {nominal:g} nA, worst of {len(sides)} sides and {points} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
