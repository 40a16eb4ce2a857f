"""Common-centroid differential pair with a dummy finger at each end.

The two devices share one diffusion. Each is split into units of two fingers
(source, drain, source), laid ABBA (or a longer A B B A ... run), so both
have the same centroid; the outer columns and every column between units
are the common source. Device A's gates are contacted above the diffusion,
device B's below; the dummies (gate tied off) take their contacts below too.
"""
from .mos import MosError, draw_strip, strip_width

PATTERNS = {"ABBA": "ABBA"}


def finger_order(units_a, units_b, pattern="ABBA"):
    """Unit order of the pair, e.g. 2 units each, ABBA -> 'ABBA'."""
    if pattern not in PATTERNS:
        raise MosError(f"pair pattern {pattern!r} not drawn (have {sorted(PATTERNS)})")
    if units_a != units_b or units_a % 2:
        raise MosError(f"an ABBA pair needs an even and equal unit count, not {units_a} and {units_b}")
    return "ABBA" * (units_a // 2)


def centroid(order, name):
    """Mean finger position of one device in a unit order (two fingers a unit)."""
    pos = [2 * i + f for i, u in enumerate(order) for f in (0, 1) if u == name]
    return sum(pos) / len(pos)


def draw_pair(name, inst_a, inst_b, dummy, pattern="ABBA"):
    """Pair of two schematic instances (nets d g s b) sharing their source.

    dummy is the schematic instance of one end dummy (gate net, W, L)."""
    for i in (inst_a, inst_b):
        if int(i.params.get("nf", 1)) % 2:
            raise MosError(f"{i.name}: pair devices need an even nf")
    if inst_a.nets[2] != inst_b.nets[2]:
        raise MosError(f"{inst_a.name}, {inst_b.name}: a pair shares its source")
    for key in ("W", "L", "nf"):
        if inst_a.params.get(key) != inst_b.params.get(key):
            raise MosError(f"{inst_a.name}, {inst_b.name}: {key} differs")
    nf = int(inst_a.params["nf"])
    wf = round(inst_a.params["W"] / nf, 4)
    l = inst_a.params["L"]
    if abs(dummy.params["L"] - l) > 1e-9 or abs(dummy.params["W"] / dummy.params.get("nf", 1) - wf) > 1e-9:
        raise MosError(f"{dummy.name}: a dummy finger must equal the pair's ({wf} x {l})")
    tail = inst_a.nets[2]
    order = finger_order(nf // 2, nf // 2, pattern)
    dev = {"A": inst_a, "B": inst_b}
    gates, sides, columns = [dummy.nets[1]], ["bottom"], [tail, tail]
    for u in order:
        d, g = dev[u].nets[0], dev[u].nets[1]
        gates += [g, g]
        sides += ["top", "top"] if u == "A" else ["bottom", "bottom"]
        columns += [d, tail]
    gates.append(dummy.nets[1])
    sides.append("bottom")
    columns.append(tail)
    # drain straps either side of the source strap: each drain sees the
    # source strap and the other device's gate bar, as its twin does
    straps = [inst_a.nets[0], tail, inst_b.nets[0]]
    # every strap runs the strip's whole width, so both drains have equal wire
    part = draw_strip(name, "n", wf, l, gates, sides, columns, min_bar=strip_width(len(gates), l),
                      straps=straps)
    part.info.update({"order": order, "pattern": pattern,
                      "devices": {"A": inst_a.name, "B": inst_b.name}, "dummy": dummy.name})
    return part
