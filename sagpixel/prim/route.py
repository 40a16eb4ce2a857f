"""Wires and via stacks: a channel router for rows of devices.

Each routed net gets one horizontal met1 track in a channel between two
rows. Every met1 pin of the net drops a vertical met2 wire to its track,
with a via1 at each end. Verticals of any two nets keep a met2 pitch where
their spans overlap, so met2 never shorts; nets share a track row only
where their tracks keep apart. mirror_route does the same for a cell that
is its own mirror image, and mirrors the wiring too.
"""
from .. import tech
from ..geometry import Box, rect

R = tech.rule
VIA = R("via_size")
WIRE = round(VIA + 2 * max(R("met1_encl_via"), R("met2_encl_via")), 4)  # track and drop: 0.26
PITCH = round(WIRE + max(R("met1_space"), R("met2_space")), 4)  # 0.40
VIA_END = round(VIA / 2 + R("met1_encl_via_dir"), 4)  # via centre to a wire end: 0.16
STEP = 0.05


class RouteError(ValueError):
    pass


def via1(cell, x, y):
    """A via1 centred at (x, y) with its met1 and met2 landing pads."""
    h = VIA / 2
    rect(cell, "via", Box(round(x - h, 4), round(y - h, 4), round(x + h, 4), round(y + h, 4)))
    pad = Box(round(x - VIA_END, 4), round(y - WIRE / 2, 4), round(x + VIA_END, 4), round(y + WIRE / 2, 4))
    rect(cell, "met1", pad)
    rect(cell, "met2", Box(round(x - WIRE / 2, 4), round(y - VIA_END, 4),
                           round(x + WIRE / 2, 4), round(y + VIA_END, 4)))


def _free(x, y0, y1, net, taken):
    """A met2 column at x over [y0, y1] keeps its pitch to every other column;
    a column of the same net at the same x merges with it."""
    for (tx, ty0, ty1, tnet) in taken:
        if tnet == net and abs(tx - x) < 1e-9:
            continue
        if abs(tx - x) < PITCH - 1e-9 and y0 < ty1 + R("met2_space") and ty0 < y1 + R("met2_space"):
            return False
    return True


def _candidates(box):
    """Via x positions inside a met1 pin, left to right."""
    lo, hi = box.x0 + VIA_END, box.x1 - VIA_END
    if hi < lo - 1e-9:
        raise RouteError(f"pin {box} too narrow for a via1")
    import math
    xs = []
    x = round(math.ceil(lo / STEP - 1e-9) * STEP, 4)  # a grid shared by all pins
    while x <= hi + 1e-9:
        xs.append(round(x, 4))
        x += STEP
    return xs


def track_rows(nets):
    """One track row a net, the net with the lowest mean pin first."""
    order = sorted(nets, key=lambda n: (_mean_y(nets, [n]), n))
    return {n: k for k, n in enumerate(order)}


def _mean_y(nets, names):
    ys = [p.box.cy for n in names for p in nets[n]]
    return sum(ys) / len(ys)


def rows_height(rows):
    """Channel height that a row assignment needs."""
    return round((max(rows.values()) + 1) * PITCH - (PITCH - WIRE), 4)


def _track_heights(nets, channel, rows):
    """{net: centre height of its track}; the rows must cover the nets and fit the channel."""
    if set(rows) != set(nets):
        raise RouteError(f"track rows given for {sorted(rows)}, nets are {sorted(nets)}")
    need = rows_height(rows)
    if need > channel.h + 1e-9:
        raise RouteError(f"{max(rows.values()) + 1} track rows need {need:.2f} um; "
                         f"the channel has {channel.h:.2f} um")
    return {n: round(channel.y0 + k * PITCH + WIRE / 2, 4) for n, k in rows.items()}


