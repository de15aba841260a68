Characterisation
================

The bit cell's Liberty is measured with ngspice on the netlist that ``signoff extract signoff/slices.toml gus_bit1r1w`` writes, which is the same netlist the sign-off simulates again. ``make char`` runs the extraction, ``gusset char gus_bit1r1w --jobs N`` and ``gusset verilog gus_bit1r1w``. The characteriser takes its corners (tt, ss and ff, with their voltages and temperatures) and the cell's fixture lines from ``signoff/slices.toml``, so both tools see one circuit. It writes ``build/lib/CORNER/gusset_CORNER.lib`` in the units and thresholds of the kit's sg13g2_stdcell Liberty (ns, pF, uA, pW and pJ, delays at 50%, slews from 20% to 80% of VDD), and ``gusset verilog`` then writes ``build/verilog/gus_bit1r1w.v`` with specify values from those tables. ``make views`` copies the built views to ``lef/``, ``liberty/`` and ``verilog/``, and the sign-off's rebuilt check holds the copies equal to the build.

Every arc is one ngspice process, one thread, in its own folder under ``build/char/gus_bit1r1w/CORNER/ARC``. Its points are transients in one control script, each with the sources and loads changed by ``alter``. The constraint searches bisect inside the same process, so a whole setup table costs one model load. A point whose measurement fails, a search that does not bracket its boundary, a figure printed twice or not at all, an ngspice error line or a run at the wrong temperature stops the run with the cell, arc, corner and point named. Nothing is written as a default.

The fixture
-----------

The bit cell is characterised and signed off with the read mux's cross-coupled minimum pMOS pair (0.15/0.13 um) on RBL and RBL_B, and with the read-bitline capacitance of three more cells of its column. The column is written as two capacitors, 3 x 1.93 fF on RBL and 3 x 1.81 fF on RBL_B, which is the cell's own three-state capacitance as the characteriser measures it at tt. Three instances of the cell would add their leakage to the cell's figure and start in no defined state, so capacitors are used. The characteriser fails when a capacitor differs by more than 10% from three times the capacitance it measures at any corner, so the fixture cannot go stale. The write bitlines carry no fixture, because a load there would be counted into WBL's pin capacitance.

Arcs
----

.. list-table::
   :header-rows: 1
   :widths: 18 50 12

   * - arc
     - what each point does
     - points
   * - read
     - RWL rises. The measured bitline is pulled to the other rail through 10 kohm and released 0.4 ns before the edge, and the other bitline stays where the pair holds it. Every side state that keeps the stored value (WWL low with WBL either way, or WWL high with WBL equal to D) is run, and the slowest gives the table.
     - 48
   * - disable
     - RWL falls while the cell drives a bitline low and a 50 kohm pull to VDD is on it, timed to the bitline's 50% point.
     - 24
   * - write_through
     - WWL rises with RWL high and the opposite value on WBL, timed to each bitline's move.
     - 8
   * - data_through
     - WBL and WBL_B swap with WWL and RWL high, timed to each bitline's move.
     - 8
   * - setup, hold
     - The least data offset to the WWL fall at which the cell works, bisected over -0.4 to 0.6 ns in 10 steps (about 1 ps).
     - 8 searches each
   * - inputs
     - Each input toggled up and down in every state its move allows, for charge over swing and the energy with the outputs still.
     - 16
   * - bitline_capacitance
     - RBL and RBL_B driven by a source with both stacks off, on the cell alone.
     - 2
   * - leakage
     - Every legal idle state, all sources' power averaged from 0.9 to 1.0 us.
     - 12

Setup is the least offset at which the new value is stored, which means X0 and X1 are more than VDD/2 apart the right way 1.5 ns after WWL falls. Hold is the least offset at which the old value stays stored and neither bitline, read through RWL, moves more than 10% of VDD. The search result is the table value, without rounding. WBL_B switches together with WBL (``legal = "WBL ^ WBL_B"``), so its tables are WBL's with the edges exchanged.

