import dataclasses

from .layout import Cell
from .magic import Rect

# metal rules in nm
VIA1_HALF = 130
VIA2_HALF = 140
M1_PAD_HALF = 160
M2_PAD_HALF = 185
M3_PAD_HALF = 185
M2_RISER_HALF = 160
M2_SPACE = 140
M3_SPACE = 300
TRACK_PITCH = 2 * M3_PAD_HALF + M3_SPACE + 30
TRACK_LEAST = 700


@dataclasses.dataclass(frozen=True)
class Part:
    key: str
    primitive: object
    gap: int = 0


@dataclasses.dataclass(frozen=True)
class Row:
    """Parts side by side, left to right, placed `gap` nm above the row below."""
    parts: tuple
    gap: int = 0
    indent: int = 0


def place(cell, rows, x=0, y=0):
    """Stacks the rows from the bottom and returns each part's Placed by key, and the top of the last row."""
    placed = {}
    bottom = y
    for row in rows:
        bottom += row.gap
        left = x + row.indent
        for part in row.parts:
            left += part.gap
            placed[part.key] = cell.place(part.primitive, part.key, left, bottom)
            left += part.primitive.width_nm
        bottom += max(part.primitive.height_nm for part in row.parts)
    return placed, bottom


def heights(name, rows):
    """Bottom of every part and the top of the last row, for a cell that another cell abuts row by row."""
    placed, top = place(Cell(name), rows)
    found = {key: part.y for key, part in placed.items()}
    found["top"] = top
    return found


def tracks(names, bottom):
    """Track heights of metal 3, one a net, upwards from `bottom`."""
    return {name: bottom + index * TRACK_PITCH for index, name in enumerate(names)}


class Router:
    """Vertical metal-2 risers from metal-1 pins to horizontal metal-3 tracks, checked for shorts between nets."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {"m2": [], "m3": []}

    def claim(self, layer, net, rect):
        self.shapes[layer].append((net, rect))
        self.cell.add(rect)

    def track(self, net, y, x0, x1):
        if x1 - x0 < TRACK_LEAST:
            x0 = (x0 + x1) // 2 // 5 * 5 - TRACK_LEAST // 2
            x1 = x0 + TRACK_LEAST
        self.claim("m3", net, Rect("m3", x0, y - M3_PAD_HALF, x1, y + M3_PAD_HALF))

    def riser(self, net, x, pin_y, track_y=None, to_y=None):
        """Metal 2 from a metal-1 pin at pin_y up or down to a track (via2) or to another metal-1 pin (via1)."""
        end = track_y if track_y is not None else to_y
        self.via1(x, pin_y)
        if to_y is not None:
            self.via1(x, to_y)
        else:
            self.via2(net, x, track_y)
        self.claim("m2", net, Rect("m2", x - M2_RISER_HALF, min(pin_y, end) - M2_RISER_HALF,
                                   x + M2_RISER_HALF, max(pin_y, end) + M2_RISER_HALF))

    def bridge(self, net, x, y0, y1):
        """Metal 2 between two metal-3 tracks of one net."""
        self.via2(net, x, y0)
        self.via2(net, x, y1)
        self.claim("m2", net, Rect("m2", x - M2_RISER_HALF, min(y0, y1), x + M2_RISER_HALF, max(y0, y1)))

    def via1(self, x, y):
        self.cell.add(Rect("m1", x - M1_PAD_HALF, y - M1_PAD_HALF, x + M1_PAD_HALF, y + M1_PAD_HALF),
                      Rect("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))

    def via2(self, net, x, y):
        self.cell.add(Rect("via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))
        self.claim("m2", net, Rect("m2", x - M2_PAD_HALF, y - M2_PAD_HALF, x + M2_PAD_HALF, y + M2_PAD_HALF))
        self.claim("m3", net, Rect("m3", x - M3_PAD_HALF, y - M3_PAD_HALF, x + M3_PAD_HALF, y + M3_PAD_HALF))

    def track_of(self, net):
        """The last metal-3 shape of a net, which is its track once the tracks are drawn."""
        return [shape for name, shape in self.shapes["m3"] if name == net][-1]

    def check(self):
        for layer, space in (("m2", M2_SPACE), ("m3", M3_SPACE)):
            shapes = self.shapes[layer]
            for index, (net, rect) in enumerate(shapes):
                for other, near in shapes[index + 1:]:
                    if other != net and close(rect, near, space):
                        raise ValueError(f"{self.cell.name}: {layer} of {net} {rect} comes within {space} nm of {other} {near}")


def close(first, second, space):
    return (first.x0 - space < second.x1 and second.x0 - space < first.x1
            and first.y0 - space < second.y1 and second.y0 - space < first.y1)
