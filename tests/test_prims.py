"""Primitives drawn with gdstk, written to GDS and read back with klayout.db.

Sizes come from tests/cases/prims/prims.spice and cells/pfm_comparator.spice.
The netlist reader's error cases live in tests/test_netlist.py.
"""

import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from sagpixel import tech
from sagpixel.geometry import Box
from sagpixel.netlist import read_subckt
from sagpixel.prim.contact import CUTS, ContactError, cut_array
from sagpixel.prim.guardring import draw_ring
from sagpixel.prim.mos import COL, MosError, draw_mos, draw_strip
from sagpixel.prim.pair import centroid, draw_pair, finger_order

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "cells" / "pfm_comparator.spice"
PRIMS = Path(__file__).resolve().parent / "cases" / "prims" / "prims.spice"


class Readback:
    """A cell written to GDS (1 nm database unit) and read back."""

    def __init__(self, cell, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell, *cell.dependencies(True))
        lib.write_gds(str(path))
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(cell.name)

    def dbu(self, um):
        return round(um / self.layout.dbu)

    def region(self, name):
        li = self.layout.find_layer(*tech.layer(name))
        return db.Region() if li is None else db.Region(self.top.begin_shapes_rec(li))

    def box(self, b):
        return db.Box(self.dbu(b.x0), self.dbu(b.y0), self.dbu(b.x1), self.dbu(b.y1))


def kind_of(inst):
    return "p" if "pfet" in inst.model else "n"


def gates_of(rb):
    """Gate regions (poly AND diff), left to right."""
    gates = (rb.region("poly") & rb.region("diff")).merged()
    return sorted((p for p in gates.each()), key=lambda p: p.bbox().left)


# 1. contact arrays ---------------------------------------------------------

@pytest.mark.parametrize("cut, want", [("licon", (4, 3)), ("mcon", (4, 2)), ("via", (4, 3))])
def test_cut_array_at_the_rule(tmp_path, cut, want):
    size_rule, space_rule = CUTS[cut]
    size, space = tech.rule(size_rule), tech.rule(space_rule)
    cell = gdstk.Cell(f"cuts_{cut}")
    box = Box(0, 0, 1.5, 1.0)
    cut_array(cell, cut, box, 0.06, 0.06, space)  # spacing exactly at the rule passes
    rb = Readback(cell, tmp_path / "cuts.gds")
    cuts = [p.bbox() for p in rb.region(cut).each()]
    assert len(cuts) == want[0] * want[1]  # counted by hand: as many as fit
    assert all(c.width() == rb.dbu(size) and c.height() == rb.dbu(size) for c in cuts)
    inside = rb.box(box.grown(-0.06))
    assert all(inside.contains(c.p1) and inside.contains(c.p2) for c in cuts)
    for lows, n in (({c.left for c in cuts}, want[0]), ({c.bottom for c in cuts}, want[1])):
        lows = sorted(lows)
        assert len(lows) == n
        gaps = {b - a - rb.dbu(size) for a, b in zip(lows, lows[1:])}
        assert gaps == {rb.dbu(space)}, f"{cut} gaps {gaps} dbu, rule {space} um"


@pytest.mark.parametrize("cut", sorted(CUTS))
def test_cut_array_below_the_rule_refused(cut):
    space_rule = CUTS[cut][1]
    below = round(tech.rule(space_rule) - 0.005, 4)
    cell = gdstk.Cell(f"refused_{cut}")
    with pytest.raises(ContactError, match=re.escape(tech.rule_id(space_rule))):
        cut_array(cell, cut, Box(0, 0, 1.5, 1.0), 0.06, 0.06, below)
    assert not cell.polygons


@pytest.mark.parametrize("cut", sorted(CUTS))
def test_cut_array_box_too_small(cut):
    size = tech.rule(CUTS[cut][0])
    # one cut plus its enclosure, less 5 nm, in x only
    box = Box(0, 0, round(size + 0.12 - 0.005, 4), 1.0)
    with pytest.raises(ContactError, match=f"no {cut} fits"):
        cut_array(gdstk.Cell(f"small_{cut}"), cut, box, 0.06, 0.06)


# 2. transistors ------------------------------------------------------------

