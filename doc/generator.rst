Generator
=========

``gusset build CELL`` reads the schematic, the template, the cell's floorplan file and the kit's rule values, solves the placement and the wiring of the slice in one z3 model, and draws the result with klayout.db. Every length in the model is an integer number of 5 nm grid steps, and every rule value is read from the kit's KLayout rule table (``gusset/rules.py``), so the model is exact on the grid. z3 is pinned (4.13.3.0), runs on one thread with seed 1 and is bounded by its ``rlimit`` count (200 million by default). Unknown, a hit limit or an exception is a failure whose message names the cell, the size and the count used.

The gate-matrix style
---------------------

Devices sit in horizontal diffusion rows, and neighbours in a chain share their diffusion. Every gate net is a straight vertical GatPoly column. One column is the gate of every device on it, in as many rows as it crosses, and it crosses any other row only through a gap between that row's chains. Between two rows, and between a row and its rail, lies a channel of horizontal Metal1 tracks. A signal contact rises (or falls) on Metal1 to a track, the track runs to a column, and a poly contact on the column joins them. The column carries the net on to the next channel, so the storage nodes of the bit cell need no metal above Metal1.

The other nets take fixed routes:

- A supply contact in the row next to its rail runs straight into the rail on Metal1. Any other supply contact takes a Metal2 strap to its rail (the VSS of the bit cell's read row).
- A bitline contact sits under its net's Metal2 track, which runs the full height of the slice, or it rises on a Via1, Metal2 and Via2 stack to a Metal3 join that reaches the track.
- A wordline gate joins others of its net on a Metal1 track, or stands alone, and leaves through a Via1. For RWL, a Metal2 jumper then reaches the RWL line, which the slice draws across its width on Metal3. For WWL, a Metal2 stack reaches a Metal3 join, and the join meets the WWL spine, a Metal2 line that crosses the four write wordline tracks. The tiler draws those tracks over the array and drops a Via2 on the spine at the track of the cell's column position, so one master serves all four positions.

Every channel is open to every net whose pins can reach it, the one by the VSS rail included. At the template's size the solver raises the bit cell's storage row off the bottom of its band and puts two write wordline stacks and one storage node's track under it. The README gives the cell's figures.

Floorplan files
---------------

``cells/CELL.floorplan.toml`` states the arrangement. Each ``[[row]]`` lists its chains from left to right, and the rows come from the VSS rail up. Each ``[[column]]`` lists the gates that share one straight poly line. For the bit cell:

.. code-block:: toml

   [[row]]
   chains = [["MA3", "MN3", "MN0", "MA0"], ["MA1", "MN1", "MN2", "MA2"]]

   [[column]]
   gates = ["MN3", "MR3", "MP1"]

Neighbours in a chain must share a diffusion net, and that fixes which way each device is turned. A device that the chain leaves free (one alone in its chain) takes its drain on the left. A gate in no ``[[column]]`` is a column of its own. The reader refuses an unknown key, a device that is not in the schematic, a device in two chains or two columns, a row of two device kinds, neighbours that share no net, a column whose gates are on different nets, of different lengths or in one row, and any garbled value, and it names the file and the key. It also refuses a column that the order of the chains and columns forces across a row's diffusion where it is no gate, and an order with a cycle. There is no key for a coordinate or a track and none that relaxes a rule, so every x, y and track is the solver's.

The joint model
---------------

``gusset/place.py`` (``MatrixPlacement``) chooses the y of every row, the x of every column and the ends of every chain, and the x of every diffusion contact inside its region. ``gusset/channel.py`` (``ChannelModel``) adds the wires to the same solver: for every net, which way each contact rises, the poly contacts on its columns, a Metal1 segment with its y in each channel it uses, the exits of wordline nets, the Metal2 and Metal3 joins, and the x of every bitline track and the y of every wordline track unless the template fixes them. Row heights and channel tracks are therefore chosen together (design review H1). Every shape of the model is a rectangle with a condition under which it is drawn, and the drawing is those shapes and nothing more.

Channel nets must be joined. The model counts a column as joined to a segment through a poly contact, and two segments in neighbouring channels through a contact whose Metal1 runs both up and down. Every column and segment of a net takes a rank, and each one that is drawn needs a neighbour of lower rank. A signal net has exactly one node of rank 0. In a wordline net the nodes of rank 0 are segments with an exit, so every piece leaves the Metal1 layer through its own Via1.

Rules
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - rule
     - how the joint model holds it
   * - Act.a, Cnt.a, Cnt.c
     - A device narrower than Cnt.a + 2 Cnt.c, or of an odd width or length in grid steps, is refused. Every contact is Cnt.a square and keeps Cnt.c inside the Activ at a chain end.
   * - Act.b
     - Chains of one row keep Act.b between them, neighbouring rows keep Act.b, and every chain keeps half of Act.b from the side edges of the slice.
   * - Act.c, Cnt.f
     - An end region is at least the larger of Act.c and Cnt.f + Cnt.a + Cnt.c. Every contact keeps Cnt.f from the gates beside it, so a shared contacted region is at least Cnt.a + 2 Cnt.f.
   * - Act.d
     - Follows from the least width and the end regions: a chain of one device covers 0.243 um2.
   * - Gat.a
     - Every column is as wide as its gates' length in the schematic.
   * - Gat.b
     - A shared region without a contact is at least Gat.b. It is drawn only for a net with two diffusion terminals, no gate and no port (R0 and R1 of the read stacks). Every two poly shapes of different columns (lines and pads) keep Gat.b in x or in y, and every poly shape keeps half of Gat.b from the side edges.
   * - Gat.c
     - A column runs at least Gat.c past the Activ of its lowest and highest gates, and its ends are the least that covers those end caps and its pads.
   * - Gat.d
     - A column keeps Gat.d in x or in y from the Activ of every chain where it is no gate, and from the guard bars, so it crosses a row only through a gap between chains.
   * - Gat.e
     - Every column carries at least one poly pad, which alone has the area of Gat.e.
   * - Cnt.d, Cnt.e, Cnt.j
     - A poly pad is Cnt.a + 2 Cnt.d square and covers the whole width of its column, so it may sit up to half the difference off the column's centre. Its contact keeps Cnt.e in x or in y from the Activ of every chain and from the guard bars, so no contact lies on GatPoly over Activ.
   * - M1.a, M1.c, M1.c1
     - Tracks and risers are M1.a wide. A riser covers its diffusion contact with the M1.c1 end cap on the side away from its track, and a track covers its poly contacts with M1.c1 end caps along the track.
   * - M1.b
     - Every two Metal1 shapes keep M1.b in x or in y, unless they are one segment with its risers and exit pad, or a rail with the supply risers that run into it. Shapes keep half of M1.b from the side edges. This holds the vertical constraint of channel routing exactly: a riser occupies its x on every track between its contact and its own track, so a segment of another net that passes that x must take a track beyond it.
   * - M1.e
     - The rails are wider than M1.e's width. A Metal1 shape keeps M1.e from a rail unless its width is fixed and no more than 1 um, when M1.b is enough because the parallel run stays within M1.e's length.
   * - M1.d
     - A segment is at least M1.d / M1.a long. A pad under a Via1 that stands alone (on a bitline or strap contact) takes one of a list of shapes whose area is at least M1.d, from 0.43 by 0.21 um to 0.30 by 0.30 um, chosen by the solver.
   * - V1.a, V1.b, V1.c, V1.c1
     - A Via1 is V1.a square. Its Metal1 encloses it by V1.c across and V1.c1 along, both on a pad alone and on an exit pad on a track. Every two Via1 keep V1.b.
   * - Mn.a, Mn.b, Mn.c, M2.c1
     - Metal2 and Metal3 pieces are Mn.a wide and keep Mn.b from every other piece of their layer, and half of Mn.b from the slice edges, except lines that run the full height or width and join their neighbours. A piece runs half a via plus the M2.c1 end cap past every via along its length, and the Mn.a width gives Mn.c across.
   * - Mn.d
     - Every Metal2 piece and Metal3 join is at least Mn.d / Mn.a long.
   * - Vn.a, Vn.b, Vn.c
     - A Via2 is Vn.a square on a Metal2 piece and a Metal3 join of Mn.a width. Every two Via2 keep Vn.b.
   * - Cnt.b, Cnt.g1, Cnt.g2
     - Follow from Cnt.e and the region rules: poly contacts keep Cnt.e from Activ and diffusion contacts stay inside it, and every diffusion contact is inside its own implant.
   * - pSD.c1, pSD.d1, pSD.i, pSD.j, NW.c, NW.d
     - nMOS rows lie between the ptap bar's pSD plus pSD.j and the lower of the NWell edge less NW.d and the pSD edge less pSD.j. pMOS rows lie between the NWell edge plus NW.c (or the pSD edge plus pSD.i) and the top pSD edge, which stops pSD.d1 short of the ntap bar, less pSD.i. The NWell and pSD edges are the template's, moved with the top edge at another slice height.
   * - node spacing
     - Every two diffusion regions of a sensitive pair keep the template's node spacing as an edge distance. For rows dy apart the gap in x must reach the rounded-up root of the spacing squared less dy squared, through a table of steps of that function. The pairs are X0 with X2 and X1 with X3 (any diffusion), and the pMOS drain of Xi with the nMOS drain of X(i+1).
   * - template lines
     - The rails are fixed. The bitline tracks run the full height on Metal2 and the RWL line the full width on Metal3, at the template's x and y when ``gusset build`` solves the template's size. WWL0 to WWL3 are kept clear on Metal3 as if drawn. Free wordlines take the 0.42 um Metal3 track grid of the slice height, and WWL0 to WWL3 four neighbouring tracks in order.

The kit's deck has no rule against a Via1 on a Cont or on a poly contact, so the model stacks them. The kit has no end-of-line rule for Metal1 to Metal3, so none is modelled.

Some rules are held more strictly than the kit asks, and some choices are left out. Spacing is held in x or in y, never along a diagonal. A net has one segment in each channel (a wordline gate may also have a piece of its own), and a segment or poly contact stays between the bottom of the row below its channel and the top of the row above, so it may pass beside a row's diffusion but never over the next channel. M1.e is held against a rail for every shape whose width is not fixed. An unsat answer is therefore the rules' own within this style, not a proof over every possible layout.

The rules-only row model
~~~~~~~~~~~~~~~~~~~~~~~~

``PlacementModel`` in ``gusset/place.py`` places the rows under the rules alone, without the floorplan file: which row each device takes, the order and flip of the devices in a row, where neighbours share their diffusion, every poly contact in the gap above or below its row, and free bitline tracks that every bitline contact sits under. It holds the diffusion, poly, contact and implant rules above and the node spacing, but no wiring, so a pitch at which its rows are unsat cannot hold the slice in any floorplan (design review H2, G4). Its sound redundant bounds (the least length of every used row, the bitline tracks against the pitch, mirror symmetry broken) only shorten a refutation (design review L5). The ``pitch_too_small`` fault of ``signoff/slices.toml`` runs its proof one grid step under its least pitch.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - command
     - what it does
   * - ``gusset build CELL``
     - Solves the joint model at exactly the template's size, with the template's bitline and wordline tracks, and draws ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``. It fails on unsat (``floorplan unsat (proved)``), unknown or a hit limit and leaves no GDS behind. ``build/place/CELL.json`` holds the solve figures. The tap slices are drawn directly.
   * - ``gusset place CELL``
     - The same solve without the LEF. ``--pitch`` and ``--height`` solve another size, with free tracks, and ``--free-tracks`` frees them at the template's size too. It writes ``build/place/CELL.json`` and, when the cell routes, ``build/place/CELL.gds``. It exits with 2 on unsat.
   * - ``gusset place CELL --rules-only``
     - The rules-only row model. It exits with 2 on unsat, which it prints as ``rows unsat (proved)``.
   * - ``gusset place CELL --search [--jobs N]``
     - Takes the plan's size list (bit pitch 5.28 to 7.20 um in steps of 0.48 um by slice height 5.04 to 6.30 um in steps of 0.42 um) in order of area, N sizes at once, one worker process a size. Each size is first solved under the rules alone, where unsat is ``rows unsat (proved)``. Otherwise the joint model with free tracks gives ``routed`` or ``floorplan unsat (proved)``. Unknown or a hit limit stops the search. The table ends with the count of each label and the least routed size, and is written to ``build/place/CELL.search.json``.
   * - ``gusset place CELL --least LOW HIGH``
     - Bisects the pitch on the grid between an unsat LOW and a fitting HIGH at the template's height or ``--height``, in the joint model with free tracks, or under the rules alone with ``--rules-only``.

Only an unsat of a whole model is called proved. ``channel.two_stage`` is the fallback for a slice whose joint model is too slow: it places the rows alone, packed as low as they go, and then routes the channels on that fixed placement. An unsat of the first stage is still a proof, because leaving out the channels can only turn unsat into sat, but a second stage that cannot route is labelled ``not proved``. ``tests/test_channel.py`` holds a latch whose packed placement leaves its channel one track short, which routes in the joint model at the same size.

History
-------

Before this style, a z3 placement stage and a general router (a negotiated-congestion router on an irregular graph with exact CP-SAT windows) routed the inverter and two-input NAND of the tests but no size of the bit cell from 5.28 by 5.04 to 7.20 by 6.30 um. Both were retired with OR-Tools and numpy, and they stay in the history before commit ba8ca0d. The placement stage's rules-only model is the one kept above.
