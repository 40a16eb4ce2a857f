# Design-review findings and what covers them

One row for each finding of the plan's design review (R1 to R10). "Not built
yet" names the issue or the step of architecture section 13 that builds it.

| id | finding, short | covered by | state |
|---|---|---|---|
| R1 | simulation cost: the 100 pA point and the whole pixel do not fit CI | unit costs measured on the extracted comparator (`make unit-cost`, `docs/ci-time.md`); transfer, dead time and spread on the front end | unit costs measured (issue 2); the estimate of the later benches is over the 100 core-minute budget; front-end benches not built yet (issues 3, 4) |
| R2 | photodiode alone holds too little charge | MIM on PD; hand-calculation test of Q at tt and sf_cold | not built yet (issue 3) |
| R3 | supply budget from Liberty energies; comparator energy a cycle | `benches/comparator.sp` prints `energy_fj` at 1.98 V (stretch row `comparator_energy`), `tests/test_benches.py` checks it against a hand value | measured (issue 2): 249 to 295 fJ extracted at a0d7c1b against the 90 fJ budget, listed in `signoff/pending`; supply row not built yet (step 4) |
| R4 | dark current and reset-switch leakage at 125 C | leakage budget, reset device choice, period-method dark rate | not built yet (issue 3) |
| R5 | PD and PULSE must be ports | ports of pfm_frontend and pfm_pixel, labelled on metal | not built yet (issue 3) |
| R6 | faults need a build step; no-pulse runs must not give nan; rule script table of pair counts | `[[fault]] cut_spacing` has `build = "make gds"`; transfer `may_fail` and rule script not built yet | cut-spacing fault built (issue 2); rest not built yet (issues 3, 4) |
| R7 | a mis-sized pair may never flip the spread row | hand calculation and a 40-sample run of the mutant | not built yet (issue 4) |
| R8 | XSPICE counter, ROW and released COL in the models | cosim bench with both model counters | not built yet (step 5) |
| R9 | counter starts from an unknown state; all-ones lock-up | clear first, at least 7 counts, Python LFSR rejects all-ones | not built yet (issue 5) |
| R10 | datasheet before the run; behavioural model never run | datasheet from `report.json` after the run | not built yet (step 4) |
