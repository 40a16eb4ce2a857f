"""pfm_comparator layout: StrongARM latch with output inverters.

Every device size comes from cells/pfm_comparator.spice by instance name.
Floorplan, bottom to top:
  p+ guard ring around the NMOS row: tail, output inverter NMOS, latch NMOS,
      the input pair (ABBA, end dummies), latch NMOS, output inverter NMOS
  routing channel: one met1 track a net, met2 drops from every pin
  n-well with an n+ ring around the PMOS row: precharge, latch PMOS, inverter PMOS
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
from ..prim.guardring import draw_ring
from ..prim.mos import draw_mos
from ..prim.pair import draw_pair
from ..prim.route import PITCH, WIRE, channel_route, jumper

CELL = "pfm_comparator"
ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
PORT_DIRECTIONS = {"VDD": "INOUT", "VSS": "INOUT", "CLK": "INPUT", "INP": "INPUT",
                   "INN": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"}

NMOS_ROW = ["XMT", "XM11", "XM3", "PAIR", "XM4", "XM13"]
PMOS_ROW = ["XM12", "XM7", "XM9", "XM5", "XM6", "XM10", "XM8", "XM14"]
GAP = 0.40  # between device outlines in a row
RING_GAP = 0.40  # device outlines to the inside of a guard ring
MIN_BAR = 1.2  # pin bars of small devices: room for three met2 drops
M1S = tech.rule("met1_space")


def _row(top, parts, x0, y, align, gap=GAP):
    """Place parts left to right; align their outlines' 'bottom' or 'top' at y."""
    pins, boxes, x = [], {}, x0
    for name, part in parts:
        dy = y - part.bbox.y0 if align == "bottom" else y - part.bbox.y1
        dx = x - part.bbox.x0
        dx, dy = tech.snap(dx), tech.snap(dy)
        p, b = place(top, part, dx, dy)
        pins += [(name, q) for q in p]
        boxes[name] = b
        x = tech.snap(b.x1 + gap)
    return pins, boxes


def build(schematic=SCHEMATIC):
    sch = read_subckt(schematic, CELL)
    lib = gdstk.Library(CELL, unit=1e-6, precision=5e-9)
    top = gdstk.Cell(CELL)
    parts = {}
    for n in NMOS_ROW:
        if n == "PAIR":
            parts[n] = draw_pair(f"{CELL}_pair", sch.instance("XM1"), sch.instance("XM2"),
                                 sch.instance("XMD1"))
        else:
            parts[n] = draw_mos(f"{CELL}_{n}", "n", sch.instance(n), "top", "S", MIN_BAR)
    for n in PMOS_ROW:
        parts[n] = draw_mos(f"{CELL}_{n}", "p", sch.instance(n), "bottom", "S", MIN_BAR)
    # every schematic device is drawn once
    drawn = set(NMOS_ROW + PMOS_ROW) - {"PAIR"} | {"XM1", "XM2", "XMD1", "XMD2"}
    if drawn != set(sch.instances):
        raise ValueError(f"{schematic}: devices drawn {sorted(drawn)} differ from the schematic's "
                         f"{sorted(sch.instances)}")
    # the second dummy must equal the first, as the pair draws both from XMD1
    d1, d2 = sch.instance("XMD1"), sch.instance("XMD2")
    if d1.params != d2.params or d1.nets != d2.nets:
        raise ValueError(f"{schematic}: XMD1 and XMD2 differ; the pair draws one dummy at each end")

    # rows
    n_pins, n_boxes = _row(top, [(n, parts[n]) for n in NMOS_ROW], 0.0, 0.0, "bottom")
    n_width = max(b.x1 for b in n_boxes.values())
    p_parts = [(n, parts[n]) for n in PMOS_ROW]
    p_width = sum(p.bbox.w for _, p in p_parts) + GAP * (len(p_parts) - 1)
    width = max(n_width, p_width)
    n_inner = bounding(n_boxes.values()).grown(RING_GAP)
    n_inner = Box(n_inner.x0, n_inner.y0, round(width + RING_GAP, 4), n_inner.y1)
    pring = draw_ring(f"{CELL}_pring", "p", n_inner, "VSS")
    pr_pins, _ = place(top, pring, 0, 0)
    pr_sides = pring.info["sides"]

    # routed nets: every net with two or more pins, and every signal port
    ring_tied = {"VSS", "VDD"}
    nets = {}
    for _, pin in n_pins:
        nets.setdefault(pin.net, []).append(pin)
    # channel height from the number of tracks, then the PMOS row above it
    p_pins_local = [(n, q) for n, part in p_parts for q in part.pins]
    routed = sorted({q.net for _, q in n_pins + p_pins_local} - ring_tied)
    ch_y0 = round(pr_sides["top"].y1 + M1S, 4)
    ch_h = round(len(routed) * PITCH - (PITCH - WIRE), 4)
    ch_y1 = round(ch_y0 + ch_h, 4)
    # n ring: its bottom met1 side sits M1S above the channel
    from ..prim.guardring import M1_W, TAP_W
    ring_m1_below_inner = round(TAP_W + (M1_W - TAP_W) / 2, 4)
    p_inner_y0 = round(ch_y1 + M1S + ring_m1_below_inner, 4)
    p_row_h = max(p.bbox.h for _, p in p_parts)
    p_inner = Box(n_inner.x0, p_inner_y0, n_inner.x1, round(p_inner_y0 + RING_GAP * 2 + p_row_h, 4))
    # the PMOS row is spread over the width of the NMOS row
    p_gap = GAP if len(p_parts) < 2 else max(GAP, (width - p_width) / (len(p_parts) - 1) + GAP)
    p_pins, p_boxes = _row(top, p_parts, 0.0, round(p_inner.y1 - RING_GAP, 4), "top", p_gap)
    nring = draw_ring(f"{CELL}_nring", "n", p_inner, "VDD")
    nr_pins, _ = place(top, nring, 0, 0)
    nr_sides = nring.info["sides"]

    # ties: grounded NMOS sources and dummy gates down to the p+ ring,
    # PMOS sources up to the n+ ring
    for _, pin in n_pins:
        if pin.net == "VSS":
            jumper(top, "met1", pin.box, pr_sides["bottom"], width=min(pin.box.w, 0.33))
    for _, pin in p_pins:
        if pin.net == "VDD":
            jumper(top, "met1", pin.box, nr_sides["top"], width=min(pin.box.w, 0.33))
    for _, pin in p_pins:
        nets.setdefault(pin.net, []).append(pin)
    signal = {n: ps for n, ps in nets.items() if n not in ring_tied}
    channel = Box(n_inner.x0, ch_y0, n_inner.x1, ch_y1)
    tracks = channel_route(top, signal, channel)

    # ports, labelled on metal in the top cell
    for net in PORT_DIRECTIONS:
        if net == "VDD":
            b = nr_sides["top"]
        elif net == "VSS":
            b = pr_sides["bottom"]
        else:
            b = tracks[net]
        label(top, net, "met1", round(b.cx, 3), round(b.cy, 3))
    outline = move_to_origin(top, bounding([pring.bbox, nring.bbox]))
    rect(top, "boundary", outline)
    lib.add(top, *top.dependencies(True))
    return lib, {"tracks": tracks, "parts": parts, "outline": outline}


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
