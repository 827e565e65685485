import re
from pathlib import Path

import pytest

from punchgrid import build
from punchgrid.cells import rom
from punchgrid.cells.lines import PITCH
from punchgrid.codes import CodeTableError, checkerboard
from punchgrid.devices import ParameterError
from punchgrid.primitives.chain import chain
from punchgrid.primitives.rom_bit import rom_bit

ROOT = Path(__file__).parent.parent


def devices_of(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X") and "sky130_fd_pr__" in line]


def inside(inner, outer):
    return outer.x0 <= inner.x0 and inner.x1 <= outer.x1 and outer.y0 <= inner.y0 and inner.y1 <= outer.y1


# chain

def test_chain_fingers_follow_the_nets():
    primitive = chain("c", "nfet_01v8_lvt", 0.42, 0.35, ["A", "M", "C"], ["G1", "G2"])
    assert primitive.ports == ["A", "M", "C", "G1", "G2", "B"]
    lines = devices_of(primitive.spice)
    assert [words[1:4] for words in lines] == [["A", "G1", "M"], ["M", "G2", "C"]]
    strips = [primitive.pins[f"strip{index}"][0] for index in range(3)]
    assert strips[1].x0 - strips[0].x0 == strips[2].x0 - strips[1].x0 == 350 + 2 * 145
    gates = [primitive.pins[f"gate{index}"][0] for index in range(2)]
    for index, gate in enumerate(gates):
        assert strips[index].x1 < gate.x0 and gate.x1 < strips[index + 1].x0


def test_chain_of_pfet_leaves_room_for_its_well():
    primitive = chain("c", "pfet_01v8_lvt", 0.42, 2, ["A", "C"], ["G"])
    x0, y0, x1, y1 = primitive.diffusion
    assert x0 == 180 and y0 == 310 and primitive.width_nm - x1 == 180 and primitive.height_nm - y1 == 310


@pytest.mark.parametrize("nets, gates, message", [
    (["A", "B"], [], "gates: "), (["A"], ["G"], "nets: "), (["A", "B", "C"], ["G"], "nets: "),
    (["A", "B"], ["G", "H"], "nets: "), (["A", "1x"], ["G"], "nets: "), (["A", "B"], ["B"], "nets: 'B'"),
    ("AB", ["G"], "nets: "),
])
def test_chain_rejects(nets, gates, message):
    with pytest.raises(ParameterError, match="^" + message):
        chain("c", "nfet_01v8_lvt", 0.42, 0.35, nets, gates)


def test_chain_rejects_kit():
    with pytest.raises(ParameterError, match="^kit: 'nokit'"):
        chain("c", "nfet_01v8_lvt", 0.42, 0.35, ["A", "B"], ["G"], kit="nokit")


# rom_bit

@pytest.mark.parametrize("flip", [False, True])
def test_rom_bit_contact_site_over_the_drain(flip):
    bit = rom_bit("b", 0.42, 0.4, 1.4, flip=flip)
    assert sorted(bit.ports) == sorted(["D", "VSS", "READ", "B"])
    (words,) = devices_of(bit.spice)
    assert words[2] == "READ" and {words[1], words[3]} == {"D", "VSS"} and words[4] == "B"
    site, drain, source = bit.pins["CONTACT"][0], bit.pins["D"][0], bit.pins["VSS"][0]
    assert inside(site, drain)
    assert (site.y0 + site.y1) // 2 - bit.diffusion[1] == 1400
    assert (drain.x0 > source.x0) == flip


def test_rom_bit_gate_contact_clears_the_riser():
    bit = rom_bit("b", 0.42, 0.4, 1.4)
    pad, riser = bit.pins["READ"][0], bit.pins["D"][0]
    assert pad.x0 - riser.x1 >= 170


@pytest.mark.parametrize("options, message", [
    (dict(rise=1.19), "rise: 1.19 um"), (dict(rise=None), "rise: None"), (dict(l=0.35), "l: 0.35 um leaves"),
    (dict(kit="nokit"), "kit: "), (dict(rise="high"), "rise: .*not a number"),
])
def test_rom_bit_rejects(options, message):
    arguments = dict(name="b", w=0.42, l=0.4, rise=1.4)
    arguments.update(options)
    with pytest.raises(ParameterError, match="^" + message):
        rom_bit(**arguments)


def test_rom_bit_accepts_least_rise():
    assert rom_bit("b", 0.42, 0.4, 1.195).pins["CONTACT"]


# node ROM

def test_rom_fills_the_node_pitch():
    cell, _ = rom.rom()
    assert cell.bounding_box()[::2] == (0, PITCH)


def test_rom_ports_match_its_subcircuit():
    cell, spice = rom.rom()
    header = next(line for line in spice.splitlines() if line.startswith(".subckt rnet16_rom "))
    assert header.split()[2:] == [name for name, _ in cell.ports]
    assert [name for name, _ in cell.ports][:4] == ["VDD", "VSS", "PRE_N", "READ"]


def test_every_pfet_of_the_rom_is_long():
    _, spice = rom.rom()
    lengths = [float(re.search(r"l=(\S+)", " ".join(words)).group(1)) for words in devices_of(spice)
               if "pfet" in " ".join(words)]
    assert lengths and min(lengths) >= 1


@pytest.mark.parametrize("bit", range(4))
def test_contact_site_joins_drain_and_bit_line(bit):
    cell, _ = rom.rom()
    ports = dict(cell.ports)
    site = cell.contacts[bit]
    assert inside(site, ports[f"D{bit}"]) and inside(site, ports[f"BL{bit}"])
    for other in range(4):
        if other != bit:
            assert not inside(site, ports[f"BL{other}"])


def test_bits_run_left_to_right():
    cell, _ = rom.rom()
    assert cell.contacts == sorted(cell.contacts, key=lambda rect: rect.x0)


# test arrays

@pytest.mark.parametrize("name, inverse", [("rnet16_rom_checker", False), ("rnet16_rom_inverse", True)])
def test_array_draws_a_contact_for_every_one(name, inverse):
    cell, spice = rom.array(name)
    node, _ = rom.rom()
    table = checkerboard(16, 4, inverse)
    expected = {site.moved(index * PITCH, 0) for index, row in enumerate(table)
                for bit, site in enumerate(node.contacts) if row[bit]}
    drawn = [rect for rect in cell.rects if rect.layer == "mcon"]
    assert len(drawn) == 32
    assert set(drawn) == expected
    for index, row in enumerate(table):
        line = next(line for line in spice.splitlines() if line.startswith(f"Xnode{index} "))
        words = line.split()
        drains, lines = words[9:13], words[13:17]
        assert [drain == bit_line for drain, bit_line in zip(drains, lines)] == [bool(value) for value in row]


def test_array_refuses_a_bad_table(tmp_path, monkeypatch):
    table = tmp_path / "bad.csv"
    table.write_text("node,bit0,bit1,bit2,bit3\n0,0,1,0,2\n")
    monkeypatch.setitem(rom.TABLES, "rnet16_rom_checker", str(table))
    with pytest.raises(CodeTableError, match=f"^{re.escape(str(table))}:2: "):
        rom.array("rnet16_rom_checker")


def test_build_stops_on_a_bad_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(rom.TABLES, "rnet16_rom_inverse", str(tmp_path / "missing.csv"))
    monkeypatch.setattr("sys.argv", ["build", "--out", str(tmp_path / "out")])
    assert build.main() == 1
    assert "missing.csv" in capsys.readouterr().err
