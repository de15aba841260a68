# gusset

gusset generates an upset-hardened register file of 16 words by 8 bits for IHP SG13G2, and later a small CAM, from full-custom slices. Each slice starts as a SPICE schematic in `cells/`. A z3 model places its transistors under the PDK's rules and our hardening rules, a routing stage (a negotiated-congestion router with exact CP-SAT windows) wires them, and klayout.db draws the layout. The bit cell is a DICE latch with one write port and a differential read port, the periphery uses complementary pass-transistor logic, and the slices abut into an array macro that OpenROAD places beside standard-cell control logic.

## Getting started

```
make          # build the library for the default template
make check    # run the tests and the sign-off runs
```

The default template is `templates/sg13g2.toml`, and every built view goes under `build/`. One slice can be built on its own, for example `gusset build gus_tap_row`. `gusset place gus_bit1r1w` places the bit cell's rows and writes `build/place/gus_bit1r1w.json` with a GDS for looking at, and `doc/generator.rst` lists its other options and the rules the placement holds. CI runs `.ci/run`, which installs what these commands need and then calls `make check`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command (`signoff run signoff/slices.toml`). Only a last line of SIGNOFF PASS is signed off. |
| KLayout's Python module (klayout 0.30.12) | drawing and reading layouts with klayout.db |
| z3 (z3-solver 4.13.3.0, pinned) | placing the slices' devices |
| OR-Tools CP-SAT (ortools 9.14.6206, pinned) and numpy 2.4.6 | exact routing windows, and the routing graph's clash tables |
| ngspice 45 | benches, with the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) |
| Magic and Netgen | used by `signoff` |
| Python 3.11 or newer, with pytest | the package and its tests |

## Repository layout

| path | contents |
|---|---|
| `gusset/` | the generator (kit, template, netlist and floorplan readers, placement and routing stages, drawing, views) |
| `cells/` | SPICE schematics of the slices, the bit cell's floorplan file and its behavioural Verilog |
| `templates/` | the template, every shared dimension with its unit and reason |
| `benches/` | ngspice decks and runners for our own spec rows |
| `lef/`, `liberty/`, `verilog/` | committed copies of generated views, each headed by a line naming its generator |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | the generator (`doc/generator.rst`), the design review table (`doc/design_review.rst`), datasheets and studies |
| `.ci/run` | the CI entry point |
| `build/` | everything the build writes, never committed |

## Status

