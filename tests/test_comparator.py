"""pfm_comparator generator: its own mirror image, and the schematics it refuses."""
import gdstk
import klayout.db as db
import pytest

from sagpixel.cells import pfm_comparator as comp

SCHEMATIC = comp.SCHEMATIC.read_text()


def flat(tmp_path):
    lib, info = comp.build()
    path = tmp_path / "comp.gds"
    lib.write_gds(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, info["outline"]


DEVICE_LAYERS = ["diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "nwell", "li", "mcon"]


def test_devices_are_their_own_mirror_image(tmp_path):
    """Every device layer equals its image about the pair's axis."""
    from sagpixel import tech
    layout, outline = flat(tmp_path)
    top = layout.top_cell()
    axis = round(outline.w / 2 / layout.dbu)
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)  # x -> 2 axis - x
    for name in DEVICE_LAYERS:
        region = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
        assert not region.is_empty(), name
        assert (region ^ region.transformed(mirror)).is_empty(), f"{name} is not mirrored"


def test_tracks_of_mirror_nets_are_mirrored():
    """The wiring is mirrored net for net: LN's track is LP's image, and so on;
    a net that is its own image has a track centred on the axis."""
    lib, info = comp.build()
    axis = info["axis"]
    assert axis == pytest.approx(info["outline"].w / 2)
    tracks = info["tracks"]
    for net, image in comp.MIRROR.items():
        a, b = tracks[net], tracks[image]
        assert a.x0 - axis == pytest.approx(axis - b.x1, abs=1e-6), (net, image)
        assert a.w == pytest.approx(b.w, abs=1e-6)


def schematic_with(tmp_path, old, new):
    assert old in SCHEMATIC
    path = tmp_path / "pfm_comparator.spice"
    path.write_text(SCHEMATIC.replace(old, new))
    return path


def test_unequal_mirror_devices_refused(tmp_path):
    line = next(l for l in SCHEMATIC.splitlines() if l.startswith("XM4 "))
    path = schematic_with(tmp_path, line, line.replace("W=0.42", "W=0.5"))
    with pytest.raises(ValueError, match="XM3 and XM4 differ"):
        comp.build(path)


def test_missing_device_refused(tmp_path):
    line = next(l for l in SCHEMATIC.splitlines() if l.startswith("XM14 "))
    path = schematic_with(tmp_path, line + "\n", "")
    with pytest.raises(Exception, match="XM14"):
        comp.build(path)


def test_unequal_dummies_refused(tmp_path):
    line = next(l for l in SCHEMATIC.splitlines() if l.startswith("XMD2 "))
    path = schematic_with(tmp_path, line, line.replace("XMD2 TAIL VSS TAIL", "XMD2 TAIL VSS VSS"))
    with pytest.raises(ValueError, match="XMD1 and XMD2 differ"):
        comp.build(path)
