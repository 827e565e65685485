"""Figures of two transients of the follower, read from their wrdata files.

tail: the overshoot of D1 after a small step on N with OUT held, which judges the tail loop.
release: the disturbance of OUT after HOFF is released, and the time for OUT to settle.
"""
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .spicefiles import SpiceFileError, read_wrdata

TAIL_FILE = "loop.txt"
TAIL_HEADER = ["time", "v(n)", "v(xdut.d1)"]
# a step on N smaller than this is no step
LEAST_STEP = 0.1e-3
# a net change of D1 smaller than this leaves a percentage of it meaningless
LEAST_CHANGE = 0.05e-3
# D1 is settled within this share of its change
TAIL_BAND = 0.02

RELEASE_FILE = "hoff.txt"
RELEASE_HEADER = ["time", "v(hoff)", "v(out)"]
# HOFF must fall by at least this much for a release
LEAST_RELEASE = 0.5
RELEASE_BAND = 0.1e-3


class SettlingError(Exception):
    pass


@dataclass(frozen=True)
class Tail:
    initial: float
    final: float
    extreme: float
    overshoot_pct: float
    settle_us: float


@dataclass(frozen=True)
class Release:
    before: float
    final: float
    disturbance: float
    peak_us: float
    settle_us: float


def read_one(folder, name, header):
    """Columns of the one transient in the file, checked for increasing time."""
    if not folder:
        raise SettlingError("SIGNOFF_DIR is not set")
    path = Path(folder) / name
    blocks = read_wrdata(path, header, "waveforms")
    if len(blocks) != 1:
        raise SettlingError(f"{path}: {len(blocks)} transients where one is expected")
    rows = blocks[0][1]
    if len(rows) < 3:
        raise SettlingError(f"{path}: a transient with fewer than three samples")
    for (sample, where), (previous, _) in zip(rows[1:], rows):
        if sample[0] <= previous[0]:
            raise SettlingError(f"{where}: the time does not increase")
    return path, [list(column) for column in zip(*(sample for sample, _ in rows))]


def crossing(time, values, index, target):
    """Time where the values pass the target between the samples index and index + 1."""
    fraction = (target - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge(time, values):
    """Index of the first sample past half of the change of values, the time of that half crossing, and the index
    of the last sample before the change begins. The change must not be zero."""
    start, end = values[0], values[-1]
    size = end - start
    first = next(index for index, value in enumerate(values) if abs(value - start) >= abs(size) / 2)
    before = max(index for index in range(first) if abs(values[index] - start) <= 0.01 * abs(size))
    return first, crossing(time, values, first - 1, start + size / 2), before


def settled(time, values, first, final, band):
    """Time when the values last enter the band around the final value, from the sample first on, or None
    when none of them is outside it."""
    outside = [index for index in range(first, len(time)) if abs(values[index] - final) > band]
    if not outside:
        return None
    last = outside[-1]
    target = final + (band if values[last] > final else -band)
    return crossing(time, values, last, target)


def check_window(time, moment, when, name, band_text, change):
    # the transient must settle within the first half of what follows the change, because later the last
    # sample may still be moving and is no final value
    window = time[-1] - moment
    if when is not None and when - moment > window / 2:
        raise SettlingError(f"{name} is still more than {band_text} from its final value {1e6 * (when - moment):.2f} us "
                            f"after {change}, past half of its {1e6 * window:.2f} us window")


def tail(folder):
    path, (time, inputs, d1) = read_one(folder, TAIL_FILE, TAIL_HEADER)
    step = inputs[-1] - inputs[0]
    if abs(step) < LEAST_STEP:
        raise SettlingError(f"{path}: N has no step, it moves by {1000 * step:.3f} mV")
    first, moment, before = edge(time, inputs)
    initial, final = d1[before], d1[-1]
    change = final - initial
    if abs(change) < LEAST_CHANGE:
        raise SettlingError(f"{path}: D1 moves by {1000 * change:.4f} mV net, under {1000 * LEAST_CHANGE:g} mV, "
                            f"so no percentage of it means anything")
    after = d1[first:]
    extreme = max(after) if change > 0 else min(after)
    overshoot = max(0.0, 100 * (extreme - final) / change)
    when = settled(time, d1, first, final, TAIL_BAND * abs(change))
    check_window(time, moment, when, "D1", f"{100 * TAIL_BAND:g} % of its change", "the step")
    settle = 0.0 if when is None else 1e6 * (when - moment)
    return Tail(initial, final, extreme, overshoot, settle)


def release(folder):
    path, (time, hoff, out) = read_one(folder, RELEASE_FILE, RELEASE_HEADER)
    fall = hoff[0] - hoff[-1]
    if fall < LEAST_RELEASE:
        raise SettlingError(f"{path}: HOFF goes from {hoff[0]:g} to {hoff[-1]:g} V, which is no release")
    first, moment, before = edge(time, hoff)
    final = out[-1]
    peak = max(range(first, len(time)), key=lambda index: abs(out[index] - final))
    when = settled(time, out, first, final, RELEASE_BAND)
    check_window(time, moment, when, "OUT", f"{1000 * RELEASE_BAND:g} mV", "the release")
    settle = 0.0 if when is None else 1e6 * (when - moment)
    return Release(out[before], final, out[peak] - final, 1e6 * (time[peak] - moment), settle)


def main(arguments=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.settling")
    parser.add_argument("transient", choices=["tail", "release"],
                        help=f"tail: D1 in {TAIL_FILE} after a step on N with OUT held; "
                             f"release: OUT in {RELEASE_FILE} after HOFF is released")
    options = parser.parse_args(arguments)
    folder = (os.environ if environ is None else environ).get("SIGNOFF_DIR")
    try:
        if options.transient == "tail":
            found = tail(folder)
        else:
            found = release(folder)
    except (SettlingError, SpiceFileError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    if options.transient == "tail":
        print(f"tail_overshoot_pct = {found.overshoot_pct:.2f}")
        print(f"D1 from {1000 * found.initial:.3f} to {1000 * found.final:.3f} mV, a change of "
              f"{1000 * (found.final - found.initial):.4f} mV, with its extreme at {1000 * found.extreme:.4f} mV; "
              f"within {100 * TAIL_BAND:g} % of the change {found.settle_us:.2f} us after the step")
    else:
        print(f"hoff_disturbance_mv = {1000 * abs(found.disturbance):.3f}")
        print(f"hoff_settle_us = {found.settle_us:.2f}")
        print(f"OUT from {1000 * found.before:.3f} mV before the release to {1000 * found.final:.3f} mV, farthest "
              f"{1000 * found.disturbance:+.3f} mV from its final value {found.peak_us:.2f} us after the release")
    return 0


if __name__ == "__main__":
    sys.exit(main())
