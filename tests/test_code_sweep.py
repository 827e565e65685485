import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from line_edits import edit_lines

from punchgrid import code_sweep

CASES = Path(__file__).parent / "cases" / "code_sweep"
ROOT = Path(__file__).parent.parent


def run_case(tmp_path, table):
    if table is not None:
        shutil.copy(CASES / table, tmp_path / "code_sweep.txt")
    return {"SIGNOFF_DIR": str(tmp_path)}


def edited(tmp_path, table, changes):
    environ = run_case(tmp_path, table)
    edit_lines(tmp_path / "code_sweep.txt", changes)
    return environ


def printed(capsys, environ):
    assert code_sweep.main([], environ) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    return captured.out.splitlines()


def failure(capsys, environ):
    assert code_sweep.main([], environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("code_sweep: ") and captured.err.count("\n") == 1
    return captured.err


def figure(lines, name):
    return float(next(line for line in lines if line.startswith(f"{name} = ")).split(" = ")[1])


# hand values

def test_binary_weights(tmp_path, capsys):
    lines = printed(capsys, run_case(tmp_path, "binary.txt"))
    assert lines == [
        "g0_ns = 1.00",
        "g15_ns = 31.00",
        "g_ratio = 31.00",
        "g_weight_error_pct = 0.00",
        "weight error largest at code 1, where G/G0 is 3.000 against a weight of 3, "
        "and G rises at every code step",
    ]


@pytest.mark.parametrize("errors", [
    {3: 0.021, 7: -0.047, 11: 0.033, 14: -0.012},
    {1: -0.004, 2: 0.0125, 15: -0.0832},
    {4: 0.06, 5: 0.061, 6: -0.0605},
])
def test_weight_error_by_hand(tmp_path, capsys, errors):
    g0 = 1.7e-9
    rows = [" code            g              "]
    for code in range(16):
        conductance = g0 * (1 + 2 * code) * (1 + errors.get(code, 0))
        rows.append(f"{code: .8e} {conductance: .8e} ")
    (tmp_path / "code_sweep.txt").write_text("\n".join(rows) + "\n")
    lines = printed(capsys, {"SIGNOFF_DIR": str(tmp_path)})

    largest = max(errors, key=lambda code: abs(errors[code]))
    assert figure(lines, "g_weight_error_pct") == round(100 * abs(errors[largest]), 2)
    assert figure(lines, "g0_ns") == 1.70
    assert figure(lines, "g_ratio") == round(31 * (1 + errors.get(15, 0)), 2)
    assert lines[4].startswith(f"weight error largest at code {largest}, where G/G0 is "
                               f"{(1 + 2 * largest) * (1 + errors[largest]):.3f} against a weight of "
                               f"{1 + 2 * largest}, ")


# limits

@pytest.mark.parametrize("table, figures", [
    ("ratio_past.txt", ["g0_ns = 2.00", "g15_ns = 49.98", "g_ratio = 24.99", "g_weight_error_pct = 19.39"]),
    ("ratio_inside.txt", ["g0_ns = 2.00", "g15_ns = 50.02", "g_ratio = 25.01", "g_weight_error_pct = 19.32"]),
    ("error_inside.txt", ["g0_ns = 1.00", "g15_ns = 31.00", "g_ratio = 31.00", "g_weight_error_pct = 14.99"]),
    ("error_past.txt", ["g0_ns = 1.00", "g15_ns = 31.00", "g_ratio = 31.00", "g_weight_error_pct = 15.01"]),
])
def test_limit(tmp_path, capsys, table, figures):
    assert printed(capsys, run_case(tmp_path, table))[:4] == figures


@pytest.mark.parametrize("table, where", [
    ("ratio_past.txt", "code 15, where G/G0 is 24.990 against a weight of 31,"),
    ("ratio_inside.txt", "code 15, where G/G0 is 25.010 against a weight of 31,"),
    ("error_inside.txt", "code 5, where G/G0 is 12.649 against a weight of 11,"),
    ("error_past.txt", "code 5, where G/G0 is 12.651 against a weight of 11,"),
])
def test_limit_named(tmp_path, capsys, table, where):
    assert printed(capsys, run_case(tmp_path, table))[4].startswith(f"weight error largest at {where}")


# largest weight error at either end

@pytest.mark.parametrize("table, line", [
    ("low_worst.txt", "weight error largest at code 1, where G/G0 is 3.150 against a weight of 3, "
                      "and G rises at every code step"),
    ("high_worst.txt", "weight error largest at code 12, where G/G0 is 23.750 against a weight of 25, "
                       "and G rises at every code step"),
])
def test_largest_weight_error(tmp_path, capsys, table, line):
    lines = printed(capsys, run_case(tmp_path, table))
    assert figure(lines, "g_weight_error_pct") == 5.00
    assert lines[4] == line


# a step that does not rise is a figure

def test_falling_step(tmp_path, capsys):
    # G falls at codes 8 and 12, and the first one is named
    lines = printed(capsys, run_case(tmp_path, "falls.txt"))
    assert lines == [
        "g0_ns = 1.00",
        "g15_ns = 31.00",
        "g_ratio = 31.00",
        "g_weight_error_pct = 12.35",
        "weight error largest at code 8, where G/G0 is 14.900 against a weight of 17, "
        "and G first fails to rise at code 8 (14.90 nS after 15.00 nS)",
    ]


@pytest.mark.parametrize("table, fall", [
    ("first_code_falls.txt", "code 1 (0.90 nS after 1.00 nS)"),
    ("last_code_falls.txt", "code 15 (28.50 nS after 29.00 nS)"),
])
def test_fall_at_either_end(tmp_path, capsys, table, fall):
    lines = printed(capsys, run_case(tmp_path, table))
    assert lines[4].endswith(f"and G first fails to rise at {fall}")


def test_flat_step(tmp_path, capsys):
    environ = edited(tmp_path, "binary.txt", {11: ("1.90000000e-08", "1.70000000e-08")})
    lines = printed(capsys, environ)
    assert figure(lines, "g_weight_error_pct") == 10.53
    assert lines[4].endswith("and G first fails to rise at code 9 (17.00 nS after 17.00 nS)")


# broken inputs

@pytest.mark.parametrize("table, message", [
    (None, "cannot read the transconductance table"),
    ("empty.txt", "code_sweep.txt: no header 'code g'"),
    ("wrong_header.txt", "code_sweep.txt:1: a line before the header 'code g'"),
    ("garbled.txt", "code_sweep.txt:8: 1.3000O000e-08 is no number"),
    ("missing_column.txt", "code_sweep.txt:8: unparsed line: 6.00000000e+00"),
    ("fifteen_rows.txt", "code_sweep.txt:1: 15 rows where the codes 0 to 15 need 16"),
    ("seventeen_rows.txt", "code_sweep.txt:1: 17 rows where the codes 0 to 15 need 16"),
    ("out_of_order.txt", "code_sweep.txt:6: code 5 where 4 is expected"),
    ("zero.txt", "code_sweep.txt:5: G is 0 S at code 3, not positive"),
    ("negative.txt", "code_sweep.txt:12: G is -2.1e-08 S at code 10, not positive"),
    ("nan.txt", "code_sweep.txt:9: nan is not finite"),
    ("two_tables.txt", "code_sweep.txt: 2 tables, exactly one is expected"),
])
def test_broken_table(tmp_path, capsys, table, message):
    assert message in failure(capsys, run_case(tmp_path, table))


@pytest.mark.parametrize("line, old, new, message", [
    (4, "2.00000000e+00", "2.50000000e+00", "code_sweep.txt:4: code 2.5 where 2 is expected"),
    (17, " 3.10000000e-08", " inf", "code_sweep.txt:17: inf is not finite"),
    (2, "1.00000000e-09", "1.00000000e-320", "code_sweep.txt: G(15)/G(0) is not finite"),
    (2, "1.00000000e-09", "1.00000000e+300", "code_sweep.txt: G(0) in nS is not finite"),
])
def test_edited_table_refused(tmp_path, capsys, line, old, new, message):
    environ = edited(tmp_path, "binary.txt", {line: (old, new)})
    assert message in failure(capsys, environ)


def test_expected_header():
    assert code_sweep.HEADER == ["code", "g"]


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.code_sweep"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "code_sweep: SIGNOFF_DIR is not set\n"
