import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import step

CASES = Path(__file__).parent / "cases" / "step"
ROOT = Path(__file__).parent.parent
LEVELS = ["0.20", "0.30", "0.35"]


ONE_LEVEL = ["0.30"]


def run_case(tmp_path, waveforms):
    if waveforms is not None:
        shutil.copy(CASES / waveforms, tmp_path / "step.txt")
    return {"SIGNOFF_DIR": str(tmp_path)}


def printed(tmp_path, capsys, waveforms, levels=LEVELS):
    assert step.main(levels, run_case(tmp_path, waveforms)) == 0
    return capsys.readouterr().out.splitlines()


def failure(tmp_path, capsys, waveforms, levels=LEVELS):
    assert step.main(levels, run_case(tmp_path, waveforms)) == 1
    return capsys.readouterr().err


# limit

@pytest.mark.parametrize("waveforms, overshoot", [
    ("past.txt", "10.10"),
    ("inside.txt", "9.90"),
])
def test_limit(tmp_path, capsys, waveforms, overshoot):
    lines = printed(tmp_path, capsys, waveforms)
    assert lines[:2] == [f"overshoot_pct = {overshoot}", "settle_us = 10.00"]


def test_each_step_is_printed(tmp_path, capsys):
    line = printed(tmp_path, capsys, "past.txt")[2]
    assert line == ("from 0.20 V overshoot 4.00 % and settling 8.00 us; "
                    "from 0.30 V overshoot 10.10 % and settling 10.00 us; "
                    "from 0.35 V overshoot 6.00 % and settling 9.00 us")
    assert "=" not in line


# worst picked in either order, and each figure on its own

@pytest.mark.parametrize("waveforms", ["worst_first.txt", "worst_last.txt", "worst_apart.txt"])
def test_worst_in_any_order(tmp_path, capsys, waveforms):
    assert printed(tmp_path, capsys, waveforms)[:2] == ["overshoot_pct = 8.00", "settle_us = 16.00"]


def test_no_overshoot(tmp_path, capsys):
    assert printed(tmp_path, capsys, "no_overshoot.txt")[:2] == ["overshoot_pct = 0.00", "settle_us = 10.00"]


def test_settles_inside_half_window(tmp_path, capsys):
    assert printed(tmp_path, capsys, "settles_in_half.txt")[1] == "settle_us = 34.00"


def test_final_value_is_the_last_sample(tmp_path, capsys):
    # the step from 0.30 V ends at 0.3510 V after 0.3508 V, and peaks at 0.35585 V
    assert printed(tmp_path, capsys, "last_sample.txt")[0] == "overshoot_pct = 9.70"


def test_settling_band(tmp_path, capsys):
    # OUT is 1.8 mV short at 12 us and on N at 14 us, so it enters the 1 mV band at 12.89 us
    lines = printed(tmp_path, capsys, "band.txt", ONE_LEVEL)
    assert lines[:2] == ["overshoot_pct = 0.00", "settle_us = 7.89"]


def test_peak_right_after_the_step(tmp_path, capsys):
    # the first sample after the half crossing is the peak and the only one outside the band
    lines = printed(tmp_path, capsys, "early_peak.txt", ONE_LEVEL)
    assert lines[:2] == ["overshoot_pct = 10.00", "settle_us = 0.80"]


# broken inputs

@pytest.mark.parametrize("waveforms, message", [
    (None, "cannot read the waveforms"),
    ("garbled.txt", "4e-0x0000000e-01 is no number"),
    ("cut.txt", "the transients end at different times"),
    ("no_header.txt", "a line before the header 'time v(n) v(out)'"),
    ("empty.txt", "no header 'time v(n) v(out)'"),
    ("two_steps.txt", "2 transients where 3 steps are expected"),
    ("not_settled.txt", "the step from 0.30 V is still more than 1 mV from its final value 36.0 us after"),
    ("final_off.txt", "the step from 0.35 V: OUT ends 5.30 mV from N"),
    ("no_step.txt", "the step from 0.35 V has no upward step on N"),
    ("four_steps.txt", "4 transients where 3 steps are expected"),
])
def test_broken_waveforms(tmp_path, capsys, waveforms, message):
    assert message in failure(tmp_path, capsys, waveforms)


@pytest.mark.parametrize("waveforms, level, message", [
    ("downward.txt", "0.35", "the step from 0.35 V has no upward step on N, which ends at 0.3 V"),
    ("ends_under.txt", "0.30", "the step from 0.30 V: OUT ends -6.10 mV from N"),
    ("starts_under.txt", "0.30", "the step from 0.30 V starts at 0.2985 V"),
    ("starts_over.txt", "0.30", "the step from 0.30 V starts at 0.3015 V"),
    ("repeated_time.txt", "0.30", "step.txt:5: the time does not increase"),
])
def test_broken_single_step(tmp_path, capsys, waveforms, level, message):
    assert message in failure(tmp_path, capsys, waveforms, levels=[level])


def test_time_running_back(tmp_path, capsys):
    environ = run_case(tmp_path, "past.txt")
    path = tmp_path / "step.txt"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    assert step.main(LEVELS, environ) == 1
    assert "step.txt:5: the time does not increase" in capsys.readouterr().err


def test_levels_differ_from_the_file(tmp_path, capsys):
    message = failure(tmp_path, capsys, "past.txt", levels=["0.20", "0.25", "0.35"])
    assert "the step from 0.25 V starts at 0.3 V" in message


def test_level_not_a_number(tmp_path, capsys):
    assert "starting level: high is no number" in failure(tmp_path, capsys, "past.txt", levels=["0.20", "high", "0.35"])


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.step", *LEVELS], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
