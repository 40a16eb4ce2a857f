"""Wires and via stacks: a channel router for rows of devices.

Each routed net gets one horizontal met1 track in a channel between two
rows. Every met1 pin of the net drops a vertical met2 wire to its track,
with a via1 at each end. Verticals of any two nets keep a met2 pitch where
their spans overlap, so met2 never shorts; met1 tracks each hold one net.
"""
from .. import tech
from ..geometry import Box, rect

R = tech.rule
VIA = R("via_size")
WIRE = 0.26  # met1 track and met2 vertical: via 0.15 + 2 x 0.055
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


def channel_route(cell, nets, channel, taken=None):
    """Route nets through a channel.

    nets:    {net: [Pin, ...]} met1 pins, all below or above the channel
    channel: Box free of other met1, where the tracks go
    taken:   verticals already drawn, [(x, y0, y1, net)], extended in place
    Returns {net: track Box}."""
    taken = [] if taken is None else taken
    order = sorted(nets, key=lambda n: (sum(p.box.cy for p in nets[n]) / len(nets[n]), n))
    need = len(order) * PITCH - (PITCH - WIRE)
    if need > channel.h + 1e-9:
        raise RouteError(f"{len(order)} tracks need {need:.2f} um; the channel has {channel.h:.2f} um")
    tracks = {}
    for k, net in enumerate(order):
        y0 = round(channel.y0 + k * PITCH, 4)
        tracks[net] = Box(channel.x0, y0, channel.x1, round(y0 + WIRE, 4))
    drops = {n: [] for n in order}
    # pins whose room ends first choose first, each its leftmost free column
    pins = sorted(((p, n) for n in order for p in nets[n]), key=lambda t: (t[0].box.x1, t[0].box.x0))
    for pin, net in pins:
        if pin.layer != "met1":
            raise RouteError(f"{net}: pin on {pin.layer}, the router takes met1 pins")
        ty = tracks[net].cy
        py = tech.snap(pin.box.cy)
        y0, y1 = min(py, ty) - VIA_END, max(py, ty) + VIA_END
        mine = [t[0] for t in taken if t[3] == net]
        cands = _candidates(pin.box)
        cands = [x for x in cands if any(abs(x - m) < 1e-9 for m in mine)] + cands
        for x in cands:
            if _free(x, y0, y1, net, taken):
                break
        else:
            raise RouteError(f"{net}: no free met2 column over pin {pin.box}")
        taken.append((x, y0, y1, net))
        drops[net].append(x)
        via1(cell, x, py)
        via1(cell, x, ty)
        rect(cell, "met2", Box(round(x - WIRE / 2, 4), round(min(py, ty), 4),
                               round(x + WIRE / 2, 4), round(max(py, ty), 4)))
    for net, xs in drops.items():
        t = tracks[net]
        tracks[net] = Box(round(min(xs) - VIA_END, 4), t.y0, round(max(xs) + VIA_END, 4), t.y1)
        rect(cell, "met1", tracks[net])
    return tracks


def jumper(cell, layer, pin_box, target_box, width=None):
    """A straight vertical strap on one layer from a pin to a target above or below it."""
    w = pin_box.w if width is None else width
    x0 = tech.snap(pin_box.cx - w / 2)
    if target_box.y0 >= pin_box.y1:
        b = Box(x0, pin_box.y0, round(x0 + w, 4), target_box.y1)
    else:
        b = Box(x0, target_box.y0, round(x0 + w, 4), pin_box.y1)
    return rect(cell, layer, b)
