import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
QUANTITIES = ("vgs", "vds", "vth")
POINT_MARK = "headroom point"
END_MARK = "headroom point end"
NAME_WIDTH = 21

TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_\w+$")
DEVICE_KIND_LINE = re.compile(r"\s*(BSIM|MOS|HiSIM|PSP|VDMOS)\w*: ")
LOG_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
SIMULATOR_TROUBLE = re.compile(
    r"\s*(error|warning|fatal error|panic|internal error|external error|doanalyses:)|.*simulation\(s\) aborted",
    re.IGNORECASE)
LOOP_VARIABLE = re.compile(r"\$(\w+)")


class SpiceFileError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    path: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    subcircuit: bool


@dataclass(frozen=True)
class Reading:
    vgs: float
    vds: float
    vth: float
    id: float | None = None


# netlist

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpiceFileError(f"cannot read the {what} {path}: {error.strerror}") from None


def card_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceFileError(f"continuation without a card before it: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower().split() for line in lines]


def read_cells(text):
    cells = {}
    body = None
    for words in card_lines(text):
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SpiceFileError("a .subckt card without a name")
            body = []
            cells[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and not words[0].startswith("."):
            body.append(words)
    return cells


def deck_instances(text, cells):
    instances = {}
    nested = 0
    for words in card_lines(text):
        if words[0] in (".subckt", ".control"):
            nested += 1
        elif words[0] in (".ends", ".endc"):
            nested -= 1
        elif nested == 0 and words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            if positional[-1] in cells:
                instances[words[0]] = positional[-1]
    return instances


def flatten(cells, cell, prefix, nets, found):
    ports, body = cells[cell]
    local = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return local.get(name, f"{prefix}{name}")

    for words in body:
        name = words[0]
        if name[0] == "r" and len(words) >= 3:
            found["joined"].append((net(words[1]), net(words[2])))
        elif name[0] == "m":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 6:
                raise SpiceFileError(f"transistor card with fewer than four nodes: {' '.join(words)}")
            kind = "p" if re.match(r"p|sky130_fd_pr__(special_)?pfet", positional[5]) else "n"
            found["transistors"].append(
                Transistor(prefix + name, kind, positional[5], *(net(node) for node in positional[1:5]), False))
        elif name[0] == "x":
            positional = [word for word in words if "=" not in word]
            nodes, model = positional[1:-1], positional[-1]
            match = TRANSISTOR_MODEL.match(model)
            if model in cells:
                flatten(cells, model, f"{prefix}{name}.", [net(node) for node in nodes], found)
            elif match:
                if len(nodes) != 4:
                    raise SpiceFileError(f"{prefix}{name}: {model} with {len(nodes)} nodes instead of four")
                found["transistors"].append(
                    Transistor(prefix + name, match.group(1), model, *(net(node) for node in nodes), True))
            else:
                found["held"].update(net(node) for node in nodes)
        elif name[0] != "c":
            found["held"].update(net(node) for node in words[1:3])


def join_pieces(found):
    # an rc extraction splits a net into pieces joined by parasitic resistors
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in found["joined"]:
        parent[root(first)] = root(second)
    transistors = [Transistor(t.path, t.kind, t.model, root(t.drain), root(t.gate), root(t.source),
                              root(t.bulk), t.subcircuit) for t in found["transistors"]]
    return transistors, {root(net) for net in found["held"]}


def read_circuit(deck_text, netlist_text):
    # a cell that is not in the library yet comes as a schematic in the deck itself
    cells = read_cells(deck_text)
    for name, cell in read_cells(netlist_text).items():
        if name in cells:
            raise SpiceFileError(f"the cell {name} is defined both in the deck and in the netlist")
        cells[name] = cell
    instances = deck_instances(deck_text, cells)
    if not instances:
        raise SpiceFileError("the deck instantiates no cell of the netlist")
    circuit = {}
    for instance, cell in instances.items():
        found = {"transistors": [], "joined": [], "held": set()}
        ports = cells[cell][0]
        flatten(cells, cell, "", ports, found)
        transistors, held = join_pieces(found)
        circuit[instance] = (transistors, held | set(ports))
    return circuit


# simulator output

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceFileError(f"{where}: {text} is no number") from None
    if not math.isfinite(value):
        raise SpiceFileError(f"{where}: {text} is not finite")
    return value


def read_wrdata(path, header, what):
    """Rows of every block of an ngspice wrdata file, as [(where of its header, [(numbers, where)])]."""
    try:
        text = path.read_text()
    except OSError as problem:
        raise SpiceFileError(f"cannot read the {what} {path}: {problem.strerror}") from None
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if words == header:
            blocks.append((where, []))
            continue
        if not blocks:
            raise SpiceFileError(f"{where}: a line before the header '{' '.join(header)}'")
        if len(words) != len(header):
            raise SpiceFileError(f"{where}: unparsed line: {line.strip()}")
        blocks[-1][1].append((tuple(parse_number(word, where) for word in words), where))
    if not blocks:
        raise SpiceFileError(f"{path}: no header '{' '.join(header)}'")
    return blocks


def read_points(text, log, quantities=QUANTITIES):
    """Operating points of the log as [(label, {device name: Reading})], in the order run."""
    lines = text.splitlines()
    points = []
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if SIMULATOR_TROUBLE.match(line):
            raise SpiceFileError(f"{log}:{index}: {line}")
        if not line.startswith(POINT_MARK) or line == END_MARK:
            continue
        label = line[len(POINT_MARK):].strip()
        if not label:
            raise SpiceFileError(f"{log}:{index}: a point line without its input voltage")
        readings = {}
        index = read_table(lines, index, log, readings, quantities)
        if not readings:
            raise SpiceFileError(f"{log}: the table at point {label} is empty")
        points.append((label, readings))
    if not points:
        raise SpiceFileError(f"{log}: no '{POINT_MARK}' table")
    return points


def read_table(lines, index, log, readings, quantities):
    names = None
    rows = {}
    while True:
        if index == len(lines):
            raise SpiceFileError(f"{log}: a table runs to the end without '{END_MARK}'")
        line = lines[index]
        words = line.split()
        index += 1
        where = f"{log}:{index}"
        if not words or DEVICE_KIND_LINE.match(line):
            continue
        if line.strip() == END_MARK or words[0] == "device":
            if names is not None:
                store_block(names, rows, readings, where, quantities)
            if line.strip() == END_MARK:
                return index
            names, rows = words[1:], {}
            if not names:
                raise SpiceFileError(f"{where}: a device line without devices")
        elif names is not None and words[0] == "model" and len(words) == len(names) + 1:
            continue
        elif names is not None and len(words) == len(names) + 1 and re.fullmatch(r"[a-z]\w*", words[0]):
            rows[words[0]] = [parse_number(word, where) for word in words[1:]]
        else:
            raise SpiceFileError(f"{where}: unparsed line in a device table: {line.strip()}")


def store_block(names, rows, readings, where, quantities):
    missing = [quantity for quantity in quantities if quantity not in rows]
    if missing:
        raise SpiceFileError(f"{where}: the devices {names[0]} ... have no {', '.join(missing)} row")
    for column, name in enumerate(names):
        if name in readings:
            raise SpiceFileError(f"{where}: device {name} twice at one point")
        current = rows["id"][column] if "id" in rows else None
        readings[name] = Reading(*(rows[quantity][column] for quantity in QUANTITIES), current)


def sweep(deck_text, deck):
    """Point labels that the echo lines inside the deck's foreach loops print, in the order run."""
    labels = []
    loops = []
    control = False
    for line in deck_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif not control:
            continue
        elif keyword == "foreach" and len(words) > 1:
            loops.append((words[1], words[2:]))
        elif keyword in ("while", "repeat", "dowhile", "if"):
            loops.append((None, [None]))
        elif keyword == "end":
            del loops[-1:]
        elif keyword == "echo" and any(name for name, _ in loops):
            text = " ".join(words[1:]).strip('"')
            if not text.startswith(POINT_MARK) or text == END_MARK:
                continue
            template = text[len(POINT_MARK):].strip()
            names = [name for name, _ in loops]
            for values in itertools.product(*(values for _, values in loops)):
                bound = dict(zip(names, values))
                labels.append(LOOP_VARIABLE.sub(lambda variable: bound.get(variable[1], variable[0]), template))
    if not labels:
        raise SpiceFileError(f"{deck}: no foreach loop echoes '{POINT_MARK}'")
    return labels


def check_sweep(points, labels, log):
    found = [label for label, _ in points]
    if found != labels:
        raise SpiceFileError(f"{log}: points {', '.join(found)} where the deck sweeps {', '.join(labels)}")


# matching table columns to the netlist

def simulator_name(instance, transistor):
    name = f"m.{instance}.{transistor.path}"
    return f"{name}.m{transistor.model}" if transistor.subcircuit else name


def match_names(names, circuit):
    # ngspice cuts every name in its device table to 21 characters, so a shorter name is whole
    full = [(simulator_name(instance, transistor), instance, transistor.path)
            for instance, (transistors, _) in circuit.items() for transistor in transistors]
    matched = {}
    for name in names:
        found = [(instance, path) for simulated, instance, path in full if simulated[:NAME_WIDTH] == name]
        if not found:
            raise SpiceFileError(f"device {name} is in no cell of the netlist")
        if len(found) > 1:
            raise SpiceFileError(f"device {name} fits {len(found)} transistors once cut to {NAME_WIDTH}"
                                 " characters, so shorter instance names are needed")
        matched[name] = found[0]
    absent = [f"{instance}.{path}" for _, instance, path in full if (instance, path) not in matched.values()]
    if absent:
        raise SpiceFileError(f"{len(absent)} transistors of the netlist are not in the table, first {absent[0]}")
    if len(set(matched.values())) != len(matched):
        raise SpiceFileError("two table columns name the same transistor")
    return matched


def by_instance(points, circuit):
    """Readings as {instance: [(label, {path: Reading})]}, with the same devices at every point."""
    reference = None
    resolved = {instance: [] for instance in circuit}
    for label, readings in points:
        if reference is None:
            reference = (label, set(readings))
        elif set(readings) != reference[1]:
            raise SpiceFileError(f"point {label} lists {len(readings)} devices, point {reference[0]} "
                                 f"{len(reference[1])}")
        local = {instance: {} for instance in circuit}
        for name, (instance, path) in match_names(readings, circuit).items():
            local[instance][path] = readings[name]
        for instance in circuit:
            resolved[instance].append((label, local[instance]))
    return resolved


# pfet polarity

def normalised(reading, kind):
    # ngspice prints a pfet's vgs, vds and vth with nfet signs, so a negative threshold means that
    # the table gives the pfet in its own polarity and every sign is turned
    if kind == "p" and reading.vth < 0:
        return Reading(-reading.vgs, -reading.vds, -reading.vth, None if reading.id is None else -reading.id)
    return reading


def check_polarity(transistors, readings, label):
    signs = {readings[t.path].vth < 0 for t in transistors if t.kind == "p"}
    if len(signs) > 1:
        raise SpiceFileError(f"pfet thresholds of both signs at point {label}, so the table's polarity is unclear")


# run folder

def thermal_voltage(environ, log_text, log):
    text = environ.get("SIGNOFF_TEMP")
    if not text:
        raise SpiceFileError("SIGNOFF_TEMP is not set")
    celsius = parse_number(text, "SIGNOFF_TEMP")
    for simulated in LOG_TEMPERATURE.findall(log_text):
        if abs(parse_number(simulated, log) - celsius) > 0.01:
            raise SpiceFileError(f"{log}: the run was at {simulated} C, SIGNOFF_TEMP says {text} C")
    return BOLTZMANN_OVER_CHARGE * (celsius + KELVIN)


def load(environ, quantities=QUANTITIES):
    """The run's points, checked against the deck's sweep, its circuit and its thermal voltage."""
    folder = environ.get("SIGNOFF_DIR")
    netlist = environ.get("SIGNOFF_NETLIST")
    if not folder:
        raise SpiceFileError("SIGNOFF_DIR is not set")
    if not netlist:
        raise SpiceFileError("SIGNOFF_NETLIST is not set")
    log = Path(folder) / "run.log"
    log_text = read_text(log, "simulator log")
    thermal = thermal_voltage(environ, log_text, log)
    deck = Path(folder) / "run.sp"
    deck_text = read_text(deck, "deck")
    points = read_points(log_text, log, quantities)
    check_sweep(points, sweep(deck_text, deck), log)
    circuit = read_circuit(deck_text, read_text(netlist, "netlist"))
    return points, circuit, thermal
