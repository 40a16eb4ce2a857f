"""LEF abstract of a built GDS cell, read back with klayout.db.

    python3 -m sagpixel.views.lef pfm_comparator     # build/gds/X.gds -> build/lef/X.lef

SIZE is the prBoundary (235/4) of the top cell, or the bounding box of all
shapes when none is drawn; geometry is shifted so that its lower-left is 0 0.
Each text label on a metal label or pin layer of the top cell makes a PIN:
its PORT is the merged metal shape under the label. All other metal goes to
OBS, so every piece of metal is under a PIN or an OBS. Output is sorted and
holds no date, so a rebuilt LEF equals the committed one byte for byte.
"""

import argparse
import importlib
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from sagpixel import tech

ROOT = Path(__file__).resolve().parents[2]
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USE = {"VDD": "POWER", "VPWR": "POWER", "VSS": "GROUND", "VGND": "GROUND"}


class LefError(ValueError):
    """A GDS that cannot be turned into a LEF abstract."""


def _shown(path):
    """The GDS path as the header prints it: relative to the project, else its name."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def _read(gds_path, cell):
    if not Path(gds_path).is_file():
        raise LefError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as err:
        raise LefError(f"{gds_path}: cannot read GDS: {err}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise LefError(f"{gds_path}: no cell {cell} (cells: {names})")
    return layout, top


def _index(layout, name):
    """Layer index of a tech layer name, or None when the GDS has no such layer."""
    return layout.find_layer(*tech.layer(name))


def _boundary(layout, top):
    li = _index(layout, "boundary")
    box = db.Box()
    if li is not None:
        for shape in top.shapes(li).each():
            box += shape.bbox()
    return box if not box.empty() else top.bbox()


def _pieces(polygon):
    """A merged polygon as rectangles (or trapezoids where it is not Manhattan)."""
    return polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)


def lef_text(gds_path, cell, directions=None):
    """The LEF abstract of cell in gds_path as text."""
    directions = {k: v.upper() for k, v in (directions or {}).items()}
    for net, d in directions.items():
        if d not in DIRECTIONS:
            raise LefError(f"{cell}: pin {net}: direction {d} is not one of {', '.join(DIRECTIONS)}")
    layout, top = _read(gds_path, cell)
    dbu = layout.dbu
    bound = _boundary(layout, top)
    if bound.empty():
        raise LefError(f"{gds_path}: cell {cell} is empty")
    x0, y0 = bound.left, bound.bottom

    def um(v):
        return f"{v * dbu:.3f}"

    def shape_lines(piece, indent):
        piece = piece.moved(-x0, -y0)
        if piece.is_box():
            b = piece.bbox()
            return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"]
        pts = " ".join(f"{um(p.x)} {um(p.y)}" for p in piece.each_point())
        return [f"{indent}POLYGON {pts} ;"]

    def key(piece):
        b = piece.bbox()
        return (b.bottom, b.left, b.top, b.right, str(piece))

    pins = {}  # net -> {(metal, polygon text): polygon}
    obs = {}  # metal -> list of polygons not under a label
    for metal, label, pin in tech.METALS:
        li = _index(layout, metal)
        shapes = list(db.Region(top.begin_shapes_rec(li)).merged().each()) if li is not None else []
        owner = {}  # polygon index -> net
        for layer_name in (label, pin):
            lt = _index(layout, layer_name)
            if lt is None:
                continue
            for text in (s.text for s in top.shapes(lt).each() if s.is_text()):
                where = db.Point(text.x, text.y)
                hits = [i for i, p in enumerate(shapes) if p.inside(where)]
                if not hits:
                    raise LefError(f"{gds_path}: {cell}: label {text.string} at "
                                   f"({um(text.x)}, {um(text.y)}) on {layer_name} "
                                   f"lands on no {metal}")
                for i in hits:
                    if owner.setdefault(i, text.string) != text.string:
                        raise LefError(f"{gds_path}: {cell}: labels {owner[i]} and "
                                       f"{text.string} on one {metal} shape")
                    pins.setdefault(text.string, {})[(metal, str(shapes[i]))] = shapes[i]
        obs[metal] = [p for i, p in enumerate(shapes) if i not in owner]
    if not pins:
        raise LefError(f"{gds_path}: {cell}: no port labels on "
                       f"{', '.join(m for m, _, _ in tech.METALS)}")
    unlabelled = sorted(set(directions) - set(pins))
    if unlabelled:
        raise LefError(f"{gds_path}: {cell}: directions given for {', '.join(unlabelled)} "
                       f"but the GDS has no such label")

    order = [m for m, _, _ in tech.METALS]
    out = [f"# Generated by sagpixel/views/lef.py from {_shown(gds_path)}; do not edit.",
           "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           f"MACRO {cell}", "  CLASS BLOCK ;",
           f"  FOREIGN {cell} {um(-x0)} {um(-y0)} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {um(bound.width())} BY {um(bound.height())} ;"]
    for net in sorted(pins):
        out += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                f"    USE {USE.get(net.upper(), 'SIGNAL')} ;"]
        ports = sorted(pins[net].items(), key=lambda kv: (order.index(kv[0][0]), key(kv[1])))
        for (metal, _), polygon in ports:
            out += ["    PORT", f"      LAYER {LEF_LAYER[metal]} ;"]
            for piece in sorted(_pieces(polygon), key=key):
                out += shape_lines(piece, "        ")
            out.append("    END")
        out.append(f"  END {net}")
    blocked = []
    for metal in order:
        pieces = sorted((q for p in obs[metal] for q in _pieces(p)), key=key)
        if pieces:
            blocked.append(f"    LAYER {LEF_LAYER[metal]} ;")
            for piece in pieces:
                blocked += shape_lines(piece, "      ")
    if blocked:
        out += ["  OBS", *blocked, "  END"]
    out += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_lef(gds_path, cell, out_path, directions=None):
    """Write the LEF abstract of cell in gds_path to out_path; returns out_path."""
    text = lef_text(gds_path, cell, directions)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def port_directions(cell):
    """PORT_DIRECTIONS of sagpixel.cells.CELL, or None when there is none."""
    name = f"sagpixel.cells.{cell}"
    try:
        if importlib.util.find_spec(name) is None:
            return None
    except ModuleNotFoundError:
        return None
    return getattr(importlib.import_module(name), "PORT_DIRECTIONS", None)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m sagpixel.views.lef",
                                 description="Write the LEF abstract of a built cell.")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="GDS to read (default build/gds/CELL.gds)")
    ap.add_argument("--out", help="LEF to write (default build/lef/CELL.lef)")
    args = ap.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    out = args.out or f"build/lef/{args.cell}.lef"
    try:
        write_lef(gds, args.cell, out, port_directions(args.cell))
    except LefError as err:
        print(f"lef: {err}", file=sys.stderr)
        return 1
    print(f"lef: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
