"""Closed p+ and n+ guard rings, contacted all round (tap, licon, li, mcon, met1).

A p+ ring (kind 'p') ties the substrate; an n+ ring (kind 'n') sits in an
n-well that covers the ring and everything inside it. The region inside the
ring gets the implant of its devices (nsdm inside a p+ ring, psdm inside an
n+ ring), so the strips placed there draw none.
"""
import gdstk

from .. import tech
from ..geometry import Box, Part, Pin, rect
from .contact import cut_positions

R = tech.rule
TAP_W = round(R("licon_size") + 2 * R("diff_encl_licon_dir"), 4)  # 0.29
LI_W = R("li_width")
M1_W = round(R("via_size") + 2 * R("met1_encl_via"), 4)  # 0.26, a via1 landing
INNER_IMPLANT_GAP = 0.15  # device implant starts this far inside the ring


def ring_boxes(outer, width):
    """Four overlapping rectangles of a closed ring: bottom, top, left, right."""
    return [Box(outer.x0, outer.y0, outer.x1, round(outer.y0 + width, 4)),
            Box(outer.x0, round(outer.y1 - width, 4), outer.x1, outer.y1),
            Box(outer.x0, outer.y0, round(outer.x0 + width, 4), outer.y1),
            Box(round(outer.x1 - width, 4), outer.y0, outer.x1, outer.y1)]


def _cuts_along(cell, cut, outer, size, space, width, end_gap):
    """Cuts along the centre line of a ring of the given width."""
    off = round((width - size) / 2, 4)
    cuts = []
    for y in (round(outer.y0 + off, 4), round(outer.y1 - off - size, 4)):
        for x in cut_positions(outer.x0, outer.x1, size, space, end_gap):
            cuts.append(rect(cell, cut, Box(x, y, round(x + size, 4), round(y + size, 4))))
    side_lo = round(outer.y0 + off + size + space, 4)
    side_hi = round(outer.y1 - off - size - space, 4)
    for x in (round(outer.x0 + off, 4), round(outer.x1 - off - size, 4)):
        for y in cut_positions(side_lo, side_hi, size, space, 0):
            cuts.append(rect(cell, cut, Box(x, y, round(x + size, 4), round(y + size, 4))))
    return cuts


def draw_ring(name, kind, inner, net):
    """A closed guard ring around the box 'inner' (the clear region inside).

    Returns a Part whose pins are the four met1 sides (net 'net') and whose
    info holds the outer box, the inner box and the side boxes."""
    if kind not in ("p", "n"):
        raise ValueError(f"{name}: ring kind must be 'p' or 'n'")
    if inner.w < 1.0 or inner.h < 1.0:
        raise ValueError(f"{name}: ring inner box {inner} too small")
    cell = gdstk.Cell(name)
    outer = inner.grown(TAP_W)
    for b in ring_boxes(outer, TAP_W):
        rect(cell, "tap", b)
    # licons: 0.06 across the ring, at least 0.12 along it (licon.7) from the ends
    # the end gap also leaves li 0.08 beyond the corner licons (li.5)
    end_gap = max(R("tap_encl_licon_dir"), round((TAP_W - LI_W) / 2 + R("li_encl_licon_dir") + 0.01, 4))
    _cuts_along(cell, "licon", outer, R("licon_size"), R("licon_space"), TAP_W, end_gap)
    li_outer = outer.grown(-round((TAP_W - LI_W) / 2, 4))
    for b in ring_boxes(li_outer, LI_W):
        rect(cell, "li", b)
    # corner mcons 0.06 in from the li corner, so met1 covers them by 0.06 one way (m1.5)
    _cuts_along(cell, "mcon", li_outer, R("mcon_size"), R("mcon_space"), LI_W,
                R("met1_encl_mcon_dir"))
    m1_outer = outer.grown(round((M1_W - TAP_W) / 2, 4))
    sides = ring_boxes(m1_outer, M1_W)
    for b in sides:
        rect(cell, "met1", b)
    # implants and well
    sdm_ring = "psdm" if kind == "p" else "nsdm"
    sdm_in = "nsdm" if kind == "p" else "psdm"
    enc = R("sdm_encl_diff")
    for b in ring_boxes(outer.grown(enc), round(TAP_W + 2 * enc, 4)):
        rect(cell, sdm_ring, b)
    rect(cell, sdm_in, inner.grown(-INNER_IMPLANT_GAP))
    bbox = m1_outer.union(outer.grown(enc))
    if kind == "n":
        well = outer.grown(R("nwell_encl_ntap"))
        rect(cell, "nwell", well)
        bbox = bbox.union(well)
    names = ("bottom", "top", "left", "right")
    pins = [Pin(net, "met1", b) for b in sides]
    info = {"outer": outer, "inner": inner, "sides": dict(zip(names, sides)), "kind": kind}
    return Part(cell, pins, bbox, info)
