# pfm_comparator: characterisation

StrongARM latch with two output inverters, `cells/pfm_comparator.spice`.
Sizes (W / L in um): pair XM1, XM2 4 / 0.35, nf 4; dummies XMD1, XMD2
1 / 0.35; two tail devices XMTA, XMTB 1 / 0.15; every other device
0.42 / 0.15, nf 1. Layout: `sagpixel/cells/pfm_comparator.py`, 20.55 x 9.43 um
(193.8 um2), drawn as its own mirror image about the pair's axis.

All figures below are from commit a0d7c1b unless a row names another, run
from the project root on 2026-12-20 with one ngspice thread per run. "Schematic" is
`cells/pfm_comparator.spice`; "extracted" is the layout that `make gds` draws
at that commit (DRC and LVS pass: `signoff run signoff/pixel.toml --only drc,lvs`),
extracted by signoff with its default capacitance-only parasitics.

## Conditions

| bench | what it does |
|---|---|
| `benches/comparator.sp` | CLK 35 ns period (T_clk), 50 % duty, 150 ps edges. Four decisions at 10 mV overdrive: +10 and -10 mV at 0.65 V common mode, then at 1.0 V (the ends of the V_ref range). Each output loaded by an inverter of kit devices sized as sky130_fd_sc_hd__inv_1, fed from its own supply. `delay_ns`: worst of the four, CLK rising 50 % to the expected output's 50 %; 1000 if an output is wrong. `energy_fj`: VDD charge over the four whole cycles, plus the charge into CLK while CLK is high, both times vdd, divided by four. |
| `benches/comparator_offset.sp` | One mismatch sample. Bisection on INP - INN at 0.65 V common mode, one fresh decision a step, +-64 mV, 13 steps (0.016 mV). A step without one full-swing winner, or a search stuck at an end of the range, prints 1000. |

`tests/test_benches.py` runs both decks on behavioural stand-ins with known
delay, offset and charge a cycle: the worst delay is found in either order,
a swapped or silent output reads 1000, offsets of +3.0 and -7.5 mV read
3.008 and -7.492 mV, and the energy of a known 10 fF switched capacitor
reads within 0.4 % of the hand value.

## Decision delay (`comparator_delay`, design target <= 5 ns at ss_hot)

Runs: `signoff sim signoff/pixel.toml comparator --schematic -j 5` and
`signoff sim signoff/pixel.toml comparator -j 5`.

| corner | schematic | extracted |
|---|---|---|
| tt (1.80 V, 27 C) | 1.28 ns | 6.20 ns |
| ss_hot (1.62 V, 125 C) | 0.94 ns | 4.39 ns |
| ff_cold (1.98 V, -40 C) | 2.05 ns | 9.34 ns |
| sf_cold (1.62 V, -40 C) | 1.86 ns | 7.34 ns |
| fs_hot (1.98 V, 125 C) | 0.94 ns | 4.87 ns |

The design target holds at ss_hot; the stretch row is written for all five
corners and misses at tt, ff_cold and sf_cold. The worst decision is always
at the 0.65 V common mode, where the pair runs near its threshold (coldest
corners slowest).

## Energy a cycle at 1.98 V (`comparator_energy`, design target <= 90 fJ)

Same runs as the delay.

| corner | schematic | extracted | of it, CLK (extracted) |
|---|---|---|---|
| tt | 74.8 fJ | 266.6 fJ | 72.6 fJ |
| ss_hot | 78.3 fJ | 272.5 fJ | 72.9 fJ |
| ff_cold | 76.1 fJ | 277.2 fJ | 72.5 fJ |
| sf_cold | 69.8 fJ | 249.2 fJ | 71.9 fJ |
| fs_hot | 87.0 fJ | 295.3 fJ | 73.5 fJ |

## Input-referred offset (`comparator_offset`, budget sigma <= 11 mV)

| netlist | corner | sigma, 40 samples | mean | run |
|---|---|---|---|---|
| schematic | tt | 5.91 mV | +0.21 mV | `signoff sim signoff/pixel.toml comparator_offset --schematic --samples 40 -j 6` |
| extracted | tt | 7.00 mV | -2.30 mV | `signoff sim signoff/pixel.toml comparator_offset --samples 40 -j 6` |
| extracted, tail 2 x 0.42 um, commit 94ba223 | tt | 6.19 mV | -1.76 mV | the same |

