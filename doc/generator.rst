Generator
=========

``gusset build CELL`` reads the schematic, the template and the kit's rule values, places the devices, routes the wires and draws the slice. Placement and routing are two stages, both described here. The routing stage is built, but it has not yet routed the bit cell at any size tried (see Routing status below), so ``gusset build gus_bit1r1w`` fails after the router gives up, with a message that names the nets left unrouted.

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
     - A bitline contact sits under its net's Metal2 track. A VSS contact lies in the lowest row and a VDD contact in the highest, and its Metal1 strap to the rail keeps M1.b in x from every poly contact in that gap. The template names no mid-cell rail, so the model has none. In a row next to a rail, every poly contact lies in the gap away from the rail, because the supply straps that cross the rail's gap leave a contact there no way out.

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
   * - ``gusset place CELL --search [--jobs N]``
     - Takes the plan's size list (bit pitch 5.28 to 7.20 um by slice height 5.04 to 6.30 um) in order of area, N sizes at once, one worker process a size. Each size is first placed under the rules only; unsat there is "rows unsat (proved)". Otherwise the floorplan's placement with free bitline tracks is routed, which gives "routed" or "router gave up (not proved)". A floorplan that does not fit gives "floorplan rows unsat (not proved)". The table ends with the count of each label and is written to ``build/route/CELL.search.json``.
   * - ``gusset place CELL --least LOW HIGH``
     - Bisects the pitch on the grid between an unsat LOW and a fitting HIGH, at the template's height or ``--height``, with the floorplan or ``--rules-only``.
   * - ``gusset build CELL``
     - Places exactly the template's size with the floorplan and the template's bitline tracks, routes it and draws ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``. It fails on unsat, unknown, a hit limit or a router give-up, and leaves no GDS behind. ``build/route/CELL.json`` holds every tree. The tap slices are drawn directly.

Routing stage
-------------

``gusset/route.py`` builds a routing graph from the placement. Its columns are the template's bitline tracks, every diffusion contact, every poly contact and every gate, and its rows are the wordline tracks, the rail centres, the contact rows, the poly contacts and the two ends of every gate. Columns or rows closer than 12 grid steps merge, in that order of precedence, and gaps are filled to at most 60 steps across and 50 steps up. Every column and row carries a node on GatPoly, Metal1, Metal2 and Metal3. Edges are wires between neighbouring nodes of one layer, a poly contact (Cont with its 0.30 um poly pad) between GatPoly and Metal1, and Via1 and Via2 between metals. Every edge holds the exact shapes it draws, so the drawing is the edges of the chosen trees and nothing more.

The template's fixed wires are in the graph from the start: the rails on Metal1, the bitlines on Metal2, and the read wordline on Metal3 across the slice. The four write wordline tracks are reserved on Metal3, because the tiler runs them over the cell. The cell's WWL port is a Metal2 spine across those tracks, so the tiler can drop a Via2 on the track of the column position. The router chooses the spine's column, because each column is a candidate edge.

Two edges clash when their shapes on one layer come closer than the kit's spacing, measured as a Euclidean distance between rectangles. Different nets may never hold clashing edges. An edge that clashes with a fixed wire is open to that wire's net only.

A negotiated-congestion router (PathFinder) routes every net. Each iteration rips up and routes every net again, in a fixed order, as a Steiner tree grown by Dijkstra searches from the tree to the nearest unjoined pin. A search label is a node together with the edge it was reached by, so the two landing orientations of a cut are kept apart. The cost of an edge grows with the other nets that hold clashing edges (present cost, capped) and with how often it clashed before (history cost), and an edge that clashes with the first-hop edges of another net's pin pays extra, to keep pins reachable. The search skips an edge that comes near its own net's fixed shapes, its own tree, or an earlier edge of its own path without the edges between covering the gap, because each would leave a notch. Islands under the kit's least area are then lengthened with the cheapest wire beside them that adds no spacing problem. Each tree is checked alone with its fixed pads and lines (``check_tree``): that it joins every pin group, least area, holes, width, same-net spacing, cut spacing and the end caps of every cut. A refused tree is built again around its offending edges a few times, and a tree still refused puts a cost on those edges for the next iteration.

