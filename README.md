# gusset

gusset generates an upset-hardened register file of 16 words by 8 bits for IHP SG13G2, and later a small CAM, from full-custom slices. Each slice starts as a SPICE schematic in `cells/`, drawn in the gate-matrix style: devices in diffusion rows, every gate net a straight poly column, and Metal1 channel tracks between the rows. One z3 model places the rows, chains and columns and assigns every channel track, riser, poly contact and Metal2 and Metal3 join exactly on the kit's 5 nm grid, under the PDK's rules and our hardening rules, and klayout.db draws the result. The bit cell is a DICE latch with one write port and a differential read port, the periphery uses complementary pass-transistor logic, and the slices abut into an array macro that OpenROAD places beside standard-cell control logic.

## Getting started

```
make          # set up .venv from requirements.txt and build the library for the default template
make check    # run the tests, build every slice and run the sign-off
```

The default template is `templates/sg13g2.toml`, and every built view goes under `build/`. `make` creates the virtual environment it needs, and `make slices` fails when any slice fails to build. One slice can be built on its own, for example `.venv/bin/gusset build gus_bit1r1w`. `gusset place gus_bit1r1w` solves the bit cell without writing its views, and `doc/generator.rst` describes the model, its options and every rule it holds.

`make hardening` measures the hardening rules again on every drawn slice and on tiles of the bit cell and the taps, from the GDS and the template alone (`doc/hardening.rst`), and fails on any miss. `make char` extracts the bit cell with `signoff extract`, characterises it at tt, ss and ff into `build/lib/CORNER/gusset_CORNER.lib` (`gusset char gus_bit1r1w --jobs N`, two jobs unless `JOBS` says otherwise) and then writes `build/verilog/gus_bit1r1w.v`, whose specify values come from that Liberty (`gusset verilog gus_bit1r1w`). `doc/characterisation.rst` describes the fixture, the arcs, the grids and their reasons. `make views` copies the built LEF, Liberty and Verilog into `lef/`, `liberty/` and `verilog/`, where the sign-off's rebuilt check compares them with the build. CI runs `.ci/run`, which installs what these commands need and then calls `make check` (the slices, the hardening checker, the characterisation, the tests and the sign-off, in that order).

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command (`signoff run signoff/slices.toml`). Only a last line of SIGNOFF PASS is signed off. |
| KLayout's Python module (klayout 0.30.12) | drawing and reading layouts with klayout.db |
| z3 (z3-solver 4.13.3.0, pinned) | placing and routing the slices |
| ngspice 45 | benches and characterisation, with the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) |
| Icarus Verilog and Yosys | tests of the written Verilog views |
| Magic and Netgen | used by `signoff` |
| Python 3.11 or newer, with pytest | the package and its tests |

## Repository layout

| path | contents |
|---|---|
| `gusset/` | the generator (kit, template, netlist and floorplan readers, placement and channel models, drawing, views) |
| `cells/` | SPICE schematics of the slices, the bit cell's floorplan file and its behavioural Verilog |
| `templates/` | the template, every shared dimension with its unit and reason |
| `benches/` | ngspice decks and runners for our own spec rows |
| `lef/`, `liberty/`, `verilog/` | committed copies of generated views, each headed by a line naming its generator |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | the generator (`doc/generator.rst`), the hardening checker (`doc/hardening.rst`), characterisation (`doc/characterisation.rst`), the design review table (`doc/design_review.rst`), datasheets and studies |
| `.ci/run` | the CI entry point |
| `build/` | everything the build writes, never committed |

## Status