Hand calculation (file header, vth0 and voff in quadrature): 9.3 mV.
Signoff's models (`$PDK_ROOT/sky130A/libs.tech/combined`,
`continuous/models_fet.spice`) vary only the threshold of nfet_01v8
(3.356 mV um / sqrt(W L), times the model's size factor) and carry no voff
term, so the measured 5.9 and 7.0 mV sit under the 9.3 mV bound, which
counts the 7 mV um voff slope in full. The stronger tail of a0d7c1b gives
the pair less time to build up its difference before the latch fires, so
the latch devices' own mismatch weighs more: 7.0 against 6.2 mV.

## Layout history (three attempts at the wiring)

| attempt | layout | wiring on LN, LP, XN, XP, CLK (fF) | extracted energy at 1.98 V | delay ss_hot / ff_cold | offset mean, sigma (40, tt) |
|---|---|---|---|---|---|
| 1, commit 4640edf | rows in schematic order, one channel row a net | 10.0, 9.6, 4.8, 4.0, 7.5 | 208 to 261 fJ | 5.73 / 9.90 ns | -3.56, 8.21 mV |
| 2, not committed | pair at one end, rows shared in the channel | 8.8, 7.3, 6.2, 6.0, 7.2 | 190 to 234 fJ | every decision wrong (1000) | not run |
| 3, commit 94ba223 | mirror image about the pair's axis, CLK on two tracks round LN and LP | 10.8, 10.6, 6.0, 6.0, 10.7 | 245 to 290 fJ | 5.22 / 9.94 ns | -1.76, 6.19 mV |
| 3, tail 2 x 1 um, commit a0d7c1b | as 3 | 10.7, 10.6, 6.0, 6.0, 10.5 | 249 to 295 fJ | 4.39 / 9.34 ns | -2.30, 7.00 mV |

Wiring from `signoff extract signoff/pixel.toml pfm_comparator`, summed per
net over `build/extracted/pfm_comparator.spice`. Attempt 2 put 1.46 fF more
on LN than on LP: the latch then decided the same way whatever the 10 mV
input, so the layout must be symmetric before it is small. In attempt 3 LN
carries 10.75 fF and LP 10.62 fF, CLK couples 1.95 fF to LN and 2.03 fF to
LP, TAIL 1.29 fF to XN and 1.24 fF to XP (same extraction).

## Unmet, with the reason

- Energy: 249 to 295 fJ a cycle extracted against the 90 fJ target; the
  schematic alone takes 70 to 87 fJ, which leaves 1 to 5 fF for all the wiring
  of LN, LP, XN, XP and CLK. Three routed layouts gave 35 to 44 fF there. The
  target is out of reach for this topology in a routed row layout; the plan's
  remedy is the arming study of issue 4, which clocks the comparator only
  when PD nears V_ref. At 28.6 MHz, 267 fJ (tt) is 3.9 uA at 1.98 V, against
  1.3 uA in the supply budget of architecture section 2.1: without arming,
  the binding 5 uA supply row has no room for it.
- Delay: met at ss_hot (4.39 ns); 6.20 ns at tt, 7.34 ns at sf_cold and
  9.34 ns at ff_cold against the 5 ns the row asks at every corner. All come
  from the 0.65 V common mode; the wiring on LN and LP slows regeneration
  4 to 5 times against the schematic.
- Both are own stretch rows (they gate nothing) and stand in
  `signoff/pending` as `own:` rows with these figures.

## Cost

| run | ngspice wall time |
|---|---|
| `comparator.sp`, one corner, schematic | 4.7 to 6.4 s |
| `comparator.sp`, one corner, extracted | 5.8 to 7.1 s |
| `comparator_offset.sp`, one sample | 1.8 to 2.3 s |
| 40 offset samples, extracted, `-j 6` (commit 94ba223) | 21.5 s wall |

The single-run times were measured at commit 4640edf by rerunning the decks
that signoff wrote, on the shared 8-core machine (load about 2).
