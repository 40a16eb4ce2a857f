"""pfm_comparator layout: StrongARM latch with output inverters.

Every device size comes from cells/pfm_comparator.spice by instance name.
The cell is its own mirror image about the input pair's axis, wiring
included, so LN and LP (and XN and XP) carry the same capacitance and see
the same neighbours. Floorplan, bottom to top:
  p+ guard ring around the NMOS row: output inverter, latch device, tail,
      the input pair (ABBA, end dummies) on the axis, tail, latch device,
      output inverter
  routing channel: met1 tracks in the rows of ROWS, met2 drops from every pin,
      every drop mirrored (sagpixel.prim.route.mirror_route)
  n-well with an n+ ring around the PMOS row: inverter, precharge of X,
      precharge of L, latch device, and their images
NMOS gates face the channel and their grounded sources tie down to the p+
ring; PMOS gates face the channel and their sources tie up to the n+ ring.

    python3 -m sagpixel.cells.pfm_comparator [out.gds]
"""
import sys
from pathlib import Path

import gdstk

from .. import tech
from ..geometry import Box, bounding, label, move_to_origin, place, rect
from ..netlist import read_subckt
from ..prim.guardring import M1_W, TAP_W, draw_ring
from ..prim.mos import draw_mos
from ..prim.pair import draw_pair
from ..prim.route import jumper, mirror_route, rows_height

