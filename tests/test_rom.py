import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from punchgrid import rom
from punchgrid.codes import checkerboard

CASES = Path(__file__).parent / "cases" / "rom"
ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "rom_pattern.sp"
SUPPLY = 1.2
TIMES = [0, 0.9e-6, 3e-6, 4e-6, 9e-6, 10e-6]
EXPECTED = dict(rom.latches(rom.load_tables(ROOT)))


def steady(moment):
    return -2e-9, -1e-9


def write_run(folder, start=(), end=(), currents=steady, times=TIMES, supply=SUPPLY):
    """A run in which every latch sits at its complement before the read and at its bit after it, less the
    nets given in start and end in volts."""
    start, end = dict(start), dict(end)
    lines = [" ".join(rom.COLUMNS)]
    for moment in times:
        values = [moment, supply, supply, 0.0]
        for net, bit in EXPECTED.items():
            values.append(start.get(net, supply * (1 - bit)) if moment < 3.5e-6 else end.get(net, supply * bit))
        values += currents(moment)
        assert len(values) == len(rom.COLUMNS)
        lines.append(" ".join(f"{value: .8e}" for value in values))
    path = Path(folder) / rom.WAVEFORMS
    path.write_text("\n".join(lines) + "\n")
    return {"SIGNOFF_DIR": str(folder)}