@pytest.mark.parametrize("name", ["XN1", "XP1"])
def test_mos_gates_read_back(tmp_path, name):
    inst = read_subckt(PRIMS).instance(name)
    w, l, nf = inst.params["W"], inst.params["L"], int(inst.params["nf"])
    part = draw_mos(f"mos_{name}", kind_of(inst), inst)
    rb = Readback(part.cell, tmp_path / "mos.gds")
    gates = gates_of(rb)
    assert len(gates) == nf
    poly = rb.region("poly")
    for g in gates:
        b = g.bbox()
        assert g.is_box()
        assert b.width() == rb.dbu(l)  # length along x
        assert b.height() == rb.dbu(w / nf)  # width along y
        # the finger crosses the diffusion with its end caps (poly.8)
        cap = rb.dbu(tech.rule("poly_endcap"))
        assert (db.Region(b.enlarged(0, cap)) - poly).is_empty()
    assert sum(g.bbox().height() for g in gates) == rb.dbu(w)
    # nf + 1 source/drain pieces, each contacted
    sd = (rb.region("diff") - poly).merged()
    assert sd.count() == nf + 1
    licon = rb.region("licon")
    assert all(not licon.interacting(db.Region(p)).is_empty() for p in sd.each())


@pytest.mark.parametrize("name, words", [
    ("XNARROW", "difftap.2"),  # 0.40 um fingers
    ("XSHORT", "poly.1a"),  # L 0.14 um
    ("XOFFGRID", "does not split into 3 fingers"),  # 1.3 / 3
])
def test_mos_bad_sizes_refused(name, words):
    inst = read_subckt(PRIMS).instance(name)
    with pytest.raises(MosError, match=words):
        draw_mos(f"mos_{name}", "n", inst)


def test_strip_two_gate_nets_one_side(tmp_path):
    """Two gate nets contacted side by side on one side: refused where the
    bars would break poly.2 / li.3 / m1.2 (L = 0.15), clean where they fit."""
    with pytest.raises(MosError, match="poly.2"):
        draw_strip("two_gates_short", "n", 1.0, 0.15, ["G1", "G2"], ["top", "top"], ["S", "D", "S"])
    part = draw_strip("two_gates_long", "n", 1.0, 0.5, ["G1", "G2"], ["top", "top"], ["S", "D", "S"])
    rb = Readback(part.cell, tmp_path / "strip.gds")
    for layer, rule in (("poly", "poly_space"), ("li", "li_space"), ("met1", "met1_space")):
        near = rb.region(layer).merged().space_check(rb.dbu(tech.rule(rule)))
        assert near.is_empty(), f"{layer} closer than {tech.rule_id(rule)}"


# 3. guard rings ------------------------------------------------------------

def closed_ring(region):
    """The single hole of a region that merges to one ring, else None."""
    polys = list(region.merged().each())
    if len(polys) != 1 or polys[0].holes() != 1:
        return None
    return db.Polygon(list(polys[0].each_point_hole(0)))


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_closed_and_contacted(tmp_path, kind):
    inner = Box(0, 0, 3.0, 2.0)
    part = draw_ring(f"ring_{kind}", kind, inner, "VSS" if kind == "p" else "VDD")
    rb = Readback(part.cell, tmp_path / "ring.gds")
    tap = rb.region("tap")
    hole = closed_ring(tap)
    assert hole is not None, "tap does not merge to one closed ring"
    assert (db.Region(rb.box(inner)) - db.Region(hole)).is_empty()
    # every side has licons, and no licon leaves the tap
    licon = rb.region("licon")
    assert (licon - tap).is_empty()
    outer, hb = tap.bbox(), hole.bbox()
    sides = {"bottom": db.Box(hb.left, outer.bottom, hb.right, hb.bottom),
             "top": db.Box(hb.left, hb.top, hb.right, outer.top),
             "left": db.Box(outer.left, hb.bottom, hb.left, hb.top),
             "right": db.Box(hb.right, hb.bottom, outer.right, hb.top)}
    for side, b in sides.items():
        assert not (licon & db.Region(b)).is_empty(), f"no licon on the {side} side"
    assert closed_ring(rb.region("li")) is not None, "li ring open"
    assert closed_ring(rb.region("met1")) is not None, "met1 ring open"
    # the ring's implant; an n+ ring sits in an n-well that covers it and its inside
    assert (tap - rb.region("psdm" if kind == "p" else "nsdm")).is_empty()
    nwell = rb.region("nwell")
    if kind == "n":
        assert (db.Region(outer) - nwell).is_empty()
    else:
        assert nwell.is_empty()


# 4. common-centroid pair ---------------------------------------------------

PAIR_PITCH = 0.5 + COL  # finger pitch of an L = 0.5 um pair


