import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import headroom, spicefiles

CASES = Path(__file__).parent / "cases" / "headroom"
ROOT = Path(__file__).parent.parent


def run_case(tmp_path, log, netlist="cells.spice", temperature="27", deck="run.sp"):
    shutil.copy(CASES / deck, tmp_path / "run.sp")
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


def environ_failure(capsys, environ):
    assert headroom.main(environ) == 1
    return capsys.readouterr().err


def case_circuit(netlist):
    return spicefiles.read_circuit((CASES / "run.sp").read_text(), (CASES / netlist).read_text())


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


# an extracted chain can be written from its drain end, with fingers turned round
@pytest.mark.parametrize("netlist, log", [
    ("stack_backward.spice", "stack_past.txt"),
    ("stack_flipped.spice", "stack_flipped_past.txt"),
    ("stack_backward_flipped.spice", "stack_flipped_past.txt"),
])
def test_stack_takes_its_source_end_finger(tmp_path, netlist, log):
    worst = worst_of(tmp_path, log, netlist=netlist)
    assert sorted(finger.path for finger in worst.stack.fingers) == ["xs_0", "xs_1", "xs_2"]
    assert worst.vds == pytest.approx(0.2495)
    assert worst.overdrive == pytest.approx(0.20)
    assert 1000 * worst.margin == pytest.approx(-0.5, abs=1e-6)


def test_resistor_pieces_join_a_stack(tmp_path):
    worst = worst_of(tmp_path, "stack_past.txt", netlist="extracted.spice")
    assert [finger.path for finger in worst.stack.fingers] == ["xs_0", "xs_1", "xs_2"]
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
    ("not_finite.txt", "nan is not finite"),
    ("unlabelled_point.txt", "a point line without its input voltage"),
    ("no_vth_row.txt", "have no vth row"),
    ("listed_twice.txt", "device m.xdut.xn.msky130_fd_ twice at one point"),
    ("cut_after_first_point.txt", "points 0.20 where the deck sweeps 0.20, 0.40"),
])
def test_broken_log(tmp_path, capsys, case, message):
    assert message in failure(tmp_path, capsys, case)


@pytest.mark.parametrize("line, before", [
    ("Error: no such vector vn#branch", "headroom point 0.20"),
    ("Warning: singular matrix:  check node s_1", "headroom point 0.20"),
    ("warning, can't find model nlowvt_model", "headroom point 0.40"),
    ("ERROR: (internal)  unknown device", "headroom point 0.40"),
    ("Fatal error: out of memory", "Note: Simulation executed"),
    ("doAnalyses: iteration limit reached", "No. of Data Rows"),
    ("op simulation(s) aborted", "No. of Data Rows"),
])
def test_simulator_message_outside_tables(tmp_path, capsys, line, before):
    environ = run_case(tmp_path, "comfortable.txt")
    log = tmp_path / "run.log"
    text = log.read_text()
    assert before in text
    log.write_text(text.replace(before, f"{line}\n{before}", 1))
    assert line in environ_failure(capsys, environ)


@pytest.mark.parametrize("deck, message", [
    ("no_loop.sp", "no foreach loop echoes 'headroom point'"),
    ("sweep_reversed.sp", "points 0.20, 0.40 where the deck sweeps 0.40, 0.20"),
    ("foreign.sp", "the deck instantiates no cell of the netlist"),
])
def test_broken_deck(tmp_path, capsys, deck, message):
    assert message in failure(tmp_path, capsys, "comfortable.txt", deck=deck)


def test_sweep_of_nested_loops():
    labels = spicefiles.sweep((CASES / "two_codes.sp").read_text(), "two_codes.sp")
    assert labels == ["0 0.20", "0 0.40", "3 0.20", "3 0.40"]


@pytest.mark.parametrize("netlist, message", [
    ("short_m_card.spice", "transistor card with fewer than four nodes: mn out a vss"),
    ("short_x_card.spice", "xn: sky130_fd_pr__nfet_01v8_lvt with 3 nodes instead of four"),
])
def test_broken_netlist(tmp_path, capsys, netlist, message):
    assert message in failure(tmp_path, capsys, "comfortable.txt", netlist=netlist)


