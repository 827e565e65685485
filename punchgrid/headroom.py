import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass

from .spicefiles import SpiceFileError, by_instance, check_polarity, load, normalised

WEAK_THERMAL_VOLTAGES = 4
STRONG_EXTRA = 0.050


class HeadroomError(Exception):
    pass


@dataclass(frozen=True)
class Stack:
    fingers: tuple
    ends: tuple
    forward: tuple


@dataclass(frozen=True)
class Margin:
    margin: float
    point: str
    stack: Stack
    vds: float
    overdrive: float
    required: float


def stacks(transistors, held):
    """Chains of fingers in series, where a lone device is a chain of one finger."""
    diffusion = defaultdict(list)
    held = set(held)
    for transistor in transistors:
        diffusion[transistor.drain].append(transistor)
        diffusion[transistor.source].append(transistor)
        held.update((transistor.gate, transistor.bulk))

    def inner(net):
        pair = diffusion[net]
        return (net not in held and len(pair) == 2 and pair[0] is not pair[1]
                and (pair[0].kind, pair[0].gate, pair[0].bulk) == (pair[1].kind, pair[1].gate, pair[1].bulk))

    chains = []
    placed = set()
    for transistor in transistors:
        if transistor.path in placed or (inner(transistor.drain) and inner(transistor.source)):
            continue
        start = transistor.drain if inner(transistor.source) else transistor.source
        net, finger = start, transistor
        fingers, forward = [], []
        while True:
            fingers.append(finger)
            forward.append(finger.source == net)
            placed.add(finger.path)
            net = finger.drain if finger.source == net else finger.source
            if not inner(net):
                break
            finger = next(other for other in diffusion[net] if other is not finger)
        chains.append(Stack(tuple(fingers), (start, net), tuple(forward)))
    loose = [transistor.path for transistor in transistors if transistor.path not in placed]
    if loose:
        raise HeadroomError(f"fingers in series with no end: {', '.join(sorted(loose))}")
    return chains


def active(transistors):
    # shorted dummies carry no signal
    return [transistor for transistor in transistors if transistor.drain != transistor.source]


# naming a stack by its end nets

def parse_sides(texts, what="side", ordered=True):
    sides = []
    for text in texts:
        nets = tuple(text.lower().split(":"))
        if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
            raise HeadroomError(f"{what} {text} is not two different nets written FROM:TO")
        if nets in sides or (not ordered and nets[::-1] in sides):
            raise HeadroomError(f"{what} {text} is named twice")
        sides.append(nets)
    return sides


def every_stack(circuit):
    for instance, (transistors, held) in circuit.items():
        for stack in stacks(active(transistors), held):
            yield instance, stack


def find_stacks(circuit, side):
    """Every stack whose end nets are the two nets of the side, in either order, as [(instance, stack)]."""
    found = [(instance, stack) for instance, stack in every_stack(circuit) if set(stack.ends) == set(side)]
    if not found:
        raise HeadroomError(f"no stack of transistors joins {side[0]} and {side[1]}")
    return found


def find_stack(circuit, side):
    """The one stack whose end nets are the two nets of the side, in either order, as (instance, stack)."""
    found = find_stacks(circuit, side)
    if len(found) > 1:
        raise HeadroomError(f"{len(found)} stacks join {side[0]} and {side[1]}")
    return found[0]


def find_diodes(circuit, side):
    """Every stack that joins the side, each of which must have its gate on one of its ends."""
    found = find_stacks(circuit, side)
    for instance, stack in found:
        gate = stack.fingers[0].gate
        if gate not in stack.ends:
            raise HeadroomError(f"the stack {instance} {side[0]} to {side[1]} is not diode-connected: its gate is "
                                f"on {gate}")
    return found


# margins

def stack_margin(stack, readings, thermal):
    # the inner fingers of a stack run in triode by design, so a stack is judged from its outer
    # source to its outer drain with the gate voltage and threshold of its source-end finger
    values = [normalised(readings[finger.path], finger.kind) for finger in stack.fingers]
    across = sum(value.vds if forward else -value.vds for value, forward in zip(values, stack.forward))
    position = 0 if across >= 0 else -1
    value, forward = values[position], stack.forward[position]
    at_source = forward if across >= 0 else not forward
    gate = value.vgs if at_source else value.vgs - value.vds
    overdrive = gate - value.vth

    # moderate inversion has no sharp edge, so above threshold the larger requirement holds
    required = WEAK_THERMAL_VOLTAGES * thermal
    if overdrive > 0:
        required = max(required, overdrive + STRONG_EXTRA)
    return abs(across), overdrive, required


