"""sagpixel.netlist: the comparator schematic and small cases in tests/cases/netlist."""

from pathlib import Path

import pytest

from sagpixel.netlist import NetlistError, read_subckt

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "cells" / "pfm_comparator.spice"
CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def plain_sizes(path):
    """A second, simple reading of the file: instance -> {W, L, nf} as written."""
    sizes = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(t.split("=") for t in tokens if "=" in t)
            sizes[tokens[0]] = {k: float(params[k]) for k in ("W", "L", "nf")}
    return sizes


def test_comparator_sizes_match_the_file():
    sub = read_subckt(COMPARATOR)
    assert sub.name == "pfm_comparator"
    assert sub.ports == ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
    sizes = plain_sizes(COMPARATOR)
    assert set(sub.instances) == set(sizes)
    for name, want in sizes.items():
        inst = sub.instance(name)
        assert inst.model.startswith("sky130_fd_pr__")
        assert len(inst.nets) == 4
        for key, value in want.items():
            assert inst.params[key] == pytest.approx(value)
        assert inst.params["m"] == 1.0
    assert {"TAIL", "XN", "XP", "LN", "LP"} <= sub.nets()
    assert set(sub.ports) <= sub.nets()


def test_continuation_case_suffix_and_own_subckt():
    sub = read_subckt(CASES / "continued.spice", "inv_pair")
    assert sub.ports == ["A", "Y", "VDD", "VSS"]
    n1 = sub.instance("XN1")
    assert n1.nets == ["MID", "A", "VSS", "VSS"]
    assert n1.model == "sky130_fd_pr__nfet_01v8"
    assert n1.params == pytest.approx({"W": 0.5, "L": 0.15, "nf": 2.0, "m": 2.0})
    assert sub.instance("XP1").params["W"] == 1.0  # "w = 1": spaces, lower case
    assert sub.instance("XP1").params["nf"] == 1.0  # default
    assert sub.instance("XI2").model == "inv"
    assert sub.instance("XB1").model == "sky130_fd_sc_hd__buf_1"
    assert read_subckt(CASES / "continued.spice", "INV").ports == ["A", "Y", "VDD", "VSS"]


def test_missing_file():
    with pytest.raises(NetlistError, match="no_such.spice: no such file"):
        read_subckt(CASES / "no_such.spice")


@pytest.mark.parametrize("case, line, words", [
    ("garbled.spice", 4, "too few tokens"),
    ("bad_number.spice", 4, "W='abc'"),
    ("no_value.spice", 3, "parameter without a value"),
    ("no_ends.spice", 3, "has no .ends"),
    ("other_kit.spice", 4, "nokit_fd_pr__nfet_01v8"),
])
def test_bad_file_names_file_and_line(case, line, words):
    with pytest.raises(NetlistError) as err:
        read_subckt(CASES / case)
    assert f"{case}:{line}:" in str(err.value)
    assert words in str(err.value)


def test_unknown_subckt_and_instance():
    with pytest.raises(NetlistError, match="no subckt named pfm_pixel"):
        read_subckt(COMPARATOR, "pfm_pixel")
    sub = read_subckt(COMPARATOR)
    with pytest.raises(NetlistError, match="XM99") as err:
        sub.instance("XM99")
    assert "pfm_comparator.spice" in str(err.value)
    assert isinstance(err.value, ValueError)