def _finish(cell, plan, mine, ty, rows):
    """Draw planned drops (x, pin y, net) and each net's track over its drops."""
    tracks = {n: Box(round(min(xs) - VIA_END, 4), round(ty[n] - WIRE / 2, 4),
                     round(max(xs) + VIA_END, 4), round(ty[n] + WIRE / 2, 4))
              for n, xs in mine.items()}
    for a in tracks:
        for b in tracks:
            if a < b and rows[a] == rows[b] and tracks[a].x0 < tracks[b].x1 + R("met1_space") \
                    and tracks[b].x0 < tracks[a].x1 + R("met1_space"):
                raise RouteError(f"tracks of {a} and {b} overlap in row {rows[a]}")
    for x, py, net in plan:
        via1(cell, x, py)
        via1(cell, x, ty[net])
        rect(cell, "met2", Box(round(x - WIRE / 2, 4), round(min(py, ty[net]), 4),
                               round(x + WIRE / 2, 4), round(max(py, ty[net]), 4)))
    for b in tracks.values():
        rect(cell, "met1", b)
    return tracks


def channel_route(cell, nets, channel, taken=None, rows=None):
    """Route nets through a channel.

    nets:    {net: [Pin, ...]} met1 pins, all below or above the channel
    channel: Box free of other met1, where the tracks go
    taken:   verticals already drawn, [(x, y0, y1, net)], extended in place
    rows:    {net: track row}, rows from the bottom; default one row a net
    Returns {net: track Box}. Nets sharing a row must not overlap there."""
    taken = [] if taken is None else taken
    rows = track_rows(nets) if rows is None else rows
    ty = _track_heights(nets, channel, rows)
    # plan every drop first: pins whose room ends first choose first, each its
    # leftmost free column (or a column its net already has)
    plan, mine = [], {n: [] for n in nets}
    pins = sorted(((p, n) for n in nets for p in nets[n]), key=lambda t: (t[0].box.x1, t[0].box.x0))
    for pin, net in pins:
        if pin.layer != "met1":
            raise RouteError(f"{net}: pin on {pin.layer}, the router takes met1 pins")
        py = tech.snap(pin.box.cy)
        y0, y1 = min(py, ty[net]) - VIA_END, max(py, ty[net]) + VIA_END
        cands = _candidates(pin.box)
        cands = [x for x in cands if any(abs(x - m) < 1e-9 for m in mine[net])] + cands
        for x in cands:
            if _free(x, y0, y1, net, taken):
                break
        else:
            raise RouteError(f"{net}: no free met2 column over pin {pin.box}")
        taken.append((x, y0, y1, net))
        mine[net].append(x)
        plan.append((x, py, net))
    return _finish(cell, plan, mine, ty, rows)


def jumper(cell, layer, pin_box, target_box, width=None):
    """A straight vertical strap on one layer from a pin to a target above or below it."""
    w = pin_box.w if width is None else width
    x0 = tech.snap(pin_box.cx - w / 2)
    if target_box.y0 >= pin_box.y1:
        b = Box(x0, pin_box.y0, round(x0 + w, 4), target_box.y1)
    else:
        b = Box(x0, target_box.y0, round(x0 + w, 4), pin_box.y1)
    return rect(cell, layer, b)


def _mirror_pairs(nets, mirror):
    """Pins in mirror pairs about x = 0: (pin, net, image pin, image net).

    A pin pairs with the pin of the mirror net that is its exact image; a pin
    centred on the axis pairs with a centred pin of its mirror net (their
    drops go to x and -x), or, on a net that is its own mirror, with itself
    (its drop goes on the axis)."""
    pairs, used = [], set()

    def centred(p):
        return abs(p.box.x0 + p.box.x1) < 1e-6

    for net in sorted(nets):
        if mirror.get(net) not in nets or mirror[mirror[net]] != net:
            raise RouteError(f"{net}: no mirror net among the routed nets")
    for net in sorted(nets):
        for i, p in enumerate(nets[net]):
            if (net, i) in used:
                continue
            other = mirror[net]
            free = [(j, q) for j, q in enumerate(nets[other]) if (other, j) not in used
                    and not (other == net and j == i)]
            twin = [(j, q) for j, q in free if q.box == p.box.mirrored()]
            if not twin and centred(p):
                twin = [(j, q) for j, q in free if centred(q)] if other != net else [(i, p)]
            if not twin:
                raise RouteError(f"{net}: pin {p.box} has no mirror pin of {other}")
            j, q = twin[0]
            used |= {(net, i), (other, j)}
            if q is not p and q.box.cx < p.box.cx:
                p, q, pn, qn = q, p, other, net
            else:
                pn, qn = net, other
            pairs.append((p, pn, q, qn))
    return pairs


