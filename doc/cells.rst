Cells
=====

The cells drawn so far are the two dynamic inverters and the fill cells. Both
inverters share one circuit style: an npn13G2 emitter follower (Q1) pulls the
output up, an npn13G2 (Q2) pulls it down, and a feedback inverter on Y drives a
weak restore pair that holds the level. The remaining cells of release 1 are
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - While CK is high
     - While CKB is high
     - Both clocks low
   * - pc_ninv_1
     - N-cell
     - Y falls if A
     - Y = 1
     - Y holds
   * - pc_pinv_1
     - P-cell
     - Y rises if !A
     - Y = 0
     - Y holds
   * - pc_fill_1, pc_fill_2, pc_fill_4
     - filler, 1, 2 and 4 sites
     -
     -
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Function
   * - A
     - input
     - Metal2
     - data
   * - CK
     - input
     - Metal2
     - evaluate clock
   * - CKB
     - input
     - Metal2
     - precharge (N-cell) or predischarge (P-cell) clock
   * - Y
     - output
     - Metal2
     - dynamic output
   * - VDD, VSS
     - supply
     - Metal1
     - rails on the cell edges

Clocking
--------

CK and CKB are two-phase non-overlapping clocks: never high together, with a gap
at each change where both are low. Each cell makes its own inverted copies of the
clocks. An output is set only while CKB is high and changes only while CK is high,
and only one way: once Y of an N-cell has fallen, nothing charges it again until
CKB rises, even if A returns to 0 while CK is still high. Static inputs must
therefore settle before CK rises.

A block keeps these rules:

- An N-cell output drives only P-cell inputs or static gates, and a P-cell output
  only N-cell inputs or static gates.
- Every dynamic input of a stage comes from a stage on the same clock pair.
- At every receiving pin, through any static gates, an N-cell input may only rise
  from 0 and a P-cell input only fall from 1 while CK is high. An N-cell followed
  by a static inverter and a P-cell on one clock pair breaks this rule: the P-cell
  sees its active level from the precharged N-cell when CK rises, and at tt its
  output glitches to 27 % of VDD and ends the gap at 8.8 %
  (``benches/case_static_between.sp``). No block is checked against this rule
  yet.

pc_ninv_1
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13 each
     - CKBn, CKB, VDD / VSS
     - local clock inverter
   * - MP1
     - sg13_lv_pmos
     - 0.30 / 0.13
     - B1, CKBn, VDD
     - base drive of Q1 during precharge
   * - MN1
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B1, CKBn, Y
     - empties the base of Q1 into Y, so Q1 is never reverse biased
   * - MPU
     - sg13_lv_pmos
     - 0.30 / 0.13
     - Y, CKBn, VDD
     - carries Y to VDD during precharge, where Q1 stops at VDD - VBE
   * - MPX
     - sg13_lv_pmos
     - 0.30 / 0.13
     - X, CKBn, VDD
     - precharges the internal node X
   * - MNA, MNK
     - sg13_lv_nmos
     - 0.30 / 0.13 each
     - X, A, n1 and n1, CK, VSS
     - evaluation block with its clocked foot
   * - MPB, MNB
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.40 / 0.13, 0.30 / 0.13
     - B2, X, VDD / VSS
     - base drive of Q2 with full gate drive
   * - MPK
     - sg13_lv_pmos
     - 0.30 / 1.00
     - X, B2, VDD
     - keeper on X
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 1.20 / 0.13
     - F, Y, VDD / VSS
     - feedback inverter, its threshold pulled low
   * - MPE, MNE
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 0.30 / 1.00
     - Y, F, VDD / VSS
     - restore and keeper of the high and the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - Q1: VDD, B1, Y; Q2: Y, B2, VSS (collector, base, emitter)
     - output pull-up and pull-down

