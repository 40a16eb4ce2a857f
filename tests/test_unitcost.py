"""sagpixel.unitcost: the model section written out as signoff writes it, and ngspice's rusage read."""

import pytest

from sagpixel.unitcost import UnitCostError, expand_lib, lib_section, rusage

RUSAGE = """
Total elapsed time (seconds) = 11.121
Netlist loading time = 0.37
Transient iterations = 129280
Transient timepoints = 33920
Accepted timepoints = 30001
Transient analysis time = 10.779
Transient iterations for the last time point = 0
"""


def write_lib(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.lib").write_text(".lib nom\n.include nom.spice\n.endl nom\n")
    (tmp_path / "top.lib").write_text(
        "* library\n.lib ff\n.include ff.spice\n.endl ff\n"
        ".lib tt\n.param corner_factor=1\n\n.include a/tt.spice\n* comment\n.lib sub/inner.lib nom\n.endl tt\n")
    return tmp_path / "top.lib"


def test_section_only_its_cards_with_whole_paths(tmp_path):
    lib = write_lib(tmp_path)
    assert lib_section(lib, "tt") == [".param corner_factor=1", f".include {tmp_path}/a/tt.spice",
                                      f".include {tmp_path}/sub/nom.spice"]


def test_missing_section_fails(tmp_path):
    with pytest.raises(UnitCostError, match="no section ss"):
        lib_section(write_lib(tmp_path), "ss")


def test_expand_lib_replaces_the_lib_line(tmp_path):
    write_lib(tmp_path)
    deck = "* title\n.lib $PDK_ROOT/top.lib tt\n.include build/x.spice\n"
    out = expand_lib(deck, str(tmp_path)).split("\n")
    assert out[0] == "* title" and out[1] == ".param corner_factor=1"
    assert ".lib" not in "".join(out) and out[-2] == ".include build/x.spice"


def test_rusage_reads_the_transient_figures():
    found = rusage(RUSAGE)
    assert found["points"] == 33920 and found["iters"] == 129280
    assert found["tran_s"] == pytest.approx(10.779) and found["netlist_load_s"] == pytest.approx(0.37)
    assert "Transient iterations for the last time point" not in found


def test_rusage_of_a_log_without_statistics_is_empty():
    assert rusage("Error: no such command\n") == {}
