Design review
=============

This table holds every failing case found so far in the gusset design. The O, L and B rows come from the first design review, which looked at ordinary operation, at limits and mode changes, and at the CI budget. The R rows are six further cases from a second reading of the design, in which nothing was simulated. The G rows come from the review of the two-stage generator (a z3 placement stage and a CP-SAT routing stage), with G6 from a routing experiment after that review and G7 from reading the routing stage's trees while looking for a floorplan that routes. That routing stage is retired, and its rows now name what holds the case in the gate-matrix generator. The H rows come from the review of the gate-matrix style, with H6 found by reading the sign-off command's help and H7 by a schematic probe, and the J rows from the review of the read path and the CPL margin. The M rows are cases filed as issues against the built parts. Each row gives the case, its severity, the fix the design now carries (or the reason it has none) and the test or sign-off run that covers it. A row stays after its fix lands, so that the last column always names the check that would fail if the case came back. Where the covering part is not built yet, the cell says so and gives its key in ``signoff/pending``, which CI prints on every run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - O1
     - A write to any word leaves the write bitlines floating. No slice joined the WBL and WBL_B of the four interleaved columns to the WD and WD_B pins, and the predecoder row sat between those pins and the array, so array LVS fails.
     - high
     - ``gus_rmux4`` joins the four write bitline pairs above it and brings them out on WD and WD_B. The predecoders are placed under the wordline-driver column, which leaves only data pins on the bottom edge of the array.
     - Array LVS and a write and read-back bench on the array. Not built yet (``brief:release1:gus_rmux4``, ``brief:release1:rf16x8``).
   * - O2
     - The CPL three-way AND in each wordline driver needs WSEL_B as well as WSEL, and the driver had no pin for it.
     - medium
     - ``gus_wldrv`` takes WSEL_B from P_B[r] of the write row predecoder, and (WSEL, WSEL_B) is declared a legal complementary pair.
     - Logic check of ``gus_wldrv``. Not built yet (``brief:release1:gus_wldrv``).
   * - O3
     - RWL and WWL of every row have to cross the row-end tap, and the predecode lines have to cross the corner tap, but the tap slice only had VDD and VSS.
     - medium
     - The tap comes in three variants (``gus_tap_row``, ``gus_tap_column``, ``gus_tap_corner``). The row-end and corner variants carry plain feed-throughs on the template's wordline and predecode tracks, and their LEF includes them. The template has predecode, select and data track keys.
     - drc, lvs and lef of the three tap variants in ``signoff/slices.toml``. Array LVS, which sees the feed-throughs connect, is not built yet (``brief:release1:rf16x8``).
   * - O4
     - The build wrote ``lef/`` and ``verilog/`` in place, so the rebuilt check compared every file with itself. The Verilog was also written before its Liberty existed.
     - medium
     - Every view is built under ``build/``, and ``lef/`` holds committed copies whose first line names the generator. The Verilog is to be written from ``build/lib`` after characterisation, and the rebuilt check is to compare ``lef/``, ``liberty/`` and ``verilog/`` with ``build/``.
     - ``gusset build``, ``gusset char`` and ``gusset verilog`` write under ``build/``, and the Verilog is written from ``build/lib`` after characterisation. Three rebuilt entries in ``signoff/slices.toml`` compare ``lef/``, ``liberty/`` and ``verilog/`` with the build, and the ``stale_lef`` fault (``tests/faults/stale_lef.patch``) is caught by rebuilt in ``signoff run signoff/slices.toml``.
   * - O5
     - The tap slices have no signal pin, so the logic and arcs checks have nothing to judge on them.
     - low
     - Every tap variant gets a ``bench``, a ``reason`` and a binding spec row for its well and substrate ties, and is left out of characterisation.
     - Tie spec rows of the three taps in ``signoff/slices.benches.toml``, measured on each GDS by ``gusset.check.ties`` and tested in ``tests/test_ties.py``. Each tap's bench stands in for its logic item, and every row passes in ``signoff run signoff/slices.toml --only logic,arcs,spec``.
   * - L1
     - With WE low the write bitlines still carried WD. A strike on a wordline-driver node, its CPL AND or WE pulses one WWL[r][j], and all eight bits of that word take WD.
     - high
     - WBL and WBL_B are parked high whenever no write is under way. The bit cell's access devices are sized so that a WWL pulse on parked bitlines cannot pull a low node past the trip point. The bitline drive and the wordline enable come from two separate write-enable flip-flops placed apart (see R3).
     - Spec row of ``gus_bit1r1w`` in ``signoff/slices.toml`` with ``benches/bit_parked.sp``. It holds WBL = WBL_B = VDD, pulses WWL high for 5 ns and checks that each stored value survives, at tt, ss and ff, at -40 C and 125 C. ``benches/run_parked.py`` repeats it at sf and fs. They pass on the extracted cell in ``signoff run signoff/slices.toml`` (both hold values 1.08 V and both low values 0.276 V at the rows' worst point), and ``benches/run_parked.py`` passes on the schematic. ``benches/bit_parked_2ns.sp`` repeats the bench with the 2 ns pulse of the fix and has four rows of its own at the same corners and temperatures, which pass on the extracted cell in ``signoff run signoff/slices.toml --only spec`` (both hold values 1.08 V and both low values 0.276 V at the rows' worst point). Words corrupted per strike come with the release 3 strike list (``brief:release3:strike_list``).
   * - L2
     - At ff and -40 C the write pulse ends on the same clock edge that launches the next WA and WD. The old word can take the new data, or a word can be written in a cycle with we low.
     - high
     - WE and WE_B are clocks of the array's timing model, so WA, WA_B, WD and WD_B get hold arcs to the fall of WE, and the block flow repairs hold at ff.
     - Hold slack of the block at ff and the write-race bench of back-to-back writes to different words at ff and -40 C. Not built yet (``brief:model:rf16x8``, ``brief:release1:regfile``, ``brief:bench:regfile_write_race``).
   * - L3
     - Guard-bar contacts are drawn at 0.34 um, so one missing contact leaves a 0.68 um gap that the first rule still accepted. A missing end contact changes no distance between neighbours at all.
     - medium-high
     - The template bounds the centre distance of neighbouring contacts on a bar (``guard_ring_contact_pitch``) below twice the drawn pitch, and the distance from each bar end to the centre of its last contact (``guard_ring_end_contact``), so any single missing contact breaks a limit.
     - The hardening checker (``gusset/check/hardening.py``, ``doc/hardening.rst``) measures both limits on every slice and tile in ``make hardening``. The faults ``guard_contact_inner`` (a 0.955 um gap) and ``guard_contact_end`` (0.730 um from the end) of ``signoff/slices.toml`` plant the two drops on the drawing step and must fail it. ``tests/test_guard.py`` measures the drawn contacts of every tap slice, and ``tests/test_hardening.py`` holds a step and an end one grid step past each limit.
   * - L4
     - A read of the word being written in the same cycle had no timing arc. The bit cell's Liberty had no path from WWL or WBL to the read bitlines, so ``write_timing_model`` could build no WE-to-RD arc.
     - medium
     - The bit cell's Liberty gets transparent-latch arcs from WWL and from WBL to RBL and RBL_B while RWL is high. WE is a clock of the array model, and its WE-to-RD arc is compared with ngspice on the extracted array.
     - The bit cell's Liberty has rising_edge arcs from WWL and combinational arcs from WBL to RBL and RBL_B, both when RWL is high, and the arcs check of ``signoff run signoff/slices.toml`` simulates them again at tt, ss and ff. The array model and its comparison (``brief:model:rf16x8``, ``brief:compare:rf16x8_we_rd``) and the write-through bench with the block (``brief:bench:regfile_write_through``) are not built yet.
   * - L5
     - With the pitch one grid step under the least that fits, z3 has to refute every order and flip. It ran into its rlimit and answered unknown instead of unsat.
     - medium
     - The model carries sound redundant bounds: the least diffusion length of each row less the most sharing possible, the track count of each layer against the pitch, and broken mirror symmetry. z3 is pinned and runs with a fixed seed and an rlimit, and unknown or a hit limit is a failure.
     - ``tests/test_place.py``: a small inverter fits at its least pitch of 1.02 um (a count of the row) and is unsat one 5 nm step under it, and a tiny rlimit gives unknown, which fails. The bit cell is unsat at 4.585 um under the rules alone, in a fresh process that records its rlimit count, and fits at 4.59 um. The ``pitch_too_small`` fault of ``signoff/slices.toml`` runs the same proof.
   * - B1
     - Characterising 51 arcs on 7 by 7 grids with setup and hold searches is about 3,900 runs a corner. A 40-transistor chain took 6.7 s for 20 ns of simulated time with the PSP models, so a ten-minute budget cannot hold.
     - high
     - The characteriser is timed on the bit cell first. Its grids cover only the slews and loads a slice meets in the array, with few points, every point of an arc runs in one ngspice process, and the CI budget is set from that measurement.
     - The characterisation row of the CI budget table in ``README.md``, measured on the bit cell, and its projection to the four characterised slices. The bit cell's grids are two by two, with the reason in ``doc/characterisation.rst``.
   * - B2
     - ``signoff`` re-simulates every arc at three corners and steps through every input vector (128 for the wordline driver, 256 for the read mux), each for several microseconds of simulated time.
     - high
     - Complementary inputs and one-hot selects are declared with ``legal``, which limits the vectors to the legal ones. Fault entries name CHECK:ITEM, so a fault runs one item only. The budget is set from a measured run.
     - The row for ``signoff run signoff/slices.toml`` in the CI budget table, measured with the bit cell characterised. The bit cell declares ``legal = "WBL ^ WBL_B"``. The declarations of the CPL slices come with them (``brief:release1:gus_predec2to4``, ``brief:release1:gus_wldrv``, ``brief:release1:gus_rmux4``).
   * - B3
     - The extracted array has about 2,700 transistors, and a 2,088-transistor deck with the PSP models took 13 minutes for 20 ns on one thread. Whole-array benches at three corners, a setup search or an address sweep cannot fit in CI.
     - high
     - Array benches in CI use windows of a few nanoseconds. The address sweep is a study outside CI, and its committed result names the command that produced it.
     - The CI budget table and the measured times of the array benches. Not built yet (``brief:release1:rf16x8``, ``brief:study:address_sweep``).
   * - B4
     - A 5.28 by 5.04 um bit cell is 26.6 um2 a bit for the core alone, and with the periphery the macro comes to 43 to 50 um2 a bit, above the 40 um2 a bit first stated.
     - medium
     - The predecoder row is gone (O1). The macro area is a goal bounded at 50 um2 a bit (6,400 um2), and 40 um2 a bit remains the aim.
     - The area goal of the array configuration. It comes with the array (``brief:goal:rf16x8_area``).
   * - B5
     - The wordline-driver column has to pass 22 predecode and select lines upward, and no track was reserved for them.
     - medium
     - The template fixes 22 feed-through tracks on Metal4 in that column (``predecode_tracks``). The solver treats them as blocked, and the area estimate counts them.
     - drc and lvs of ``gus_wldrv`` and array LVS. Not built yet (``brief:release1:gus_wldrv``, ``brief:release1:rf16x8``).
   * - R1
     - At ss, 1.08 V and -40 C the pass devices are slowest, while the standard cells that drive WD slow down less. WWL can then fall after WD has moved on to the next write's data, and the word just written takes it. No corner times this, because hold uses ff, slow setup uses 125 C and the -40 C rows check levels only. The read path has the same gap.
     - high
     - The characteriser must add a Liberty corner at ss, 1.08 V and -40 C, the block must be timed there for both setup and hold, and the write-race bench must run there too.
     - Not built yet (``brief:review:R1_ss_cold_corner``).
   * - R2
     - After a write, an idle cycle at another address can open that word while WE falls and hold buffers keep the old data on WD. The planned bench always writes next, which overwrites the damage before it is read, and the array model's WA hold arc is never compared with simulation.
     - high
     - The write bench must follow writes with idle cycles at other addresses and then read back all 16 words. The array model's WA and WD hold to WE must be compared with ngspice at one point.
     - Not built yet (``brief:review:R2_idle_after_write``).
   * - R3
     - Both write-enable copies register the same ``we`` with the same clock and reset, so synthesis can merge them (or one flip-flop with two buffers can stand for both). An upset of that one flip-flop with we low then pulses WE and unparks WD together, and the word at waddr takes wdata. Every listed check passes on the merged netlist.
     - high
     - The block must instantiate two flip-flops with keep attributes and fixed placements a stated distance apart. A check on the final netlist and DEF must show that both exist, that they drive separate paths and that they are that far apart.
     - Not built yet (``brief:review:R3_write_enable_copies``).
   * - R4
     - In the DICE, one strike that raises a low node at its off pMOS drain and lowers the next, high node at its off nMOS drain can flip the cell (for example X0 and X1 when the cell holds 0 1 0 1). The order X0 X1 X2 X3 places these opposite-valued neighbours side by side, while the plan counted only X0/X2 and X1/X3.
     - high
     - The case holds: at tt the pMOS drain of Xi with the nMOS drain of X(i+1) flips the cell with 3.3 to 3.7 fC, less than X0/X2 or X1/X3 need (``doc/dice_pairs.rst``). The placer's sensitive pairs now include these four pairs beside X0/X2 and X1/X3. The reverse order did not flip the cell up to 100 fC and needs no spacing.
     - ``tests/test_place.py`` (the placer's pair list, and every pair of the solved bit cell at 2.0 um or more), ``tests/test_build.py`` (every pair measured again from the drawn boxes against the hardening checker, and two against the model's figure), and the hardening checker, which measures all six pairs on the drawn bit cell in ``make hardening`` (2.460 to 4.070 um for the four pairs of this row). ``tests/test_hardening.py`` holds a pMOS drain of X0 one grid step inside the spacing above the nMOS drain of X1. The charge study is not built yet (``brief:study:case4_pairs``).
   * - R5
     - A reset in the middle of a write clears WA to word 0 while WE stays high until the next rising clock edge. Word 0 opens and can take the write data or the reset value of WD before WD parks. The race is not a clocked path, and no bench asserts reset during a write.
     - medium
     - Reset must leave every stored word intact. Only the two write-enable flip-flops are reset, never WA or WD, and a block bench asserts rst_n while WE is high and then checks every other word.
     - Not built yet (``brief:review:R5_reset_mid_write``).
   * - R6
     - Nothing showed that a stray WWL pulse on parked bitlines leaves the cell unchanged. Access devices enlarged until writes pass at the slow corners can let such a pulse flip the cell at fs and 125 C, and the logic runs never apply both bitlines high.
     - high
     - The parked-bitline bench of L1 holds WWL high for 5 ns, a full low half of the 10 ns clock, and the access devices are sized against it.
     - The parked-bitline spec rows and ``benches/run_parked.py`` of L1. On the schematic every row holds at tt, ss and ff (``signoff sim signoff/slices.toml bit_parked --schematic``) and the runner holds at sf and fs (``benches/run_parked.py --schematic``); on the extracted cell every row holds in ``signoff run signoff/slices.toml``.
   * - G1
     - The ``pitch_too_small`` patch sets a pitch of 5.275 um. A build that searched a list of sizes would never solve 5.275 um, or would take its unsat as a cue to try the next size, and exit 0, so the fault would not be caught. Counting a router give-up as "too small" would also pass off a hit limit as a proof.
     - high
     - ``gusset build`` solves exactly the template's size and fails on unsat, unknown or a hit limit. The size search is a separate command (``gusset place CELL --search``) that labels each size. The fault's command places the bit cell and must print "rows unsat".
     - The ``pitch_too_small`` fault in ``signoff/slices.toml``, and ``tests/test_place.py`` (a build at a pitch where the joint model is unsat fails and leaves no GDS, and a tiny rlimit fails). ``tests/test_channel.py`` holds that a tiny rlimit in the joint model fails with the cell, size and count, and that unknown stops the size search instead of labelling a size.
   * - G2
     - A guard bar's last contact 0.15 um from the bar end puts the contacts of two abutted slices 0.30 um apart, 0.14 um of gap against Cnt.b = 0.18 um, in every abutment of the array.
     - medium
     - A bar that continues into a neighbour keeps its edge contact between 0.17 and 0.25 um from the slice edge. The tap slices draw it at 0.25 um.
     - ``tests/test_guard.py`` (each tap slice's edge contacts between 0.17 and 0.25 um, and two abutted copies 0.50 um apart), a 3 by 2 tile of the bit cell through the kit's DRC decks, run outside CI (README), and the hardening checker on the bit cell's 3 by 2 tile and the tap tiles in ``make hardening`` (0.50 um across each abutment), with ``tests/test_hardening.py`` finding a 0.55 um step across the join of a tile whose edge contact lies 0.30 um in. The array's DRC is not built yet (``brief:release1:rf16x8``).
   * - G3
     - The kit's LVS extracts one ntap1 or ptap1 for each connected tie region. The 32 bars of a row merge into one region whose perimeter is short of 32 schematic taps in parallel, so every slice passes alone and the array fails.
     - high
     - The tiler writes the array's schematic with one tap for each merged bar, its A and P computed from the bar width and the slice widths.
     - Array LVS and a tiler unit test of the tap values. Not built yet (``brief:release1:rf16x8``).
   * - G4
     - A floorplan order that needs 5.28 um where the rules alone fit 4.80 um would make the unsat test refute 5.275 um, a pitch the rules allow, so the proof would test the floorplan.
     - medium
     - The unsat proof runs with ``--rules-only``, which drops the floorplan file and frees the bitline tracks, because removing constraints can only turn unsat into sat. The least pitch is reported both ways. Floorplan files hold placement constraints only, and their reader refuses any other key.
     - ``tests/test_place.py`` and the ``pitch_too_small`` fault, both without the floorplan. The case is real for the bit cell: its rows fit from 4.59 um under the rules alone but only from 5.28 um with its floorplan and the template's bitline tracks (README), so a proof with the floorplan would refute 5.275 um, a pitch the rules allow. ``tests/test_floorplan.py`` refuses unknown keys.
   * - G5
     - RWL is fixed on Metal3, and the shortest tree from a read gate is a stacked via whose Metal2 island is 0.058 um2 against Mn.d = 0.144 um2. No second net is involved, so no conflict between nets removes it, and DRC fails after a solved route.
     - medium
     - The routing stage checked every candidate tree alone for area, spacing and via end caps. The channel model that replaced it draws every Metal2 piece and Metal3 join at least Mn.d / Mn.a long and every Metal1 pad that stands alone at least M1.d in area, so a lone stack always meets the area rules.
     - The bit cell's drc in ``signoff run signoff/slices.toml``, which passes. Its read gates reach RWL through Metal2 jumpers of that length.
   * - G6
     - At 5.28 by 5.04 um a negotiated-congestion router left 25 to 39 conflicted nodes on four placements, and CP-SAT choosing among its candidate trees never found a legal set. With the supply and bitline contacts taken as joined, the router finished.
     - high
     - Pin access of the fixed nets is part of the placement: every bitline contact sits under its Metal2 track, every VSS contact in the row next to the VSS rail and every VDD contact in the row next to the VDD rail, with a clear strap to the rail, and two gates of one net in neighbouring rows may share one poly line. CP-SAT is to solve the router's conflicted windows exactly, and the size list runs to 7.20 by 6.30 um.
     - The general router and its windows routed no size and are retired. The gate-matrix style replaced them (H rows): placement and channel routing are one exact z3 model, with fixed routes for the supplies, bitlines and wordlines. The bit cell passes drc and lvs at 5.28 by 5.04 um in ``signoff run signoff/slices.toml``, every size of the plan's list routes in the size search (README), and ``tests/test_place.py`` checks the solved cell against the template's tracks.
   * - G7
     - The WWL spine was modelled as one virtual node with an edge to every Metal2 node of every candidate column, and nothing kept other nets off those edges. Any net could enter the node at one column and leave at another, so a tree could be open while the router counted it as routed, and the clash counts understated the congestion. No check tested that a tree joins its pins.
     - high
     - Spine edges are usable by their own net only, a tree that takes one spine column avoids the others, and ``check_tree`` refuses a tree whose edges leave any two pin groups apart.
     - Retired with the router. In the channel model the spine is one Metal2 line of the WWL net, and every channel net must be joined by the model's rank constraints, so lvs of the bit cell in ``signoff run signoff/slices.toml`` would fail on an open tree.
   * - H1
     - A placement solved first fixes the rows without knowing the channel tracks. At 5.28 by 5.04 um the read row may sit too close above the storage row for X3's segment, which must pass X0's riser and so needs a second track. A channel model on that placement is then unsat, and calling it proved would enlarge the template for a size that routes.
     - high
     - With a floorplan, placement and channels are one z3 model, so rows and tracks are chosen together. Only an unsat of a whole model is called proved. The two-stage fallback labels a channel that its fixed placement cannot hold "not proved".
     - ``tests/test_channel.py``: a latch whose placement, packed low on its own, leaves its channel one track short is "not proved" in two stages and routes in the joint model at the same size, and the size search labels that size "routed". The bit cell itself routes at 5.28 by 5.04 um.
   * - H2
     - The pitch fault was said to build the bit cell, which reads the floorplan, while the proof must run without it. With the floorplan's chains the row needs more width than under the rules alone, so an unsat there is the floorplan's limit, not the rules'.
     - medium
     - The fault places the rows under the rules alone, one grid step under the rules-only least pitch. The floorplan's least pitch is reported beside it as the floorplan's own limit.
     - The ``pitch_too_small`` fault of ``signoff/slices.toml`` and ``tests/test_place.py`` (rules only, unsat at 4.585 um and fitting at 4.59 um, side by side in fresh processes). The README gives both least pitches at every height of the list: 4.59 um under the rules alone, and 5.20 um at 5.04 um (5.15 um at the other heights) with the floorplan and its channels.
   * - H3
     - The plan made ss at -40 C a Liberty corner for the block's setup and hold and for the write race, but the kit's standard cells have Liberty only at typ 25 C, slow 125 C and fast -40 C. OpenSTA would fail or time the flip-flops at 125 C against a cold array.
     - high
     - The block is timed at the kit's three corners. The write race at ss and ff at -40 C is a transistor-level bench on the extracted array with the kit's standard-cell SPICE netlists, followed by idle cycles at other addresses, against a stated margin.
     - Not built yet (``brief:bench:regfile_write_race``, ``brief:review:R1_ss_cold_corner``, ``brief:review:R2_idle_after_write``).
   * - H4
     - The nine budget lines added up to exactly 60 minutes, and sixteen separate setup and hold searches of the bit cell's fixture would take about 300 s a corner, most of the characterisation line.
     - high
     - The budget adds up to 50 minutes. Every constraint search of an arc runs in one ngspice process, constraint tables hold only the slews that a slice meets in the array, and the budgets are reset from the first measured slice.
     - The README's budget table, where each issue that first runs a step records its time. The bit cell's setup and hold tables are bisected inside one ngspice process an arc (``gusset/char/bitcell.py``), 8 searches of 12 transients each.
   * - H5
     - The template said guard contacts are drawn at 0.34 um. 5.28 um is no multiple of 0.34 um, so the end contact misses the 0.25 um limit or the gap across an abutment reaches 0.52 um. On the taps the contact step was rounded down and the remainder left at one end: gus_tap_column ended 0.28 um from its edge and two abutted column taps left 0.53 um.
     - medium
     - The drawing puts the end contacts 0.25 um from each slice edge and spreads the remainder over the steps, which differ by one grid step at most (eleven contacts at 0.475 and 0.480 um on 5.28 um), and refuses a bar that cannot hold both limits. The template's reason states the drawn pitch.
     - ``tests/test_guard.py`` on every tap slice alone and abutted, a 3 by 2 tile of the bit cell with mirrored rows through the kit's DRC decks at the template's size and at every size of the search, outside CI (README), and the hardening checker on each slice and on the tiles of ``doc/hardening.rst`` in ``make hardening``. The checker's first run found the same kind of gap on the row tap's vertical bars (0.67 um from the first contact to the horizontal bar, 0.47 um from the last one to the free end), and the drawing was changed to continue the bar's contact line (``doc/hardening.rst``).
   * - H6
     - G3 assumed that LVS extracts one tie device per merged guard bar, so the array's schematic would need one ntap1 or ptap1 per bar with computed A and P. signoff's LVS takes ntap1 and ptap1 as wires, and the kit's own deck extracted no tie device from a bit cell drawn from fixed coordinates outside the project.
     - low
     - The array's schematic has no tie devices. The bars are checked by drc, by the hardening checker and by the tap benches.
     - The array's lvs. Not built yet (``brief:release1:rf16x8``).
   * - H7
     - The static read path fights itself. A read whose datum is opposite to the previous read on the same bitline pair pulls the bitline down against its fully-on restorer and the mux node down against the latch: 0.76 ns at tt and 1.45 ns at ss and -40 C in a schematic probe, slower than sg13g2_mux4_1 behind a keeper, against 0.32 and 0.53 ns when the pairs start high.
     - high
     - The read-mux slice weakens its restorers by length or precharges the read bitlines in the high half of the clock, chosen by measurement on the extracted slice. Its benches and the address sweep include the opposite-datum read.
     - The read-mux spec rows and the address sweep. Not built yet (``brief:release1:gus_rmux4``, ``brief:study:address_sweep``).
   * - J1
     - A precharge in the high half starts on the edge that captures RD, so RD can flip one precharge and inverter delay after the capture, a hold race that no timing model sees because the mux slice has no clock pin. The static RWL also conducts against the precharge devices every cycle.
     - high
     - A precharge never overlaps a read wordline (RWL is gated to the other half), RD is held by a latch that closes at the capturing edge, and the slice gets a clock pin, a track and Liberty clock arcs.
     - The read-mux spec rows and the block's timing. Not built yet (``brief:release1:gus_rmux4``, ``brief:release1:regfile``).
   * - J2
     - A write-through of the opposite datum flips the cell after its bitline has evaluated the old value, so the read stack fights a fully-on restorer and latch under either read-mux option. The 1.7 to 2.4 times figure was measured from the RWL edge, not from the launch edge.
     - medium
     - Both options are judged by the worst launch-edge-to-RD time over a row change, a column change and a write-through, and the 1.5 times goal is stated against sg13g2_mux4_1 driven the same way at ss.
     - The read-mux benches and the array's WE-to-RD arc. Not built yet (``brief:release1:gus_rmux4``, ``brief:compare:rf16x8_we_rd``).
   * - J3
     - The read is a ratioed fight between an nMOS stack and pMOS restorers, worst at sf, where the nMOS is slow and the pMOS fast, and only tt, ss and ff are Liberty corners.
     - high
     - The read-mux's own bench runs at sf and fs at -40 C and 125 C and holds a DC margin: with the restorer fully on, the stack pulls its bitline below the threshold of the node it drives.
     - Not built yet (``brief:bench:rmux4_read_sf_fs``).
   * - J4
     - Weakening the restorers and the mux latch by length enough to meet the goal would slow the latch's restore of the weak-high node from 194 ps to about 0.9 ns at ss and -40 C.
     - medium
     - Only the bitline restorers are weakened. The mux latch stays at minimum size, and RD's latch-dependent edge is measured at ss and sf at -40 C.
     - The read-mux spec rows. Not built yet (``brief:release1:gus_rmux4``).
   * - J5
     - The plan said the cold-corner CPL margin comes from Wn, but the inverter threshold follows Wp/Wn, so Wn has the same weak leverage as Wp, and at sf and -40 C the faster pMOS raises the threshold by more than the unlatched margin.
     - medium
     - The latch's restore time and restored level are the specification at ss and sf at -40 C, and the Wp/Wn study's choice must hold the sf result.
     - The CPL level bench at sf and the Wp/Wn study. Not built yet (``brief:bench:cpl_level_sf_fs``, ``brief:study:wp_wn``).
   * - M1
     - With WWL, WBL or WBL_B unknown, the bit cell's Verilog model kept its stored value where one resolution writes another.
     - medium
     - The model stores x wherever two resolutions of the unknown inputs differ.
     - ``tests/test_verilog_unknown.py``
   * - M2
     - The DICE document claimed single-node immunity unconditionally, but with WWL high on parked bitlines one struck node can flip the cell.
     - low
     - The claim is now limited to WWL low.
     - No check. No bench strikes with WWL high.
