from pathlib import Path


class CodeTableError(Exception):
    pass


def header(bits):
    return ",".join(["node", *(f"bit{bit}" for bit in range(bits))])


def checkerboard(nodes, bits, inverse=False):
    return [[(node + bit + inverse) % 2 for bit in range(bits)] for node in range(nodes)]


def read_table(path, nodes=16, bits=4):
    """Bits of every node as [[bit 0, bit 1, ...]], node 0 first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeTableError(f"{path}: cannot read the code table: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CodeTableError(f"{path}: cannot read the code table: not UTF-8 text") from None

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    expected = header(bits)
    if not lines:
        raise CodeTableError(f"{path}:1: the file is empty, the header '{expected}' is expected")
    if lines[0] != expected:
        raise CodeTableError(f"{path}:1: the header is '{lines[0]}', not '{expected}'")

    table = []
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not line.strip():
            raise CodeTableError(f"{where}: blank line")
        if len(table) == nodes:
            raise CodeTableError(f"{where}: a row past the last node {nodes - 1}")
        fields = line.split(",")
        if len(fields) != bits + 1:
            raise CodeTableError(f"{where}: {len(fields)} fields where the node and {bits} bits are expected")
        if fields[0] != str(len(table)):
            raise CodeTableError(f"{where}: node '{fields[0]}' where node {len(table)} is expected")
        row = []
        for bit, field in enumerate(fields[1:]):
            if field not in ("0", "1"):
                raise CodeTableError(f"{where}: bit{bit} is '{field}', not 0 or 1")
            row.append(int(field))
        table.append(row)

    if len(table) < nodes:
        raise CodeTableError(f"{path}:{len(lines)}: the table ends with {len(table)} of {nodes} nodes")
    return table