CELL = "pfm_comparator"
ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
PORT_DIRECTIONS = {"VDD": "INOUT", "VSS": "INOUT", "CLK": "INPUT", "INP": "INPUT",
                   "INN": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"}

# Rows from the axis outward; the right half is the left half's mirror image
NMOS_LEFT = ["XMTA", "XM3", "XM11"]  # the pair sits on the axis
NMOS_RIGHT = ["XMTB", "XM4", "XM13"]
PMOS_LEFT = ["XM5", "XM7", "XM9", "XM12"]
PMOS_RIGHT = ["XM6", "XM8", "XM10", "XM14"]
MIRROR = {"LN": "LP", "LP": "LN", "XN": "XP", "XP": "XN", "INP": "INN", "INN": "INP",
          "OUTP": "OUTN", "OUTN": "OUTP", "CLK": "CLK", "CLK~": "CLK~", "TAIL": "TAIL"}
# Channel rows, bottom up. CLK runs on two tracks (CLK~ takes the PMOS gates),
# one under LN and one over LP, so the latch nodes see the same neighbours:
# LN has CLK and XN|XP, LP has XN|XP and CLK.
ROWS = [["TAIL"], ["CLK"], ["LN"], ["XN", "XP"], ["LP"], ["CLK~"], ["INP", "INN", "OUTP", "OUTN"]]
GAP = 0.40  # between device outlines in a row
RING_GAP = 0.40  # device outlines to the inside of a guard ring
MIN_BAR = 1.2  # pin bars of small devices: room for three met2 drops
M1S = tech.rule("met1_space")
RING_M1_BELOW_INNER = round(TAP_W + (M1_W - TAP_W) / 2, 4)  # a ring's met1 side below its inside


def _half_row(top, parts, left, right, x_from, y, align):
    """Place left parts from x_from leftward and their right twins mirrored;
    align outlines' 'bottom' or 'top' at y. Returns pins and outlines."""
    pins, boxes, x = [], [], -x_from
    for a, b in zip(left, right):
        pa, pb = parts[a], parts[b]
        if pa.bbox.w != pb.bbox.w or pa.bbox.h != pb.bbox.h:
            raise ValueError(f"{a} and {b} differ in size; the layout mirrors one into the other")
        dy = tech.snap(y - pa.bbox.y0 if align == "bottom" else y - pa.bbox.y1)
        dx = tech.snap(x - pa.bbox.x1)
        p1, b1 = place(top, pa, dx, dy)
        p2, b2 = place(top, pb, -dx, dy, mirror=True)
        pins += p1 + p2
        boxes += [b1, b2]
        x = round(b1.x0 - GAP, 4)
    return pins, boxes


def _parts(sch, schematic):
    """Every device drawn from its schematic sizes."""
    parts = {"PAIR": draw_pair(f"{CELL}_pair", sch.instance("XM1"), sch.instance("XM2"),
                               sch.instance("XMD1"))}
    for n in NMOS_LEFT + NMOS_RIGHT:
        parts[n] = draw_mos(f"{CELL}_{n}", "n", sch.instance(n), "top", "S", MIN_BAR)
    for n in PMOS_LEFT + PMOS_RIGHT:
        parts[n] = draw_mos(f"{CELL}_{n}", "p", sch.instance(n), "bottom", "S", MIN_BAR)
    # every schematic device is drawn once
    drawn = set(NMOS_LEFT + NMOS_RIGHT + PMOS_LEFT + PMOS_RIGHT) | {"XM1", "XM2", "XMD1", "XMD2"}
    if drawn != set(sch.instances):
        raise ValueError(f"{schematic}: devices drawn {sorted(drawn)} differ from the schematic's "
                         f"{sorted(sch.instances)}")
    # a device and its mirror image are one size
    for a, b in zip(NMOS_LEFT + PMOS_LEFT, NMOS_RIGHT + PMOS_RIGHT):
        if sch.instance(a).params != sch.instance(b).params:
            raise ValueError(f"{schematic}: {a} and {b} differ in size; the layout mirrors one into the other")
    # the second dummy must equal the first, as the pair draws both from XMD1
    d1, d2 = sch.instance("XMD1"), sch.instance("XMD2")
    if d1.params != d2.params or d1.nets != d2.nets:
        raise ValueError(f"{schematic}: XMD1 and XMD2 differ; the pair draws one dummy at each end")
    return parts


def _draw(parts, rows):
    """The whole cell about the axis x = 0, with the channel's track rows ({net: row})."""
    lib = gdstk.Library(CELL, unit=1e-6, precision=5e-9)
    top = gdstk.Cell(CELL)
    pair = parts["PAIR"]
    if round(pair.bbox.w / tech.GRID) % 2:
        raise ValueError(f"the pair's outline ({pair.bbox.w} um) is no even number of grid steps; "
                         "it cannot sit centred on the axis")
    n_pins, n_boxes = place(top, pair, tech.snap(-(pair.bbox.x0 + pair.bbox.x1) / 2), -pair.bbox.y0)
    n_pins, n_boxes = list(n_pins), [n_boxes]
    more_pins, more_boxes = _half_row(top, parts, NMOS_LEFT, NMOS_RIGHT,
                                      round(n_boxes[0].x1 + GAP, 4), 0.0, "bottom")
    n_pins += more_pins
    n_boxes += more_boxes
    p_half = sum(parts[n].bbox.w for n in PMOS_LEFT) + GAP * (len(PMOS_LEFT) - 0.5)
    half = max(max(b.x1 for b in n_boxes), p_half)
    n_inner = bounding(n_boxes).grown(RING_GAP)
    n_inner = Box(round(-half - RING_GAP, 4), n_inner.y0, round(half + RING_GAP, 4), n_inner.y1)
    pring = draw_ring(f"{CELL}_pring", "p", n_inner, "VSS")
    place(top, pring, 0, 0)
    pr_sides = pring.info["sides"]

    # the channel above the p+ ring, as high as its track rows
    ch_y0 = round(pr_sides["top"].y1 + M1S, 4)
    ch_y1 = round(ch_y0 + rows_height(rows), 4)
    # n ring: its bottom met1 side sits M1S above the channel
    p_inner_y0 = round(ch_y1 + M1S + RING_M1_BELOW_INNER, 4)
    p_row_h = max(parts[n].bbox.h for n in PMOS_LEFT)
    p_inner = Box(n_inner.x0, p_inner_y0, n_inner.x1, round(p_inner_y0 + RING_GAP * 2 + p_row_h, 4))
    p_pins, _ = _half_row(top, parts, PMOS_LEFT, PMOS_RIGHT, GAP / 2, round(p_inner.y1 - RING_GAP, 4),
                          "top")
    nring = draw_ring(f"{CELL}_nring", "n", p_inner, "VDD")
    place(top, nring, 0, 0)
    nr_sides = nring.info["sides"]

    # ties: grounded NMOS sources and dummy gates down to the p+ ring,
    # PMOS sources up to the n+ ring
    for pin in n_pins:
        if pin.net == "VSS":
            jumper(top, "met1", pin.box, pr_sides["bottom"], width=min(pin.box.w, 0.33))
    for pin in p_pins:
        if pin.net == "VDD":
            jumper(top, "met1", pin.box, nr_sides["top"], width=min(pin.box.w, 0.33))
    # routed nets: every net but the supplies, which tie to the rings
    nets = {}
    for pin in n_pins + p_pins:
        if pin.net not in ("VDD", "VSS"):
            net = "CLK~" if pin.net == "CLK" and pin in p_pins else pin.net
            nets.setdefault(net, []).append(pin)
    if set(nets) != set(MIRROR):
        raise ValueError(f"routed nets {sorted(nets)} differ from the mirror map's {sorted(MIRROR)}")
    channel = Box(n_inner.x0, ch_y0, n_inner.x1, ch_y1)
    tracks = mirror_route(top, nets, channel, MIRROR, rows=rows,
                          bridges=[("CLK", "CLK~")])

    # ports, labelled on metal in the top cell
    for net in PORT_DIRECTIONS:
        if net == "VDD":
            b = nr_sides["top"]
        elif net == "VSS":
            b = pr_sides["bottom"]
        else:
            b = tracks[net]
        label(top, net, "met1", round(b.cx, 3), round(b.cy, 3))
    drawn = bounding([pring.bbox, nring.bbox])
    outline = move_to_origin(top, drawn)
    rect(top, "boundary", outline)
    lib.add(top, *top.dependencies(True))
    # tracks in the cell's own coordinates, as drawn
    tracks = {n: b.moved(-drawn.x0, -drawn.y0) for n, b in tracks.items()}
    return lib, {"tracks": tracks, "outline": outline, "axis": round(-drawn.x0, 4)}


def build(schematic=SCHEMATIC):
    sch = read_subckt(schematic, CELL)
    rows = {n: k for k, row in enumerate(ROWS) for n in row}
    return _draw(_parts(sch, schematic), rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else ROOT / "build" / "gds" / f"{CELL}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib, info = build()
    lib.write_gds(str(out))
    o = info["outline"]
    print(f"{CELL}: {o.w:.2f} x {o.h:.2f} um -> {out}")


if __name__ == "__main__":
    main()