A read's falling bitline starts with its partner high, as after a precharge, because RWL is low from the operating point on and nothing pulls the partner down. That is also how the sign-off's arcs check starts an enabled output. After a read of the opposite value the partner is latched low instead, and the falling bitline must pull down against the pair's on pMOS: at tt, 50 ps and 5 fF that read took 333 ps against 159 ps in the table, about twice as long. The 333 ps come from a version of the read arc that was not committed, which set the bitlines up by reading the opposite value first. The Liberty does not carry that case. It belongs to the read mux's own benches and the address sweep (design review H7 and J2), which start from the opposite value.

The three-state disable arc has a rise table only. The cell never drives a bitline high, and the fixture's pair holds a high bitline against any weak pull, so a falling bitline after RWL falls is not defined. The delay of the rising one depends on the pull, 50 kohm here, which the sign-off does not simulate (see below).

Internal energy is the energy drawn from VDD over the point's window, less the leakage over that window and less C V^2 of the external load where VDD charges it. A read event gives its whole energy to the measured bitline's table. A write-through moves both bitlines at once, so each of their tables takes half of its energy. An input pin's own table holds the energy of a move that changes no output, so the write of a new value with RWL high, which moves the bitlines, is kept out of WBL's pin table. One edge can give a negative figure when its coupling pushes charge back into VDD, so only the sum of a rise and a fall is checked to be positive.

Pin capacitance is the largest charge over swing of any state, per edge. Leakage is written for the states IQ and !IQ as the mean of their idle states.

Grids
-----

The grids hold only what a bit cell meets in the array. Input slews are 50 and 200 ps, since the wordline drivers and the write driver, with about 90 fF on RWL and 65 fF on WWL, give edges of 50 to 150 ps. Loads beyond the fixture are 1 and 5 fF, the read mux's pass device and the wire to it, against about 4 fF in the plan's read-path probe. Constraint tables use 50 and 200 ps on both pins for the same reason. Each table has four points, so a corner runs 134 points in nine processes, and with the 12 transients of each of the 16 searches that is 310 transients.

The logic check of the read bitlines
------------------------------------

In the steps with RWL low, the sign-off's logic check pulls RBL and RBL_B to the same rail at once to show that the cell does not drive them. The fixture's pair holds one of them against such a pull, so those items fail at every corner and stand open in ``signoff/pending`` as tool rows. The ``bit_read_logic`` bench stands in. Its four spec rows hold the driven levels with RWL high after a write, a read and a write-through, and pull one bitline at a time with RWL low, through 5 kohm, to each rail, which the pair follows only when the cell has let go. All four pass at tt, ss and ff.

Write benches
-------------

Two benches of our own hold the write port to spec rows in ``signoff/slices.benches.toml``, beside the parked-bitline benches of design review L1. Like those, they drive WBL and WBL_B from ideal sources, start each instance in its state with ``.ic`` (the DICE has no power-up state) and run at tt, ss and ff, each at -40 C and 125 C.

``benches/bit_write_pulse.sp`` finds the least WWL pulse that writes the cell, measured between the two 50% crossings. One instance holds 0 and is written with 1, another holds 1 and is written with 0, and each has its own WWL source, so one transient serves both searches. A control script in the deck tries 12 ps and 2 ns first and then halves the range ten times, to 1.9 ps, changing the widths with ``alterparam`` and ``reset``. A try counts as a write when both node pairs (X0 with X1 and X2 with X3) hold the new value to 90% of VDD 1.5 ns after WWL falls, so a write that is still resolving then counts as none. The figures ``least_d0`` and ``least_d1`` are the least widths in ps for the cell that held 0 and the one that held 1. When 12 ps already writes or 2 ns does not, the deck says which and prints ``unbracketed`` in place of the number, and the row fails. The WWL edges are 10 ps. With the 50 ps edges of the parked benches, the least pulse on the schematic at tt was between 54 and 58 ps, so the figure would have measured the edge rather than the cell.

