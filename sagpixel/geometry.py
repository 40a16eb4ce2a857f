"""Small helpers over gdstk: boxes, rectangles, labels, placed parts with pins."""
from dataclasses import dataclass, field

import math

import gdstk

from . import tech


@dataclass(frozen=True)
class Box:
    """Axis-aligned rectangle in um."""
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @property
    def w(self):
        return round(self.x1 - self.x0, 4)

    @property
    def h(self):
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(round(self.x0 + dx, 4), round(self.y0 + dy, 4),
                   round(self.x1 + dx, 4), round(self.y1 + dy, 4))

    def mirrored(self):
        """Mirror image about the y axis (x -> -x)."""
        return Box(round(-self.x1, 4), self.y0, round(-self.x0, 4), self.y1)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(round(self.x0 - d, 4), round(self.y0 - dy, 4),
                   round(self.x1 + d, 4), round(self.y1 + dy, 4))

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def bounding(boxes):
    """Smallest box around a list of boxes."""
    boxes = list(boxes)
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


def on_grid(x):
    return abs(x / tech.GRID - round(x / tech.GRID)) < 1e-6


def rect(cell, lname, box):
    """Draw a rectangle on a named layer; every vertex must be on the grid."""
    for v in (box.x0, box.y0, box.x1, box.y1):
        if not on_grid(v):
            raise ValueError(f"{cell.name}: {lname} vertex {v} off the {tech.GRID} um grid")
    lay, dt = tech.layer(lname)
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=lay, datatype=dt))
    return box


def label(cell, text, metal, x, y):
    """A port label on a metal's label layer (e.g. metal='met1')."""
    lay, dt = tech.layer(metal + "_label")
    cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=dt))


@dataclass
class Pin:
    """A piece of metal that belongs to a net: a place to connect to."""
    net: str
    layer: str
    box: Box

    def moved(self, dx, dy):
        return Pin(self.net, self.layer, self.box.moved(dx, dy))

    def mirrored(self):
        return Pin(self.net, self.layer, self.box.mirrored())


@dataclass
class Part:
    """A drawn primitive: its gdstk cell, its pins and its outline (all layers)."""
    cell: gdstk.Cell
    pins: list = field(default_factory=list)
    bbox: Box = None
    info: dict = field(default_factory=dict)

    def pins_of(self, net):
        return [p for p in self.pins if p.net == net]


def place(top, part, x, y, mirror=False):
    """Reference a part in a top cell at an offset, mirrored about its own
    y axis first if asked (x -> -x); return its pins and outline placed."""
    if not mirror:
        top.add(gdstk.Reference(part.cell, (x, y)))
        return [p.moved(x, y) for p in part.pins], part.bbox.moved(x, y)
    # x reflection flips y; a half turn then gives x -> -x
    top.add(gdstk.Reference(part.cell, (x, y), rotation=math.pi, x_reflection=True))
    return ([p.mirrored().moved(x, y) for p in part.pins], part.bbox.mirrored().moved(x, y))


def move_to_origin(cell, box):
    """Shift everything drawn in a cell so that box's lower-left is at (0, 0)."""
    dx, dy = -box.x0, -box.y0
    for poly in cell.polygons:
        poly.translate(dx, dy)
    for ref in cell.references:
        ox, oy = ref.origin
        ref.origin = (round(ox + dx, 4), round(oy + dy, 4))
    for lab in cell.labels:
        ox, oy = lab.origin
        lab.origin = (round(ox + dx, 4), round(oy + dy, 4))
    return box.moved(dx, dy)