The three tap slices (`gus_tap_row`, `gus_tap_column`, `gus_tap_corner`) are generated and pass drc, lvs, pex and lef in `signoff run signoff/slices.toml`. The bit cell's circuit is sized and its parked-bitline bench passes on the schematic. The placement stage places its rows at 5.28 by 5.04 um with its floorplan file and the template's bitline tracks. The routing stage is built and routes small cells (an inverter and a two-input NAND in the tests, and both match the kit's LVS deck in runs outside CI), but it has not routed the bit cell at any size tried. A second round of placement and router changes, run outside the repository and described under Routing status in `doc/generator.rst`, routed it at no size either. So the bit cell has no layout, and its sign-off rows stand in `signoff/pending`. `gusset build gus_bit1r1w` places with the pin access rules that routing needs, finds the floorplan's rows unsat at 5.28 by 5.04 um with them, and fails there. The `pitch_too_small` fault of the sign-off run refutes the rows one 5 nm step under their least pitch under the rules alone.

The placement stage gives these pitches for the bit cell's rows. "Rules only" drops the floorplan file and frees the bitline tracks. Each figure comes from `gusset place gus_bit1r1w` with the options shown, run outside CI on one core of an 8-core machine that was running five other placements.

| slice height | least pitch, rules only | least pitch, with the floorplan and the template's tracks | command |
|---|---|---|---|
| 5.04 um | 4.590 um (4.585 um unsat, rlimit count 90,669,178) | 5.280 um (5.275 um unsat) | `--rules-only --least 4.585 4.59`, and `--least 4.00 5.28` |
| 5.46 um | 4.590 um (4.585 um unsat, rlimit count 60,754,965) | not run, because the floorplan is set for 5.04 um | `--rules-only --height 5.46 --least 4.585 4.59` |
| 5.88 um | 4.590 um (4.585 um unsat, rlimit count 86,097,376) | not run | `--rules-only --height 5.88 --least 4.585 4.59` |
| 6.30 um | 4.590 um (4.585 um unsat, rlimit count 71,540,238) | not run | `--rules-only --height 6.30 --least 4.585 4.59` |

The least pitch does not move with the height. We read this as the VSS row setting it: every VSS source must sit in the row next to the VSS rail, so the four nMOS drains of X0 to X3 share that row and keep the node spacing along it. Each pair of placements took 1 min 49 s to 2 min 33 s on one core. An earlier revision of the model, with the same constraints, bisected from 4.00 to 5.28 um at every height of the list and found 4.590 um each time. Every size of the plan's list (bit pitch 5.28 to 7.20 um by slice height 5.04 to 6.30 um) gives rows fit under the rules only (an earlier `gusset place gus_bit1r1w --search`, before it routed, 20 sizes in 5 min 57 s on one core). The bit cell's width, height and area from the sign-off report are not known yet, because it has no layout, and the 26.6 um2 estimate of the plan stands unmeasured.

The routed size search (`gusset place gus_bit1r1w --search --jobs 6`, at commit 5903d57, on six cores of the session machine, 53 min 10 s in all) gives no size that routes. Each size is first placed under the rules alone, and every size fits there. It is then placed with the floorplan, free bitline tracks and the pin access rules for routing, and routed with the counts of `gusset/route.py` (12 negotiation iterations, 30 legalising passes, then one exact window of 60 units of deterministic time, and after an INFEASIBLE window 6 more iterations and 30 more passes). The counts: rows unsat (proved) 0, routed 0, router gave up (not proved) 12, floorplan rows unsat (not proved) 8. The template therefore keeps 5.28 by 5.04 um, and its bitline, wordline and well values stay as they were.

| bit pitch | slice height | area | result | wall time | why the router stopped |
|---|---|---|---|---|---|
| 5.28 um | 5.04 um | 26.61 um2 | floorplan rows unsat (not proved) | 76 s |  |
| 5.28 um | 5.46 um | 28.83 um2 | floorplan rows unsat (not proved) | 62 s |  |
| 5.76 um | 5.04 um | 29.03 um2 | floorplan rows unsat (not proved) | 31 s |  |
| 5.28 um | 5.88 um | 31.05 um2 | floorplan rows unsat (not proved) | 32 s |  |
| 6.24 um | 5.04 um | 31.45 um2 | router gave up (not proved) | 49 s | net WWL has no path at all on the routing graph |
| 5.76 um | 5.46 um | 31.45 um2 | floorplan rows unsat (not proved) | 27 s |  |
| 5.28 um | 6.30 um | 33.26 um2 | floorplan rows unsat (not proved) | 57 s |  |
| 6.72 um | 5.04 um | 33.87 um2 | router gave up (not proved) | 943 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 5.76 um | 5.88 um | 33.87 um2 | floorplan rows unsat (not proved) | 35 s |  |
| 6.24 um | 5.46 um | 34.07 um2 | router gave up (not proved) | 1570 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 5.76 um | 6.30 um | 36.29 um2 | floorplan rows unsat (not proved) | 29 s |  |
| 7.20 um | 5.04 um | 36.29 um2 | router gave up (not proved) | 1243 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 6.72 um | 5.46 um | 36.69 um2 | router gave up (not proved) | 1475 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 6.24 um | 5.88 um | 36.69 um2 | router gave up (not proved) | 1490 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 7.20 um | 5.46 um | 39.31 um2 | router gave up (not proved) | 1847 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 6.24 um | 6.30 um | 39.31 um2 | router gave up (not proved) | 1458 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 6.72 um | 5.88 um | 39.51 um2 | router gave up (not proved) | 51 s | net RWL has no path at all on the routing graph |
| 7.20 um | 5.88 um | 42.34 um2 | router gave up (not proved) | 1628 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 6.72 um | 6.30 um | 42.34 um2 | router gave up (not proved) | 1638 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |
| 7.20 um | 6.30 um | 45.36 um2 | router gave up (not proved) | 1370 s | the exact window over the whole cell ended UNKNOWN at 60 units of deterministic time |

Outside CI, the placement-only GDS of the bit cell at 5.28 by 5.04 um, both with its floorplan and under the rules only, went through the kit's KLayout DRC (`run_drc.py` of the kit). Each run showed only the density rules, which do not apply to a lone cell, and M1.d on the lone contact landings, which the routing stage is to grow into wires. That GDS is never signed off.

## Open items

`signoff/pending` is the one list of what is not met yet. Each row is a key and a plain reason. Keys such as `slices:logic:gus_bit1r1w` name sign-off items that are known to fail, and keys starting with `brief:` name parts of the design that are not built yet. CI prints the whole file on every run. A sign-off run whose failures are all on the list ends in SIGNOFF OPEN, which is not a sign-off, and no release is cut while the list holds a row.

## CI budget

CI must finish within 60 minutes on a machine with two cores. Simulation with the PDK's PSP models sets the pace, so characterisation grids are small and array benches use short windows. The budgets below are first estimates. The issue that first runs a step records its measured time here, and the budgets for characterisation and for the slices' sign-off run are then set from those measurements.

| step | budget on two cores | measured wall time | cores | run that measured it |
|---|---|---|---|---|
| installs | 2 min | 39 s (with OR-Tools and numpy); 14 s and 19 s before the routing stage | 2 | `.ci/run` on a clean clone of commit 5903d57 beside a copy of shared/, with an empty HOME, held to two cores of the 8-core session machine with taskset, while the size search ran on the other six; the earlier figures from two such runs of the placement stage |
| unit tests and solver proofs | 3 min | 3 min 27 s (288 tests, most of it the bit cell's two proof tests at 4.59 and 4.585 um), over this budget; 2 min 45 s and 3 min 37 s before | 2 | the same runs |
| build and extract every slice and the array | 4 min | 6.8 s for `make slices` on one core (taps under 1 s each, the bit cell stopped after 3.5 s, because its floorplan's rows are unsat at 5.28 by 5.04 um with the pin access rules for routing), and under 10 s for `make place`; no routing and no extraction of the bit cell, because it has no layout | 1 | `taskset -c 5 make slices` in the working copy at commit 5903d57 |
| characterise four slices at three corners | 12 min | not run yet | | |
| array timing model | 1 min | not run yet | | |
| `signoff run signoff/slices.toml`, with faults | 12 min | about 3 min 25 s inside the clean-clone run at 5903d57 (`make check` took 420 s, of which 207 s pytest), of which 174 s is the `pitch_too_small` fault; 2 min 43 s and 3 min 52 s in the two runs before | 2 | the same runs |
| `signoff run signoff/rf16x8.toml`, with short-window benches | 12 min | not run yet | | |
| OpenROAD flow of the block | 6 min | not run yet | | |
| `signoff run signoff/regfile.toml` | 8 min | not run yet | | |

These are wall times outside CI. The placements ran each on one core of the 8-core session machine while other placements ran on other cores, and the routed search ran six sizes at a time.

| run | wall time |
|---|---|
| the bit cell with its floorplan at 5.28 by 5.04 um (`gusset place gus_bit1r1w`) | 3.6 to 10.4 s |
| the bit cell under the rules only at 5.28 by 5.04 um | 57 to 62 s |
| the unsat proof at 4.585 um under the rules only, at the four heights of the list | 62 to 91 s (91 s at 5.04 um) |
| the search over the plan's 20 sizes (`--search`) | 5 min 57 s |
| the least pitch with the floorplan (`--least 4.00 5.28`, ten placements) | 1 min 17 s |
| the routed size search over the plan's 20 sizes (`--search --jobs 6`, six cores, at 5903d57) | 53 min 10 s, 50 s to 31 min for one size |
| routing the bit cell, one size, to the router's give-up (from the search) | 49 s to 31 min; 15 to 31 min where the exact window ran |
| `gusset build` of every slice (`make slices`, one core) | 6.8 s; the bit cell stops after its placement, so it is not routed |
| `signoff extract` of the bit cell | not run, because the bit cell has no layout |
