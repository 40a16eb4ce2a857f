"""sagpixel.prim.route: drops, tracks, mirrored wiring, and its refusals."""
import gdstk
import pytest

from sagpixel.geometry import Box, Pin
from sagpixel.prim.route import PITCH, WIRE, RouteError, channel_route, mirror_route

CHANNEL = Box(-6.0, 3.0, 6.0, 3.0 + 2 * PITCH + WIRE)  # three rows


def bar(net, x0, x1, y):
    return Pin(net, "met1", Box(x0, round(y - WIRE / 2, 4), x1, round(y + WIRE / 2, 4)))


def met2_columns(cell):
    """x centres of the met2 drops drawn (long met2 boxes only)."""
    xs = set()
    for p in cell.get_polygons(layer=69, datatype=20):
        (x0, y0), (x1, y1) = p.bounding_box()
        if y1 - y0 > 0.5:
            xs.add(round((x0 + x1) / 2, 3))
    return sorted(xs)


def test_two_nets_get_their_own_tracks_and_columns():
    cell = gdstk.Cell("r1")
    nets = {"A": [bar("A", -4.0, -2.8, 1.0), bar("A", 2.0, 3.2, 6.0)],
            "B": [bar("B", -4.0, -2.8, 2.0), bar("B", 2.0, 3.2, 1.0)]}
    tracks = channel_route(cell, nets, CHANNEL)
    assert tracks["A"].y0 != tracks["B"].y0  # one net a track row
    xs = met2_columns(cell)
    assert len(xs) == 4 and min(b - a for a, b in zip(xs, xs[1:])) >= PITCH - 1e-9


def test_too_many_rows_refused():
    nets = {n: [bar(n, -4.0 + 2 * k, -2.8 + 2 * k, 1.0), bar(n, -4.0 + 2 * k, -2.8 + 2 * k, 7.0)]
            for k, n in enumerate("ABCD")}
    with pytest.raises(RouteError, match="4 track rows"):
        channel_route(gdstk.Cell("r2"), nets, CHANNEL)


def test_no_room_for_a_drop_refused():
    # three stacked pins 0.8 um wide: room for two columns at the met2 pitch
    nets = {n: [bar(n, -0.4, 0.4, 1.0 + 0.4 * k), bar(n, -5.0 + 1.6 * k, -4.0 + 1.6 * k, 7.0)]
            for k, n in enumerate("ABC")}
    with pytest.raises(RouteError, match="no free met2 column"):
        channel_route(gdstk.Cell("r3"), nets, CHANNEL)


def test_mirror_route_mirrors_every_drop():
    cell = gdstk.Cell("m1")
    nets = {"LN": [bar("LN", -4.0, -2.8, 1.0), bar("LN", 2.0, 3.2, 6.0)],
            "LP": [bar("LP", 2.8, 4.0, 1.0), bar("LP", -3.2, -2.0, 6.0)],
            "CLK": [bar("CLK", -1.2, 1.2, 1.0)]}
    rows = {"LN": 0, "CLK": 1, "LP": 2}
    tracks = mirror_route(cell, nets, CHANNEL, {"LN": "LP", "LP": "LN", "CLK": "CLK"}, rows)
    xs = met2_columns(cell)
    assert xs == sorted(-x for x in xs)  # the drops are their own mirror image
    assert 0.0 in xs  # the centred CLK pin drops on the axis
    assert tracks["LN"].w == tracks["LP"].w and tracks["LN"].x0 == -tracks["LP"].x1


def test_mirror_route_refuses_a_pin_without_image():
    nets = {"LN": [bar("LN", -4.0, -2.8, 1.0)], "LP": [bar("LP", 2.0, 3.0, 1.0)]}
    with pytest.raises(RouteError, match="no mirror pin"):
        mirror_route(gdstk.Cell("m2"), nets, CHANNEL, {"LN": "LP", "LP": "LN"}, {"LN": 0, "LP": 1})
