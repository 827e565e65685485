import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .spicefiles import SpiceFileError, read_wrdata

TABLE = "code_sweep.txt"
HEADER = ["code", "g"]
CODES = 16
ERROR_DECIMALS = 6


class CodeSweepError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    conductances: tuple
    ratio: float
    weight_error_pct: float
    worst_code: int
    first_fall: int | None


def weight(code):
    return 1 + 2 * code


def finite(value, what):
    if not math.isfinite(value):
        raise CodeSweepError(f"{what} is not finite")
    return value


def read_table(path):
    """G of every code in the file, in siemens, as a tuple indexed by code."""
    blocks = read_wrdata(path, HEADER, "transconductance table")
    if len(blocks) != 1:
        raise CodeSweepError(f"{path}: {len(blocks)} tables, exactly one is expected")
    (header, rows), = blocks
    if len(rows) != CODES:
        raise CodeSweepError(f"{header}: {len(rows)} rows where the codes 0 to {CODES - 1} need {CODES}")

    conductances = []
    for expected, ((code, conductance), where) in enumerate(rows):
        if code != expected:
            raise CodeSweepError(f"{where}: code {code:g} where {expected} is expected")
        if conductance <= 0:
            raise CodeSweepError(f"{where}: G is {conductance:.4g} S at code {expected}, not positive")
        conductances.append(conductance)
    return tuple(conductances)


def measure(conductances, path):
    first, last = conductances[0], conductances[-1]
    ratio = finite(last / first, f"{path}: G(15)/G(0)")

    errors = {}
    for code in range(1, CODES):
        relative = finite(conductances[code] / first, f"{path}: G({code})/G(0)")
        errors[code] = finite(100 * abs(relative / weight(code) - 1), f"{path}: weight error at code {code}")
    # wrdata writes nine digits, so finer differences are noise and such ties go to the lowest code
    worst_code = max(errors, key=lambda code: round(errors[code], ERROR_DECIMALS))

    first_fall = next((code for code in range(1, CODES) if conductances[code] <= conductances[code - 1]), None)
    return Figures(conductances, ratio, errors[worst_code], worst_code, first_fall)


def run(environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise CodeSweepError("SIGNOFF_DIR is not set")
    path = Path(folder) / TABLE
    figures = measure(read_table(path), path)
    for code, conductance in enumerate(figures.conductances):
        finite(1e9 * conductance, f"{path}: G({code}) in nS")
    return figures


def describe(figures):
    conductances = figures.conductances
    code = figures.worst_code
    text = (f"weight error largest at code {code}, where G/G0 is {conductances[code] / conductances[0]:.3f} "
            f"against a weight of {weight(code)}")
    if figures.first_fall is None:
        return f"{text}, and G rises at every code step"
    fall = figures.first_fall
    return (f"{text}, and G first fails to rise at code {fall} ({1e9 * conductances[fall]:.2f} nS after "
            f"{1e9 * conductances[fall - 1]:.2f} nS)")


def main(arguments=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.code_sweep")
    parser.parse_args(arguments)
    try:
        figures = run(os.environ if environ is None else environ)
    except (CodeSweepError, SpiceFileError) as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        return 1
    print(f"g0_ns = {1e9 * figures.conductances[0]:.2f}")
    print(f"g15_ns = {1e9 * figures.conductances[-1]:.2f}")
    print(f"g_ratio = {figures.ratio:.2f}")
    print(f"g_weight_error_pct = {figures.weight_error_pct:.2f}")
    print(describe(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
