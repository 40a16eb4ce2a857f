# sagpixelcells

SKY130 1.8 V analog layout primitives in Python (`sagpixel`), proved on a
self-reset pulse-frequency-modulation digital pixel for an intraoperative
optical-intrinsic-signal camera. The plan follows the neurosurgery PFM pixel
paper (section 2.2): photodiode, clocked dynamic comparator, self-reset,
variable reference, 10-bit LFSR counter / shift register, then a 4x4 array.

## On a fresh machine

    make pixel      # builds every cell that exists (GDS and LEF) into build/
    make test       # builds everything from source, runs pytest, then
                    # signoff run signoff/pixel.toml, and fails when it fails

`.ci/run` installs the Python packages, then calls `make test` and prints
`signoff/pending`.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC, LVS, extraction, LEF, rebuilt views, the specification's rows over corners and mismatch, planted faults |
| ngspice 45, Magic, Netgen | called by `signoff` |
| Python 3.11 with gdstk and klayout | the generators (gdstk draws), the own checks and views (klayout.db reads back) |
| the sky130A kit in `$PDK_ROOT` | devices, models, rules |

Only the last line `SIGNOFF PASS` of `signoff run` signs a design off.
`SIGNOFF OPEN` means that everything that fails is on the pending list
(`signoff/pending`); it is not a sign-off.

## What is here

| path | what |
|---|---|
| `cells/*.spice` | hand-written schematics; the generators read every device size from them |
| `sagpixel/tech.py` | layers and every design rule value, each with its kit rule id |
| `sagpixel/prim/` | contacts, transistor strips, common-centroid pair, guard rings, channel router (plain and mirror-symmetric) |
| `sagpixel/cells/` | one generator a cell (`python3 -m sagpixel.cells.NAME`) |
| `sagpixel/netlist.py` | reads a schematic: ports, instances, W, L, nf, m |
| `sagpixel/views/lef.py` | LEF abstract of a built GDS (`lef/*.lef`, committed, held equal by `[[rebuilt]]`) |
| `benches/` | ngspice decks run by `signoff` on the extracted cells |
| `signoff/pixel.toml` | sign-off configuration; includes the locked `signoff/pixel.limits.toml` unchanged |
| `signoff/pending` | every item not met yet, and a `brief:` row for every row, cell, view and fault not built yet |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `docs/` | characterisation, CI cost, the design-review table |

## Cells

| cell | state |
|---|---|
| pfm_comparator | StrongARM latch with output inverters, drawn as its own mirror image; NMOS pair ABBA with end dummies in a p+ ring, PMOS in an n-well with an n+ ring; figures in `docs/characterisation/comparator.md` |
| pfm_frontend, lfsr10, pfm_pixel, pfm_column, pfm_array4x4 | not built yet (see `signoff/pending`) |
