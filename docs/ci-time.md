# CI time: unit costs of simulation and the CI budget

Design review R1; architecture section 10. The CI budget is 100 core-minutes
for the whole `.ci/run`, fault reruns included (60 minutes on 2 cores).

## Unit costs

Run: `make unit-cost CPU=6` (`python3 -m sagpixel.unitcost --cpu 6`), 2026-12-20,
ngspice 45, one thread, pinned to core 6 with `taskset`, fastest of three runs
each. Deck `benches/unit_cost.sp` on `build/extracted/pfm_comparator.spice`
(`signoff extract signoff/pixel.toml pfm_comparator`, layout of commit a40f3db:
24 extracted MOSFETs, 58 wiring capacitors) plus two inv_1-sized output loads:
28 MOSFETs. tt, 1.80 V, 27 C, reltol 1e-4 and seed 1 as signoff runs, signoff's
`.spiceinit` settings for sky130. Inputs 10 mV apart at 0.8 V, sign flipped
every four cycles; the deck's measures check that each output fires in half
the cycles.
Largest step tclk/20 (the local error control sets the step). The machine
was shared: load average 2.5 on 8 cores during the run.

| figure | value | how |
|---|---|---|
| load_s | 0.50 s | models (signoff's form), netlist, op; wall time |
| load_s_lib | 6.7 s | the same with `.lib $PDK_ROOT/.../combined/sky130.lib.spice tt` |
| cycle_ms_35ns | 22.3 ms | (wall - load_s) / 400 cycles at 35 ns |
| cycle_ms_20ns | 25.8 ms | (wall - load_s) / 400 cycles at 20 ns |
| timepoints a cycle, 35 / 20 ns | 84.8 / 83.0 | ngspice `rusage`, 400 cycles |
| iterations a cycle, 35 / 20 ns | 323 / 320 | ngspice `rusage`, 400 cycles |
| time an iteration, 35 / 20 ns | 71 / 82 us | transient analysis time / iterations |

- Which model include was timed: signoff's decks (read in
  `build/signoff/pixel.sim.comparator/spec/comparator/tt/run.sp` after
  `signoff sim signoff/pixel.toml comparator --corner tt`) write the tt section
  of the combined `sky130.lib.spice` out as 13 `.include` lines. That loads in
  0.50 s. The same models through `.lib ... tt` take 6.7 s: ngspice opens
  `models_fet.spice` 19 times, once for every section of the library (strace).
  The cycle figures are from the signoff form (`build/unitcost/unit_cost_signoff.sp`).
- The cost a cycle does not depend on the period: the steps gather at the two
  clock edges, the decision and the output edges. 35 and 20 ns differ by less
  than the timing noise.
- Timing noise: three runs of the script (cores 4, 2, 6; the first two took
  the median of three, the last the fastest) gave 22 to 37 ms a cycle at
  35 ns and 25 to 28 ms at 20 ns. Timepoints and iterations were equal in every run.

### The same, on the mirror-symmetric layout

Run: `make unit-cost CPU=3`, 2026-12-20, layout of commit 94ba223 (26 extracted
MOSFETs: two tail devices now), otherwise as above; load average 1.1.

