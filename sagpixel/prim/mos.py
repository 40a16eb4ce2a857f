"""nfet_01v8 / pfet_01v8 finger strips: W, L, fingers, gate and source/drain straps.

A strip is one diffusion with vertical poly fingers. Every source/drain column
has a licon column and an li strip. Source/drain nets are joined by horizontal
met1 straps across the diffusion (an mcon where a strap meets a column of its
own net); one net may instead take an li bar on the side without gates.
Gates are joined by poly bars above ('top') or below ('bottom') the
diffusion, contacted through licon, li, mcon to a met1 bar: the gate pin.

Implants and wells are not drawn here: the region around a row of strips
(guard ring, well) draws them, so neighbouring strips never leave slivers.
Every pin is a met1 bar 0.26 um high, wide enough for a via1 landing.
"""
import gdstk

from .. import tech
from ..geometry import Box, Part, Pin, bounding, rect
from .contact import cut_positions

R = tech.rule
LC = R("licon_size")
GAP_GATE = R("licon_space_gate")
COL = LC + 2 * GAP_GATE  # diffusion between two gates: 0.28 um
END = GAP_GATE + LC + R("diff_encl_licon")  # diffusion beyond the last gate
MC = R("mcon_size")
BAR = round(R("via_size") + 2 * R("met1_encl_via"), 4)  # met1 bar height, a via1 landing: 0.26
BAR_MC = round((BAR - MC) / 2, 4)  # met1 over an mcon across a bar: 0.045 (m1.4)
LI_EXT = round(R("li_encl_licon_dir") + 0.01, 4)  # li beyond end licons: 0.09, keeps li.6 area
GATE_LICON_GAP = round(R("polylicon_space_pdiff") + 0.035, 4)  # poly licon to diffusion: 0.27,
# so a gate bar's met1 clears the straps by m1.2
BAR_END = round(R("li_encl_licon_dir"), 4)  # met1 beyond an end mcon: 0.33 um bars keep m1.6
LI_BAR_GAP = round(R("met1_space") + 2 * BAR_MC, 4)  # li bar below the columns: 0.23, so its
# met1 clears the straps by m1.2


class MosError(ValueError):
    pass


def strip_width(nf, l):
    return tech.snap(2 * END + nf * l + (nf - 1) * COL)


def _widen(box, width):
    """Stretch a bar about its centre to a least width, on the grid."""
    if width is None or box.w >= width:
        return box
    grow = tech.snap_up((width - box.w) / 2)
    return Box(round(box.x0 - grow, 4), box.y0, round(box.x1 + grow, 4), box.y1)


