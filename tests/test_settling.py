import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import settling

CASES = Path(__file__).parent / "cases" / "settling"
ROOT = Path(__file__).parent.parent
FILES = {"tail": "loop.txt", "release": "hoff.txt"}


def run_case(tmp_path, transient, waveforms):
    if waveforms is not None:
        shutil.copy(CASES / waveforms, tmp_path / FILES[transient])
    return {"SIGNOFF_DIR": str(tmp_path)}


def printed(tmp_path, capsys, transient, waveforms):
    assert settling.main([transient], run_case(tmp_path, transient, waveforms)) == 0
    return capsys.readouterr().out.splitlines()


def failure(tmp_path, capsys, transient, waveforms):
    assert settling.main([transient], run_case(tmp_path, transient, waveforms)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


# tail loop: the limit is 20 %, in the direction of the change of D1

@pytest.mark.parametrize("waveforms, overshoot", [
    ("tail_past.txt", "20.10"),
    ("tail_inside.txt", "19.90"),
    ("tail_step_down.txt", "20.10"),
])
def test_tail_limit(tmp_path, capsys, waveforms, overshoot):
    assert printed(tmp_path, capsys, "tail", waveforms)[0] == f"tail_overshoot_pct = {overshoot}"


def test_tail_line(tmp_path, capsys):
    line = printed(tmp_path, capsys, "tail", "tail_past.txt")[1]
    assert line == ("D1 from 400.000 to 399.000 mV, a change of -1.0000 mV, with its extreme at 398.7990 mV; "
                    "within 2 % of the change 0.87 us after the step")
    assert "=" not in line


# a swing against the change right after the step is larger than the overshoot, and is no overshoot
@pytest.mark.parametrize("waveforms, extreme", [
    ("tail_bump_falling.txt", "398.9500"),
    ("tail_dip_rising.txt", "301.0500"),
])
def test_tail_swing_against_the_change(tmp_path, capsys, waveforms, extreme):
    lines = printed(tmp_path, capsys, "tail", waveforms)
    assert lines[0] == "tail_overshoot_pct = 5.00"
    assert f"with its extreme at {extreme} mV" in lines[1]


def test_tail_without_overshoot(tmp_path, capsys):
    assert printed(tmp_path, capsys, "tail", "tail_monotonic.txt")[0] == "tail_overshoot_pct = 0.00"


# swings before the step, past the later extreme on either side, are no overshoot
@pytest.mark.parametrize("waveforms", ["tail_early_swing_falling.txt", "tail_early_swing_rising.txt"])
def test_tail_counts_from_the_step(tmp_path, capsys, waveforms):
    assert printed(tmp_path, capsys, "tail", waveforms)[0] == "tail_overshoot_pct = 5.00"


def test_tail_settled_at_once(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "tail", "tail_immediate.txt")
    assert lines[0] == "tail_overshoot_pct = 0.00"
    assert lines[1].endswith("within 2 % of the change 0.00 us after the step")


def test_tail_least_change(tmp_path, capsys):
    assert printed(tmp_path, capsys, "tail", "tail_least_change.txt")[0] == "tail_overshoot_pct = 0.00"


@pytest.mark.parametrize("waveforms, message", [
    (None, "cannot read the waveforms"),
    ("tail_unsettled.txt", "D1 is still more than 2 % of its change from its final value 6.34 us after the step, "
                           "past half of its 7.00 us window"),
    ("tail_ringing.txt", "D1 is still more than 2 % of its change from its final value 6.88 us after the step"),
    ("tail_small_change.txt", "D1 moves by -0.0490 mV net, under 0.05 mV, so no percentage of it means anything"),
    ("tail_no_step.txt", "N has no step, it moves by 0.050 mV"),
    ("release_dip.txt", "a line before the header 'time v(n) v(xdut.d1)'"),
])
def test_tail_refused(tmp_path, capsys, waveforms, message):
    assert message in failure(tmp_path, capsys, "tail", waveforms)


# HOFF release, whose figures have no limit: the 0.1 mV band and the worst of both signs

def test_release_figures(tmp_path, capsys):
    lines = printed(tmp_path, capsys, "release", "release_dip.txt")
    assert lines[:2] == ["hoff_disturbance_mv = 4.000", "hoff_settle_us = 5.30"]
    assert lines[2] == ("OUT from 300.000 mV before the release to 299.980 mV, farthest -4.000 mV from its final "
                        "value 0.50 us after the release")
    assert "=" not in lines[2]


@pytest.mark.parametrize("waveforms, farthest", [
    ("release_rise_larger.txt", "+3.500"),
    ("release_dip_larger.txt", "-3.500"),
])
def test_release_worst_of_both_signs(tmp_path, capsys, waveforms, farthest):
    lines = printed(tmp_path, capsys, "release", waveforms)
    assert lines[:2] == ["hoff_disturbance_mv = 3.500", "hoff_settle_us = 3.33"]
    assert f"farthest {farthest} mV from its final value 1.00 us after the release" in lines[2]


# 0.101 mV off at 10 us keeps OUT outside the band until after it; 0.099 mV lets it settle at 7.82 us
@pytest.mark.parametrize("waveforms, settle", [
    ("release_band_past.txt", "8.10"),
    ("release_band_inside.txt", "5.82"),
])
def test_release_band(tmp_path, capsys, waveforms, settle):
    assert printed(tmp_path, capsys, "release", waveforms)[1] == f"hoff_settle_us = {settle}"


def test_release_inside_the_band_throughout(tmp_path, capsys):
    assert printed(tmp_path, capsys, "release", "release_quiet.txt")[:2] == [
        "hoff_disturbance_mv = 0.050", "hoff_settle_us = 0.00"]


@pytest.mark.parametrize("waveforms, message", [
    (None, "cannot read the waveforms"),
    ("release_unsettled.txt", "OUT is still more than 0.1 mV from its final value 49.00 us after the release, "
                              "past half of its 60.00 us window"),
    ("release_rising_hoff.txt", "HOFF goes from 0 to 1.2 V, which is no release"),
    ("release_no_change.txt", "HOFF goes from 1.2 to 1.2 V, which is no release"),
    ("tail_past.txt", "a line before the header 'time v(hoff) v(out)'"),
])
def test_release_refused(tmp_path, capsys, waveforms, message):
    assert message in failure(tmp_path, capsys, "release", waveforms)


# broken files, for both transients

def edited(tmp_path, transient, waveforms, edit):
    environ = run_case(tmp_path, transient, waveforms)
    path = tmp_path / FILES[transient]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return environ


def garble(lines):
    lines[4] = lines[4].replace("e-01", "e-0x", 1)
    return lines


def repeat_time(lines):
    lines[4] = lines[3].split()[0] + " " + " ".join(lines[4].split()[1:])
    return lines


def swap(lines):
    lines[3], lines[4] = lines[4], lines[3]
    return lines


def twice(lines):
    return lines + lines


def cut(lines):
    return lines[:3]


def short_row(lines):
    lines[5] = " ".join(lines[5].split()[:2])
    return lines


@pytest.mark.parametrize("transient, waveforms", [("tail", "tail_past.txt"), ("release", "release_dip.txt")])
@pytest.mark.parametrize("edit, message", [
    (garble, "e-0x is no number"),
    (swap, ":5: the time does not increase"),
    (repeat_time, ":5: the time does not increase"),
    (twice, "2 transients where one is expected"),
    (cut, "a transient with fewer than three samples"),
    (short_row, ":6: unparsed line"),
])
def test_broken_file(tmp_path, capsys, transient, waveforms, edit, message):
    environ = edited(tmp_path, transient, waveforms, edit)
    assert settling.main([transient], environ) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_empty_file(tmp_path, capsys):
    (tmp_path / "loop.txt").write_text("")
    assert settling.main(["tail"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no header 'time v(n) v(xdut.d1)'" in capsys.readouterr().err


@pytest.mark.parametrize("transient", ["tail", "release"])
def test_command_fails_without_run_folder(transient):
    result = subprocess.run([sys.executable, "-m", "punchgrid.settling", transient], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