def mirror_rows(nets, mirror):
    """One track row a net, mirror nets in neighbouring rows, lowest mean pin first."""
    units = sorted({tuple(sorted({n, mirror[n]})) for n in nets}, key=lambda u: (_mean_y(nets, list(u)), u))
    rows, k = {}, 0
    for u in units:
        for n in u:
            rows[n] = k
            k += 1
    return rows


def mirror_route(cell, nets, channel, mirror, rows=None, bridges=()):
    """Route a cell that is its own mirror image about x = 0, so that the
    wiring is mirrored too: every drop has its image on the mirror net
    (a pin on the axis drops on the axis).

    mirror:  {net: image net}; a net on both sides maps to itself.
    bridges: pairs of nets ("CLK", "CLK~") that are one net on two tracks,
             joined by a mirrored pair of met2 straps between the tracks.
    Other arguments as channel_route. Returns {net: track Box}."""
    rows = mirror_rows(nets, mirror) if rows is None else rows
    ty = _track_heights(nets, channel, rows)
    taken, plan, mine = [], [], {n: [] for n in nets}
    for p, pn, q, qn in sorted(_mirror_pairs(nets, mirror), key=lambda t: (t[0].box.x1, t[0].box.x0)):
        if p.layer != "met1" or q.layer != "met1":
            raise RouteError(f"{pn}: pin on {p.layer}, the router takes met1 pins")
        py, qy = tech.snap(p.box.cy), tech.snap(q.box.cy)

        def span(y, net):
            return min(y, ty[net]) - VIA_END, max(y, ty[net]) + VIA_END

        if p is q:
            cands = [x for x in _candidates(p.box) if abs(x) < 1e-9]
        else:
            right = {round(x / STEP) for x in _candidates(q.box)}
            cands = [x for x in _candidates(p.box) if x < -PITCH / 2 + 1e-9 and round(-x / STEP) in right]
        for x in cands:
            drops = [(x, py, pn)] if p is q else [(x, py, pn), (round(-x, 4), qy, qn)]
            if all(_free(dx, *span(y, n), n, taken) for dx, y, n in drops):
                break
        else:
            raise RouteError(f"{pn}: no free mirrored met2 columns over pin {p.box}")
        for dx, y, n in drops:
            taken.append((dx, *span(y, n), n))
            mine[n].append(dx)
            plan.append((dx, y, n))
    for a, b in bridges:
        lo, hi = max(min(mine[a]), min(mine[b])), min(max(mine[a]), max(mine[b]))
        span = (min(ty[a], ty[b]) - VIA_END, max(ty[a], ty[b]) + VIA_END)
        box = Box(round(lo - VIA_END, 4), 0, round(min(hi, 0.0) + VIA_END, 4), 0)
        for x in [x for x in _candidates(box) if x < -PITCH / 2 + 1e-9]:
            if _free(x, *span, a, taken) and _free(-x, *span, a, taken):
                break
        else:
            raise RouteError(f"no free columns to join the tracks of {a} and {b}")
        for dx in (x, round(-x, 4)):
            taken.append((dx, *span, a))
            mine[a].append(dx)
            mine[b].append(dx)
            plan.append((dx, ty[b], a))  # a strap from a's track to b's
    return _finish(cell, plan, mine, ty, rows)
