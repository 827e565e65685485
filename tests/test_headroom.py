import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
ROOT = Path(__file__).parent.parent


def run_case(tmp_path, log, netlist="cells.spice", temperature="27"):
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    if log is not None:
        shutil.copy(CASES / log, tmp_path / "run.log")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    if temperature is not None:
        environ["SIGNOFF_TEMP"] = temperature
    return environ


def worst_of(tmp_path, log, **options):
    worst, _ = headroom.run(run_case(tmp_path, log, **options))
    return worst


def failure(tmp_path, capsys, log, **options):
    assert headroom.main(run_case(tmp_path, log, **options)) == 1
    return capsys.readouterr().err


# limits

@pytest.mark.parametrize("log, device, margin_mv", [
    ("weak_nmos_inside.txt", "xn", 0.5),
    ("weak_nmos_past.txt", "xn", -0.5),
    ("strong_nmos_inside.txt", "xn", 0.5),
    ("strong_nmos_past.txt", "xn", -0.5),
    ("moderate_nmos_past.txt", "xn", -0.5),
    ("weak_pmos_past.txt", "xp", -0.5),
    ("strong_pmos_inside.txt", "xp", 0.5),
    ("strong_pmos_past.txt", "xp", -0.5),
    ("strong_pmos_own_polarity.txt", "xp", -0.5),
    ("reversed_past.txt", "xr", -0.5),
])
def test_limit(tmp_path, log, device, margin_mv):
    worst = worst_of(tmp_path, log)
    assert worst.stack.fingers[0].path == device
    assert 1000 * worst.margin == pytest.approx(margin_mv, abs=1e-6)


def test_weak_limit_follows_temperature(tmp_path):
    worst = worst_of(tmp_path, "weak_nmos_cold.txt", temperature="-40")
    vds = 4 * 8.617333262e-5 * (273.15 + 27) + 0.0005
    assert worst.margin == pytest.approx(vds - 4 * 8.617333262e-5 * (273.15 - 40), abs=1e-6)


def test_stack_is_judged_from_end_to_end(tmp_path):
    worst = worst_of(tmp_path, "stack_past.txt")
    assert [finger.path for finger in worst.stack.fingers] == ["xs_0", "xs_1", "xs_2"]
    assert worst.vds == pytest.approx(0.2495)
    assert worst.overdrive == pytest.approx(0.20)
    assert 1000 * worst.margin == pytest.approx(-0.5, abs=1e-6)


def test_shorted_dummies_are_left_out(tmp_path):
    worst = worst_of(tmp_path, "comfortable.txt")
    assert worst.stack.fingers[0].path == "xr"
    assert 1000 * worst.margin == pytest.approx(100.0, abs=1e-6)


# worst picked in either order

def test_worst_listed_first(tmp_path):
    worst = worst_of(tmp_path, "worst_first.txt")
    assert (worst.stack.fingers[0].path, worst.point) == ("xn", "0.20")
    assert 1000 * worst.margin == pytest.approx(10.0, abs=1e-6)


def test_worst_listed_second(tmp_path):
    worst = worst_of(tmp_path, "worst_second.txt")
    assert (worst.stack.fingers[0].path, worst.point) == ("xp", "0.40")
    assert 1000 * worst.margin == pytest.approx(10.0, abs=1e-6)


def test_printed_figure_and_limiting_device(tmp_path, capsys):
    assert headroom.main(run_case(tmp_path, "strong_nmos_past.txt")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "min_margin_mv = -0.50"
    assert lines[1].startswith("limiting device xn ")
    assert "=" not in lines[1]


# broken inputs

@pytest.mark.parametrize("case, message", [
    (None, "cannot read the simulator log"),
    ("garbled.txt", "unparsed line in a device table"),
    ("warning.txt", "Warning: singular matrix"),
    ("empty_table.txt", "table at point 0.20 is empty"),
    ("no_tables.txt", "no 'headroom point' table"),
    ("unended.txt", "runs to the end"),
    ("count_differs.txt", "point 0.40 lists 7 devices, point 0.20 8"),
    ("stranger.txt", "m.xdut.xq.msky130_fd_ is in no cell"),
])
def test_broken_log(tmp_path, capsys, case, message):
    assert message in failure(tmp_path, capsys, case)


def test_only_dummies(tmp_path, capsys):
    message = failure(tmp_path, capsys, "dummies_only.txt", netlist="dummies.spice")
    assert "no transistor to judge" in message


def test_pfet_polarity_mixed(tmp_path, capsys):
    assert "pfet thresholds of both signs at point 0.20" in failure(tmp_path, capsys, "mixed_polarity.txt")


def test_missing_temperature(tmp_path, capsys):
    assert "SIGNOFF_TEMP is not set" in failure(tmp_path, capsys, "comfortable.txt", temperature=None)


def test_temperature_disagrees_with_log(tmp_path, capsys):
    assert "the run was at 27.000000 C" in failure(tmp_path, capsys, "comfortable.txt", temperature="85")


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.headroom"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