pc_pinv_1
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI1, MNI1, MPI2, MNI2
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13 each
     - CKn from CK, CKBn from CKB
     - local clock inverters
   * - MPK
     - sg13_lv_pmos
     - 0.80 / 0.13, two fingers
     - n1, CKn, VDD
     - clocked foot of the pMOS block
   * - MPA
     - sg13_lv_pmos
     - 0.30 / 0.13
     - B1, A, n1
     - pMOS block, feeds the base of Q1
   * - MPY
     - sg13_lv_pmos
     - 0.80 / 0.13, two fingers
     - Y, A, n1
     - carries Y past the feedback threshold while evaluating
   * - MN1
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B1, CKn, Y
     - empties the base of Q1 into Y outside evaluation
   * - MP2, MN2
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13 each
     - B2, CKBn, VDD / VSS
     - base drive of Q2 during predischarge
   * - MPC
     - sg13_lv_pmos
     - 0.30 / 0.13
     - VSS, CKBn, Y
     - low restore during predischarge
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13 each
     - F, Y, VDD / VSS
     - feedback inverter
   * - MPE, MNE
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 0.30 / 1.00
     - Y, F, VDD / VSS
     - restore and keeper
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - as in pc_ninv_1
     - output pull-up and pull-down

Sizing
------

The devices are sized for four pc_ncarry_1 inputs and 20 fF of wire, taken as
25 fF, at tt 1.2 V 25 C, on the schematics. ``make size`` runs
``benches/size_inverters.sp`` and prints the figures below; the ss figures are
from copies of that bench at ``mos_ss`` and ``hbt_wcs``, 1.08 V. The full-swing
study replaces this first cut with measured variants at every corner. No figure of
this table has been compared with a hand calculation or a second simulation yet;
the full-swing study brings that for the levels, the drift and the reverse VBE, and
the characteriser for the delay.

.. list-table::
   :header-rows: 1

   * - Figure, tt 1.2 V 25 C, 25 fF
     - pc_ninv_1
     - pc_pinv_1
   * - level after precharge or predischarge
     - 1.205 V (100.4 %)
     - -30 mV (-2.5 %)
   * - level after the switching evaluation
     - 9.1 mV (0.76 %)
     - 1.205 V (100.4 %)
   * - worst drift of a held level
     - 0.084 %
     - 0.23 %
   * - delay, CK 50 % to Y 50 %
     - 237 ps
     - 486 ps
   * - precharge to 95 % or predischarge to 5 %, from CKB 50 %
     - 0.76 ns
     - 0.20 ns
   * - largest reverse VBE of Q1 and Q2
     - 0.031 V, 0.087 V
     - 0.062 V, 0.034 V
   * - delay at ss 1.08 V, -40 C and 125 C
     - 417 ps, 375 ps
     - 1063 ps, 720 ps

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Nearest kit cells
     - Their area (um2)
   * - pc_ninv_1
     - 43
     - 234.06
     - sg13g2_nand2_1 (with the clock), sg13g2_inv_1
     - 7.26, 5.44
   * - pc_pinv_1
     - 42
     - 228.61
     - sg13g2_nor2_1, sg13g2_inv_1
     - 7.26, 5.44

The areas are the figures of ``signoff run signoff/pilot.toml``, and the kit's are
from its LEF. The budget of the plan is 41 sites. Most of the width is the two
npn13G2 with their rings: the nMOS zone starts 12.81 um from the left edge.

Layout
------

.. figure:: images/pc_ninv_1.png

   pc_ninv_1, drawn by ``make cells`` and pictured by ``make pictures``.

.. figure:: images/pc_pinv_1.png

   pc_pinv_1.

The two npn13G2 sit at the left in their substrate rings, the nMOS devices to
their right, and the pMOS devices in the NWell above, inside the well ring (see
:doc:`row_template`). MOS devices are drawn as strips that share diffusion, with
straight GatPoly and a gate contact on the side facing the channel; a device named
twice in the strips is drawn as two fingers. Every terminal that does not go to a
rail leaves on Metal2, and Metal1 tracks in the channel join them. The generator
tries the pMOS strips in every order and direction, first from the left edge and
then against the right one, and keeps the first arrangement whose channel routes.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Source
   * - layout
     - ``build/gds/NAME.gds``
     - ``pilot/cells.py`` (not committed)
   * - schematic
     - ``cells/NAME.spice``
     - written from the circuit tables above, not from the layout
   * - LEF
     - ``lef/pilot_carry.lef``
     - generated by ``python3 -m pilot.lef`` from the layout, compared with the
       rebuilt one by sign-off
   * - Verilog
     - ``verilog/NAME.v``
     - behavioural latches with preset (N-cell) or clear (P-cell) whose output
       moves one way while CK is high; no timing yet
   * - Liberty
     - none yet
     - the characteriser comes with a later issue
