import subprocess
import sys
from collections import Counter
from pathlib import Path

from punchgrid.cells import input_stage

ROOT = Path(__file__).parent.parent

# units of each leg between its drain node and VSS, as 1 + 2·code for the tail and a quarter of that for each sink
WHOLE = {"T": 1, "W0": 2, "W1": 4, "W2": 8, "W3": 16, "X1": 1, "X2": 2, "X3": 4, "Y1": 1, "Y2": 2, "Y3": 4}
SERIES = {"D1": 4, "N": 4, "X0": 2, "Y0": 2}


def legs():
    """Whole units by drain node, and the length of every series chain from a drain node to VSS."""
    whole, chains = Counter(), {}
    for nets in input_stage.LEG_ROWS:
        for index, (left, right) in enumerate(zip(nets, nets[1:])):
            if "VSS" in (left, right) and {left, right} - {"VSS"} <= set(WHOLE):
                whole[left if right == "VSS" else right] += 1
        for end in (0, len(nets) - 1):
            if nets[end] in SERIES:
                step = 1 if end == 0 else -1
                length, position = 0, end
                while nets[position] != "VSS":
                    position += step
                    length += 1
                chains[nets[end]] = length
    return whole, chains


def test_leg_units_follow_the_weights():
    whole, chains = legs()
    assert dict(whole) == WHOLE
    assert chains == SERIES


def test_tail_and_sinks_per_code():
    whole, chains = legs()
    for code in range(16):
        bits = [(code >> bit) & 1 for bit in range(4)]
        tail = whole["T"] + sum(whole[f"W{bit}"] * on for bit, on in enumerate(bits))
        for prefix, drain in (("X", "D1"), ("Y", "N")):
            sink = 1 / chains[drain] + bits[0] / chains[f"{prefix}0"] + sum(
                whole[f"{prefix}{bit}"] * bits[bit] for bit in (1, 2, 3))
            assert sink == tail / 4
        assert tail == 1 + 2 * code


def test_every_leg_row_is_one_net_per_strip():
    for nets in input_stage.LEG_ROWS:
        assert all(left != right for left, right in zip(nets, nets[1:]))


def test_schematic_renders_with_the_build(tmp_path):
    subprocess.run([sys.executable, "-m", "punchgrid.build", "--out", str(tmp_path)], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    text = (tmp_path / "spice" / "rnet16_input_stage.spice").read_text()
    assert ".subckt rnet16_input_stage VDD VSS S N IREFG B0 B1 B2 B3" in text
    assert not (tmp_path / "tcl" / "rnet16_input_stage.tcl").exists()