def draw_strip(name, kind, w, l, gates, sides, columns, li_bar=None, min_bar=None, straps=None):
    """Draw a finger strip.

    kind:     'n' (nfet_01v8) or 'p' (pfet_01v8)
    w, l:     finger width and gate length, um
    gates:    gate net of each finger
    sides:    'top' or 'bottom' for each finger's gate contact
    columns:  source/drain net of each of the nf + 1 columns
    li_bar:   a source/drain net joined by an li bar on the side without gates
    min_bar:  least width of each met1 pin bar (room for several via1 drops)
    straps:   order of the met1 straps across the diffusion, bottom up
              (default: as the nets first appear in the columns)
    """
    nf = len(gates)
    if kind not in ("n", "p"):
        raise MosError(f"{name}: kind must be 'n' or 'p', not {kind!r}")
    if nf < 1 or len(sides) != nf or len(columns) != nf + 1:
        raise MosError(f"{name}: {nf} fingers need {nf} sides and {nf + 1} columns")
    if w < R("gate_width_min") - 1e-9:
        raise MosError(f"{name}: finger width {w} below {tech.rule_id('gate_width_min')} "
                       f"({R('gate_width_min')} um)")
    if l < R("poly_width") - 1e-9:
        raise MosError(f"{name}: gate length {l} below {tech.rule_id('poly_width')}")
    for v in (w, l):
        if abs(tech.snap(v) - v) > 1e-9:
            raise MosError(f"{name}: size {v} off the 5 nm grid")
    cell = gdstk.Cell(name)
    pins = []
    pitch = round(l + COL, 4)
    dw = strip_width(nf, l)
    diff = rect(cell, "diff", Box(0, 0, dw, w))
    gx = [round(END + i * pitch, 4) for i in range(nf)]
    cx = [round(R("diff_encl_licon") + i * pitch, 4) for i in range(nf + 1)]

    # source/drain columns: licons and li
    ys = cut_positions(0, w, LC, R("licon_space"), R("diff_encl_licon_dir"))
    if not ys:
        raise MosError(f"{name}: no licon fits a {w} um finger")
    li_y0 = round(ys[0] - LI_EXT, 4)
    li_y1 = round(ys[-1] + LC + LI_EXT, 4)
    for x in cx:
        for y in ys:
            rect(cell, "licon", Box(x, y, round(x + LC, 4), round(y + LC, 4)))

    used_sides = set(sides)
    free_side = None if len(used_sides) == 2 else ("bottom" if "top" in used_sides else "top")
    if li_bar is not None and free_side is None:
        raise MosError(f"{name}: an li bar needs one side free of gate contacts")

    # li bar on the free side, for one source/drain net
    bar_li = None
    if li_bar is not None:
        if li_bar not in columns:
            raise MosError(f"{name}: li bar net {li_bar} has no column")
        if free_side == "bottom":
            bar_li = Box(0, round(li_y0 - LI_BAR_GAP - LC, 4), dw, round(li_y0 - LI_BAR_GAP, 4))
        else:
            bar_li = Box(0, round(li_y1 + LI_BAR_GAP, 4), dw, round(li_y1 + LI_BAR_GAP + LC, 4))
    for x, net in zip(cx, columns):
        col = Box(x, li_y0, round(x + LC, 4), li_y1)
        if bar_li is not None and net == li_bar:
            col = col.union(Box(x, bar_li.y0, round(x + LC, 4), bar_li.y1))
        rect(cell, "li", col)
    if bar_li is not None:
        rect(cell, "li", bar_li)
        xs = [x for x, n in zip(cx, columns) if n == li_bar]
        for x in xs:
            rect(cell, "mcon", Box(x, bar_li.y0, round(x + MC, 4), bar_li.y1))
        m1 = Box(round(xs[0] - BAR_END, 4), round(bar_li.y0 - BAR_MC, 4),
                 round(xs[-1] + MC + BAR_END, 4), round(bar_li.y1 + BAR_MC, 4))
        m1 = _widen(m1, min_bar)
        rect(cell, "met1", m1)
        pins.append(Pin(li_bar, "met1", m1))

    # met1 straps across the diffusion for the other source/drain nets
    strap_nets = []
    for n in columns:
        if n != li_bar and n not in strap_nets:
            strap_nets.append(n)
    if straps is not None:
        if sorted(straps) != sorted(strap_nets):
            raise MosError(f"{name}: strap order {straps} is not the strapped nets {strap_nets}")
        strap_nets = list(straps)
    slot = BAR + R("met1_space")  # 0.40 um
    room = li_y1 - li_y0
    if len(strap_nets) * slot - R("met1_space") - 2 * BAR_MC > room + 1e-9:
        raise MosError(f"{name}: {len(strap_nets)} straps do not fit a {w} um finger")
    # centre the straps on the li columns
    total = len(strap_nets) * slot - R("met1_space")
    y_first = tech.snap((li_y0 + li_y1) / 2 - total / 2)
    for k, net in enumerate(strap_nets):
        sy0 = round(y_first + k * slot, 4)
        my0 = round(sy0 + BAR_MC, 4)
        if my0 < li_y0 - 1e-9 or my0 + MC > li_y1 + 1e-9:
            raise MosError(f"{name}: strap of {net} misses the li columns")
        xs = [x for x, n in zip(cx, columns) if n == net]
        for x in xs:
            rect(cell, "mcon", Box(x, my0, round(x + MC, 4), round(my0 + MC, 4)))
        m1 = Box(round(xs[0] - BAR_END, 4), sy0, round(xs[-1] + MC + BAR_END, 4), round(sy0 + BAR, 4))
        m1 = _widen(m1, min_bar)
        rect(cell, "met1", m1)
        pins.append(Pin(net, "met1", m1))

    # gates: fingers, poly bars, contacts, met1 bars
    endcap = R("poly_endcap")
    lic_top = round(w + GATE_LICON_GAP, 4)  # licon bottom on a top bar
    lic_bot = round(-GATE_LICON_GAP - LC, 4)  # licon bottom on a bottom bar
    pe = R("poly_encl_licon")
    for i in range(nf):
        y0 = round(lic_bot - pe, 4) if sides[i] == "bottom" else -endcap
        y1 = round(lic_top + LC + pe, 4) if sides[i] == "top" else round(w + endcap, 4)
        rect(cell, "poly", Box(gx[i], y0, round(gx[i] + l, 4), y1))
    npc_boxes = {"top": [], "bottom": []}
    gate_bars = {}  # (side, net) -> list of met1 boxes
    side_groups = {}  # side -> [(net, poly bar, li bar, met1 bar)] left to right
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i] and sides[j + 1] == sides[i]:
            j += 1
        side, net = sides[i], gates[i]
        ly = lic_top if side == "top" else lic_bot
        lic = [Box(tech.snap(gx[k] + l / 2 - LC / 2), ly,
                   round(tech.snap(gx[k] + l / 2 - LC / 2) + LC, 4), round(ly + LC, 4))
               for k in range(i, j + 1)]
        for b in lic:
            rect(cell, "licon", b)
            rect(cell, "mcon", b)
        pbar = Box(min(gx[i], round(lic[0].x0 - R("poly_encl_licon_dir"), 4)), round(ly - pe, 4),
                   max(round(gx[j] + l, 4), round(lic[-1].x1 + R("poly_encl_licon_dir"), 4)),
                   round(ly + LC + pe, 4))
        rect(cell, "poly", pbar)
        libar = rect(cell, "li", Box(round(lic[0].x0 - LI_EXT, 4), ly,
                                     round(lic[-1].x1 + LI_EXT, 4), round(ly + LC, 4)))
        npc_boxes[side].append(Box(lic[0].x0, ly, lic[-1].x1, round(ly + LC, 4)))
        m1 = Box(round(lic[0].x0 - BAR_END, 4), round(ly - BAR_MC, 4),
                 round(lic[-1].x1 + BAR_END, 4), round(ly + LC + BAR_MC, 4))
        gate_bars.setdefault((side, net), []).append(m1)
        side_groups.setdefault(side, []).append((net, pbar, libar, m1))
        i = j + 1
    # neighbouring gate contacts on one side keep their spacing rules
    for side, groups in side_groups.items():
        for (n1, p1, l1, m1a), (n2, p2, l2, m1b) in zip(groups, groups[1:]):
            gaps = [("poly", p2.x0 - p1.x1, "poly_space"), ("li", l2.x0 - l1.x1, "li_space")]
            if n1 != n2:
                gaps.append(("met1", m1b.x0 - m1a.x1, "met1_space"))
            for lay, gap, rname in gaps:
                if gap < R(rname) - 1e-9:
                    raise MosError(f"{name}: {side} gate contacts of {n1} and {n2} are {gap:.3f} um "
                                   f"apart on {lay}, below {tech.rule_id(rname)} ({R(rname)} um)")
    # met1 gate bars: neighbouring groups of one net on a side share a bar
    for side in ("top", "bottom"):
        groups = sorted([(b.x0, net, b) for (sd, net), bars in gate_bars.items()
                         if sd == side for b in bars], key=lambda t: t[0])
        merged = []
        for _, net, b in groups:
            if merged and merged[-1][0] == net:
                merged[-1][1] = merged[-1][1].union(b)
            else:
                merged.append([net, b])
        for net, b in merged:
            if len(merged) == 1:
                b = _widen(b, min_bar)
            rect(cell, "met1", b)
            pins.append(Pin(net, "met1", b))
    for side, boxes in npc_boxes.items():
        if boxes:
            rect(cell, "npc", bounding(boxes).grown(R("npc_encl_polylicon")))

    bbox = bounding([diff, Box(0, li_y0, dw, li_y1)] + [p.box for p in pins])
    for side, boxes in npc_boxes.items():
        if boxes:
            bbox = bbox.union(bounding(boxes).grown(R("npc_encl_polylicon")))
    ylo = -endcap if "bottom" not in used_sides else round(lic_bot - pe, 4)
    yhi = round(w + endcap, 4) if "top" not in used_sides else round(lic_top + LC + pe, 4)
    bbox = bbox.union(Box(0, ylo, dw, yhi))
    info = {"kind": kind, "w": w, "l": l, "nf": nf, "gates": list(gates), "columns": list(columns),
            "diff": diff, "gate_x": gx}
    return Part(cell, pins, bbox, info)


def draw_mos(name, kind, inst, gate_side="top", li_bar="S", min_bar=None):
    """One transistor from a schematic instance (nets d g s b, W total, L, nf).

    Columns alternate source and drain starting with the source; li_bar
    'S', 'D' or None picks which terminal takes the li bar."""
    d, g, s = inst.nets[0], inst.nets[1], inst.nets[2]
    nf = int(inst.params.get("nf", 1))
    m = int(inst.params.get("m", 1))
    if m != 1:
        raise MosError(f"{name}: m={m} is not drawn; use nf")
    wf = tech.snap(inst.params["W"] / nf)
    if abs(wf * nf - inst.params["W"]) > 1e-6:
        raise MosError(f"{name}: W={inst.params['W']} does not split into {nf} fingers on the grid")
    columns = [s if k % 2 == 0 else d for k in range(nf + 1)]
    bar = {"S": s, "D": d, None: None}[li_bar]
    return draw_strip(name, kind, wf, inst.params["L"], [g] * nf, [gate_side] * nf, columns, bar,
                      min_bar)
