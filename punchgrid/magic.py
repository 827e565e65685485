import dataclasses

from .devices import GRID_NM

UNIT_NM = 5
FAR_NM = 2_000_000

PREAMBLE = """\
proc pg_box {x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
}

proc pg_rect {layer x0 y0 x1 y1} {
    pg_box $x0 $y0 $x1 $y1
    paint $layer
}

# the generators draw at the origin, so each finger is drawn there and moved out at once
proc pg_finger {device params gate_type x y} {
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw $params
    box values -200um -200um 200um 200um
    select area $gate_type
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "pg_finger: no $gate_type drawn for $device"
    }
    box values -200um -200um 200um 200um
    select area
    move e [expr {$x - [lindex $found 0]}]i
    move n [expr {$y - [lindex $found 1]}]i
    select clear
}

proc pg_gather {far} {
    box values [expr {$far - 100000}]i [expr {$far - 100000}]i [expr {$far + 100000}]i [expr {$far + 100000}]i
    select area
    move w ${far}i
    move s ${far}i
    select clear
}

proc pg_port {name index layer x0 y0 x1 y1} {
    pg_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc pg_check {cell} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    if {$errors != 0} {
        puts "DRC $cell: $errors errors"
        foreach {why boxes} [drc listall why] {
            puts "DRC $cell: $why ([llength $boxes])"
        }
    }
}
"""


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"{self.layer} rectangle {self} is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"{self.layer} rectangle {self} is empty")

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)


def units(nm):
    if nm % UNIT_NM:
        raise ValueError(f"{nm} nm is not a whole number of Magic units")
    return nm // UNIT_NM


class Script:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def start(self, cell):
        # load reads a cell left on disk by an earlier build, so the old file goes first
        self.add(f"file delete -force {cell}.mag", f"load {cell} -silent", "snap internal", "box values 0 0 0 0")

    def rect(self, rect):
        self.add(f"pg_rect {rect.layer} {units(rect.x0)} {units(rect.y0)} {units(rect.x1)} {units(rect.y1)}")

    def rects(self, rects):
        for rect in rects:
            self.rect(rect)

    def finger(self, device, params, gate_layer, x, y):
        settings = " ".join(f"{key} {value}" for key, value in params.items())
        self.add(f"set params [dict merge [sky130::sky130_fd_pr__{device}_defaults] {{{settings}}}]",
                 f"pg_finger {device} $params {gate_layer} {units(x + FAR_NM)} {units(y + FAR_NM)}")

    def gather(self):
        self.add(f"pg_gather {units(FAR_NM)}")

    def place(self, cell, instance, x, y):
        self.add(f"pg_box {units(x)} {units(y)} {units(x)} {units(y)}",
                 f"getcell {cell} child 0 0 parent {units(x)}i {units(y)}i",
                 f"identify {instance}")

    def port(self, name, index, rect):
        self.add(f"pg_port {name} {index} {rect.layer} {units(rect.x0)} {units(rect.y0)} {units(rect.x1)} {units(rect.y1)}")

    def label(self, name, rect):
        self.add(f"pg_box {units(rect.x0)} {units(rect.y0)} {units(rect.x1)} {units(rect.y1)}", f"label {name} c {rect.layer}")

    def finish(self, cell):
        self.add(f"pg_check {cell}", f"save {cell}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def script(*bodies):
    body = "\n".join(bodies)
    return "\n".join(["drc off", PREAMBLE, "if {[catch {", body, "} message]} {",
                      "    puts stderr \"punchgrid: magic script failed: $message\"", "    exit 1", "}", "quit -noprompt"]) + "\n"
