import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .spicefiles import SpiceFileError, read_wrdata

SWEEPS = "hres.txt"
HEADER = ["v-sweep", "v(na)", "v(nb)", "i(vmid)"]
SPAN = 0.050
SPAN_TOLERANCE = 1e-4
VOLTAGE_TOLERANCE = 1e-6


class HresError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    volts: float
    amps: float
    where: str


@dataclass(frozen=True)
class Figures:
    r0_ohm: float
    r_dev_pct: float
    r_dev_at: Point
    r_inc_dev_pct: float
    r_inc_dev_from: Point
    r_inc_dev_to: Point
    hoff_shares: tuple


def millivolts(volts):
    return f"{1000 * volts:+.1f} mV"


def microvolts(volts):
    return f"{1e6 * volts:+.1f} uV"


def finite(value, what):
    if not math.isfinite(value):
        raise HresError(f"{what} is not finite")
    return value


def quotient(top, bottom, what):
    return finite(top / bottom if bottom else math.inf, what)


def read_blocks(path):
    """Points of both sweeps in the file, as [[Point]]."""
    blocks = []
    headers = []
    for header, rows in read_wrdata(path, HEADER, "sweeps"):
        blocks.append([])
        headers.append(header)
        for (_, high, low, amps), where in rows:
            volts = finite(high - low, f"{where}: V")
            if blocks[-1] and volts <= blocks[-1][-1].volts:
                raise HresError(f"{where}: V does not increase")
            blocks[-1].append(Point(volts, amps, where))
    for header, block in zip(headers, blocks):
        if len(block) < 3:
            raise HresError(f"{header}: a sweep with {len(block)} rows, fewer than three")
    if len(blocks) != 2:
        raise HresError(f"{path}: two sweeps are expected, normal and switched off, the file holds {len(blocks)}")
    return blocks


def check_sweeps(normal, off, path):
    """Index of the point at 0 V, once both sweeps are known to share their points."""
    if len(normal) != len(off):
        raise HresError(f"{path}: the sweeps have {len(normal)} and {len(off)} points")
    for first, second in zip(normal, off):
        if abs(first.volts - second.volts) > VOLTAGE_TOLERANCE:
            raise HresError(f"{second.where}: V is {1000 * second.volts:+.4f} mV where the normal sweep "
                            f"has {1000 * first.volts:+.4f} mV at {first.where}")

    zero = min(range(len(normal)), key=lambda index: abs(normal[index].volts))
    if abs(normal[zero].volts) > VOLTAGE_TOLERANCE:
        raise HresError(f"{path}: no point at V = 0, the nearest is {microvolts(normal[zero].volts)}")
    if normal[0].volts > -SPAN + SPAN_TOLERANCE or normal[-1].volts < SPAN - SPAN_TOLERANCE:
        raise HresError(f"{path}: V runs from {millivolts(normal[0].volts)} to {millivolts(normal[-1].volts)}, "
                        f"short of {millivolts(-SPAN)} or {millivolts(SPAN)}")

    for point in normal:
        if abs(point.volts) > VOLTAGE_TOLERANCE and (point.amps == 0 or (point.amps > 0) != (point.volts > 0)):
            raise HresError(f"{point.where}: I is {point.amps:.4g} A at V = {millivolts(point.volts)}, so the "
                            "current sense is swapped or the resistor is open")
    return zero


def resistance_at_zero(normal, zero, path):
    below, above = normal[zero - 1], normal[zero + 1]
    r0 = quotient(above.volts - below.volts, above.amps - below.amps, f"{path}: R0")
    if r0 <= 0:
        raise HresError(f"{path}: R0 is {r0 / 1e6:.4g} MOhm, not positive")
    return r0


def measure(normal, off, zero, path):
    r0 = resistance_at_zero(normal, zero, path)
    inside = [index for index, point in enumerate(normal) if abs(point.volts) <= SPAN + SPAN_TOLERANCE]

    large = []
    for index in inside:
        point = normal[index]
        if index != zero:
            resistance = quotient(point.volts, point.amps, f"{point.where}: V/I")
            large.append((100 * abs(finite(resistance / r0 - 1, f"{point.where}: V/I over R0")), point))
    r_dev_pct, r_dev_at = max(large, key=lambda pair: pair[0])

    # errors on a segment name its upper row
    incremental = []
    for index in inside[1:]:
        low, high = normal[index - 1], normal[index]
        slope = quotient(high.volts - low.volts, high.amps - low.amps, f"{high.where}: dV/dI")
        incremental.append((100 * abs(finite(slope / r0 - 1, f"{high.where}: dV/dI over R0")), low, high))
    r_inc_dev_pct, r_inc_dev_from, r_inc_dev_to = max(incremental, key=lambda triple: triple[0])

    shares = []
    for index in (inside[-1], inside[0]):
        share = quotient(abs(off[index].amps), abs(normal[index].amps), f"{off[index].where}: I off over I on")
        shares.append((100 * share, normal[index].volts))
    return Figures(r0, r_dev_pct, r_dev_at, r_inc_dev_pct, r_inc_dev_from, r_inc_dev_to, tuple(shares))


def run(environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise HresError("SIGNOFF_DIR is not set")
    path = Path(folder) / SWEEPS
    normal, off = read_blocks(path)
    zero = check_sweeps(normal, off, path)
    return measure(normal, off, zero, path)


def describe(figures):
    worst, other = sorted(figures.hoff_shares, key=lambda pair: pair[0], reverse=True)
    return (f"V/I deviates most at {millivolts(figures.r_dev_at.volts)}, dV/dI from "
            f"{millivolts(figures.r_inc_dev_from.volts)} to {millivolts(figures.r_inc_dev_to.volts)}; "
            f"the off current share is largest at {millivolts(worst[1])}, against {other[0]:.2f} % at "
            f"{millivolts(other[1])}")


def main(arguments=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.hres")
    parser.parse_args(arguments)
    try:
        figures = run(os.environ if environ is None else environ)
    except (HresError, SpiceFileError) as error:
        print(f"hres: {error}", file=sys.stderr)
        return 1
    print(f"r0_mohm = {figures.r0_ohm / 1e6:.2f}")
    print(f"r_dev_pct = {figures.r_dev_pct:.2f}")
    print(f"r_inc_dev_pct = {figures.r_inc_dev_pct:.2f}")
    print(f"hoff_share_pct = {max(share for share, _ in figures.hoff_shares):.2f}")
    print(describe(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
