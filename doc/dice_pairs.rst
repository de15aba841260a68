DICE strike pairs
=================

The bit cell ``gus_bit1r1w`` stores D on X0 and X2 and D_B on X1 and X3. Each node Xi is pulled up by MPi, whose gate is X(i-1), and pulled down by MNi, whose gate is X(i+1), with indices taken modulo 4. While WWL is low, a charge collected on one node cannot flip the cell, because the two nodes that drive it keep their values and pull it back. While WWL is high with the write bitlines parked high, the access devices pull the floating low nodes up, and a charge on one node can flip the cell. The pairs below are for WWL low.

In each state only the drain of the transistor that is off can collect charge that matters. A low node is hit at its pMOS drain, where the strike can only raise it, and a high node at its nMOS drain, where the strike can only lower it. The nMOS drain of Xi is one diffusion with the drain of the access device MAi, so both count as the nMOS drain of Xi. With the cell holding X0 X1 X2 X3 = 0 1 0 1, the sensitive junctions are the pMOS drains of X0 and X2 and the nMOS drains of X1 and X3. In the state 1 0 1 0 they are the other four.

Pairs that flip the cell
------------------------

Besides the same-valued pairs X0/X2 and X1/X3, a strike that reaches the pMOS drain of Xi and the nMOS drain of X(i+1) flips the cell, and it does so with less charge than a same-valued pair. Take the state 0 1 0 1 and a strike on the pMOS drain of X0 and the nMOS drain of X1. Raising X0 turns MP1 off and MN3 on, and lowering X1 turns MN0 off and MP2 on. X0 then has no pull-down, X2 is pulled up and X3 is pulled down, so every node is driven towards 1 0 1 0 at once and nothing pulls the cell back.

The other order, the nMOS drain of Xi with the pMOS drain of X(i+1), does not flip the cell. In 0 1 0 1 a strike on the nMOS drain of X1 and the pMOS drain of X2 leaves X0 and X3 floating at their old values. When the strike ends, X1 and X2 are each driven by an nMOS and a pMOS that are both on, and the nMOS wins in both, so X2 falls first and X1 then recovers.

For the placer this means six pairs of diffusions must be kept apart:

- the pMOS drains of X0 and X2, and those of X1 and X3,
- the nMOS drains (MN and MA) of X0 and X2, and those of X1 and X3,
- the pMOS drain of Xi and the nMOS drain of X(i+1), for i = 0, 1, 2, 3 (MP0 with MN1/MA1, MP1 with MN2/MA2, MP2 with MN3/MA3, MP3 with MN0/MA0).

The nMOS drain of Xi and the pMOS drain of X(i+1) need no spacing.

Simulation
----------

The deck ``benches/dice_pair_strike.sp`` holds one copy of the cell for each case, so a single transient serves all cases of a step. Every case runs with WWL and RWL low, the write bitlines parked high and the read bitlines at VDD. Each struck junction gets a double-exponential current

.. math::

   I(t) = \frac{Q}{\tau_f - \tau_r} \left( e^{-t/\tau_f} - e^{-t/\tau_r} \right)

with a rise constant of 5 ps and a fall constant of 50 ps, starting 100 ps into the run. Both junctions of a pair get the same charge Q at the same time. A pMOS drain strike pushes current from VDD into the node, and an nMOS drain strike pulls it to VSS. The cell is judged 2.9 ns after the strike and counts as flipped when either storage differential has changed sign. We first sweep Q over 0.5, 1, 2, 5, 10, 20, 50 and 100 fC to bracket the least charge of each case, and then halve each bracket 8 times, so every result is within 0.04 fC.

The run is at tt, 1.20 V and 25 C, on the schematic with minimum devices (every transistor 0.30/0.13 um). The schematic has no wiring capacitance, so the extracted cell will need somewhat more charge in every case. The order of the cases is what the placer needs.

Results
-------

Charges are per struck junction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - struck junctions
     - state X0..X3
     - least charge that flips the cell
   * - pMOS drain X0
     - 0 1 0 1
     - no flip up to 100 fC
   * - nMOS drain X1
     - 0 1 0 1
     - no flip up to 100 fC
   * - pMOS drain X2
     - 0 1 0 1
     - no flip up to 100 fC
   * - nMOS drain X3
     - 0 1 0 1
     - no flip up to 100 fC
   * - nMOS drain X0
     - 1 0 1 0
     - no flip up to 100 fC
   * - pMOS drain X1
     - 1 0 1 0
     - no flip up to 100 fC
   * - nMOS drain X2
     - 1 0 1 0
     - no flip up to 100 fC
   * - pMOS drain X3
     - 1 0 1 0
     - no flip up to 100 fC
   * - pMOS drains X0 + X2
     - 0 1 0 1
     - 11.21 fC
   * - nMOS drains X1 + X3
     - 0 1 0 1
     - 7.25 fC
   * - nMOS drains X0 + X2
     - 1 0 1 0
     - 7.23 fC
   * - pMOS drains X1 + X3
     - 1 0 1 0
     - 11.13 fC
   * - pMOS drain X0 + nMOS drain X1
     - 0 1 0 1
     - 3.66 fC
   * - pMOS drain X1 + nMOS drain X2
     - 1 0 1 0
     - 3.39 fC
   * - pMOS drain X2 + nMOS drain X3
     - 0 1 0 1
     - 3.27 fC
   * - pMOS drain X3 + nMOS drain X0
     - 1 0 1 0
     - 3.54 fC
   * - nMOS drain X0 + pMOS drain X1
     - 1 0 1 0
     - no flip up to 100 fC
   * - nMOS drain X1 + pMOS drain X2
     - 0 1 0 1
     - no flip up to 100 fC
   * - nMOS drain X2 + pMOS drain X3
     - 1 0 1 0
     - no flip up to 100 fC
   * - nMOS drain X3 + pMOS drain X0
     - 0 1 0 1
     - no flip up to 100 fC

Among the mixed pairs, each struck X0 or X1 adds a little to the least charge, because the read stacks load those two nodes with a gate each.

Running it
----------

The kit's MOS models are subcircuits, so the deck includes a copy of the schematic whose M cards are written as X cards. From the project's root::

   mkdir -p build/strike && cd build/strike
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   sed 's/^M/XM/' ../../cells/gus_bit1r1w.spice > gus_bit1r1w.spice
   PDK=ihp-sg13g2 ngspice -b ../../benches/dice_pair_strike.sp

The run takes about four minutes on one thread and prints one line a case, for example ``d0_x0p_x1n = 3.66406 fC, kept at 3.65234 fC``. The name gives the stored D and the struck junctions (p for the pMOS drain, n for the nMOS drain).
