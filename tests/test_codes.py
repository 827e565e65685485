from pathlib import Path

import pytest

from punchgrid.codes import CodeTableError, checkerboard, read_table

CASES = Path(__file__).parent / "cases" / "codes"
ROOT = Path(__file__).parent.parent


def refusal(path, **sizes):
    with pytest.raises(CodeTableError) as caught:
        read_table(path, **sizes)
    return str(caught.value)


# patterns

def test_checkerboard_by_hand():
    assert checkerboard(2, 4) == [[0, 1, 0, 1], [1, 0, 1, 0]]
    assert checkerboard(3, 2, inverse=True) == [[1, 0], [0, 1], [1, 0]]


def test_committed_tables():
    assert read_table(ROOT / "codes" / "rnet16_rom_checker.csv") == checkerboard(16, 4)
    assert read_table(ROOT / "codes" / "rnet16_rom_inverse.csv") == checkerboard(16, 4, inverse=True)


def test_bit_zero_first():
    assert read_table(CASES / "two_nodes.csv", nodes=2, bits=3) == [[1, 1, 0], [0, 0, 1]]


# refused tables

@pytest.mark.parametrize("case, line, message", [
    ("empty.csv", 1, "the file is empty, the header 'node,bit0,bit1,bit2,bit3' is expected"),
    ("bad_header.csv", 1, "the header is 'node,b0,b1,b2,b3', not 'node,bit0,bit1,bit2,bit3'"),
    ("no_header.csv", 1, "the header is '0,0,1,0,1', not 'node,bit0,bit1,bit2,bit3'"),
    ("three_bits.csv", 5, "4 fields where the node and 4 bits are expected"),
    ("five_bits.csv", 6, "6 fields where the node and 4 bits are expected"),
    ("bit_two.csv", 7, "bit2 is '2', not 0 or 1"),
    ("bit_x.csv", 8, "bit3 is 'x', not 0 or 1"),
    ("node_skipped.csv", 5, "node '4' where node 3 is expected"),
    ("node_swapped.csv", 11, "node '10' where node 9 is expected"),
    ("node_leading_zero.csv", 5, "node '03' where node 3 is expected"),
    ("bit_with_space.csv", 5, "bit0 is ' 1', not 0 or 1"),
    ("too_few.csv", 16, "the table ends with 15 of 16 nodes"),
    ("too_many.csv", 18, "a row past the last node 15"),
    ("blank_line.csv", 9, "blank line"),
    ("blank_end.csv", 18, "blank line"),
])
def test_refused(case, line, message):
    path = CASES / case
    assert refusal(path) == f"{path}:{line}: {message}"


def test_header_follows_the_bits():
    path = CASES / "two_nodes.csv"
    assert refusal(path, nodes=2, bits=4) == f"{path}:1: the header is 'node,bit0,bit1,bit2', not 'node,bit0,bit1,bit2,bit3'"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.csv"
    assert refusal(path) == f"{path}: cannot read the code table: No such file or directory"


def test_unreadable_file(tmp_path):
    assert refusal(tmp_path).startswith(f"{tmp_path}: cannot read the code table: ")


def test_not_text(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"node,bit0\xff\n")
    assert refusal(path) == f"{path}: cannot read the code table: not UTF-8 text"