def edited(folder, line, old, new):
    path = Path(folder) / rom.WAVEFORMS
    lines = path.read_text().splitlines()
    assert old in lines[line - 1]
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def replaced(folder, line, column, value):
    path = Path(folder) / rom.WAVEFORMS
    lines = path.read_text().splitlines()
    words = lines[line - 1].split()
    words[rom.COLUMNS.index(column)] = f"{value:.8e}"
    lines[line - 1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def printed(capsys, environ):
    assert rom.main(["post"], environ) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and lines[2].startswith("slowest_write_ns = ") and "=" not in lines[3]
    return lines


def failure(capsys, environ, command="post"):
    assert rom.main([command], environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("rom: ") and captured.err.count("\n") == 1
    return captured.err


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# compare

def test_compare_equal():
    assert rom.compare(checkerboard(16, 4), checkerboard(16, 4)) == []


@pytest.mark.parametrize("node, bit", [(0, 0), (15, 3)])
def test_compare_one_wrong_bit(node, bit):
    latched = checkerboard(16, 4)
    latched[node][bit] = 1 - latched[node][bit]
    assert rom.compare(checkerboard(16, 4), latched) == [(node, bit, (node + bit) % 2, latched[node][bit])]


def test_compare_undecided_bit():
    latched = checkerboard(16, 4, inverse=True)
    latched[7][2] = None
    assert rom.compare(checkerboard(16, 4, inverse=True), latched) == [(7, 2, 0, None)]


@pytest.mark.parametrize("nodes", [15, 17])
def test_compare_table_of_other_length(nodes):
    with pytest.raises(rom.RomError, match=f"the table has {nodes} rows for an array of 16 nodes"):
        rom.compare(checkerboard(nodes, 4), checkerboard(16, 4))


def test_compare_row_of_other_length():
    table = checkerboard(16, 4)
    table[5] = [1, 0, 1]
    with pytest.raises(rom.RomError, match="the table row of node 5 has 3 bits where the array holds 4"):
        rom.compare(table, checkerboard(16, 4))


# good and wrong reads

def test_good_run(tmp_path, capsys):
    lines = printed(capsys, write_run(tmp_path))
    assert lines[:3] == ["read_errors = 0", "rom_current_na = 2.00", "slowest_write_ns = 2500.0"]
    assert lines[3] == ("every bit of both arrays reads as its table; the larger supply current is that of xones "
                        "with code 15, against 1.00 nA of xzeros with code 0; v(c0_0) is the slowest latch to "
                        "cross half the supply")


@pytest.mark.parametrize("net, volts, listed", [
    ("c0_0", SUPPLY, "wrong bits: checker node 0 bit 0 expected 0 at 1.200 V;"),
    ("i15_3", 0.0, "wrong bits: inverse node 15 bit 3 expected 1 at 0.000 V;"),
    ("c6_1", 0.6, "wrong bits: checker node 6 bit 1 expected 1 at 0.600 V;"),
])
def test_one_wrong_bit(tmp_path, capsys, net, volts, listed):
    lines = printed(capsys, write_run(tmp_path, end={net: volts}))
    assert lines[0] == "read_errors = 1"
    assert lines[3].startswith(listed)


def test_every_bit_wrong(tmp_path, capsys):
    flipped = {net: SUPPLY * (1 - bit) for net, bit in EXPECTED.items() if net[0] in "ci"}
    lines = printed(capsys, write_run(tmp_path, end=flipped))
    assert lines[0] == "read_errors = 128"
    assert lines[3].count(" expected ") == rom.LISTED and " and 120 more;" in lines[3]


@pytest.mark.parametrize("net, volts, errors", [
    ("c0_1", 0.9 * SUPPLY + 1e-4, 0),
    ("c0_1", 0.9 * SUPPLY - 1e-4, 1),
    ("c0_0", 0.1 * SUPPLY - 1e-4, 0),
    ("c0_0", 0.1 * SUPPLY + 1e-4, 1),
])
def test_levels(tmp_path, capsys, net, volts, errors):
    assert printed(capsys, write_run(tmp_path, end={net: volts}))[0] == f"read_errors = {errors}"


def test_levels_follow_the_supply(tmp_path, capsys):
    environ = write_run(tmp_path, end={"c0_1": 1.0}, supply=1.1)
    assert printed(capsys, environ)[0] == "read_errors = 0"


@pytest.mark.parametrize("before, volts", [(8.5e-6, "1.050"), (8e-6, "1.000")])
def test_read_between_samples(tmp_path, capsys, before, volts):
    # c0_1 falls from 1.2 V to 0.9 V at 9.5 us, so it is undecided at 9 us; from 8 us it is two thirds of the way
    times = [0, 0.9e-6, 3e-6, 4e-6, before, 9.5e-6, 10e-6]
    environ = write_run(tmp_path, end={"c0_1": 0.9}, times=times)
    replaced(tmp_path, 6, "v(c0_1)", SUPPLY)
    lines = printed(capsys, environ)
    assert lines[0] == "read_errors = 1"
    assert lines[3].startswith(f"wrong bits: checker node 0 bit 1 expected 1 at {volts} V;")


# supply current

@pytest.mark.parametrize("currents, figure, larger, smaller", [
    (lambda moment: (-3e-9, -1e-9), "3.00", "xones with code 15", "1.00 nA of xzeros"),
    (lambda moment: (-1e-9, -3e-9), "3.00", "xzeros with code 0", "1.00 nA of xones"),
])
def test_larger_current(tmp_path, capsys, currents, figure, larger, smaller):
    lines = printed(capsys, write_run(tmp_path, currents=currents))
    assert lines[1] == f"rom_current_na = {figure}"
    assert f"that of {larger}, against {smaller} with code {15 if 'xones' in smaller else 0};" in lines[3]


# write times

@pytest.mark.parametrize("late, other", [("c0_0", "i0_1"), ("i0_1", "c0_0")])
def test_slowest_write_picks_the_later_latch(tmp_path, capsys, late, other):
    # every latch flips between the samples at 3 and 4 us, the late one only between 4 and 5 us; both
    # latches are written by the precharge, so the late one is the slowest of all
    assert EXPECTED[late] == EXPECTED[other] == 0
    times = [0, 0.9e-6, 3e-6, 4e-6, 5e-6, 9e-6, 10e-6]
    environ = write_run(tmp_path, times=times)
    bit = EXPECTED[late]
    replaced(tmp_path, 5, f"v({late})", SUPPLY * (1 - bit))
    lines = printed(capsys, environ)
    written = 4.5e-6 - (rom.EVALUATE[0] if bit else rom.PRECHARGE[0])
    assert lines[2] == f"slowest_write_ns = {1e9 * written:.1f}"
    assert lines[3].endswith(f"v({late}) is the slowest latch to cross half the supply")


def test_write_time_interpolates():
    # a latch written high by the read edge at 3 us, crossing 0.6 V a quarter of the way from 3.01 to 3.05 us
    waveforms = rom.Waveforms(Path("run"), [0, 3.01e-6, 3.05e-6, 10e-6],
                              {"v(x)": [0.0, 0.0, 2.4, 1.2], "v(y)": [1.2, 1.2, 1.2, 1.2]})
    assert rom.write_time(waveforms, "x", 1, 1.2) == pytest.approx(20e-9)
    assert rom.write_time(waveforms, "y", 0, 1.2) is None
    with pytest.raises(rom.RomError, match=r"run: v\(y\) is on the side of its bit 1 at 0.9 us, before the read cycle"):
        rom.write_time(waveforms, "y", 1, 1.2)


def test_write_before_its_edge(tmp_path, capsys):
    # c0_1 holds a 1 and flips during the precharge, from 0 V at 0.9 us to 1.2 V at 1.5 us, so it sits on its bit
    # at its writing edge and reads right
    environ = write_run(tmp_path, times=[0, 0.9e-6, 1.5e-6, 3e-6, 4e-6, 9e-6, 10e-6])
    replaced(tmp_path, 4, "v(c0_1)", SUPPLY)
    replaced(tmp_path, 5, "v(c0_1)", SUPPLY)
    assert ("rom_pattern.txt: v(c0_1) crosses half the supply towards its bit 1 at 1.200 us, before the edge at 3 us "
            "that writes it\n") in failure(capsys, environ)


def test_write_after_the_read_is_no_write(tmp_path, capsys):
    # c0_0 holds a 0 and falls only between 9 and 10 us, after the read, so it reads wrong and is not timed
    environ = write_run(tmp_path, end={"c0_0": SUPPLY})
    replaced(tmp_path, 7, "v(c0_0)", 0.0)
    lines = printed(capsys, environ)
    assert lines[0] == "read_errors = 1" and lines[2] == "slowest_write_ns = 2500.0"
    assert lines[3].startswith("wrong bits: checker node 0 bit 0 expected 0 at 1.200 V;")
    assert lines[3].endswith("v(c0_2) is the slowest latch to cross half the supply")


def test_current_window(tmp_path, capsys):
    # the current falls from -2 nA at 8.5 us to -4 nA at 9.5 us and stays, so it is 3.75 nA on average from 9 to 10 us
    def currents(moment):
        ones = {8.5e-6: -2e-9, 9.5e-6: -4e-9, 10e-6: -4e-9}.get(moment, -100e-9)
        return ones, -1e-9

    environ = write_run(tmp_path, currents=currents, times=[0, 0.9e-6, 3e-6, 4e-6, 8.5e-6, 9.5e-6, 10e-6])
    assert printed(capsys, environ)[1] == "rom_current_na = 3.75"


# states that the read cannot be judged from

@pytest.mark.parametrize("net, volts, message", [
    ("c0_1", SUPPLY, "v(c0_1) is at 1.200 V at 0.9 us, before the read cycle, not at the complement of its bit 1"),
    ("i3_0", 0.6, "v(i3_0) is at 0.600 V at 0.9 us, before the read cycle, not at the complement of its bit 0"),
    ("o2", SUPPLY, "v(o2) is at 1.200 V at 0.9 us, before the read cycle, not at the complement of its bit 1"),
    ("z0", 0.0, "v(z0) is at 0.000 V at 0.9 us, before the read cycle, not at the complement of its bit 0"),
])
def test_latch_not_at_its_complement(tmp_path, capsys, net, volts, message):
    assert f"rom_pattern.txt: {message}\n" in failure(capsys, write_run(tmp_path, start={net: volts}))


def test_many_latches_not_at_their_complement(tmp_path, capsys):
    environ = write_run(tmp_path, start={net: SUPPLY * bit for net, bit in EXPECTED.items()})
    message = failure(capsys, environ)
    assert "v(c0_0) is at 0.000 V" in message and message.endswith(", and 135 more latches\n")


@pytest.mark.parametrize("net, volts, message", [
    ("o3", 0.0, "xones holds code 15 and its v(o3) is at 0.000 V at 9 us"),
    ("o0", 0.6, "xones holds code 15 and its v(o0) is at 0.600 V at 9 us"),
    ("z1", SUPPLY, "xzeros holds code 0 and its v(z1) is at 1.200 V at 9 us"),
])
def test_single_rom_reads_wrong(tmp_path, capsys, net, volts, message):
    assert message in failure(capsys, write_run(tmp_path, end={net: volts}))


# broken runs

def test_missing_file(tmp_path, capsys):
    assert f"cannot read the waveforms {tmp_path / rom.WAVEFORMS}: No such file" in failure(capsys, {"SIGNOFF_DIR": str(tmp_path)})


def test_missing_column(tmp_path, capsys):
    environ = write_run(tmp_path)
    path = tmp_path / rom.WAVEFORMS
    column = rom.COLUMNS.index("v(i7_2)")
    lines = [" ".join(word for index, word in enumerate(line.split()) if index != column)
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert "rom_pattern.txt:1: the header has no column v(i7_2)\n" in failure(capsys, environ)


def test_garbled_number(tmp_path, capsys):
    environ = write_run(tmp_path)
    edited(tmp_path, 3, " 1.20000000e+00", " 1.2000O000e+00")
    assert "rom_pattern.txt:3: 1.2000O000e+00 is no number" in failure(capsys, environ)


def test_short_line(tmp_path, capsys):
    environ = write_run(tmp_path)
    edited(tmp_path, 4, "-2.00000000e-09 -1.00000000e-09", "-2.00000000e-09")
    assert "rom_pattern.txt:4: unparsed line" in failure(capsys, environ)


def test_two_runs(tmp_path, capsys):
    environ = write_run(tmp_path)
    path = tmp_path / rom.WAVEFORMS
    path.write_text(path.read_text() * 2)
    assert "rom_pattern.txt: 2 runs where one is expected" in failure(capsys, environ)


@pytest.mark.parametrize("times", [[0, 0.9e-6, 3e-6, 2e-6, 9e-6, 10e-6], [0, 0.9e-6, 3e-6, 3e-6, 9e-6, 10e-6]])
def test_time_not_increasing(tmp_path, capsys, times):
    environ = write_run(tmp_path, times=times)
    assert "rom_pattern.txt:5: the time does not increase" in failure(capsys, environ)


@pytest.mark.parametrize("times, message", [
    ([0, 0.9e-6, 3e-6, 4e-6, 9e-6, 9.99e-6], "the run ends at 9.990 us, before 10 us"),
    ([0, 0.9e-6, 3e-6, 4e-6, 8e-6], "the run ends at 8.000 us, before 10 us"),
    ([1e-6, 3e-6, 4e-6, 9e-6, 10e-6], "the run starts at 1.000 us, after the start check at 0.9 us"),
])
def test_run_too_short(tmp_path, capsys, times, message):
    assert f"rom_pattern.txt: {message}\n" in failure(capsys, write_run(tmp_path, times=times))


def test_no_supply(tmp_path, capsys):
    assert "rom_pattern.txt: v(vdd) is 0.000 V at 0.9 us" in failure(capsys, write_run(tmp_path, supply=0.0))


def test_table_refused(tmp_path, capsys, monkeypatch):
    (tmp_path / "codes").mkdir()
    shutil.copy(ROOT / "codes" / "rnet16_rom_checker.csv", tmp_path / "codes")
    shutil.copy(CASES / "inverse_wrong_node.csv", tmp_path / "codes" / "rnet16_rom_inverse.csv")
    environ = write_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    message = "rom: codes/rnet16_rom_inverse.csv:4: node '3' where node 2 is expected\n"
    assert failure(capsys, environ) == message
    assert failure(capsys, {}, "deck") == message


def test_command_fails_without_run_folder():
    result = subprocess.run([sys.executable, "-m", "punchgrid.rom", "post"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "rom: SIGNOFF_DIR is not set\n"


# deck

def test_committed_deck():
    assert DECK.read_text() == rom.deck_text(rom.load_tables(ROOT))


def test_deck_command():
    result = subprocess.run([sys.executable, "-m", "punchgrid.rom", "deck"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout == DECK.read_text()


def test_deck_title():
    title = DECK.read_text().splitlines()[0]
    assert not title.startswith(("*", "."))
    for word in ("python3 -m punchgrid.rom deck", "codes/rnet16_rom_checker.csv", "codes/rnet16_rom_inverse.csv"):
        assert word in title


def cards():
    text = DECK.read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines()[1:] if line and not line.startswith("*")]


def test_initial_conditions_are_the_complements():
    found = {}
    for words in cards():
        if words[0] == ".ic":
            for word in words[1:]:
                net, level = re.fullmatch(r"v\((\w+)\)=(\S+)", word).groups()
                assert net not in found
                found[net] = level
    assert found["c0_0"] == "{vdd}" and found["c0_1"] == "0" and found["c15_3"] == "{vdd}"
    assert found["i0_0"] == "0" and found["i15_3"] == "0" and found["i15_2"] == "{vdd}"
    assert [found[f"o{bit}"] for bit in range(4)] == ["0"] * 4
    assert [found[f"z{bit}"] for bit in range(4)] == ["{vdd}"] * 4
    assert found == {net: "0" if bit else "{vdd}" for net, bit in EXPECTED.items()}


def test_deck_writes_every_column():
    written = [words for words in cards() if words[0] == "wrdata"]
    assert len(written) == 1
    assert written[0][1:] == [rom.WAVEFORMS, *rom.COLUMNS[1:]]


def test_deck_instances():
    instances = {words[0]: words for words in cards() if words[0].startswith("x")}
    assert instances["xchecker"] == ["xchecker", "vdd", "0", "pre_n", "read",
                                     *(f"c{node}_{bit}" for node in range(16) for bit in range(4)), "rnet16_rom_checker"]
    assert instances["xinverse"][4:6] == ["read", "i0_0"] and instances["xinverse"][-2:] == ["i15_3", "rnet16_rom_inverse"]
    assert instances["xones"][5:] == ["o0", "o1", "o2", "o3", *["ob0", "ob1", "ob2", "ob3"] * 2, "rnet16_rom"]