Both rows are held to at most 500 ps. The shortest pulse the block gives is the 2 ns of design review L1, and 500 ps leaves it four times the width the cell needs. That margin is for what the bench leaves out: the wordline's RC, its 50 to 150 ps edges and the write driver's resistance. The extracted cell needs about 1.5 times the schematic's width (76.1 against 50.8 ps at ss and 125 C, from the same command with ``--schematic``).

``benches/bit_write_same_data.sp`` writes the value each cell already holds. WWL is high for 5 ns (50% at 0.5 and 5.5 ns, 50 ps edges), the low half of a 10 ns clock, with WBL and WBL_B at the stored value. We measure the following figures for D=0 (``_d0``) and D=1 (``_d1``).

.. list-table::
   :header-rows: 1
   :widths: 15 55 20

   * - figure
     - what it is
     - limit
   * - ``hold``
     - the lesser of the two node-pair differentials 1.9 ns after WWL falls, in V
     - at least 0.9 V
   * - ``low``
     - the highest low node from the start of the WWL rise to 0.1 ns after its fall ends, as a share of VDD
     - at most 0.1
   * - ``high``
     - the lowest high node over the same window, as a share of VDD
     - at least 0.9

The hold limit is that of the parked rows. Each bitline drives its nodes toward the rail they already hold, so only the coupling of the WWL edges moves them. The low nodes peak on the rise and the high nodes dip on the fall. 10% of VDD from either rail is still a full logic level and stays far from the 0.45 V or more at which both low nodes of a parked cell are lost. X1 moves the most in both directions, because the drawn cell couples it to WWL with 0.30 fF against 0.03 to 0.04 fF on the other three nodes.

The values below are from ``signoff sim signoff/slices.toml bit_write_same_data bit_write_pulse --corner tt,ss,ff -j 3`` on the extracted cell, and ``signoff run signoff/slices.toml --only spec`` gave the same. Every row passes. The hold figures are within 0.1 mV of VDD at every point.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - least_d0 (ps)
     - least_d1 (ps)
     - low_d0
     - low_d1
     - high_d0
     - high_d1
   * - tt
     - -40 C
     - 46.9
     - 46.9
     - 0.010
     - 0.021
     - 0.956
     - 0.982
   * - tt
     - 125 C
     - 50.8
     - 50.8
     - 0.013
     - 0.026
     - 0.950
     - 0.979
   * - ss
     - -40 C
     - 74.1
     - 76.1
     - 0.014
     - 0.028
     - 0.943
     - 0.976
   * - ss
     - 125 C
     - 76.1
     - 76.1
     - 0.017
     - 0.033
     - 0.937
     - 0.973
   * - ff
     - -40 C
     - 33.4
     - 33.4
     - 0.009
     - 0.017
     - 0.968
     - 0.986
   * - ff
     - 125 C
     - 37.2
     - 39.2
     - 0.011
     - 0.022
     - 0.962
     - 0.984

Figures the sign-off does not simulate
--------------------------------------

The arcs check of ``signoff run signoff/slices.toml`` simulates every delay, slew, setup, hold, pin capacitance, leakage state and the energies of WWL, WBL and WBL_B again. Three kinds of figure are left to us, and ``tests/test_char_second.py`` compares one point of each with a second calculation. On the Liberty of commit 0da18d3 the figures were 279 ps in the table against 302 ps calculated, 25.13 fJ against 25.27 fJ, and 1.928 fF against 1.925 fF.

.. list-table::
   :header-rows: 1
   :widths: 25 50 10

   * - figure
     - second calculation
     - bound
   * - three-state disable delay (RBL, 50 ps, 1 fF, tt)
     - a hand calculation of R C ln 2, with the 50 kohm pull and the load, the fixture's column and the cell's three-state capacitance
     - 25%
   * - read energy from RWL (RBL rising, 50 ps, 1 fF, tt)
     - a second ngspice deck, written apart from the characteriser, with a switched pull and the energy integrated as power, the largest of its three side states
     - 10%
   * - three-state capacitance of RBL (tt)
     - an AC run at VDD/2 with both stacks off, from the imaginary part of the current at 10 MHz
     - 20%
