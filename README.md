# gusset

gusset generates an upset-hardened register file of 16 words by 8 bits for IHP SG13G2, and later a small CAM, from full-custom slices. Each slice starts as a SPICE schematic in `cells/`, a z3 model places its transistors and routes its inner wires under the PDK's rules and our hardening rules, and klayout.db draws the layout. The bit cell is a DICE latch with one write port and a differential read port, the periphery uses complementary pass-transistor logic, and the slices abut into an array macro that OpenROAD places beside standard-cell control logic.

## Getting started

```
make          # build the library for the default template
make check    # run the tests and the sign-off runs
```

The default template is `templates/sg13g2.toml`, and every built view goes under `build/`. One slice can be built on its own, for example `gusset build gus_bit1r1w`. CI runs `.ci/run`, which installs what these commands need and then calls `make check`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command (`signoff run signoff/slices.toml`). Only a last line of SIGNOFF PASS is signed off. |
| KLayout's Python module (klayout 0.30.12) | drawing and reading layouts with klayout.db |
| z3 (z3-solver 4.13.3.0, pinned) | placing and routing the slices |
| ngspice 45 | benches, with the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) |
| Magic and Netgen | used by `signoff` |
| Python 3.11 or newer, with pytest | the package and its tests |

## Repository layout

| path | contents |
|---|---|
| `gusset/` | the generator (kit, template and netlist readers, solver, drawing, views) |
| `cells/` | SPICE schematics of the slices and the bit cell's behavioural Verilog |
| `templates/` | the template, every shared dimension with its unit and reason |
| `benches/` | ngspice decks and runners for our own spec rows |
| `lef/`, `liberty/`, `verilog/` | committed copies of generated views, each headed by a line naming its generator |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | the design review table (`doc/design_review.rst`), datasheets and studies |
| `.ci/run` | the CI entry point |
| `build/` | everything the build writes, never committed |

## Status

The three tap slices (`gus_tap_row`, `gus_tap_column`, `gus_tap_corner`) are generated and pass drc, lvs, pex and lef in `signoff run signoff/slices.toml`. The bit cell's circuit is sized and its parked-bitline bench passes on the schematic, but the z3 model finds no placement and routing of it at 5.28 by 5.04 um: `gusset build gus_bit1r1w` ends unsat (rlimit count about 40 million), so the bit cell has no layout yet and its sign-off rows stand in `signoff/pending`. In one run outside CI, a small inverter (`tests/cases/solve/inv.spice`) placed, routed and drawn by the same code passed `signoff run --only drc,lvs`, so the drawing is not what stops the bit cell; CI does not repeat that run. The bit cell's width, height and area from the sign-off report and the least bit pitch the solver accepts are not known yet.

## Open items

`signoff/pending` is the one list of what is not met yet. Each row is a key and a plain reason. Keys such as `slices:logic:gus_bit1r1w` name sign-off items that are known to fail, and keys starting with `brief:` name parts of the design that are not built yet. CI prints the whole file on every run. A sign-off run whose failures are all on the list ends in SIGNOFF OPEN, which is not a sign-off, and no release is cut while the list holds a row.

## CI budget

CI must finish within 60 minutes on a machine with two cores. Simulation with the PDK's PSP models sets the pace, so characterisation grids are small and array benches use short windows. The budgets below are first estimates. The issue that first runs a step records its measured time here, and the budgets for characterisation and for the slices' sign-off run are then set from those measurements.

| step | budget on two cores | measured wall time | cores | run that measured it |
|---|---|---|---|---|
| installs | 2 min | 13 s | 1 | `.ci/run` on a clean clone, 8-core session machine |
| unit tests and solver proofs | 3 min | 3 s | 1 | the same run (`pytest -q tests`, 215 tests) |
| build and extract every slice and the array | 4 min | 45 s (taps under 1 s, the bit cell's z3 solve 44.7 s to unsat); no extraction, because the bit cell has no layout | 1 | `gusset build` in the same clone |
| characterise four slices at three corners | 12 min | not run yet | | |
| array timing model | 1 min | not run yet | | |
| `signoff run signoff/slices.toml`, with faults | 12 min | 8.9 s wall, 16.9 s of CPU (three taps judged, no fault listed yet) | 8 available | `signoff run` in the same clone |
| `signoff run signoff/rf16x8.toml`, with short-window benches | 12 min | not run yet | | |
| OpenROAD flow of the block | 6 min | not run yet | | |
| `signoff run signoff/regfile.toml` | 8 min | not run yet | | |
