import dataclasses

from .magic import Rect, Script, script

VIA_HALF = 130
VIA_PAD_HALF = 160


@dataclasses.dataclass
class Placed:
    primitive: object
    instance: str
    x: int
    y: int

    def pins(self, net):
        found = self.primitive.pins.get(net)
        if not found:
            raise KeyError(f"{self.instance} ({self.primitive.name}) has no pin {net}")
        return [rect.moved(self.x, self.y) for rect in found]

    def pin(self, net, index=0):
        return self.pins(net)[index]

    @property
    def box(self):
        return (self.x, self.y, self.x + self.primitive.width_nm, self.y + self.primitive.height_nm)


@dataclasses.dataclass
class Subcell:
    """A cell that its own Magic run saves, placed by a cell one level up without being drawn again."""
    name: str
    width_nm: int
    height_nm: int
    pins: dict
    tcl: str = ""


class Cell:
    def __init__(self, name):
        self.name = name
        self.placed = []
        self.rects = []
        self.ports = []
        self.labels = []

    def place(self, primitive, instance, x, y):
        for value in (x, y):
            if value % 5:
                raise ValueError(f"{instance} placed off the grid at {x}, {y}")
        placed = Placed(primitive, instance, x, y)
        self.placed.append(placed)
        return placed

    def add(self, *rects):
        self.rects.extend(rects)

    def via1(self, x, y):
        """A via from metal 1 to metal 2 with pads on both."""
        self.add(Rect("m1", x - VIA_PAD_HALF, y - VIA_PAD_HALF, x + VIA_PAD_HALF, y + VIA_PAD_HALF),
                 Rect("via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF),
                 Rect("m2", x - VIA_PAD_HALF, y - VIA_PAD_HALF, x + VIA_PAD_HALF, y + VIA_PAD_HALF))

    def port(self, name, rect):
        self.ports.append((name, rect))

    def label(self, name, rect):
        """A net name on metal that is no port, so that benches can probe the net in the extracted netlist."""
        self.labels.append((name, rect))

    def primitives(self):
        found = {}
        for placed in self.placed:
            known = found.setdefault(placed.primitive.name, placed.primitive)
            if known is not placed.primitive and known.tcl != placed.primitive.tcl:
                raise ValueError(f"two different primitives are named {placed.primitive.name}")
        return list(found.values())

    def tcl(self):
        top = Script()
        top.start(self.name)
        for placed in self.placed:
            top.place(placed.primitive.name, placed.instance, placed.x, placed.y)
        top.rects(self.rects)
        for index, (name, rect) in enumerate(self.ports, 1):
            top.port(name, index, rect)
        for name, rect in self.labels:
            top.label(name, rect)
        top.finish(self.name)
        return script(*[primitive.tcl for primitive in self.primitives()], top.text())

    def bounding_box(self):
        boxes = [placed.box for placed in self.placed] + [(r.x0, r.y0, r.x1, r.y1) for r in self.rects]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def as_subcell(self):
        x0, y0, x1, y1 = self.bounding_box()
        if (x0, y0) != (0, 0):
            raise ValueError(f"{self.name} starts at {x0}, {y0} and not at the origin")
        pins = {}
        for name, rect in self.ports:
            pins.setdefault(name, []).append(rect)
        return Subcell(self.name, x1, y1, pins)
