"""Cut arrays (licon, mcon, via) placed by their size, spacing and enclosure rules."""
import math

from .. import tech
from ..geometry import Box, rect

# cut layer -> (size rule, spacing rule)
CUTS = {
    "licon": ("licon_size", "licon_space"),
    "mcon": ("mcon_size", "mcon_space"),
    "via": ("via_size", "via_space"),
}


class ContactError(ValueError):
    pass


def cut_positions(lo, hi, size, space, encl):
    """Lower edges of as many cuts as fit in [lo, hi] with the enclosure at both
    ends, at the given spacing, centred as a group on the 5 nm grid."""
    room = hi - lo - 2 * encl
    if room < size - 1e-9:
        return []
    n = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    span = n * size + (n - 1) * space
    start = tech.snap(lo + encl + (room - span) / 2 - tech.GRID / 2 + 1e-9)
    start = max(start, tech.snap_up(lo + encl))
    return [round(start + i * (size + space), 4) for i in range(n)]


def cut_array(cell, cut, box, encl_x, encl_y, space=None):
    """Fill a box with cuts of one kind; return the cut boxes.

    The spacing defaults to the rule; a spacing below the rule is refused
    here, before any DRC deck sees it."""
    size_rule, space_rule = CUTS[cut]
    size = tech.rule(size_rule)
    space = tech.rule(space_rule) if space is None else space
    if space < tech.rule(space_rule) - 1e-9:
        raise ContactError(
            f"{cut} spacing {space} um is below {tech.rule_id(space_rule)} "
            f"({tech.rule(space_rule)} um)")
    xs = cut_positions(box.x0, box.x1, size, space, encl_x)
    ys = cut_positions(box.y0, box.y1, size, space, encl_y)
    if not xs or not ys:
        raise ContactError(f"no {cut} fits in {box} with enclosure {encl_x}, {encl_y}")
    cuts = []
    for x in xs:
        for y in ys:
            cuts.append(rect(cell, cut, Box(x, y, round(x + size, 4), round(y + size, 4))))
    return cuts