When the iterations end with clashes, legalising passes route the nets one at a time, each kept clear of the nets before it, with the history costs learnt so far. A net that finds no legal tree is routed once more with the others only costed, its blocked edges get history cost, it moves to the front of the order, and the pass starts again. A pass that places every net gives a legal routing by construction. The iterations, passes, rounds and every cost are fixed numbers in ``gusset/route.py``.

Where the router ends with clashes, ``gusset/window.py`` solves the window around them exactly with OR-Tools CP-SAT (pinned 9.14.6206, one worker, seed 1, bounded by ``max_deterministic_time``). Each edge of the window has one boolean for each net that may use it, the trees outside are fixed, every net is joined by a flow, and the router's last result is the hint. Conflicting pairs are grouped into sets of edges that all clash with each other, with one net label for each set, which keeps the model small. A solution whose trees ``check_tree`` refuses is cut off and the window is solved again, up to a fixed count. An INFEASIBLE window puts history costs on its clashes, and the router iterates and legalises again, for a fixed number of rounds. INFEASIBLE after the last round, UNKNOWN or a hit limit fails the build with a message that names the cell and the nets left unrouted, and is never taken as a verdict on the size.

Rules held by the routing stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - rule
     - how it is held
   * - M1.a, Mn.a, Gat.a
     - Every wire is drawn at the kit's least width. ``check_tree`` measures the width of each net's merged shapes.
   * - M1.b, Mn.b, Gat.b, Cnt.b, V1.b, Vn.b
     - Between nets, as clashes (a router cost, a constraint of the exact window). Within a net, by ``check_tree`` on the merged shapes, which catches notches as well.
   * - M1.e, Mn.e
     - Against a fixed line wider than M1.e's width, a shape with a parallel run over M1.e's length, or any wire running along the line, keeps the wide-metal space.
   * - V1.c, V1.c1, Vn.c, Vn.c1, Mn.c, M1.c1
     - Every cut edge carries its landings, with end caps along x or along y (two orientations for Via1 and Via2, and for the Metal1 of a poly contact). ``check_tree`` checks the end caps of every routed cut on the merged metal.
   * - M1.d, Mn.d, Gat.e
     - ``check_tree`` measures each island of a net with its fixed pads, so a lone stacked via is refused before selection (design review G5). The router lengthens short islands first.
   * - M1.i, Mn.i
     - ``check_tree`` measures every hole in a net's shapes.
   * - Gat.d, Cnt.d, Cnt.e
     - A poly edge within Gat.d of any Activ is open to no net. A new poly contact carries a pad of Cnt.a + 2 Cnt.d, which keeps Gat.d from Activ, so its contact keeps Cnt.e. A poly wire that comes near its own net's gates without touching them is refused, because it would leave a poly notch.
   * - stacked cuts
     - The kit's deck has no rule against a Via1 on a Cont or a Via2 on a Via1, so the graph allows them. The landings of each cut still meet area and end caps through ``check_tree``.
   * - slice edges
     - Routed shapes stay half a space inside the slice, so any neighbour may abut. The fixed lines of the template run to the edges and join by abutment.

The kit has no end-of-line rule for Metal1 to Metal3, so none is modelled.

Pin access for routing
~~~~~~~~~~~~~~~~~~~~~~

The placements that ``gusset build`` and the search route carry two rules beyond those of the placement stage (``PlacementModel(..., access=True)``, ``gusset place --access``). Every poly contact, and every diffusion contact of a net that is neither a bitline nor a supply, keeps a Metal2 pitch in x from every bitline track, so a Via1 can always rise from it. In a row next to a rail, every poly contact faces away from the rail, unless the row is the only one. Without them some pins of the bit cell had no way out at all, for example MR3's poly contact between the RBL and WBL_B tracks, or MN1's contact between row 0 and the VSS rail. Both rules are heuristics of routability, not kit rules, so the unsat proof and ``--rules-only`` leave them out.