The bit cell `gus_bit1r1w` and the three tap slices (`gus_tap_row`, `gus_tap_column`, `gus_tap_corner`) are generated, and the bit cell is characterised. In `signoff run signoff/slices.toml` the bit cell passes drc, lvs, pex, lef and original, liberty and arcs at tt, ss and ff, rebuilt for its LEF, Liberty and Verilog, the eight parked-bitline spec rows (WWL pulses of 5 ns and 2 ns), the four read-port rows of `benches/bit_read_logic.sp` and the eight write rows of `benches/bit_write_pulse.sp` and `benches/bit_write_same_data.sp` on its extracted netlist. The least WWL pulse that writes the cell is 76.1 ps at worst (ss), against a limit of 500 ps. Its logic items pass for the write port, and those of RBL and RBL_B stand open as tool rows: in the steps with RWL low the logic check pulls both bitlines to one rail at once, which the fixture's restorer pair cannot follow, and the read-port rows stand in (`doc/characterisation.rst`). The taps pass drc, lvs, pex and lef, and each tap's tie bench stands in for its logic item. That bench (`gusset.check.ties`) traces the ntap and ptap on the GDS to the labelled rails, and twelve spec rows bind its contact counts, tie areas and unjoined pieces. The hardening checker passes on every slice and tile. The `pitch_too_small` and `stale_lef` faults are caught, and so are the checker's three faults (`node_spacing_inside`, `guard_contact_inner`, `guard_contact_end`). The run ends in SIGNOFF OPEN, which is not a sign-off, with only the logic items of RBL and RBL_B open.

