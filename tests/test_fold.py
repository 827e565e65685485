import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import fold

CASES = Path(__file__).parent / "cases" / "fold"
ROOT = Path(__file__).parent.parent
SIDES = ["f1:d1", "f2:out"]


def run_case(tmp_path, log, netlist="cells.spice"):
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    if log is not None:
        shutil.copy(CASES / log, tmp_path / "run.log")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "27"}


def printed(tmp_path, capsys, log, sides=SIDES, nominal="5", **options):
    assert fold.main([*sides, "--nominal-na", nominal], run_case(tmp_path, log, **options)) == 0
    return capsys.readouterr().out.splitlines()


def failure(tmp_path, capsys, log, sides=SIDES, nominal="5", **options):
    assert fold.main([*sides, "--nominal-na", nominal], run_case(tmp_path, log, **options)) == 1
    return capsys.readouterr().err


# limit

@pytest.mark.parametrize("log, figure", [
    ("past.txt", "24.90"),
    ("inside.txt", "25.10"),
])
def test_limit(tmp_path, capsys, log, figure):
    lines = printed(tmp_path, capsys, log)
    assert lines[0] == f"fold_min_pct = {figure}"
    assert lines[1].startswith("least fold f1 to d1 at input 0.20 V: ")


def test_printed_line_names_side_and_point(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "past.txt")
    assert lines[1] == "least fold f1 to d1 at input 0.20 V: 1.245 nA against 5 nA, worst of 2 sides and 2 points"
    assert "=" not in lines[1]


# least picked in either order

@pytest.mark.parametrize("log, sides, least", [
    ("first_side_least.txt", SIDES, "f1 to d1 at input 0.20 V"),
    ("first_side_least.txt", SIDES[::-1], "f1 to d1 at input 0.20 V"),
    ("second_side_least.txt", SIDES, "f2 to out at input 0.40 V"),
    ("second_side_least.txt", SIDES[::-1], "f2 to out at input 0.40 V"),
])
def test_least_in_either_order(tmp_path, capsys, log, sides, least):
    lines = printed(tmp_path, capsys, log, sides=sides)
    assert lines[0] == "fold_min_pct = 80.00"
    assert lines[1].startswith(f"least fold {least}: 4.000 nA")


def test_nominal_scales_the_figure(tmp_path, capsys):
    assert printed(tmp_path, capsys, "first_side_least.txt", nominal="8")[0] == "fold_min_pct = 50.00"


# pfet readings and small currents

def test_pfets_in_their_own_polarity(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "own_polarity.txt")
    assert lines[0] == "fold_min_pct = 80.00"
    assert lines[1].startswith("least fold f1 to d1 at input 0.20 V: 4.000 nA")


def test_zero_current(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "zero_current.txt")
    assert lines[0] == "fold_min_pct = 0.00"
    assert lines[1].startswith("least fold f1 to d1 at input 0.20 V: 0.000 nA")


# broken inputs

@pytest.mark.parametrize("log, message", [
    (None, "cannot read the simulator log"),
    ("garbled.txt", "#@! is no number"),
    ("cut.txt", "runs to the end"),
    ("cut_after_first_point.txt", "points 0.20 where the deck sweeps 0.20, 0.40"),
    ("no_id_row.txt", "have no id row"),
    ("not_finite.txt", "nan is not finite"),
    ("negative_current.txt", "negative drain current -6e-09 A in the stack f2 to out at point 0.40"),
    ("backward_flow.txt", "the current of the stack f1 to d1 at point 0.40 flows from d1 to f1"),
    ("polarity_mixed.txt", "pfet thresholds of both signs at point 0.40"),
    ("tiny_negative.txt", "negative drain current -1e-15 A in the stack f1 to d1 at point 0.20"),
])
def test_broken_log(tmp_path, capsys, log, message):
    assert message in failure(tmp_path, capsys, log)


def test_simulator_warning(tmp_path, capsys):
    environ = run_case(tmp_path, "first_side_least.txt")
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("headroom point 0.40", "Warning: singular matrix\nheadroom point 0.40"))
    assert fold.main([*SIDES, "--nominal-na", "5"], environ) == 1
    assert "Warning: singular matrix" in capsys.readouterr().err


def test_missing_stack(tmp_path, capsys):
    message = failure(tmp_path, capsys, "first_side_least.txt", sides=["f1:d1", "f2:d1"])
    assert "no stack of transistors joins f2 and d1" in message


def test_stack_found_twice(tmp_path, capsys):
    message = failure(tmp_path, capsys, "two_cascodes.txt", netlist="two_cascodes.spice")
    assert "2 stacks join f1 and d1" in message


@pytest.mark.parametrize("nominal, message", [
    ("0", "--nominal-na: 0 is not a positive current"),
    ("-5", "--nominal-na: -5 is not a positive current"),
    ("five", "--nominal-na: five is no number"),
    ("nan", "--nominal-na: nan is not finite"),
])
def test_bad_nominal(tmp_path, capsys, nominal, message):
    assert message in failure(tmp_path, capsys, "first_side_least.txt", nominal=nominal)


@pytest.mark.parametrize("sides, message", [
    (["f1"], "side f1 is not two different nets"),
    (["f1:d1:out"], "side f1:d1:out is not two different nets"),
    (["f1:f1"], "side f1:f1 is not two different nets"),
    (["f1:d1", "F1:D1"], "side F1:D1 is named twice"),
])
def test_bad_side(tmp_path, capsys, sides, message):
    assert message in failure(tmp_path, capsys, "first_side_least.txt", sides=sides)


def test_netlist_variable_unset(tmp_path, capsys):
    environ = run_case(tmp_path, "first_side_least.txt")
    del environ["SIGNOFF_NETLIST"]
    assert fold.main([*SIDES, "--nominal-na", "5"], environ) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.fold", *SIDES, "--nominal-na", "5"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