Routing status
~~~~~~~~~~~~~~

The inverter and the two-input NAND of ``tests/cases/place`` route in a few iterations. On both, drawn by the code of the commit that brought this paragraph, the kit's KLayout DRC deck (``run_drc.py``) finds only the density rules, and the kit's LVS deck (``run_lvs.py``) matches the drawing against the cell's schematic. These runs were made outside CI, on one core each. The first LVS run of the NAND failed: its input B, whose pins are two gates on separate poly, had been taken as routed when each gate reached Metal1 on its own, because the Metal1 nodes that a poly-only port must reach for its label were a pin group of their own. They are now a target that the tree reaches after joining its pins, ``check_tree`` counts a tree without them as open, and the exact window requires one chosen edge on them. Two tests in ``tests/test_route.py`` hold this.

The bit cell does not route yet. With the pin access rules its floorplan's rows no longer fit at 5.28 by 5.04 um, so ``gusset build gus_bit1r1w`` stops there. At the sizes that place, every pin can be reached and every net routes alone, but together the nets leave hundreds of clashing edge pairs after negotiation, the legalising passes stall, and the exact window over the whole cell ends UNKNOWN. The README gives the size search.

A second round of runs tried to make the bit cell routable. The runs used scratch copies of the placement and routing code outside the repository, and none of their changes is committed:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - change tried
     - result
   * - A floorplan built from the sensitive pairs: X0 and X1 on the left and X2 and X3 on the right, the read stacks between them in the row next to VSS, MA0 with MA2 and MA1 with MA3 in two middle rows sharing a long bitline diffusion, and the pMOS row ordered MP0 MP1 MP2 MP3
     - Places from 6.72 by 5.04 um with the pin access rules (unsat at 5.76 and 6.24 um, placed at 5.76 um without them).
   * - A bound on the summed half-perimeter of the nets that are neither supplies nor bitlines, tightened in 5% steps in z3
     - Shortened the placements from 58 to 67 um at the first solution to 33 to 38 um within 200 to 600 s of tightening.
   * - Every two pins of different signal nets a Metal2 pitch apart in x or 0.50 um apart in y, so that each can rise on its own Via1
     - Still places from 6.72 by 5.04 um.
   * - Negotiation with lower history and present costs, and with clashes counted once per net
     - 250 to 1,500 clashing edge pairs after 20 to 81 iterations, with no downward trend.
   * - A layer policy: Metal1 and poly only within 0.6 um of the net's own pins, Metal2 vertical and Metal3 horizontal
     - One storage node alone routes as a clean Metal2 trunk with Metal3 crossings, but the nodes still box in each other's pins.
   * - Rip-up and reroute under hard blocking, and reserved Via1 escapes at every pin
     - Four to eight nets were still queued when the runs were stopped after 120 to 310 rips, and the reservations cut off pins of the first net routed.
   * - The exact window over the whole cell with the layer policy
     - INFEASIBLE for the four storage nodes alone at 6.72 by 5.04 um (54 units of deterministic time), and for all nets at 6.72 by 5.04, 6.72 by 5.46 and 7.20 by 5.46 um (63, 21 and 120 units). Windows with a wider policy (1.0 and 1.6 um) at 6.72 by 5.46 um, with the policy at 7.20 by 6.30 um, and over the storage nodes with the write wordline tracks left out had not ended after 52 to 68 minutes each, with eight runs sharing the machine, and were stopped.

Each change was run on a few placements only (of the new floorplan, of an earlier variant of it, or with no floorplan), so none is a verdict on the sizes. The runs show that a generic grid router, even with its exact window, does not find the bit cell's wiring, and that with the layer policy the four storage nodes cannot share the free tracks of the placement tried at 6.72 by 5.04 um. The reserved write wordline tracks take four of the twelve Metal3 tracks of a 5.04 um cell, and the bitlines four of its Metal2 tracks. The bit cell therefore waits for a decision on the plan, for example wiring its storage nodes from a hand-made route plan that the graph and ``check_tree`` check, or fewer reserved tracks over the cell.
