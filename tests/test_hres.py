import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from line_edits import edit_lines

from punchgrid import hres

CASES = Path(__file__).parent / "cases" / "hres"
ROOT = Path(__file__).parent.parent


def run_case(tmp_path, sweeps):
    if sweeps is not None:
        shutil.copy(CASES / sweeps, tmp_path / "hres.txt")
    return {"SIGNOFF_DIR": str(tmp_path)}


def edited(tmp_path, sweeps, changes):
    environ = run_case(tmp_path, sweeps)
    edit_lines(tmp_path / "hres.txt", changes)
    return environ


def printed(tmp_path, capsys, sweeps):
    assert hres.main([], run_case(tmp_path, sweeps)) == 0
    return capsys.readouterr().out.splitlines()


def failure(capsys, environ):
    assert hres.main([], environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hres: ") and captured.err.count("\n") == 1
    return captured.err


def figure(lines, name):
    return float(next(line for line in lines if line.startswith(f"{name} = ")).split(" = ")[1])


# hand values

def test_linear_resistor(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "linear.txt")
    assert lines[:4] == ["r0_mohm = 10.00", "r_dev_pct = 0.00", "r_inc_dev_pct = 0.00", "hoff_share_pct = 0.10"]
    assert len(lines) == 5 and "=" not in lines[4]


def test_tanh_resistor(tmp_path, capsys):
    # I = 1 nA * tanh(V / (2 * 25.9 mV)) in 1 mV steps, and a thousandth of it switched off
    lines = printed(tmp_path, capsys, "tanh.txt")
    x = 0.05 / (2 * 0.0259)
    assert figure(lines, "r_dev_pct") == pytest.approx(100 * (x / math.tanh(x) - 1), rel=1e-3)
    assert figure(lines, "r0_mohm") == pytest.approx(2 * 0.0259 / 1e-9 / 1e6, rel=1e-3)
    assert figure(lines, "hoff_share_pct") == 0.10
    assert lines[4].startswith(("V/I deviates most at -50.0 mV", "V/I deviates most at +50.0 mV"))


# deviations keep their size whichever way the curve bends

def test_current_growing_faster_than_linear(tmp_path, capsys):
    # 10 MOhm with 5.6 nA at 50 mV: V/I is 8.93 MOhm and dV/dI from 40 to 50 mV is 6.25 MOhm
    lines = printed(tmp_path, capsys, "superlinear.txt")
    assert lines[:3] == ["r0_mohm = 10.00", "r_dev_pct = 10.71", "r_inc_dev_pct = 37.50"]


def test_r0_spans_both_sides_of_zero(tmp_path, capsys):
    # 1.1 nA at +10 mV and 0.9 nA at -10 mV, so 20 mV over 2 nA
    assert printed(tmp_path, capsys, "uneven_centre.txt")[0] == "r0_mohm = 10.00"


def test_points_past_50_mv_left_out(tmp_path, capsys):
    # 3 nA at +-60 mV would be a deviation of 100 %
    lines = printed(tmp_path, capsys, "wide_sweep.txt")
    assert lines[:4] == ["r0_mohm = 10.00", "r_dev_pct = 0.00", "r_inc_dev_pct = 0.00", "hoff_share_pct = 0.10"]


# limit

@pytest.mark.parametrize("sweeps, line", [
    ("dev_past.txt", "r_dev_pct = 10.05"),
    ("dev_inside.txt", "r_dev_pct = 9.95"),
    ("inc_past.txt", "r_inc_dev_pct = 10.05"),
    ("inc_inside.txt", "r_inc_dev_pct = 9.95"),
    ("hoff_positive.txt", "hoff_share_pct = 1.01"),
])
def test_limit(tmp_path, capsys, sweeps, line):
    assert line in printed(tmp_path, capsys, sweeps)


# worst on either side

@pytest.mark.parametrize("sweeps, where", [
    ("dev_past.txt", "V/I deviates most at +50.0 mV, dV/dI from +40.0 mV to +50.0 mV;"),
    ("dev_inside.txt", "V/I deviates most at -50.0 mV, dV/dI from -50.0 mV to -40.0 mV;"),
    ("inc_past.txt", "V/I deviates most at +50.0 mV, dV/dI from +40.0 mV to +50.0 mV;"),
    ("inc_inside.txt", "V/I deviates most at -50.0 mV, dV/dI from -50.0 mV to -40.0 mV;"),
])
def test_worst_deviation_on_either_side(tmp_path, capsys, sweeps, where):
    assert printed(tmp_path, capsys, sweeps)[4].startswith(where)


@pytest.mark.parametrize("sweeps, share, where", [
    ("hoff_positive.txt", 1.01, "largest at +50.0 mV, against 0.40 % at -50.0 mV"),
    ("hoff_negative.txt", 0.70, "largest at -50.0 mV, against 0.20 % at +50.0 mV"),
])
def test_off_share_on_either_side(tmp_path, capsys, sweeps, share, where):
    lines = printed(tmp_path, capsys, sweeps)
    assert figure(lines, "hoff_share_pct") == share
    assert lines[4].endswith(where)


# broken inputs

@pytest.mark.parametrize("sweeps, message", [
    (None, "cannot read the sweeps"),
    ("empty.txt", "hres.txt: no header 'v-sweep v(na) v(nb) i(vmid)'"),
    ("no_header.txt", "hres.txt:1: a line before the header 'v-sweep v(na) v(nb) i(vmid)'"),
    ("garbled.txt", "hres.txt:5: -2.00000O0000e-09 is no number"),
    ("missing_column.txt", "hres.txt:9: unparsed line"),
    ("nan.txt", "hres.txt:9: nan is not finite"),
    ("cut.txt", "hres.txt: two sweeps are expected, normal and switched off, the file holds 1"),
    ("three_sweeps.txt", "the file holds 3"),
    ("two_rows.txt", "hres.txt:13: a sweep with 2 rows, fewer than three"),
    ("missing_off_point.txt", "hres.txt: the sweeps have 11 and 10 points"),
    ("different_points.txt", "hres.txt:21: V is +25.0000 mV where the normal sweep has +20.0000 mV"),
    ("no_zero.txt", "hres.txt: no point at V = 0, the nearest is -10000.0 uV"),
    ("short_sweep.txt", "hres.txt: V runs from -50.0 mV to +40.0 mV, short of -50.0 mV or +50.0 mV"),
    ("short_low.txt", "hres.txt: V runs from -40.0 mV to +50.0 mV, short of -50.0 mV or +50.0 mV"),
    ("short_low_by_half.txt", "hres.txt: V runs from -49.5 mV to +50.0 mV, short of -50.0 mV or +50.0 mV"),
    ("short_high.txt", "hres.txt: V runs from -50.0 mV to +49.5 mV, short of -50.0 mV or +50.0 mV"),
    ("centre_off.txt", "hres.txt: no point at V = 0, the nearest is +2.0 uV"),
    ("repeated_normal.txt", "hres.txt:10: V does not increase"),
    ("repeated_off.txt", "hres.txt:22: V does not increase"),
    ("swapped.txt", "hres.txt:2: I is 5e-09 A at V = -50.0 mV, so the current sense is swapped"),
    ("open.txt", "hres.txt:2: I is 0 A at V = -50.0 mV, so the current sense is swapped or the resistor is open"),
    ("flat.txt", "hres.txt:12: dV/dI is not finite"),
])
def test_broken_sweeps(tmp_path, capsys, sweeps, message):
    assert message in failure(capsys, run_case(tmp_path, sweeps))


def test_infinite_current(tmp_path, capsys):
    environ = edited(tmp_path, "linear.txt", {21: (" 2.0000000000e-12", " -inf")})
    assert "hres.txt:21: -inf is not finite" in failure(capsys, environ)


def test_voltage_overflows(tmp_path, capsys):
    environ = edited(tmp_path, "linear.txt", {7: ("3.0000000000e-01  3.0000000000e-01", "1.0e308  -1.0e308")})
    assert "hres.txt:7: V is not finite" in failure(capsys, environ)


def test_voltage_running_back(tmp_path, capsys):
    environ = edited(tmp_path, "linear.txt", {4: ("-3.0000000000e-02  2.8500000000e-01  3.1500000000e-01",
                                                  "-4.5000000000e-02  2.7750000000e-01  3.2250000000e-01")})
    assert "hres.txt:4: V does not increase" in failure(capsys, environ)


def test_r0_overflows(tmp_path, capsys):
    environ = edited(tmp_path, "linear.txt", {6: ("-1.0000000000e-09", "-1.0000000000e-320"),
                                              8: (" 1.0000000000e-09", " 1.0000000000e-320")})
    assert "hres.txt: R0 is not finite" in failure(capsys, environ)


def test_r0_not_positive():
    # the sign check comes first and leaves no way to a negative R0 through a file
    points = [hres.Point(volts, amps, "hres.txt") for volts, amps in [(-0.01, 1e-9), (0.0, 0.0), (0.01, -1e-9)]]
    with pytest.raises(hres.HresError, match="hres.txt: R0 is -10 MOhm, not positive"):
        hres.resistance_at_zero(points, 1, "hres.txt")


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.hres"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "hres: SIGNOFF_DIR is not set\n"
