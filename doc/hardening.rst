Hardening checker
=================

The placement model holds the hardening rules while it solves, so a slice that builds should meet them. The checker measures them again on the GDS that the drawing step wrote, with klayout.db regions and nothing else. It imports nothing from ``gusset/place.py`` or ``gusset/channel.py`` and reads none of their output. Its limits are the template's (``node_spacing``, ``guard_ring_width``, ``guard_ring_contact_pitch`` and ``guard_ring_end_contact``), and its layer numbers are the kit's, read from the kit's layer table. A bug in the solver or in the drawing therefore shows up as a measured miss.

Running it
----------

``make hardening`` runs it on every drawn slice and fails if any slice misses a rule. ``make check``, and with it CI, runs that step after ``make slices``. One slice runs with ``make hardening-CELL``, or directly::

   .venv/bin/python -m gusset.check.hardening build/gds/gus_bit1r1w.gds --nodes X0,X1,X2,X3 --tile 3x2

It prints one line for each rule and slice, with the verdict, the measured value, the limit and where the worst case lies, and writes the same lines with every measured pair and bar to ``build/check/CELL.txt``. The exit status is 1 on any miss. A GDS that cannot be read, an empty Activ, Cont or Metal1 layer, a storage node without its label, a label on no conductor, a node that traces to only one kind of diffusion, or two node labels on one net are errors. They print a line that starts with ``FAIL`` and names the file, and no report is written.

The Makefile states which slices hold storage nodes and which are checked again as a tile:

.. list-table::
   :header-rows: 1

   * - slice
     - storage nodes, in ring order
     - tile
   * - ``gus_bit1r1w``
     - X0, X1, X2, X3
     - 3 by 2, the second row mirrored about the shared rail
   * - ``gus_tap_row``
     - none
     - 1 by 2, mirrored
   * - ``gus_tap_column``
     - none
     - 3 by 1
   * - ``gus_tap_corner``
     - none
     - none

A slice without storage nodes reports node spacing as not applicable. If such a slice carries storage labels all the same, that is an error, because the declaration and the drawing disagree.

Rules
-----

Node spacing
   Nets are traced from the TEXT labels (63/0) that the drawing step puts on every storage contact. Source and drain diffusion is Activ outside GatPoly, and it joins through Cont to Metal1 and on up the metal and via stack, as the kit's LVS joins it. A diffusion piece under pSD inside NWell is a pMOS drain, and any other is an nMOS drain. For a DICE with nodes X0 to X3 the six sensitive pairs are any diffusion of X0 against any of X2, any of X1 against any of X3, and the pMOS drain of Xi against the nMOS drain of X(i+1) (``doc/dice_pairs.rst``). The distance of two pieces is their least edge-to-edge Euclidean distance, computed exactly from the polygon edges, and the line reports the least over all six pairs.

Guard-ring width
   A tie is Activ without pSD inside NWell (ntap), or Activ with pSD outside NWell (ptap), that no GatPoly touches, as the kit's LVS derives them. The least width of each merged tie region is taken with a projection width check, so the inside corner of a T does not count.

Guard-ring contact pitch and end contact
   Each merged tie region is cut into straight bars. The region is sliced at every y where it has a vertex, each slice is taken as wide as the region is there, and slices of one x extent that touch are joined again. A lone bar is one piece, the row tap's T is a horizontal bar and a vertical one, and the double bar where two mirrored rows meet is one bar 0.72 um wide. The contacts of a bar are grouped into lines by their centre across the bar, so the two lines of a double bar are measured apart and a missing contact in either one is found. Along each line the pitch rule takes the largest centre distance between neighbours, and the end rule takes the distance from each free end of the bar to the centre of its last contact. Where a bar ends on another bar, that end is not free. The step there runs from the last contact of the line to the nearest contact of the other bar, and it is held to the pitch limit.

Straight gates
   Every piece of GatPoly over Activ must be one rectangle that crosses its diffusion from the lower edge to the upper one, so a jog or a gate that stops inside the diffusion is counted. The limit is zero such gates.

The guard rules run on the slice alone and again on its tile, where the bars of neighbours merge and the steps across each abutment are measured (design review G2 and H5). Node spacing and straight gates run on the slice alone, because each cell of a tile is its own DICE, and while WWL is low a pair in two different cells cannot flip either of them.

Results
-------