def margins(circuit, points, thermal, left_out=frozenset()):
    resolved = by_instance(points, circuit)
    found = []
    for instance, (transistors, held) in circuit.items():
        signal = active(transistors)
        for label, readings in resolved[instance]:
            check_polarity(signal, readings, label)
        for stack in stacks(signal, held):
            if (instance, stack) in left_out:
                continue
            for label, readings in resolved[instance]:
                vds, overdrive, required = stack_margin(stack, readings, thermal)
                found.append(Margin(vds - required, label, stack, vds, overdrive, required))
    if not found and left_out:
        raise HeadroomError("no transistor to judge once the triode stacks are left out")
    if not found:
        raise HeadroomError("no transistor to judge: every one is a shorted dummy or there is none")
    return found


def describe(worst, points):
    first = worst.stack.fingers[0]
    count = len(worst.stack.fingers)
    what = f"{first.path} and {count - 1} more in series" if count > 1 else first.path
    region = "strong" if worst.overdrive > 0 else "weak"
    return (f"limiting device {what} ({first.model}, {worst.stack.ends[0]} to {worst.stack.ends[1]}, "
            f"gate {first.gate}) at input {worst.point} V: vds {1000 * worst.vds:.1f} mV, overdrive "
            f"{1000 * worst.overdrive:.1f} mV ({region} inversion), needs {1000 * worst.required:.1f} mV, "
            f"worst of {points} points")


def fingers(stack):
    count = len(stack.fingers)
    return f"{count} finger{'s' if count > 1 else ''}"


def describe_left_out(left_out, reason="triode by design"):
    """One line for the sides left out, given as [(side, [(instance, stack)])]."""
    named = []
    for side, found in left_out:
        if len(found) == 1:
            instance, stack = found[0]
            named.append(f"{instance} {side[0]} to {side[1]} ({fingers(stack)})")
        else:
            each = ", ".join(f"{instance} {fingers(stack)}" for instance, stack in found)
            named.append(f"{side[0]} to {side[1]} ({len(found)} stacks: {each})")
    return f"left out as {reason}: {', '.join(named)}"


def find_off(circuit, net):
    """Every stack with an end on the net, as [(instance, stack)]."""
    found = [(instance, stack) for instance, stack in every_stack(circuit) if net in stack.ends]
    if not found:
        raise HeadroomError(f"no stack of transistors ends on {net}")
    return found


def judge(environ, triodes, offs=(), diodes=()):
    """The worst margin, the number of points, the triode and diode sides left out, each as
    [(side, [(instance, stack)])], and the nets of switched-off legs with their stack counts."""
    points, circuit, thermal = load(environ)
    left_out = [(side, find_stacks(circuit, side)) for side in triodes]
    diode_out = [(side, find_diodes(circuit, side)) for side in diodes]
    skipped = {pair for _, found in left_out + diode_out for pair in found}
    off_counts = []
    for net in offs:
        found = find_off(circuit, net)
        skipped.update(found)
        off_counts.append((net, len(found)))
    found = margins(circuit, points, thermal, skipped)
    worst = min(found, key=lambda margin: margin.margin)
    return worst, len(points), left_out, off_counts, diode_out


def run(environ, triodes=(), offs=(), diodes=()):
    worst, points, *_ = judge(environ, triodes, offs, diodes)
    return worst, points


def main(environ=None, arguments=()):
    parser = argparse.ArgumentParser(prog="python3 -m punchgrid.headroom")
    parser.add_argument("--triode", action="append", default=[], metavar="FROM:TO",
                        help="stack between the nets FROM and TO, in either order, that runs in triode by design "
                             "and is left out of the margins; give once for each such stack")
    parser.add_argument("--diode", action="append", default=[], metavar="FROM:TO",
                        help="diode-connected bias stack between the nets FROM and TO, whose VDS equals its VGS, so "
                             "that the margin rule cannot apply; it is left out and judged by the rows it sets")
    parser.add_argument("--off", action="append", default=[], metavar="NET",
                        help="drain net of a leg that the code switches off; every stack with an end on it carries "
                             "no current and is left out of the margins")
    options = parser.parse_args(arguments)
    try:
        triodes = parse_sides(options.triode, "triode stack", ordered=False)
        diodes = parse_sides(options.diode, "diode stack", ordered=False)
        both = [side for side in diodes if side in triodes or side[::-1] in triodes]
        if both:
            raise HeadroomError(f"{':'.join(both[0])} is named both as a triode and as a diode stack")
        offs = [net.lower() for net in options.off]
        if len(set(offs)) != len(offs):
            raise HeadroomError("an --off net is named twice")
        worst, points, left_out, off_counts, diode_out = judge(os.environ if environ is None else environ,
                                                               triodes, offs, diodes)
    except (HeadroomError, SpiceFileError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"min_margin_mv = {1000 * worst.margin:.2f}")
    print(describe(worst, points))
    if left_out:
        print(describe_left_out(left_out))
    if diode_out:
        print(describe_left_out(diode_out, "diode-connected bias stacks, VDS = VGS"))
    if off_counts:
        print("left out as switched off: " + ", ".join(f"{net} ({count} stack{'s' if count > 1 else ''})"
                                                      for net, count in off_counts))
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
