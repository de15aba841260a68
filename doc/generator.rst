Generator
=========

``gusset build CELL`` reads the schematic, the template and the kit's rule values, places the devices, routes the wires and draws the slice. Placement and routing are two stages. The placement stage is built and described here. The routing stage is not built yet (``brief:release1:gus_bit1r1w_layout``), so ``gusset build`` of the bit cell stops after a successful placement with an error that says so.

Placement stage
---------------

``gusset/place.py`` holds one z3 model of a slice. Every length in it is an integer number of 5 nm grid steps, and the kit's rule values are read from its KLayout rule table (``gusset/rules.py``), so the model is exact on the grid. z3 is pinned (4.13.3.0), runs on one thread with seed 1, and is bounded by its ``rlimit`` count (200 million by default). Unknown, a hit limit or an exception is a failure with a message that names the cell, the size and the count used.

The layout style is the one the plan asks for. Devices sit in horizontal diffusion rows with straight vertical gates, every gate gets one poly contact in the gap above or below its row, and no enclosed transistor is used. The model chooses:

- which row each device takes, from a fixed number of row slots per device kind (as many as fit in the kind's band of the slice height);
- the y of each row, the order of the devices in a row, and each device's flip;
- where two neighbours share their diffusion, with or without a contact;
- the length of every diffusion region and the x of its contact;
- the side and y of every poly contact, and whether two gates of one net in neighbouring rows share one straight poly line with one contact between the rows;
- the x of every bitline's Metal2 track, unless the template fixes it.

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - rule
     - how the model holds it
   * - Act.b, Act.c
     - A strip that is not shared with its neighbour ends a contacted end region away from the gate, and the next strip starts Act.b further on. A slice keeps half of Act.b from each side edge, so abutted slices keep the whole rule.
   * - Cnt.a, Cnt.c, Cnt.f
     - A contacted end region is at least Cnt.f + Cnt.a + Cnt.c long (0.34 um) and a shared contacted region at least Cnt.a + 2 Cnt.f (0.38 um). The contact lies anywhere inside with those clearances. A device narrower than Cnt.a + 2 Cnt.c, or of an odd width in grid steps, is refused.
   * - Gat.b
     - A shared region without a contact is at least Gat.b long. It is allowed only for a net with exactly two diffusion terminals, no gate and no port (R0 and R1 of the read stacks). Poly lines, end caps and poly pads of the gates that reach one gap keep Gat.b from each other, unless the two gates share one line.
   * - Gat.c, Gat.d
     - Every gate has an end cap of Gat.c on the side away from its contact, and neighbouring rows keep Gat.c + Gat.d apart, so no end cap comes within Gat.d of the other row.
   * - Cnt.d, Cnt.e
     - A poly pad is Cnt.a + 2 Cnt.d square, centred on its gate, and its contact keeps Cnt.e from the Activ of both rows beside its gap (and from the guard bar in the outer gaps).
   * - pSD.c1, pSD.d1, pSD.i, pSD.j, NW.c, NW.d
     - nMOS rows lie between the ptap bar's pSD plus pSD.j and the lower of the NWell edge less NW.d and the pSD edge less pSD.j. pMOS rows lie between the NWell edge plus NW.c (or the pSD edge plus pSD.i) and the top pSD edge, which stops pSD.d1 short of the ntap bar, less pSD.i. The NWell and pSD edges are the template's, moved with the top edge at another slice height.
   * - M1.b, M1.c1
     - A poly contact's least Metal1 (end caps left and right) keeps M1.b in y from the least Metal1 of the diffusion contacts of both rows beside its gap, taken as the taller Via1 landing of a bitline contact. Poly contacts of different nets in one gap keep M1.b from each other, and those in an outer gap keep M1.b from the rail.
   * - Mn.a, Mn.b
     - Bitline tracks keep the Metal2 pitch from each other and half of it from the side edges.
   * - node spacing
     - Every two diffusion regions of a sensitive pair keep the template's node spacing as an edge distance. For rows dy apart the horizontal gap must reach the rounded-up root of spacing squared less dy squared, exactly, through a table of steps of that function. The six pairs are X0 with X2, X1 with X3 (any kind), and the pMOS drain of Xi with the nMOS drain of X(i+1).
   * - pin access
     - A bitline contact sits under its net's Metal2 track. A VSS contact lies in the lowest row and a VDD contact in the highest, and its Metal1 strap to the rail keeps M1.b in x from every poly contact in that gap. The template names no mid-cell rail, so the model has none.

Where a check would need the exact x of a far contact, the model takes the simpler y rule above, which is stricter. Two rules are held this way. The poly contact's Metal1 always clears the contact Metal1 of the rows beside its gap in y, where a far contact would allow it to sit lower, and the gap between two neighbouring rows always holds an end cap and Gat.d, even where no gate faces the other row's Activ. The first can cost up to 35 nm on each side of a gap, against Cnt.e alone, and the second up to 40 nm, against Act.b alone. An unsat answer is therefore the rules' own within this layout style, not a proof over every possible layout.

Bounds and symmetry
~~~~~~~~~~~~~~~~~~~

The model carries bounds that follow from its own constraints, so they change no answer and only shorten a refutation. The length of every used row must hold its gates, two end regions, the edge margins and a contacted region between every two neighbours, less the saving of the plain regions that exist in the cell. The bitline tracks must fit the pitch side by side. Where the bitline tracks are free and the floorplan gives no order, the whole placement can be mirrored in x, so the first bitline track is held in the left half.

Floorplan files
~~~~~~~~~~~~~~~

``cells/CELL.floorplan.toml`` holds a designer's placement constraints. Each ``[[row]]`` names the devices that share one row, and may add an ``order`` (left to right) and a ``band`` (least and greatest y of the row's bottom edge, in um). Different entries are different rows. The reader refuses an unknown key, a device that is not in the schematic and a garbled value, and names the file and key. No key removes or relaxes a kit or hardening rule.

Commands
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``gusset place CELL``
     - Places the slice at the template's size with its floorplan file and the template's bitline tracks. Writes ``build/place/CELL.json`` and, when the rows fit, ``build/place/CELL.gds`` for looking at. That GDS holds devices, poly contacts and their least Metal1, no wires, and is never signed off.
   * - ``gusset place CELL --rules-only``
     - The same without the floorplan file and with free bitline tracks. Removing constraints can only turn unsat into sat, so an unsat answer here is the rules' own. It exits with 2 on unsat.
   * - ``gusset place CELL --search``
     - Places the plan's size list (bit pitch 5.28 to 7.20 um by slice height 5.04 to 6.30 um) in order of area under the rules only, one line a size: rows fit, or rows unsat (proved).
   * - ``gusset place CELL --least LOW HIGH``
     - Bisects the pitch on the grid between an unsat LOW and a fitting HIGH, at the template's height or ``--height``, with the floorplan or ``--rules-only``.
   * - ``gusset build CELL``
     - Solves exactly the template's size and fails on unsat, unknown or a hit limit. The tap slices are drawn directly.
