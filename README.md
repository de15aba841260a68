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

## Open items

`signoff/pending` is the one list of what is not met yet. Each row is a key and a plain reason. Keys such as `slices:logic:gus_bit1r1w` name sign-off items that are known to fail, and keys starting with `brief:` name parts of the design that are not built yet. CI prints the whole file on every run. A sign-off run whose failures are all on the list ends in SIGNOFF OPEN, which is not a sign-off, and no release is cut while the list holds a row.

## CI budget

CI must finish within 60 minutes on a machine with two cores. Simulation with the PDK's PSP models sets the pace, so characterisation grids are small and array benches use short windows. The budgets below are first estimates. The issue that first runs a step records its measured time here, and the budgets for characterisation and for the slices' sign-off run are then set from those measurements.

| step | budget on two cores | measured wall time | cores | run that measured it |
|---|---|---|---|---|
| installs | 2 min | not run yet | | |
| unit tests and solver proofs | 3 min | not run yet | | |
| build and extract every slice and the array | 4 min | not run yet | | |
| characterise four slices at three corners | 12 min | not run yet | | |
| array timing model | 1 min | not run yet | | |
| `signoff run signoff/slices.toml`, with faults | 12 min | not run yet | | |
| `signoff run signoff/rf16x8.toml`, with short-window benches | 12 min | not run yet | | |
| OpenROAD flow of the block | 6 min | not run yet | | |
| `signoff run signoff/regfile.toml` | 8 min | not run yet | | |