The bit cell is drawn at the template's 5.28 by 5.04 um. Its LEF is that size, 26.61 um2, against 30.84 um2 for the kit's unhardened sg13g2_dlhq_1 latch (8.16 by 3.78 um in the kit's LEF), 14% less. The sign-off run's area figure for the cell, 30.586 um2, is the box around every drawn layer, which includes the NWell and pSD that reach past the cell's edges to merge with its neighbours'. Every sensitive pair keeps at least the 2.0 um node spacing: X0 with X2 and X1 with X3 at exactly 2.000 um, and the mixed pairs at 2.46 to 4.07 um (`build/place/gus_bit1r1w.json` of `gusset build` at commit d5ba265). The hardening checker measures all six pairs again on the GDS with the same result, and `tests/test_build.py` computes them a third way from the drawn boxes.

These figures are from runs at commit d5ba265 (the rules-only one at 791072e, with the same model), each on one core of the 8-core session machine:

| run | result | rlimit count | wall time |
|---|---|---|---|
| joint placement and channel model at 5.28 by 5.04 um with the template's tracks (`gusset build gus_bit1r1w`) | routed | 9,856,191 | 5.9 s to build the model, 9.3 s to solve |
| placement alone with the floorplan at the same size (the first stage of `channel.two_stage`) | placed | 786,661 | 1.3 s to build, 0.7 s to solve |
| rows under the rules alone at the same size (`gusset place gus_bit1r1w --rules-only`) | placed | 57,454,481 | 61.3 s |

The two least pitches are separate limits (design review H2). Under the rules alone the rows fit from 4.59 um at every height of the list, and 4.585 um is unsat (proved, rlimit count 90,669,178 at 5.04 um in the CI run at 53e9911, a model this work left unchanged since). With the floorplan and its channels the joint model, with free bitline and wordline tracks, routes from 5.20 um at 5.04 um and from 5.15 um at the other heights. The least pitches with the floorplan come from `gusset place gus_bit1r1w --least 4.585 5.28 --height H` at commit b94965d, four heights side by side on four cores while the size search used four others, 128 to 190 s each. The rules-only ones come from the earlier runs of the same model (`--rules-only --least 4.585 4.59` at each height, 62 to 91 s for each proof), which this work left unchanged.

| slice height | least pitch, rules only | least pitch, floorplan and channels |
|---|---|---|
| 5.04 um | 4.590 um (4.585 um unsat) | 5.200 um (5.195 um unsat, rlimit count 16,925,794) |
| 5.46 um | 4.590 um (4.585 um unsat) | 5.150 um (5.145 um unsat, rlimit count 3,494,282) |
| 5.88 um | 4.590 um (4.585 um unsat) | 5.150 um (5.145 um unsat, rlimit count 3,976,235) |
| 6.30 um | 4.590 um (4.585 um unsat) | 5.150 um (5.145 um unsat, rlimit count 3,215,819) |

The size search (`gusset place gus_bit1r1w --search --jobs 4` at commit b94965d, four cores, 3 min 56 s in all) routes every size of the plan's list, so the least routed size is the template's own 5.28 by 5.04 um, and the template keeps it. Each size first ran the rules-only model (every size placed) and then the joint model with free tracks. The bitline and wordline tracks in the template are those of `gusset place gus_bit1r1w --free-tracks` at the same commit (rlimit count 19,876,069), and `gusset build` holds them fixed.

| bit pitch | slice height | area | result | rlimit count, rules only | rlimit count, joint | wall time |
|---|---|---|---|---|---|---|
| 5.28 um | 5.04 um | 26.61 um2 | routed | 57,454,481 | 19,876,069 | 106.3 s |
| 5.28 um | 5.46 um | 28.83 um2 | routed | 42,476,183 | 33,900,308 | 98.6 s |
| 5.76 um | 5.04 um | 29.03 um2 | routed | 21,673,262 | 37,511,508 | 80.4 s |
| 5.28 um | 5.88 um | 31.05 um2 | routed | 22,705,540 | 17,483,217 | 49.9 s |
| 6.24 um | 5.04 um | 31.45 um2 | routed | 21,428,686 | 30,477,111 | 67.5 s |
| 5.76 um | 5.46 um | 31.45 um2 | routed | 12,273,381 | 19,144,554 | 41.8 s |
| 5.28 um | 6.30 um | 33.26 um2 | routed | 36,097,470 | 12,733,192 | 67.2 s |
| 6.72 um | 5.04 um | 33.87 um2 | routed | 14,580,880 | 17,837,661 | 41.7 s |
| 5.76 um | 5.88 um | 33.87 um2 | routed | 20,443,193 | 24,539,141 | 53.7 s |
| 6.24 um | 5.46 um | 34.07 um2 | routed | 11,610,693 | 11,606,683 | 29.5 s |
| 5.76 um | 6.30 um | 36.29 um2 | routed | 11,001,103 | 7,342,079 | 28.4 s |
| 7.20 um | 5.04 um | 36.29 um2 | routed | 14,871,449 | 10,172,995 | 24.1 s |
| 6.72 um | 5.46 um | 36.69 um2 | routed | 4,413,502 | 11,100,581 | 16.8 s |
| 6.24 um | 5.88 um | 36.69 um2 | routed | 9,831,900 | 13,166,102 | 24.4 s |
| 7.20 um | 5.46 um | 39.31 um2 | routed | 4,779,356 | 19,563,347 | 24.9 s |
| 6.24 um | 6.30 um | 39.31 um2 | routed | 10,629,049 | 10,672,382 | 24.1 s |
| 6.72 um | 5.88 um | 39.51 um2 | routed | 18,088,859 | 9,290,034 | 27.4 s |
| 7.20 um | 5.88 um | 42.34 um2 | routed | 4,672,641 | 11,856,111 | 16.7 s |
| 6.72 um | 6.30 um | 42.34 um2 | routed | 18,437,900 | 8,816,666 | 30.0 s |
| 7.20 um | 6.30 um | 45.36 um2 | routed | 14,942,199 | 11,900,204 | 33.9 s |

Outside CI, a 3 by 2 tile of the bit cell, its second row mirrored about the shared rail as the array mirrors it, went through the kit's three KLayout DRC decks (run as the sign-off command runs them, one thread each) at each of the 20 sizes above, drawn by `gusset place --free-tracks` at commit b94965d on four cores. The tile also carried the four write wordlines on Metal3 across it, as the tiler will draw them, and the Via2 of each column position on the cell's spine. With three columns that places the vias of WWL0 to WWL2, so the cell at the template's size, drawn by `gusset build` at commits 44bd355 and d5ba265, went through the decks as a 3 by 2 tile (44bd355) and as a 4 by 2 tile (both), which places all four. No tile showed a violation. The density rules were not run, because they do not apply to a lone tile.

## Open items

`signoff/pending` is the one list of what is not met yet. Each row is a key and a plain reason. Keys in the sign-off command's own form (`NAME:CHECK` or `NAME:CHECK:ITEM`) name sign-off items that are known to fail, and a reason that starts with `tool:` says that the sign-off command cannot judge the item and names the own check that stands in. Keys starting with `brief:` name parts of the design that are not built yet. CI prints the whole file on every run. A sign-off run whose failures are all on the list ends in SIGNOFF OPEN, which is not a sign-off, and no release is cut while the list holds a row.

## CI budget

CI must finish within 60 minutes on a machine with two cores. Simulation with the PDK's PSP models sets the pace, so characterisation grids are small and array benches use short windows. The budgets are the plan's, which add up to 50 minutes. The issue that first runs a step records its measured time here, and the budgets are then kept true to those measurements.

| step | budget on two cores | measured wall time | cores | run that measured it |
|---|---|---|---|---|
| installs | 2 min | 20 s | 2 | `.ci/run` on a clean clone of commit d98d68a beside a copy of shared/, with an empty HOME, held to two cores of the 8-core session machine with taskset; 766 s in all, exit 0. A run at 45db039 an hour earlier took 641 s, and the step times below vary by up to a quarter between such runs on this machine |
| unit tests and solver proofs | 3 min | 4 min 0 s (506 tests, 240 s; 196 s at 45db039), over the budget. The bit cell's rules-only proofs at 4.59 and 4.585 um, which run side by side, take 136 s of it (`pytest --durations` on two other cores of the same machine), and the tests added for the hardening checker take about 3 s | 2 | the same run |
| build and extract every slice and the array | 3 min | 18 s for `make slices` and 2 s for `make hardening` (the checker on four slices and three tiles); `signoff extract signoff/slices.toml gus_bit1r1w` about 2 s, inside the characterisation row; the array is not built yet | 2 | the same run |
| characterise four slices at three corners | 14 min | 130 s for `make char` on the bit cell in the run at d98d68a, 109 s in the run at 45db039 and 81 s in the run at 23c7366 (77.7 s for `gusset char --jobs 2`, 155 s of ngspice process time over 27 arcs, 12 to 16 s for the longest, which are the read arc and the setup and hold searches); one transient point takes about 0.26 s at ss, and an ngspice process spends 0.23 s loading the models. The other three slices are projected below. | 2 | the same run |
| array timing model | 1 min | not run yet | | |
| `signoff run signoff/slices.toml`, with faults | 10 min | 5 min 56 s, of which 232 s are the five faults (`pitch_too_small` is its rules-only proof, `stale_lef` a rebuilt check, and the three checker faults each rebuild the bit cell and run the checker) | 2 | the same run |
| `signoff run signoff/rf16x8.toml`, with short-window benches | 8 min | not run yet | | |
| OpenROAD flow of the block | 4 min | not run yet | | |
| `signoff run signoff/regfile.toml` | 5 min | not run yet | | |

The characterisation of the other three slices is projected from that run. The bit cell takes 310 transients a corner (the 16 setup and hold searches 12 each), 930 in all, so a transient of its 18-transistor circuit costs about 0.17 s of process time. Scaled by transistor count, with the same four-point grids, and with the points each slice needs from the plan's slice descriptions, the predecoder (about 50 points a corner, 50 transistors) takes about 65 s, the wordline driver (about 100 points, 60 transistors) about 150 s and the read mux (about 130 points, 50 transistors) about 165 s of process time. These are estimates, not runs. With the bit cell's 155 s that is about 535 s, or 4 to 5 minutes on two cores, inside the 14-minute line.

These are wall times of runs outside CI, each on one core of the 8-core session machine unless the row says otherwise.

| run | wall time |
|---|---|
| the bit cell's joint model at the template's size (`gusset place gus_bit1r1w`) | 15.2 s (5.9 s to build the model, 9.3 s to solve), at d5ba265 |
| the bit cell under the rules only at 5.28 by 5.04 um | 61.3 s, at 791072e |
| the unsat proof at 4.585 um under the rules only, at the four heights of the list | 62 to 91 s, from earlier runs of the same model |
| the size search over the plan's 20 sizes (`--search --jobs 4`, four cores, at b94965d) | 3 min 56 s, 17 to 106 s for one size |
| the least pitch with the floorplan and channels (`--least 4.585 5.28`, nine solves, at b94965d) | 128 to 190 s at each height |
| one size of the tile study: `gusset place --free-tracks`, then the tile through the kit's three DRC decks (four sizes at a time, at b94965d) | 13 to 53 s to solve and draw, 10 to 17 s for the decks |
