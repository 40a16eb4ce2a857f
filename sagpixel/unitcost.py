"""Unit costs of simulation (design review R1): model load time and the cost of one clock cycle.

    python3 -m sagpixel.unitcost [--cpu 7] [--repeat 3]      (make unit-cost)

Runs benches/unit_cost.sp with ngspice on one core (taskset), one thread, and
prints name = value:

    load_s          wall time of a load run (models, netlist, op) with the
                    models included as signoff's decks include them: the tt
                    section of the kit's combined sky130.lib.spice written out
                    as .include lines. Every signoff run pays this.
    load_s_lib      the same run with the deck's own `.lib ... tt` line.
    cycle_ms_<T>ns  (wall time - load_s) / cycles, at clock period T, from the
                    longest run; the cycle runs use signoff's include form too.
    points_<T>ns, iters_<T>ns    transient timepoints and iterations a cycle.

ngspice starts with the settings of signoff's .spiceinit for sky130 (written
into build/unitcost/). Each figure is from the fastest of --repeat runs,
the one least slowed by other work on a shared machine.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

DECK = Path("benches/unit_cost.sp")
NETLIST = Path("build/extracted/pfm_comparator.spice")
WORK = Path("build/unitcost")
# signoff's start-up settings for sky130 (its .spiceinit)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
# rusage lines: name printed by ngspice -> our name
_RUSAGE = {"Transient timepoints": "points", "Accepted timepoints": "accepted",
           "Transient iterations": "iters", "Transient analysis time": "tran_s",
           "Netlist loading time": "netlist_load_s"}


class UnitCostError(RuntimeError):
    """An ngspice run that failed or printed no statistics."""


def lib_section(lib, section):
    """The .include and .param cards of a section of a model library, paths made whole (as signoff writes them)."""
    lib = Path(lib)
    text = lib.read_text()
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if body is None:
        raise UnitCostError(f"{lib}: no section {section}")
    cards = []
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += lib_section(lib.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {lib.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line.strip())
    return cards


def expand_lib(deck_text, pdk_root):
    """The deck with its `.lib $PDK_ROOT/... SECTION` line replaced by the section's cards."""
    def cards(match):
        path = match[1].replace("$PDK_ROOT", pdk_root)
        return "\n".join(lib_section(path, match[2]))
    return re.sub(r"(?m)^\.lib\s+(\S+)\s+(\S+)\s*$", cards, deck_text)


def rusage(log):
    """{our name: value} from ngspice's `rusage all` output; the last value of each."""
    found = {}
    for line in log.split("\n"):
        name, _, value = line.partition("=")
        if name.strip() in _RUSAGE:
            found[_RUSAGE[name.strip()]] = float(value.split()[0])
    return found


def run(deck, cpu, cycles=0, tclk_ns=35):
    """Wall time and rusage figures of one ngspice run of deck."""
    cmd = ["ngspice", "-b", "-D", f"cycles={cycles}", "-D", f"tclk_ns={tclk_ns}", str(deck)]
    if cpu is not None:
        cmd = ["taskset", "-c", str(cpu)] + cmd
    env = dict(os.environ, SPICE_USERINIT_DIR=str(WORK.resolve()), OMP_NUM_THREADS="1")
    start = time.perf_counter()
    done = subprocess.run(cmd, capture_output=True, text=True, env=env)
    wall = time.perf_counter() - start
    log = done.stdout + done.stderr
    (WORK / f"{Path(deck).stem}_{cycles}_{tclk_ns}ns.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|failed!", log):
        raise UnitCostError(f"ngspice failed: {' '.join(cmd)}; see {WORK}")
    stats = rusage(log)
    if cycles and "points" not in stats:
        raise UnitCostError(f"no transient statistics from {' '.join(cmd)}")
    return dict(stats, wall_s=wall)


def best_run(deck, cpu, repeat, cycles=0, tclk_ns=35):
    """The fastest of repeat runs: the one least slowed by other work on the machine."""
    return min((run(deck, cpu, cycles, tclk_ns) for _ in range(repeat)), key=lambda r: r["wall_s"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cpu", type=int, default=max(os.sched_getaffinity(0)),
                        help="the one core to run on (default: the last)")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--cycles", type=int, nargs="+", default=[200, 400], help="multiples of 8")
    parser.add_argument("--periods", type=int, nargs="+", default=[35, 20], help="clock periods in ns")
    args = parser.parse_args(argv)
    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: signoff extract signoff/pixel.toml pfm_comparator")
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    fast = WORK / "unit_cost_signoff.sp"   # the deck with signoff's form of the model include
    fast.write_text(expand_lib(DECK.read_text(), os.environ["PDK_ROOT"]))

    print(f"cpu = {args.cpu}")
    print(f"loadavg_before = {os.getloadavg()[0]:.2f}")   # other work on the machine
    load = best_run(fast, args.cpu, args.repeat)["wall_s"]
    print(f"load_s = {load:.3f}")
    print(f"load_s_lib = {best_run(DECK, args.cpu, args.repeat)['wall_s']:.3f}")
    for tclk in args.periods:
        runs = {n: best_run(fast, args.cpu, args.repeat, n, tclk) for n in args.cycles}
        for n, r in runs.items():
            print(f"wall_s_{tclk}ns_{n} = {r['wall_s']:.3f}")
            print(f"tran_s_{tclk}ns_{n} = {r['tran_s']:.3f}")
        n = max(runs)
        r = runs[n]
        print(f"cycle_ms_{tclk}ns = {1e3 * (r['wall_s'] - load) / n:.2f}")
        if len(runs) > 1:  # the slope between the shortest and longest run: no load term at all
            lo = min(runs)
            slope = (r["wall_s"] - runs[lo]["wall_s"]) / (n - lo)
            print(f"cycle_ms_{tclk}ns_slope = {1e3 * slope:.2f}")
        print(f"points_{tclk}ns = {r['points'] / n:.1f}")
        print(f"iters_{tclk}ns = {r['iters'] / n:.1f}")
        print(f"iter_us_{tclk}ns = {1e6 * r['tran_s'] / r['iters']:.1f}")
    print(f"loadavg_after = {os.getloadavg()[0]:.2f}")


if __name__ == "__main__":
    main()
