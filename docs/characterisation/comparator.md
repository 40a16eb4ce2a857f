# pfm_comparator: characterisation

StrongARM latch with two output inverters, `cells/pfm_comparator.spice`.
Sizes (W / L in um): pair XM1, XM2 4 / 0.35, nf 4; dummies XMD1, XMD2
1 / 0.35; every other device 0.42 / 0.15, nf 1.

All figures are from commit 4640edf, run from the project root with one
ngspice thread per run. "Schematic" is `cells/pfm_comparator.spice`;
"extracted" is the layout that `make gds` draws at that commit (LVS and DRC
pass: `signoff run signoff/pixel.toml --only lvs,drc`), extracted by signoff.

## Conditions

| bench | what it does |
|---|---|
| `benches/comparator.sp` | CLK 35 ns period (T_clk), 50 % duty, 150 ps edges. Four decisions at 10 mV overdrive: +10 and -10 mV at 0.65 V common mode, then at 1.0 V (the ends of the V_ref range). Each output loaded by an inverter sized as sky130_fd_sc_hd__inv_1, fed from its own supply. `delay_ns`: worst of the four, CLK rising 50 % to the expected output's 50 %; 1000 if an output is wrong. `energy_fj`: VDD charge over the four whole cycles, plus the charge into CLK while CLK is high, both times vdd, divided by four. |
| `benches/comparator_offset.sp` | One mismatch sample. Bisection on INP - INN at 0.65 V common mode, one fresh decision a step, +-64 mV, 13 steps (0.016 mV). |

## Decision delay (`comparator_delay`, design target <= 5 ns)

Runs: schematic `signoff sim signoff/pixel.toml comparator --schematic -j 3`;
extracted `make gds` then `signoff sim signoff/pixel.toml comparator -j 3`.

| corner | schematic | extracted |
|---|---|---|
| tt (1.80 V, 27 C) | 1.65 ns | 7.03 ns |
| ss_hot (1.62 V, 125 C) | 1.41 ns | 5.73 ns |
| ff_cold (1.98 V, -40 C) | 2.39 ns | 9.90 ns |
| sf_cold (1.62 V, -40 C) | 2.22 ns | 7.93 ns |
| fs_hot (1.98 V, 125 C) | 1.35 ns | 6.03 ns |

The worst case is always the 0.65 V common mode, where the pair runs near
its threshold.

## Energy a cycle at 1.98 V (`comparator_energy`, design target <= 90 fJ)

Same runs as the delay.

| corner | schematic | extracted |
|---|---|---|
| tt | 65.4 fJ | 228.8 fJ |
| ss_hot | 68.6 fJ | 233.3 fJ |
| ff_cold | 67.1 fJ | 240.0 fJ |
| sf_cold | 59.9 fJ | 208.4 fJ |
| fs_hot | 77.8 fJ | 261.4 fJ |

## Input-referred offset (`comparator_offset`, budget sigma <= 11 mV)

| netlist | corner | sigma, 40 samples | mean | run |
|---|---|---|---|---|
| schematic | tt | 5.54 mV | -0.08 mV | `signoff sim signoff/pixel.toml comparator_offset --schematic -j 3` |
| extracted | tt | 8.21 mV | -3.56 mV | `make gds` then `signoff sim signoff/pixel.toml comparator_offset -j 3` |
| schematic | ff_cold | 5.40 mV | | `signoff sim signoff/pixel.toml comparator_offset --schematic --corner ff_cold -j 3` |
| schematic | ss_hot | 6.00 mV | | `signoff sim signoff/pixel.toml comparator_offset --schematic --corner ss_hot -j 3` |

Hand calculation (file header, vth0 and voff in quadrature): 9.3 mV.
Measured against it: signoff's models (`$PDK_ROOT/sky130A/libs.tech/combined`,
`continuous/models_fet.spice`) vary only the threshold of nfet_01v8
(3.356 mV um / sqrt(W L), times the model's size factor: 1.25 for the
schematic's 4 um device, 1.65 for each 1 um finger that extraction splits
out) and have no voff term, so the 5.5 mV (schematic) and 8.2 mV
(extracted) sit under the 9.3 mV bound, which counts the 7 mV um voff
slope of the kit's `libs.ref` mismatch file in full.

## Cost

| run | ngspice wall time |
|---|---|
| `comparator.sp`, one corner, schematic | 4.7 to 6.4 s |
| `comparator.sp`, one corner, extracted | 5.8 to 7.1 s |
| `comparator_offset.sp`, one sample, schematic / extracted | 1.8 to 2.3 s / 1.8 to 1.9 s |
| models and netlist read, operating point | 0.45 s |

Measured by rerunning the decks that signoff wrote, on the shared 8-core
machine (load about 2).

## Unmet

- Extracted delay (5.7 to 9.9 ns) and energy (208 to 261 fJ) miss the
  design targets at every corner; the schematic meets both. The gap is the
  layout's wiring: in `build/extracted/pfm_comparator.spice`
  (`signoff extract signoff/pixel.toml pfm_comparator`) LN carries 10.0 fF,
  LP 9.6 fF (3.4 fF of it LN to LP), CLK 7.5 fF, XN 4.8 fF, XP 4.0 fF.
  With the deck's `od` set to 300m (a local edit, not committed;
  `signoff sim signoff/pixel.toml comparator --corner tt -j 3`) the
  extracted energy at tt, 1.98 V is still 189 fJ: it is capacitance, not
  slow decisions. Sizes cannot recover it; the layout's routing must shrink.
- The extracted layout is not symmetric: CLK couples 0.91 fF to LN and
  1.43 fF to LP, TAIL 1.05 fF to XN and 0.27 fF to XP. Mean offset -3.6 mV
  over the 40 samples.
- What it costs the pixel: 261 fJ a cycle at 28.6 MHz is 3.8 uA from
  1.98 V (229 fJ at tt: 3.3 uA), against the 1.3 uA that architecture
  section 2.1 gives comparator and clock buffer together; the binding
  supply row (5 uA at 200 nA) has no room for that.