def test_series_ring_without_end():
    transistors, held = case_circuit("ring.spice")["xdut"]
    with pytest.raises(headroom.HeadroomError, match="fingers in series with no end: xl_0, xl_1"):
        headroom.stacks(transistors, held)


def test_cut_name_fitting_two_transistors():
    with pytest.raises(spicefiles.SpiceFileError, match="m.xdut.xcascodeleft_0 fits 2 transistors"):
        spicefiles.match_names(["m.xdut.xcascodeleft_0"], case_circuit("long_names.spice"))


def test_short_name_is_whole():
    matched = spicefiles.match_names(["m.xdut.m10", "m.xdut.m1"], case_circuit("short_names.spice"))
    assert matched == {"m.xdut.m1": ("xdut", "m1"), "m.xdut.m10": ("xdut", "m10")}


def test_missing_netlist(tmp_path, capsys):
    environ = run_case(tmp_path, "comfortable.txt")
    (tmp_path / "cells.spice").unlink()
    assert "cannot read the netlist" in environ_failure(capsys, environ)


def test_missing_deck(tmp_path, capsys):
    environ = run_case(tmp_path, "comfortable.txt")
    (tmp_path / "run.sp").unlink()
    assert "cannot read the deck" in environ_failure(capsys, environ)


def test_netlist_variable_unset(tmp_path, capsys):
    environ = run_case(tmp_path, "comfortable.txt")
    del environ["SIGNOFF_NETLIST"]
    assert "SIGNOFF_NETLIST is not set" in environ_failure(capsys, environ)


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


# stacks in triode by design

def triode_printed(tmp_path, capsys, sides, log="triode.txt", netlist="triode.spice", deck="triode.sp"):
    arguments = [word for side in sides for word in ("--triode", side)]
    assert headroom.main(run_case(tmp_path, log, netlist=netlist, deck=deck), arguments) == 0
    return capsys.readouterr().out.splitlines()


