import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .spicefiles import SpiceFileError, parse_number, read_wrdata

WAVEFORMS = "step.txt"
HEADER = ["time", "v(n)", "v(out)"]
BAND = 1e-3
TRACKING = 5e-3
LEVEL_TOLERANCE = 1e-3


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    level: str
    overshoot_pct: float
    settle_us: float


def read_blocks(path):
    """Samples of every transient in the file, as [[(time, input, output)]]."""
    blocks = []
    for _, rows in read_wrdata(path, HEADER, "waveforms"):
        blocks.append([])
        for sample, where in rows:
            if blocks[-1] and sample[0] <= blocks[-1][-1][0]:
                raise StepError(f"{where}: the time does not increase")
            blocks[-1].append(sample)
    if any(len(block) < 2 for block in blocks):
        raise StepError(f"{path}: a transient with fewer than two samples")
    ends = {block[-1][0] for block in blocks}
    if len(ends) > 1:
        raise StepError(f"{path}: the transients end at different times, so one is cut")
    return blocks


def crossing(time, values, index, target):
    fraction = (target - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(block, label):
    time, inputs, outputs = zip(*block)
    level = parse_number(label, "starting level")
    name = f"the step from {label} V"
    start, end = inputs[0], inputs[-1]
    if abs(start - level) > LEVEL_TOLERANCE:
        raise StepError(f"{name} starts at {start:g} V")
    size = end - start
    if size < BAND:
        raise StepError(f"{name} has no upward step on N, which ends at {end:g} V")

    # the step is timed where N passes half its height
    first = next(index for index, value in enumerate(inputs) if value - start >= size / 2)
    moment = crossing(time, inputs, first - 1, start + size / 2)

    final = outputs[-1]
    if abs(final - end) > TRACKING:
        raise StepError(f"{name}: OUT ends {1000 * (final - end):.2f} mV from N")
    overshoot = max(0.0, 100 * (max(outputs[first:]) - final) / size)

    outside = [index for index in range(first, len(time)) if abs(outputs[index] - final) > BAND]
    settled = moment
    if outside:
        last = outside[-1]
        edge = final + math.copysign(BAND, outputs[last] - final)
        settled = crossing(time, outputs, last, edge)

    # a step must settle within the first half of its window, because later the value at the
    # end is still moving and is no final value
    window = time[-1] - moment
    if settled - moment > window / 2:
        raise StepError(f"{name} is still more than {1000 * BAND:g} mV from its final value "
                        f"{1e6 * (settled - moment):.1f} us after the step, past half of its "
                        f"{1e6 * window:.1f} us window")
    return Step(label, overshoot, 1e6 * (settled - moment))


def run(environ, levels):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise StepError("SIGNOFF_DIR is not set")
    path = Path(folder) / WAVEFORMS
    blocks = read_blocks(path)
    if len(blocks) != len(levels):
        raise StepError(f"{path}: {len(blocks)} transients where {len(levels)} steps are expected")
    return [measure(block, level) for block, level in zip(blocks, levels)]


def main(arguments=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.step")
    parser.add_argument("levels", nargs="+", metavar="VOLTS")
    options = parser.parse_args(arguments)
    try:
        steps = run(os.environ if environ is None else environ, options.levels)
    except (StepError, SpiceFileError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {max(step.overshoot_pct for step in steps):.2f}")
    print(f"settle_us = {max(step.settle_us for step in steps):.2f}")
    print("; ".join(f"from {step.level} V overshoot {step.overshoot_pct:.2f} % and settling "
                    f"{step.settle_us:.2f} us" for step in steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