@pytest.mark.parametrize("units", [2, 4])
def test_finger_order_common_centroid(units):
    order = finger_order(units, units)
    assert sorted(order) == ["A"] * units + ["B"] * units
    gap = abs(centroid(order, "A") - centroid(order, "B")) * PAIR_PITCH
    assert gap < tech.GRID / 2


@pytest.mark.parametrize("order", ["AABB", "BBAA", "AABBAABB"])
def test_broken_order_moves_the_centroid(order):
    gap = abs(centroid(order, "A") - centroid(order, "B")) * PAIR_PITCH
    assert gap > tech.GRID


@pytest.mark.parametrize("schematic, a, b, dummy", [
    (COMPARATOR, "XM1", "XM2", "XMD1"),  # 2 units each: ABBA
    (PRIMS, "XA", "XB", "XD"),  # 4 units each: ABBAABBA
])
def test_pair_read_back(tmp_path, schematic, a, b, dummy):
    sch = read_subckt(schematic)
    ia, ib, idm = sch.instance(a), sch.instance(b), sch.instance(dummy)
    nf, l = int(ia.params["nf"]), ia.params["L"]
    part = draw_pair(f"pair_{a}_{b}", ia, ib, idm)
    rb = Readback(part.cell, tmp_path / "pair.gds")
    diff_top = rb.region("diff").bbox().top
    gates = gates_of(rb)
    assert len(gates) == 2 * nf + 2

    def poly_of(g):
        """The merged poly shape a gate belongs to, and how many gates it holds."""
        shape = rb.region("poly").merged().interacting(db.Region(g))
        return shape.bbox(), (rb.region("poly") & rb.region("diff")).merged().interacting(shape).count()

    # A's gates are joined to a poly bar above the diffusion, B's and the dummies' below
    top = [g for g in gates if poly_of(g)[0].top > diff_top + rb.dbu(tech.rule("poly_endcap"))]
    ends = [gates[0], gates[-1]]
    for d in ends:  # the dummies: outermost, contacted below, joined to no other gate
        assert d not in top
        assert poly_of(d)[1] == 1
        assert d.bbox().width() == rb.dbu(l)
        assert d.bbox().height() == rb.dbu(idm.params["W"] / idm.params["nf"])
    bottom = [g for g in gates[1:-1] if g not in top]
    assert len(top) == nf and len(bottom) == nf

    def mean_x(gs):
        return sum(g.bbox().center().x for g in gs) / len(gs)

    assert abs(mean_x(top) - mean_x(bottom)) <= rb.dbu(tech.GRID)
    # gate pins: A's bar above the diffusion, B's below, one dummy pin under each end
    pins = {n: [rb.box(p.box) for p in part.pins_of(n)] for n in (ia.nets[1], ib.nets[1], idm.nets[1])}
    assert pins[ia.nets[1]] and all(p.bottom > diff_top for p in pins[ia.nets[1]])
    assert pins[ib.nets[1]] and all(p.top < 0 for p in pins[ib.nets[1]])
    assert len(pins[idm.nets[1]]) == 2
    for d in ends:
        x = d.bbox().center().x
        assert any(p.left <= x <= p.right and p.top < 0 for p in pins[idm.nets[1]])


def test_pair_mis_sized_dummy_refused():
    sch = read_subckt(PRIMS)
    with pytest.raises(MosError, match="XDL: a dummy finger must equal"):
        draw_pair("pair_bad", sch.instance("XA"), sch.instance("XB"), sch.instance("XDL"))


# 6. hand check of the comparator's area figure -----------------------------

def test_comparator_lef_size_is_the_boundary(tmp_path):
    from sagpixel.cells import pfm_comparator as pc
    from sagpixel.views.lef import lef_text

    lib, info = pc.build()
    gds = tmp_path / f"{pc.CELL}.gds"
    lib.write_gds(str(gds))
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", lef_text(gds, pc.CELL, pc.PORT_DIRECTIONS), re.M)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(pc.CELL)
    boundary = [s.bbox() for s in top.shapes(layout.find_layer(*tech.layer("boundary"))).each()]
    assert len(boundary) == 1
    bound = boundary[0]
    assert (float(size[1]), float(size[2])) == (round(bound.width() * layout.dbu, 3),
                                                round(bound.height() * layout.dbu, 3))
    # the boundary is the real extent: every drawn shape inside it, touching all four edges
    drawn = db.Box()
    for li in layout.layer_indexes():
        if layout.get_info(li).layer != tech.layer("boundary")[0]:
            drawn += top.bbox(li)
    assert drawn == bound