def triode_failure(tmp_path, capsys, sides, log="triode.txt", netlist="triode.spice", deck="triode.sp"):
    arguments = [word for side in sides for word in ("--triode", side)]
    assert headroom.main(run_case(tmp_path, log, netlist=netlist, deck=deck), arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("headroom: ") and captured.err.count("\n") == 1
    return captured.err


def test_triode_stack_limits_when_judged(tmp_path, capsys):
    lines = triode_printed(tmp_path, capsys, [])
    assert lines[0] == "min_margin_mv = -749.70"
    assert lines[1].startswith("limiting device xl_0 and 2 more in series (sky130_fd_pr__nfet_03v3_nvt, n to ml, ")
    assert len(lines) == 2


@pytest.mark.parametrize("sides, figure, device, left_out", [
    (["n:ml"], "-749.60", "xm_0 and 1 more", "xdut n to ml (3 fingers)"),
    (["n:ml", "n:mr"], "100.00", "xr", "xdut n to ml (3 fingers), xdut n to mr (2 fingers)"),
])
def test_triode_stack_left_out(tmp_path, capsys, sides, figure, device, left_out):
    lines = triode_printed(tmp_path, capsys, sides)
    assert lines[0] == f"min_margin_mv = {figure}"
    assert lines[1].startswith(f"limiting device {device} ")
    assert lines[2] == f"left out as triode by design: {left_out}"
    assert "=" not in lines[2]


@pytest.mark.parametrize("sides", [["ml:n", "mr:n"], ["MR:N", "n:ml"]])
def test_triode_nets_in_either_order(tmp_path, capsys, sides):
    lines = triode_printed(tmp_path, capsys, sides)
    assert lines[:2] == triode_printed(tmp_path, capsys, ["n:ml", "n:mr"])[:2]
    assert lines[2].startswith(f"left out as triode by design: xdut {sides[0].lower().replace(':', ' to ')} ")


# leaving out a stack that is not the worst changes nothing
@pytest.mark.parametrize("sides, log, netlist, deck", [
    (["vdd:b"], "comfortable.txt", "cells.spice", "run.sp"),
    (["f:vdd"], "comfortable.txt", "cells.spice", "run.sp"),
    (["vdd:f"], "triode.txt", "triode.spice", "triode.sp"),
    (["n:mr"], "triode.txt", "triode.spice", "triode.sp"),
])
def test_triode_stack_not_the_worst(tmp_path, capsys, sides, log, netlist, deck):
    judged = triode_printed(tmp_path, capsys, [], log=log, netlist=netlist, deck=deck)
    lines = triode_printed(tmp_path, capsys, sides, log=log, netlist=netlist, deck=deck)
    assert lines[:2] == judged
    assert len(lines) == 3


@pytest.mark.parametrize("sides, message", [
    (["n"], "triode stack n is not two different nets written FROM:TO"),
    (["n:ml:mr"], "triode stack n:ml:mr is not two different nets"),
    (["n:n"], "triode stack n:n is not two different nets"),
    ([":ml"], "triode stack :ml is not two different nets"),
    (["n:ml", "N:ML"], "triode stack N:ML is named twice"),
    (["n:ml", "ml:n"], "triode stack ml:n is named twice"),
    (["n:out"], "no stack of transistors joins n and out"),
    (["n:l_1"], "no stack of transistors joins n and l_1"),
])
def test_bad_triode_stack(tmp_path, capsys, sides, message):
    assert message in triode_failure(tmp_path, capsys, sides)


# a side that several stacks join leaves every one of them out, and the line says how many
def test_triode_stack_in_two_instances(tmp_path, capsys):
    judged = triode_printed(tmp_path, capsys, [], log="triode_two_probes.txt", deck="triode_two_probes.sp")
    assert judged[0] == "min_margin_mv = -749.70"
    lines = triode_printed(tmp_path, capsys, ["n:ml"], deck="triode_two_probes.sp", log="triode_two_probes.txt")
    assert lines[0] == "min_margin_mv = -749.60"
    assert lines[2] == "left out as triode by design: n to ml (2 stacks: xdut 3 fingers, xtwo 3 fingers)"


def test_nothing_left_but_triode_stacks(tmp_path, capsys):
    lines = triode_printed(tmp_path, capsys, ["n:ml"], log="triode_only.txt", netlist="triode_only.spice")
    assert lines[1].startswith("limiting device xm_0 ")
    message = triode_failure(tmp_path, capsys, ["n:ml", "n:mr"], log="triode_only.txt", netlist="triode_only.spice")
    assert "no transistor to judge once the triode stacks are left out" in message


def test_command_takes_triode_stacks(tmp_path):
    environ = run_case(tmp_path, "triode.txt", netlist="triode.spice", deck="triode.sp")
    result = subprocess.run([sys.executable, "-m", "punchgrid.headroom", "--triode", "n:ml", "--triode=n:mr"],
                            cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", **environ},
                            timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "min_margin_mv = 100.00"


# legs switched off by the code

def off_run(tmp_path, capsys, nets, log="reversed_past.txt"):
    arguments = [word for net in nets for word in ("--off", net)]
    code = headroom.main(run_case(tmp_path, log), arguments)
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_off_leg_left_out(tmp_path, capsys):
    _, judged, _ = off_run(tmp_path, capsys, [])
    assert judged[1].startswith("limiting device xr ")
    code, lines, _ = off_run(tmp_path, capsys, ["e"])
    assert code == 0
    assert not lines[1].startswith("limiting device xr ")
    assert lines[-1] == "left out as switched off: e (1 stack)"


@pytest.mark.parametrize("nets, message", [
    (["nowhere"], "no stack of transistors ends on nowhere"),
    (["e", "E"], "an --off net is named twice"),
])
def test_off_refused(tmp_path, capsys, nets, message):
    code, lines, err = off_run(tmp_path, capsys, nets)
    assert code == 1 and lines == [] and message in err


def test_cell_defined_in_the_deck(tmp_path):
    deck = (CASES / "run.sp").read_text().replace(".include cells.spice\n", (CASES / "cells.spice").read_text())
    circuit = spicefiles.read_circuit(deck, "* no cells\n")
    assert set(circuit) == {"xdut"}
    assert {transistor.path for transistor in circuit["xdut"][0]} == {
        transistor.path for transistor in case_circuit("cells.spice")["xdut"][0]}


def test_cell_defined_twice(tmp_path):
    deck = (CASES / "run.sp").read_text() + (CASES / "cells.spice").read_text()
    with pytest.raises(spicefiles.SpiceFileError, match="the cell probe is defined both in the deck and in the netlist"):
        spicefiles.read_circuit(deck, (CASES / "cells.spice").read_text())


# a transmission gate of two stacks and a diode-connected stack, in one cell

def gate_run(tmp_path, capsys, arguments):
    code = headroom.main(run_case(tmp_path, "gate.txt", netlist="gate.spice", deck="gate.sp"), arguments)
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


@pytest.mark.parametrize("arguments, figure, device", [
    ([], "-250.00", "xt_0 and 2 more in series (sky130_fd_pr__nfet_03v3_nvt, vg to out, "),
    (["--triode", "vg:pg"], "-250.00", "xt_0 and 2 more in series "),
    (["--diode", "vg:out"], "-149.95", "xsp (sky130_fd_pr__pfet_01v8_lvt, vg to pg, gate h) at input 0.40 V"),
    (["--diode", "out:vg", "--triode", "pg:vg"], "100.00", "xn "),
])
def test_gate_and_diode_left_out(tmp_path, capsys, arguments, figure, device):
    code, lines, _ = gate_run(tmp_path, capsys, arguments)
    assert code == 0
    assert lines[0] == f"min_margin_mv = {figure}"
    assert lines[1].startswith(f"limiting device {device}")


def test_both_gate_stacks_left_out(tmp_path, capsys):
    # the nfet of the gate is the worst at 0.20 V and the pfet at 0.40 V, so each would show if it were kept
    _, lines, _ = gate_run(tmp_path, capsys, ["--diode", "vg:out"])
    assert lines[1].startswith("limiting device xsp ")
    _, lines, _ = gate_run(tmp_path, capsys, ["--diode", "vg:out", "--triode", "vg:pg"])
    assert lines[0] == "min_margin_mv = 100.00"
    assert lines[2] == "left out as triode by design: vg to pg (2 stacks: xdut 1 finger, xdut 1 finger)"
    assert lines[3] == "left out as diode-connected bias stacks, VDS = VGS: xdut vg to out (3 fingers)"
    assert len(lines) == 4


# the walk may start a diode stack at either end, and the gate counts on either
def test_diode_walked_from_its_source(tmp_path, capsys):
    environ = run_case(tmp_path, "gate.txt", netlist="gate_reversed.spice", deck="gate.sp")
    assert headroom.main(environ, []) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith(
        "limiting device xt_2 and 2 more in series (sky130_fd_pr__nfet_03v3_nvt, out to vg, ")
    assert headroom.main(environ, ["--diode", "vg:out"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "min_margin_mv = -149.95"
    assert lines[2] == "left out as diode-connected bias stacks, VDS = VGS: xdut vg to out (3 fingers)"


@pytest.mark.parametrize("arguments, message", [
    (["--diode", "vg:pg"], "the stack xdut vg to pg is not diode-connected: its gate is on hn"),
    (["--diode", "e:vss"], "the stack xdut e to vss is not diode-connected: its gate is on a"),
    (["--diode", "vg:nowhere"], "no stack of transistors joins vg and nowhere"),
    (["--diode", "vg"], "diode stack vg is not two different nets written FROM:TO"),
    (["--diode", "vg:out", "--diode", "OUT:VG"], "diode stack OUT:VG is named twice"),
    (["--diode", "vg:out", "--triode", "out:vg"], "vg:out is named both as a triode and as a diode stack"),
    (["--diode", "vg:out", "--triode", "vg:pg", "--triode", "vss:e"],
     "no transistor to judge once the triode stacks are left out"),
])
def test_diode_refused(tmp_path, capsys, arguments, message):
    code, lines, err = gate_run(tmp_path, capsys, arguments)
    assert code == 1 and lines == []
    assert err.startswith("headroom: ") and message in err


def test_command_takes_diode_stacks(tmp_path):
    environ = run_case(tmp_path, "gate.txt", netlist="gate.spice", deck="gate.sp")
    result = subprocess.run([sys.executable, "-m", "punchgrid.headroom", "--diode=vg:out", "--triode", "vg:pg"],
                            cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", **environ},
                            timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "min_margin_mv = 100.00"
