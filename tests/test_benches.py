"""The comparator benches (benches/comparator.sp, benches/comparator_offset.sp) on stub cells.

Each test builds a run deck as signoff writes one: title, the kit's tt model
section written out as .include lines, .option, .temp, .param vdd, then
`.include cells.spice`, the deck's cards (less title, comments and .end),
vdd and the section's .param lines again, .end. ngspice starts with signoff's
.spiceinit settings. cells.spice holds a stub pfm_comparator from
tests/cases/benches/ in place of the real cell. The decks' output loads are
kit devices, so the kit models are loaded as signoff loads them.

A run with an ngspice error, or without the figure as a number, fails.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sagpixel.unitcost import SPICEINIT, lib_section

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUBS = Path(__file__).resolve().parent / "cases" / "benches"

# ideal stub: the time between decisions 1 and 2 (CLK low from 57.5 to 75 ns)
TSW = "65n"
IDEAL = {"stub_td1": "2n", "stub_td2": "2n", "stub_tsw": TSW, "stub_pol1": 1, "stub_pol2": 1, "stub_vos": 0}
DELAY_RES_NS = 0.01  # .tran 5p: two steps
OFFSET_RES_MV = 128 / 2**13  # the deck's range +-64 mV in 13 steps
OFFSET_RANGE_MV = 64

# ngspice lines that make a run worthless (the kinds signoff refuses)
_ERROR = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit")
_VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchFailed(RuntimeError):
    """An ngspice run that failed, or printed no usable figure."""


def kit_models():
    root = os.environ.get("PDK_ROOT")
    lib = Path(root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    if not root or not lib.is_file():
        raise BenchFailed(f"no kit models: PDK_ROOT={root!r}, {lib} missing")
    return lib_section(lib, "tt")


def deck_cards(text):
    """The deck as signoff reads it: no title, comments, continuations or .end."""
    lines = [line.strip() for line in text.split("\n")]
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    return [line for line in text.replace("\n+", " ").split("\n") if line.lower() not in ("", ".end")]


def run_deck(tmp_path, deck_text, stub=None, params=None, vdd=1.8):
    """ngspice -b on the run deck of deck_text with the stub as the cell; returns the log."""
    models = kit_models()
    if stub is not None:
        shutil.copy(STUBS / stub, tmp_path / "cells.spice")
    else:
        (tmp_path / "cells.spice").write_text("* no cell\n")
    header = ["* run at tt, stub cell", *models, ".option seed=1 reltol=1e-4", ".temp 27", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    tail = [f".param vdd={vdd}", *(line for line in models if line.startswith(".param")),
            ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100)), ".end"]
    run = tmp_path / "run.sp"
    run.write_text("\n".join([*header, ".include cells.spice", *deck_cards(deck_text), *tail]) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchFailed(f"ngspice exit {done.returncode}: {'; '.join(errors[:2])}; see {tmp_path}/run.log")
    return log


def figure(log, name):
    """The last `name = number` of the log; a missing, nan or unreadable figure fails."""
    values = [value for found, value in _VALUE.findall(log) if found.lower() == name.lower()]
    if not values:
        raise BenchFailed(f"no {name} in the log")
    try:
        value = float(values[-1])
    except ValueError:
        raise BenchFailed(f"{name} = {values[-1]} is not a number") from None
    if not math.isfinite(value):
        raise BenchFailed(f"{name} = {values[-1]}")
    return value


def bench(tmp_path, name, stub, vdd=1.8, **params):
    text = (BENCHES / f"{name}.sp").read_text()
    return run_deck(tmp_path, text, stub, IDEAL | params, vdd)


# 1-3. delay_ns ---------------------------------------------------------------

@pytest.mark.parametrize("td1, td2", [("2n", "3n"), ("3n", "2n")])
def test_delay_is_the_worst_in_either_order(tmp_path, td1, td2):
    log = bench(tmp_path, "comparator", "comparator_ideal.spice", stub_td1=td1, stub_td2=td2)
    each = [float(d) for d in re.findall(r"(?m)^cycle \d delay (\S+) ns", log)]
    assert each == pytest.approx([float(td1[:-1])] * 2 + [float(td2[:-1])] * 2, abs=DELAY_RES_NS)
    assert figure(log, "delay_ns") == pytest.approx(3, abs=DELAY_RES_NS)


@pytest.mark.parametrize("pol1, pol2", [(-1, -1), (0, 0), (1, -1)],
                         ids=["swapped", "never_rises", "swapped_last_two"])
def test_delay_of_a_wrong_or_dead_comparator_is_1000(tmp_path, pol1, pol2):
    # swapped: INP > INN gives OUTN; never_rises: both outputs stay low
    log = bench(tmp_path, "comparator", "comparator_ideal.spice", stub_pol1=pol1, stub_pol2=pol2)
    assert figure(log, "delay_ns") == 1000


def test_delay_just_past_the_high_phase_is_1000(tmp_path):
    # 17.5 ns: CLK falls 17.425 ns after its 50 % point, before the output
    # reaches half; the decision window is the high phase
    log = bench(tmp_path, "comparator", "comparator_ideal.spice", stub_td2="17.5n")
    assert figure(log, "delay_ns") == 1000


# 4-5. offset_mv --------------------------------------------------------------

@pytest.mark.parametrize("vos_mv", [3.0, -7.5])
def test_offset_read_with_its_sign(tmp_path, vos_mv):
    log = bench(tmp_path, "comparator_offset", "comparator_ideal.spice", stub_vos=f"{vos_mv}m")
    assert figure(log, "offset_mv") == pytest.approx(vos_mv, abs=OFFSET_RES_MV)


def offset_flagged(tmp_path, **params):
    """True where the deck does not print an offset inside its range as found."""
    try:
        log = bench(tmp_path, "comparator_offset", "comparator_ideal.spice", **params)
        return abs(figure(log, "offset_mv")) > OFFSET_RANGE_MV
    except BenchFailed:
        return True


@pytest.mark.parametrize("vos_mv", [70.0, -70.0])
def test_offset_beyond_the_range_is_flagged(tmp_path, vos_mv):
    assert offset_flagged(tmp_path, stub_vos=f"{vos_mv}m")


def test_offset_of_a_dead_comparator_is_flagged(tmp_path):
    assert offset_flagged(tmp_path, stub_pol1=0, stub_pol2=0)


# 6. energy_fj ----------------------------------------------------------------

def test_energy_by_hand(tmp_path):
    # 10 fF switched from VDD each cycle, 5 fF on CLK, at the spec row's 1.98 V:
    # 10 fF * 1.98^2 = 39.20 fJ from VDD, 5 fF * 1.98^2 = 19.60 fJ from CLK
    vdd, cs, ck = 1.98, 10e-15, 5e-15
    log = bench(tmp_path, "comparator", "comparator_charge.spice", vdd=vdd, stub_cs="10f", stub_ck="5f")
    assert figure(log, "evdd_fj") == pytest.approx(cs * vdd**2 * 1e15, rel=0.02)
    assert figure(log, "eclk_fj") == pytest.approx(ck * vdd**2 * 1e15, rel=0.02)
    assert figure(log, "energy_fj") == pytest.approx((cs + ck) * vdd**2 * 1e15, rel=0.02)


# 7. a garbled deck or a missing cell fails -----------------------------------

def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchFailed, match="unknown subckt"):
        bench(tmp_path, "comparator", None)


def test_deck_cut_short_fails(tmp_path):
    # a half-written file: the deck ends in the middle of its .control block
    text = (BENCHES / "comparator.sp").read_text()
    cut = text[:text.index("let sgn")] + "let half = vd/\n"
    with pytest.raises(BenchFailed):
        figure(run_deck(tmp_path, cut, "comparator_ideal.spice", IDEAL), "delay_ns")


def test_run_without_the_figure_fails(tmp_path):
    # the deck runs clean but never prints delay_ns
    text = re.sub(r'(?m)^echo "delay_ns.*\n', "", (BENCHES / "comparator.sp").read_text())
    log = run_deck(tmp_path, text, "comparator_ideal.spice", IDEAL)
    assert "cycle 3 delay" in log
    with pytest.raises(BenchFailed, match="no delay_ns"):
        figure(log, "delay_ns")


@pytest.mark.parametrize("log", ["delay_ns = nan\n", "delay_ns = -nan\n", "delay_ns = 3ns\n", "delay_ns =\n",
                                 "delay = 3\n", ""])
def test_garbled_figure_fails(log):
    with pytest.raises(BenchFailed):
        figure(log, "delay_ns")


def test_figure_reads_the_last_value():
    assert figure("delay_ns = 2\n  delay_ns   =  3.5e+00\n", "delay_ns") == 3.5