| figure | value | how |
|---|---|---|
| load_s | 0.37 s | models (signoff's form), netlist, op; wall time |
| load_s_lib | 6.0 s | the same through `.lib ... tt` |
| cycle_ms_35ns | 25.1 ms | (wall - load_s) / 400 cycles at 35 ns |
| cycle_ms_35ns_slope | 27.9 ms | (wall of 400 cycles - wall of 200 cycles) / 200: the second method, no load term |
| cycle_ms_20ns | 26.5 ms (slope 29.9 ms) | as at 35 ns |
| timepoints, iterations a cycle, 35 ns | 83.0, 308 | ngspice `rusage`, 400 cycles |

The two methods of the cost a cycle agree within 11 %.

### Two settings that change the cost

Runs: `SPICE_USERINIT_DIR=build/unitcost taskset -c N ngspice -b -D cycles=C -D tclk_ns=35 -D ... build/unitcost/unit_cost_signoff.sp`, 2026-12-20.

| setting | cost a cycle | timepoints, iterations a cycle | result |
|---|---|---|---|
| as above (largest step tclk/20, reltol 1e-4) | 22.3 ms | 85, 323 | 400 of 400 decisions right (35 and 20 ns) |
| `-D tmax_ps=2` (the step of `.tran 2p`, as in benches/comparator.sp), 32 cycles | 2.97 s | 17,590, 37,300 | decision times within 11 ps; 133 times dearer |
| `-D reltol=1e-3` (ngspice's default), 400 cycles | 20.5 ms | 52, 233 | 3 of 400 decisions wrong (cycles 115, 195, 210): fails |

A `.tran` step argument caps the step. Long benches give a step near tclk/20, not picoseconds.
reltol stays at 1e-4.

## Against the architecture's figures

| figure | architecture (section 10) | here | note |
|---|---|---|---|
| model load a run | about 11 s | 0.50 s signoff form, 6.7 s `.lib` | `.lib` without signoff's `ng_nomodcheck`: 8.7 to 9.3 s (two one-off op runs) |
| cycle, front-end-sized netlist | 12 ms, 18 transistors, 50 MHz | 22.3 ms, 28 MOSFETs, 35 ns; 25.8 ms at 20 ns | 0.80 ms against 0.67 ms a MOSFET-cycle |
| cycle, 270-transistor counter | 0.34 s (170 iterations, 2 ms each) | not measured | 71 us an iteration here, 2.5 us a MOSFET-iteration |

## Estimate of the later benches

Costs a cycle used (until those cells are extracted and measured):
pfm_frontend 50 ms (about twice the comparator deck's 28 MOSFETs);
pfm_pixel and lfsr10 0.34 s (the architecture's measured figure; about 350
MOSFETs at 0.9 ms a MOSFET-cycle agrees); pfm_array4x4 16 x 0.34 = 5.4 s.
Cycles are Q / (I T_clk) at 35 ns, Q 98 fC at tt and 77 fC at 1.62 V
(architecture 2.1: 28,000 and 22,000 cycles at 100 pA). Each run adds load_s.
Windows marked (w) are assumed, not yet designed.

| bench (cell) | corners x samples | cycles a run | minutes a run | core-minutes |
|---|---|---|---|---|
| transfer (frontend), tt | 1 | 31,100 (100 pA: 28,000) | 25.9 | 25.9 |
| transfer, sf_cold | 1 | 24,400 (100 pA: 22,000) | 20.3 | 20.3 |
| transfer, ss_hot and fs_hot | 2 | 11,000 with the dark period (0.45 nA dark current shortens each period; 24,400 without) | 9.2 | 18.4 |
| deadtime (frontend) | 5 | 150 (w: 10 pulses at 200 nA) | 0.1 | 0.7 |
| spread (frontend), 10 nA | 40 samples | 300 | 0.3 | 10.3 |
| consistency (pixel + frontend), 10 nA | 1 | 340 (clear, one period) | 2.2 | 2.2 |
| supply (pixel), 200 nA | 5 | 180 (w: clear, 10 periods) | 1.0 | 5.1 |
| pattern (pixel) | 5 | 180 (clear, 7 pulses, shift out, word in and out) | 1.0 | 5.1 |
| cosim (lfsr10) | 3 | 80 | 0.5 | 1.4 |
| array (4x4), both orders | 2 | 300 (clear, 16 counts at 200 nA, read) | 27.2 | 54.4 |
| array frame, model counters | 1 | 300 (16 front ends, 0.8 s a cycle) | 4.0 | 4.0 |
| comparator (as now: 145 ns at 2 ps steps) | 10 | 4 | 0.2 | 2.1 |
| fault: pair mis-sized (rate_spread) | 40 samples | 300 | 0.3 | 10.3 |
| fault: reset open (transfer, stops at 200 nA) | 4 | 100 (w) | 0.1 | 0.4 |
| fault: swapped tap (cosim) | 3 | 80 | 0.5 | 1.4 |
| **simulation total** | | | | **about 162** |

- Against the budget: about 162 core-minutes of simulation alone, 1.6 times the
  100 core-minutes, before DRC, LVS, extraction and pytest. On 2 cores that is
  at least 81 minutes, over the 60.
- Transfer (65) and the array (58) are three quarters of it. In transfer the
  100 pA and 1 nA points are 99 % of the cycles: idle cycles, far from the trip
  point, which the arming study targets.
- Per run: the tt transfer run (26 min) and each array run (27 min) come near
  the 30 minutes that a signoff run may take.
- Load time is not a concern in the signoff form: the 123 runs above load in
  1.0 core-minute. In the `.lib` form they would take 14.
- Model-load and per-cycle figures come from the comparator; each bench's
  `minutes` comes from its own measured cost when it lands.

## CI wall time

Runs of `.ci/run` in a fresh clone of main beside `shared/`, with an empty
HOME and CI=true, on this 8-core machine, 2026-12-20; core-minutes are user
plus system time. Every run: `make test` builds the comparator, runs pytest
(75 tests), then `signoff run signoff/pixel.toml` whole: DRC, LVS, extraction,
LEF, rebuilt, the comparator bench at 10 corner runs, 40 offset samples, and
the cut-spacing fault rerun.

| run | commit | wall time | core-minutes |
|---|---|---|---|
| `bash .ci/run`, 8 cores | 561de9e | 45 s | 2.96 |
| `taskset -c 0,1 bash .ci/run`, 2 cores | ce220a3 | 115 s | 3.25 |

Against the budget: 3 of the 100 core-minutes today; the estimate above for
the later benches is the part that does not fit.