The figures below are from ``make hardening`` in the clean-clone CI run at commit d98d68a, whose log prints the same lines on every run.

.. list-table::
   :header-rows: 1

   * - slice
     - node spacing (least 2.000 um)
     - guard width (least 0.360 um)
     - contact pitch (at most 0.500 um)
     - end contact (at most 0.250 um)
     - bent gates
   * - ``gus_bit1r1w``
     - 2.000 um, X0 and X2 pMOS drains
     - 0.360 um
     - 0.480 um
     - 0.250 um
     - 0 of 16
   * - ``gus_bit1r1w``, 3 by 2
     -
     - 0.360 um
     - 0.500 um, across an abutment
     - 0.250 um
     -
   * - ``gus_tap_row``
     - none
     - 0.360 um
     - 0.491 um, from the vertical substrate bar's first contact to the bottom bar
     - 0.250 um
     - no transistor
   * - ``gus_tap_row``, 1 by 2
     -
     - 0.360 um
     - 0.491 um
     - 0.250 um
     -
   * - ``gus_tap_column``
     - none
     - 0.360 um
     - 0.480 um
     - 0.250 um
     - no transistor
   * - ``gus_tap_column``, 3 by 1
     -
     - 0.360 um
     - 0.500 um, across an abutment
     - 0.250 um
     -
   * - ``gus_tap_corner``
     - none
     - 0.360 um
     - 0.375 um
     - 0.250 um
     - no transistor

The bit cell's six pairs are 2.000 um (X0 with X2 and X1 with X3, both between pMOS drains), 2.460 um (X0 with X1), 4.070 um (X1 with X2), 2.482 um (X2 with X3) and 2.540 um (X3 with X0). ``tests/test_build.py`` computes each pair again from the drawn boxes and compares it with the checker's figure, and an older test in the same file compares two of them with the placement model's report.

The first run of the checker found the row tap out of both contact rules. Its vertical bars had their contacts spread from the join with the horizontal bar to the free end, without a contact near either, so the first contact lay 0.67 um from the nearest one of the horizontal bar and the last one 0.47 um from the free end. The drawing now continues the horizontal bar's contact line up the vertical bar. The first step is shortened until the diagonal to the nearest contact of the bar keeps to the pitch, and the last contact lies no more than 0.25 um from the free end. The well bar is too short for a 0.25 um end with steps of at least Cnt.a + Cnt.b, so its last contact lies 0.20 um from its end. The tie rows of the row tap now ask for 7 ntap and 10 ptap contacts.

Tests and faults
----------------

``tests/test_hardening.py`` draws small layouts from the case files in ``tests/cases/hardening/`` into a temporary folder and runs the checker on them. ``dice.toml`` is a four-node layout whose X0 and X2 nMOS drains lie exactly 2.000 um apart. Each other case changes a few of its shapes, for example X2 one grid step nearer (1.995 um, a miss) or farther (2.005 um), a guard contact moved by one grid step, the two bars with unequal steps, widths or end distances in both orders, a bar with no contact, a vertical bar joined to a horizontal one, a bent gate, and a missing or stray label. The tests also move each template limit one grid step to either side of the drawn value, and they feed the checker a missing file, a garbled GDS and a template without its ``node_spacing``.

Three faults of ``signoff/slices.toml`` plant a patch on the drawing step, rebuild the bit cell and run ``make hardening-gus_bit1r1w``, which must fail with the named line:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - line that must appear
   * - ``node_spacing_inside``
     - the pull-up chain that ends in X2's drain grows one grid step toward X0 (1.995 um)
     - ``FAIL gus_bit1r1w node_spacing``
   * - ``guard_contact_inner``
     - the middle contact of the bottom bar is left out (0.955 um gap)
     - ``FAIL gus_bit1r1w guard_ring_contact_pitch``
   * - ``guard_contact_end``
     - the last contact of the bottom bar is left out (0.730 um from the end)
     - ``FAIL gus_bit1r1w guard_ring_end_contact``

Limits of the checker
---------------------

The checker knows the DICE pair pattern only. A slice with another kind of storage needs its own pair list first. It reads the drawn layers as the kit's LVS would, but it does not run LVS, so a node that LVS would split at a missing contact is still traced here if the drawing joins it some other way. It does not check the kit's spacing rules between guard contacts, which the kit's DRC holds. Tiles are built from one slice, so the joins between different slices (a row tap beside a bit cell, say) are not measured until the array is tiled.
