Cells
=====

The cells drawn so far are the two dynamic inverters, the two carry cells, three
static CMOS cells and the fill cells. The dynamic cells share one circuit style: an npn13G2 emitter follower (Q1) pulls the
output up, an npn13G2 (Q2) pulls it down, a clocked pMOS or nMOS carries each
level to the rail where the npn13G2 stops short of it, and a feedback inverter on Y
ends or empties the base drive of Q2 once Y has fallen and drives a weak keeper on
each level.
The choice of each device is set out in :doc:`study`, and the runs that set their
sizes in :doc:`sizing`. The remaining cells of release 1 are listed in
``signoff/pending``.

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
   * - pc_ncarry_1
     - N-cell
     - CB falls if G | P & C
     - CB = 1
     - CB holds
   * - pc_pcarry_1
     - P-cell
     - C rises if !GB | !PB & !CB
     - C = 0
     - C holds
   * - pc_inv_1, pc_a21oi_1, pc_o21ai_1
     - static
     - Y = !A, !(A1 & A2 | B1), !((A1 | A2) & B1) at any time
     -
     -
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
   * - A; G, P, C; GB, PB, CB; A1, A2, B1
     - input
     - Metal2
     - data of the inverters; generate, propagate and carry of pc_ncarry_1, C the
       late input; their complements into pc_pcarry_1, CB the late input; inputs of
       the static carry gates
   * - CK
     - input
     - Metal2
     - evaluate clock
   * - CKB
     - input
     - Metal2
     - precharge (N-cell) or predischarge (P-cell) clock
   * - Y; CB; C
     - output
     - Metal2
     - output of the inverters and the static cells, dynamic in pc_ninv_1 and
       pc_pinv_1; the low-true carry of pc_ncarry_1; the carry of pc_pcarry_1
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

While CKB is high, MP1 drives the base of Q1, Q1 lifts Y to about VDD - VBE and MPU
carries it to the rail, and MPX precharges the inner node X. While CK is high and A
is 1, MNA and MNK pull X low, and MPB and MPG drive the base of Q2, which pulls Y
low. Once Y has crossed the threshold of the feedback inverter, F rises, MPG ends the
base drive and MNG empties B2, so no current flows once the output has switched. MN1
ties the base of Q1 to Y whenever CKB is low, so Q1 is never reverse biased.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 0.90 / 0.13
     - CKBn, CKB, VDD / VSS
     - local clock inverter; MNI starts the precharge
   * - MP1
     - sg13_lv_pmos
     - 0.90 / 0.13
     - B1, CKBn, VDD
     - base drive of Q1 during precharge
   * - MN1
     - sg13_lv_nmos
     - 0.60 / 0.13
     - B1, CKBn, Y
     - empties the base of Q1 into Y outside precharge, fast enough that B1
       follows a falling Y and Q1 stays off
   * - MPU
     - sg13_lv_pmos
     - 1.20 / 0.13
     - Y, CKBn, VDD
     - carries Y to VDD during precharge, where Q1 stops at VDD - VBE
   * - MPX
     - sg13_lv_pmos
     - 0.30 / 0.13
     - X, CKBn, VDD
     - precharges the inner node X
   * - MNA, MNK
     - sg13_lv_nmos
     - 0.60 / 0.13, 2.40 / 0.13
     - X, A, n1 and n1, CK, VSS
     - evaluation block with its clocked foot
   * - MPK
     - sg13_lv_pmos
     - 0.30 / 1.00
     - X, F, VDD
     - keeper on X while Y is high
   * - MPB, MPG
     - sg13_lv_pmos
     - 1.80 / 0.13 each
     - B2, X, n2 and n2, F, VDD
     - base drive of Q2 while X is low and Y has not yet fallen
   * - MNB, MNG
     - sg13_lv_nmos
     - 0.30 / 0.13 each
     - B2, X, VSS and B2, F, VSS
     - empty the base of Q2
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 1.20 / 0.13
     - F, Y, VDD / VSS
     - feedback inverter, its threshold pulled low
   * - MPE, MNE
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.50, 0.30 / 2.00
     - Y, F, VDD / VSS
     - weak keepers of the high and the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - Q1: VDD, B1, Y; Q2: Y, B2, VSS (collector, base, emitter)
     - output pull-up and pull-down

pc_pinv_1
---------

While CKB is high, MN2 feeds the base of Q2 from Y, Q2 pulls Y down until its base
follows Y below VBE, and MNC carries Y to the rail. MN1 empties the base of Q1 into
Y at the same time, so Q1 is never reverse biased. The base drive of Q2 comes from Y
itself and ends with it, so no current flows once Y is low. While CK is high and A
is 0, MPA drives the base of Q1 and MPY pulls Y up beside it, since Q1 stops at about
VDD - VBE. Once Y reaches VDD, the base and the emitter of Q1 sit at one voltage and
its base current ends. The feedback inverter drives MNE, which empties the base of
Q2 once Y is low, and the weak keepers MPE and MNH.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 1.20 / 0.13
     - CKn, CK, VDD / VSS
     - local clock inverter; MNI starts the evaluation
   * - MPK
     - sg13_lv_pmos
     - 3.60 / 0.13, four fingers
     - n1, CKn, VDD
     - clocked foot of the pMOS block
   * - MPA
     - sg13_lv_pmos
     - 0.60 / 0.13
     - B1, A, n1
     - pMOS block, feeds the base of Q1
   * - MPY
     - sg13_lv_pmos
     - 1.80 / 0.13, three fingers
     - Y, A, n1
     - carries Y past VDD - VBE to the rail while evaluating
   * - MN1
     - sg13_lv_nmos
     - 0.60 / 0.13
     - B1, CKB, Y
     - empties the base of Q1 into Y during predischarge
   * - MN2
     - sg13_lv_nmos
     - 0.60 / 0.13
     - Y, CKB, B2
     - feeds the base of Q2 from Y during predischarge
   * - MNC
     - sg13_lv_nmos
     - 0.90 / 0.13
     - Y, CKB, VSS
     - carries Y to VSS during predischarge, where Q2 stops at VBE
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13 each
     - F, Y, VDD / VSS
     - feedback inverter
   * - MNE
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B2, F, VSS
     - empties the base of Q2 once Y is low
   * - MPE, MNH
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.50, 0.30 / 2.00
     - Y, F, VDD / VSS
     - weak keepers of the high and the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - as in pc_ninv_1
     - output pull-up and pull-down

Sizing targets
--------------

The plan sets targets for both edges of each inverter, for the energy of a switching
cycle and for the input capacitance of A, on the extracted netlists at tt, 1.2 V and
25 C. ``make targets`` measures all of them in one ngspice run of
``benches/targets.sp``, with sg13g2_nand2_1 and sg13g2_nor2_1 in the same run, and
``pilot/measure/targets.py`` prints each figure beside its target and beside the kit cell. The
kit cells are extracted by ``signoff extract`` as in ``make loads``. ``make signoff``
calls the target, so CI measures the figures on every landing. A figure past its
target is printed as missed and does not fail the build. The plan requires it to stand
in ``signoff/pending`` with its value. A figure that cannot be measured fails the
target: a failed measure, an edge that crosses only after its own phase, a missing,
repeated or unreadable line, or an ngspice error.

Every copy of a cell in the deck has its own supply, clock and A sources, so that each
charge is its own. The clocks have 100 ps edges (10 to 90 %) and 0.2 ns gaps, and
their phases last 8 ns, so that Y settles at its rail before the next edge at 300 fF.
A delay runs from the 50 % point of the clock to the 50 % point of Y in the second
evaluation and the third precharge, after the cell has switched once. A delay whose Y
starts more than 2 % of VDD short of its rail is not measured. pc_ninv_1 has A at VDD
and pc_pinv_1 has A at VSS, so that Y switches in every evaluation. The kit cells are
switched by their own CK: sg13g2_nand2_1 on B with A at VDD, sg13g2_nor2_1 on A with B
at VSS.

The energy of a switching cycle is the charge that the cell's supply gives over one
period of both phases, from the gap before CK rises to the same point of the next
period, times VDD, plus the clock energy. The clock energy is the charge that each clock
source gives from the start of its rising edge to the start of its falling edge, times
VDD. The net charge of a clock pin over a whole cycle is close to zero and is not used.
A kit cell is charged the same way, with its CK source as the clock.

The input capacitance of A is the charge that A's source gives over its 100 ps edge and
the following 0.5 ns, divided by VDD, as the mean of the rising and the falling edge.
The inverters take both edges while CKB is high, which is one of the states that the
characteriser averages for the Liberty figure. sg13g2_nand2_1 takes them with B at
VDD, so that Y follows A. The target is twice the figure of sg13g2_nand2_1 from the
same run.

.. list-table:: Sizing targets, tt 1.2 V 25 C, extracted netlists
   :header-rows: 1

   * - Figure
     - Target
     - Extracted
     - Kit cell
   * - pc_ninv_1 evaluation, Y falls, 25 fF
     - 200 ps
     - 179.8 ps
     - sg13g2_nand2_1 fall, 150.8 ps
   * - pc_ninv_1 evaluation, Y falls, 300 fF
     - 260 ps
     - 219.9 ps
     - sg13g2_nand2_1 fall, 1267.8 ps
   * - pc_ninv_1 precharge, Y rises, 25 fF
     - 300 ps
     - 193.6 ps
     - sg13g2_nand2_1 rise, 115.8 ps
   * - pc_ninv_1 precharge, Y rises, 300 fF
     - 900 ps
     - 530.3 ps
     - sg13g2_nand2_1 rise, 873.1 ps
   * - pc_pinv_1 evaluation, Y rises, 25 fF
     - 250 ps
     - 230.5 ps
     - sg13g2_nor2_1 rise, 195.5 ps
   * - pc_pinv_1 evaluation, Y rises, 300 fF
     - 900 ps
     - 856.2 ps
     - sg13g2_nor2_1 rise, 1772.6 ps
   * - pc_pinv_1 predischarge, Y falls, 25 fF
     - 200 ps
     - 141.2 ps
     - sg13g2_nor2_1 fall, 100.2 ps
   * - pc_pinv_1 predischarge, Y falls, 300 fF
     - 700 ps
     - 656.4 ps
     - sg13g2_nor2_1 fall, 701.1 ps
   * - pc_ninv_1 energy of a switching cycle, 25 fF
     - 160 fJ
     - 228.0 fJ (supply 206.4, clocks 21.7)
     - sg13g2_nand2_1, 46.4 fJ (supply 42.0, clock 4.5)
   * - pc_pinv_1 energy of a switching cycle, 25 fF
     - 160 fJ
     - 194.2 fJ (supply 163.6, clocks 30.6)
     - sg13g2_nor2_1, 46.2 fJ (supply 41.8, clock 4.4)
   * - pc_ninv_1 input capacitance of A
     - 6.60 fF
     - 2.45 fF
     - sg13g2_nand2_1, 3.30 fF
   * - pc_pinv_1 input capacitance of A
     - 6.60 fF
     - 4.69 fF
     - sg13g2_nand2_1, 3.30 fF

Run: ``make targets`` at commit bc3a713 (ngspice-45, one thread, 24 s for the bench).
The same deck with ``.tran 2p {tend} 0 4p`` moved no figure by more than 0.3 % at
commit bcb084a. With ``.tran 1p {tend} 0 2p`` ngspice stops with "timestep too small"
at the first edge of A of the pc_pinv_1 capacitance copy, and the deck reports the
run as failed.

Both inverters meet every edge target and the input capacitance target. The energy
of a switching cycle misses its target in both, by 68 fJ in pc_ninv_1 and 34 fJ in
pc_pinv_1, and stands in the pending list. Of the charge of pc_ninv_1, 61 fC is
wiring and 68 fC the MOS gates, against 30 fC for the load (:doc:`sizing`, Energy by
hand). The capacitance target rests on the bench's own figure for sg13g2_nand2_1,
3.30 fF, which includes the wiring of its extracted netlist. The kit's Liberty file
gives 2.89 fF for its pin A at tt, and against twice that, 5.77 fF, both cells also
pass. The Liberty files give a higher figure than the bench (Views), because the
characteriser also averages the hold state and the arc in which Y follows A. The
figures of the inverters before re-sizing, and the runs that chose the present sizes,
are in :doc:`sizing`.

pc_ncarry_1
-----------

pc_ncarry_1 is pc_ninv_1 with its one-device evaluation block replaced by the carry
function: MNDG (gate G) in parallel with the series pair MNDC (gate C) and MNDP (gate
P), between X and the clocked foot MNK. CB falls while CK is high if G | P & C. G
and P come from static gates and settle while CKB is high; C comes from the previous
carry stage and may rise while CK is high, so MNDC sits next to X, where its source
is the inner node n3 and not the foot. Every other device, and the way the base drive
of each npn13G2 ends, is that of pc_ninv_1.

The inner node n3 of the series pair is not precharged. An evaluation with P = C = 1
and G = 0 discharges it, and a later evaluation with C = 1 and P = G = 0 shares the
charge of X with it. The swing bench runs that sequence, and the hold row judges the
drift of CB in it. On the extracted cell the shared charge lowers X by at most 0.51 %
of VDD and CB by at most 2.35 %, so n3 needs no precharge device of its own.

.. list-table:: pc_ncarry_1 in the swing bench, extracted
   :header-rows: 1

   * - Point
     - high, % of VDD
     - low, % of VDD
     - drift, % of VDD
     - charge sharing: CB, X, % of VDD
     - low after a late C, % of VDD
     - reverse VBE, V
     - settled current, uA
   * - tt -40 C
     - 100.000
     - 0.286
     - 2.24
     - 2.23, 0.43
     - -0.52
     - 0.110
     - 0.157
   * - tt 25 C
     - 100.000
     - 0.401
     - 2.27
     - 2.27, 0.44
     - -0.50
     - 0.100
     - 0.181
   * - tt 125 C
     - 100.000
     - 0.564
     - 2.30
     - 2.30, 0.44
     - -0.39
     - 0.083
     - 0.235
   * - ss -40 C
     - 100.000
     - 0.340
     - 2.32
     - 2.32, 0.51
     - -0.68
     - 0.111
     - 0.150
   * - ss 25 C
     - 100.000
     - 0.449
     - 2.35
     - 2.35, 0.51
     - -0.56
     - 0.104
     - 0.176
   * - ss 125 C
     - 100.000
     - 0.700
     - 2.35
     - 2.35, 0.48
     - -0.44
     - 0.089
     - 0.222

Run: ``signoff run signoff/pilot.toml --only spec`` at commit 49ab86e (the swing
bench, ``benches/swing.sp``). The levels are the worse of the copy at 65 fF, which
stands for four pc_pcarry_1 CB inputs (11.25 fF each in the tt Liberty) and 20 fF of
wire, and the copy at one pc_ninv_1 input; the drift is that of the copies at one
pc_ninv_1 input, the charge-sharing evaluation the worst of them at every point. In the
late sequence C rises at 70 % of CK high with P at VDD. The bench's three copies of
each kind walk all eight input vectors between them.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 0.90 / 0.13
     - CKBn, CKB, VDD / VSS
     - local clock inverter
   * - MP1
     - sg13_lv_pmos
     - 0.90 / 0.13
     - B1, CKBn, VDD
     - base drive of Q1 during precharge
   * - MN1
     - sg13_lv_nmos
     - 0.60 / 0.13
     - B1, CKBn, CB
     - empties the base of Q1 into CB outside precharge
   * - MPU
     - sg13_lv_pmos
     - 1.20 / 0.13
     - CB, CKBn, VDD
     - carries CB to VDD during precharge
   * - MPX
     - sg13_lv_pmos
     - 0.30 / 0.13
     - X, CKBn, VDD
     - precharges X
   * - MNDG
     - sg13_lv_nmos
     - 0.60 / 0.13
     - X, G, n1
     - generate branch of the evaluation block
   * - MNDC, MNDP
     - sg13_lv_nmos
     - 1.20 / 0.13 each
     - X, C, n3 and n3, P, n1
     - propagate branch, the late input C next to X
   * - MNK
     - sg13_lv_nmos
     - 2.40 / 0.13
     - n1, CK, VSS
     - clocked foot
   * - MPK
     - sg13_lv_pmos
     - 0.30 / 1.00
     - X, F, VDD
     - keeper on X while CB is high
   * - MPB, MPG
     - sg13_lv_pmos
     - 1.80 / 0.13 each
     - B2, X, n2 and n2, F, VDD
     - base drive of Q2
   * - MNB, MNG
     - sg13_lv_nmos
     - 0.30 / 0.13 each
     - B2, X, VSS and B2, F, VSS
     - empty the base of Q2
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 1.20 / 0.13
     - F, CB, VDD / VSS
     - feedback inverter
   * - MPE, MNE
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.50, 0.30 / 2.00
     - CB, F, VDD / VSS
     - weak keepers of the high and the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - Q1: VDD, B1, CB; Q2: CB, B2, VSS
     - output pull-up and pull-down

pc_ncarry_1 against sg13g2_a21oi_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The carry cell takes the inverters' N-cell targets on its carry edge, C to CB with
P = 1 and G = 0, and on its restore. ``make targets`` runs it in the same deck, with
sg13g2_a21oi_1 switched by its own CK on A2 (A1 at VDD, B1 at VSS) as the nearest
static path. The CK to CB edge is taken with G = 0 and P = C = 1, the slower state,
and is reported without a target. The input capacitance of each pin is taken while
CKB is high with the other inputs at VSS, and the kit cell's with Y following the pin.

.. list-table:: pc_ncarry_1, tt 1.2 V 25 C, extracted netlists
   :header-rows: 1

   * - Figure
     - Target
     - pc_ncarry_1
     - sg13g2_a21oi_1
   * - C to CB, CB falls, 25 fF
     - 200 ps
     - 190.7 ps
     - A2 to Y fall, 158.6 ps
   * - C to CB, CB falls, 300 fF
     - 260 ps
     - 230.6 ps
     - A2 to Y fall, 1272.6 ps
   * - CK to CB, CB falls, 25 fF and 300 fF
     - 
     - 199.3 ps, 238.9 ps
     - 
   * - precharge, CB rises, 25 fF
     - 300 ps
     - 196.1 ps
     - A2 to Y rise, 207.2 ps
   * - precharge, CB rises, 300 fF
     - 900 ps
     - 529.4 ps
     - A2 to Y rise, 1783.9 ps
   * - energy of a switching cycle, 25 fF
     - 160 fJ
     - 248.0 fJ (supply 221.5, clocks 26.5)
     - 48.4 fJ
   * - input capacitance of G, P, C
     - 
     - 3.24, 4.50, 4.10 fF
     - B1, A1, A2: 3.23, 3.07, 2.93 fF
   * - area
     - 
     - 272.16 um2 (50 sites)
     - 9.07 um2 (5 sites)

Run: ``make targets`` at commit 346039e. The sizing load of an N-cell, four
pc_pcarry_1 CB inputs and 20 fF of wire, lies between the two loads of the table, and
the carry edge meets its target at both. The energy of a cycle misses its target by
88 fJ and stands in the pending list; the clock energy is 26.5 fJ of it, and the rest
is the cell's own nodes, as in pc_ninv_1 (:doc:`sizing`, Energy by hand). The Liberty file gives the
pins the mean of every state that the characteriser runs: 3.77, 4.55 and 4.64 fF for
G, P and C at tt. C loads the previous stage with 4.6 fF, against 2.9 fF for A2 of the
kit cell.

pc_pcarry_1
-----------

pc_pcarry_1 is pc_pinv_1 with its one-input pMOS block replaced by the carry function:
GB in parallel with the series pair of PB and CB wherever pc_pinv_1 has A, below the
clocked top MPK, once into the base of Q1 (MPAG beside MPAP and MPAC) and once in the
devices that carry C to VDD (MPYG beside MPYP and MPYC). C rises while CK is high if
!GB | !PB & !CB and is predischarged low while CKB is high. GB and PB come from static
gates and settle while CKB is high; CB comes from pc_ncarry_1 and may fall while CK is
high, so MPAC and MPYC sit next to B1 and C. Each pair has twice the width of the
device it stands beside, so that the pair drives as that device does. Every other
device, and the way the base drive of each npn13G2 ends, is that of pc_pinv_1.

MNN and MNM, in series and gated by CKn and F, empty the node n1 under MPK while CK is
low and C is low. Without them n1 keeps VDD once CK has fallen, and an input that falls
afterwards shares that charge, and the charge of the pair's inner nodes, with C: on
the schematic, GB falling 3 ns after CK lifted C by 12.7 % of VDD and CB by 26.4 %, and
the characteriser found no hold. With them the lift is 0.03 % (the characteriser's
hold trial at its 3 ns bound, tt, 1 fF). MNM keeps n1 as it is while C is high: with
CKn alone, the discharge pulled an evaluated high level down through the pair while
both clocks were low, which the characteriser's CKB arc showed: C had fallen below
80 % of VDD before CKB rose. n1 swings once a cycle in both kinds of evaluation, which
the energy of a cycle pays for (below). MNN and MNM are 0.60 um wide so that n1 is empty
within the predischarge at ss: at 0.30 um n1, lifted to 1.39 V by PB rising, was still
falling at the end of a 2.5 ns predischarge at ss 125 C and pulled CKn down with it,
and the settled current of the swing bench was 2.3 uA against at most 1 uA.

The inner nodes of the pairs are not precharged. An evaluation with PB = CB = 0 and
GB = 1 charges them, and a later evaluation with CB = 0, PB = 1 and GB = 1 shares
their charge with C and B1, where Q1 must stay off. The swing bench runs that sequence
and a second one in which CB falls at 70 % of CK high with PB = 0; the hold row judges
the drift of C in the first, the high level the second.

.. list-table:: pc_pcarry_1 in the swing bench, extracted
   :header-rows: 1

   * - Point
     - high, % of VDD
     - low, % of VDD
     - drift, % of VDD
     - charge sharing: C, % of VDD; B1, mV
     - high after a late CB, % of VDD
     - reverse VBE, V
     - settled current, uA
   * - tt -40 C
     - 100.000
     - 0.000
     - 1.51
     - 0.031, 0.0
     - 100.000
     - 0.203
     - 0.040
   * - tt 25 C
     - 100.000
     - 0.000
     - 1.59
     - 0.040, 0.0
     - 100.000
     - 0.193
     - 0.041
   * - tt 125 C
     - 99.997
     - 0.000
     - 1.67
     - 0.065, 0.0
     - 99.997
     - 0.163
     - 0.070
   * - ss -40 C
     - 99.994
     - 0.000
     - 2.04
     - 0.037, 0.0
     - 99.994
     - 0.194
     - 0.087
   * - ss 25 C
     - 99.989
     - 0.000
     - 2.15
     - 0.047, 0.0
     - 99.989
     - 0.187
     - 0.113
   * - ss 125 C
     - 99.983
     - 0.000
     - 2.25
     - 0.055, 0.0
     - 99.983
     - 0.174
     - 0.171

Run: ``signoff run signoff/pilot.toml --only spec`` at commit 49ab86e (the swing bench,
``benches/swing.sp``). The levels are the worse of the copies at 40 fF, which stands
for four pc_ncarry_1 C inputs (4.64 fF each in the tt Liberty) and 20 fF of wire, and
the copy at one pc_ninv_1 input; the drift is that of the copy at one pc_ninv_1 input,
the charge-sharing evaluation the worst at every point. In the late sequence CB falls
at 70 % of CK high with PB at VSS. The three copies at 40 fF walk all eight input
vectors between them, and a fourth copy gives the settled current. B1 does not rise in
the charge-sharing evaluation: the inner nodes of the pairs are emptied with n1 at the
start of each predischarge, while PB is still low, down to about the threshold of the
pMOS that joins them to n1, and what is left lifts C by less than 0.07 % of VDD, so
Q1 stays off at 125 C.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.13, 1.20 / 0.13 in two fingers
     - CKn, CK, VDD / VSS
     - local clock inverter; MNI starts the evaluation
   * - MPK
     - sg13_lv_pmos
     - 3.60 / 0.13, four fingers
     - n1, CKn, VDD
     - clocked top of the pMOS block
   * - MPAG
     - sg13_lv_pmos
     - 0.60 / 0.13
     - B1, GB, n1
     - generate branch into the base of Q1
   * - MPAC, MPAP
     - sg13_lv_pmos
     - 1.20 / 0.13 each, two stacks of 0.60
     - B1, CB, n3 and n3, PB, n1
     - propagate pair into the base of Q1, the late input CB next to B1
   * - MPYG
     - sg13_lv_pmos
     - 1.80 / 0.13, two fingers
     - C, GB, n1
     - generate branch, carries C past VDD - VBE to the rail
   * - MPYC, MPYP
     - sg13_lv_pmos
     - 3.60 / 0.13 each, four stacks of 0.90
     - C, CB, n4 and n4, PB, n1
     - propagate pair to C, the late input CB next to C
   * - MNN, MNM
     - sg13_lv_nmos
     - 0.60 / 0.13 each
     - n1, CKn, n5 and n5, F, VSS
     - empty n1 while CK is low and C is low
   * - MN1
     - sg13_lv_nmos
     - 0.60 / 0.13
     - B1, CKB, C
     - empties the base of Q1 into C during predischarge
   * - MN2
     - sg13_lv_nmos
     - 0.60 / 0.13
     - C, CKB, B2
     - feeds the base of Q2 from C during predischarge
   * - MNC
     - sg13_lv_nmos
     - 0.90 / 0.13
     - C, CKB, VSS
     - carries C to VSS during predischarge, where Q2 stops at VBE
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13 each
     - F, C, VDD / VSS
     - feedback inverter
   * - MNE
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B2, F, VSS
     - empties the base of Q2 once C is low
   * - MPE, MNH
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.30 / 0.50, 0.30 / 2.00
     - C, F, VDD / VSS
     - weak keepers of the high and the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - Q1: VDD, B1, C; Q2: C, B2, VSS
     - output pull-up and pull-down

Each stack of a pair is drawn as one finger of each device with its own inner node, and
the schematic lists the stacks as the layout has them (n3a and n3b, n4a to n4d), so
that LVS compares like with like; with the fingers alike, the inner nodes of one pair
sit at one voltage, as if they were joined.

Layout of pc_pcarry_1
~~~~~~~~~~~~~~~~~~~~~

pc_pcarry_1 is 51 sites wide against the plan's 45. Its pMOS block, 19 gates in one
strip with MPK in the middle, the pair into B1 on its left and MPYG between two halves
of the pair to C on its right, spans most of the cell, so that only the channel tracks
below the pMOS zone cross the cell, and eleven nets need them. Three things of the
generator make the channel route (``pilot/layout/dynamic.py``):

- The collector of Q1 takes VDD from the well ring's Metal1 strap at the left cell
  side, over a short channel track, instead of a Metal2 drop off the rail beside the
  pMOS zone, which took a track the width of the cell.
- The substrate rings and the well ring are strapped on Metal1 only along their outer
  sides. Their long sides across the cell, which took two bands of the channel, are
  tied through their Activ: the substrate rings' upper side to the outer straps and to
  the sides of each npn13G2 ring, which run down to the VSS tie, and the well ring's
  lower side to its side straps and to contacts under 0.30 um Metal1 pads spaced so
  that no part of it lies further than LU.d (6 um) from a contact. A channel track that
  passes such a pad is cut in two around it.
- MNI is drawn as two fingers of 0.60 um, which lowers the nMOS zone and gains a
  channel track under it.

The other three dynamic cells keep their straps and their Metal2 drop; their layouts
are unchanged by these options (an XOR of their GDS before and after is empty).
Where two pMOS strips lie further apart than their pSD enclosures but closer than
pSD.b beyond them, as the clock strip and the keeper strip of pc_pcarry_1 do, the
generator bridges the pSD between them.

The strips are in the first order that the channel router completes. Its clock budget
is not met (``make coupling`` at commit 49ab86e): the clocks couple 12.68 % of C, 16.23 % of B1 and
18.77 % of B2, each over 5 % and in the pending list. The floorplan work of the dynamic
cells takes them up.

pc_pcarry_1 against sg13g2_o21ai_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The carry cell takes the P-cell targets on its carry edge, CB to C with GB = 1 and PB =
0, and on its predischarge. ``make targets`` runs it in the same deck as
sg13g2_o21ai_1 switched on A2 (A1 at VSS, B1 at VDD), the kit cell's path of a series
pair. The CK to C edge is taken with GB = 1 and PB = CB = 0 and is reported without a
target. The input capacitance of each pin is taken while CKB is high with the other
inputs at VSS, and the kit cell's with Y following the pin.

.. list-table:: pc_pcarry_1, tt 1.2 V 25 C, extracted netlists, and its schematic in the same deck
   :header-rows: 1

   * - Figure
     - Target
     - pc_pcarry_1, extracted
     - pc_pcarry_1, schematic
     - sg13g2_o21ai_1
   * - CB to C, C rises, 25 fF
     - 250 ps
     - 187.2 ps
     - 147.9 ps
     - A2 to Y rise, 242.5 ps
   * - CB to C, C rises, 300 fF
     - 900 ps
     - 866.8 ps
     - 741.2 ps
     - A2 to Y rise, 2125.8 ps
   * - CK to C, C rises, 25 fF and 300 fF
     -
     - 303.2 ps, 977.4 ps
     - 212.1 ps, 799.6 ps
     -
   * - predischarge, C falls, 25 fF
     - 200 ps
     - 168.3 ps
     - 137.9 ps
     - A2 to Y fall, 154.8 ps
   * - predischarge, C falls, 300 fF
     - 700 ps
     - 694.6 ps
     - 655.0 ps
     - A2 to Y fall, 1265.5 ps
   * - energy of a switching cycle, 25 fF
     - 160 fJ
     - 260.4 fJ (supply 217.0, clocks 43.4)
     - 142.0 fJ (supply 130.0, clocks 12.0)
     - 48.3 fJ
   * - input capacitance of GB, PB, CB
     -
     - 10.10, 12.97, 10.45 fF
     - 2.30, 3.95, 3.95 fF
     - B1, A1, A2: 3.63, 3.33, 3.47 fF
   * - area
     -
     - 277.60 um2 (51 sites)
     -
     - 9.07 um2 (5 sites)

Runs: ``make targets`` at commit 49ab86e for the extracted cell, and the same with
``PCARRY_NETLIST=cells/pc_pcarry_1.spice`` for its schematic; the kit cell's column is
that of the first run. Every edge meets its target on the extracted cell, the carry
edge at 300 fF by 33 ps and the predischarge at 300 fF by 5 ps. The extracted CK to C
edge at 25 fF is 1.43 times the schematic's, against at most 1.3, and the energy of a
cycle misses its target by 100 fJ; both stand in the pending list. Most of what extraction adds is wiring: the three inputs, which
cross the pMOS strip to their gates in both halves of the block, load the previous
stage with 10 to 13 fF against 2.3 to 4.0 fF of gates, and n1, which swings every
cycle, carries 14.5 fF of wiring (``make coupling``).

Two-stage ripple
~~~~~~~~~~~~~~~~

``make ripple`` runs ``benches/ripple.sp``, pc_ncarry_1 driving pc_pcarry_1 on one
clock pair, both extracted, at tt and ss and at -40, 25 and 125 C, one deck a point,
through all 32 combinations of C0, G0, P0, G1 and P1 in Gray-code order, which holds
the charge-sharing pair of each stage. GB1 and PB1 are the ideal complements of G1
and P1; CB1 is loaded by pc_pcarry_1, a pc_pinv_1 input and 20 fF, and C2 by a
pc_ninv_1 input and 20 fF. A carry is wrong when it lies on the wrong side of half VDD
as CK starts to fall. CK high is the two stages' delays at the slowest point plus
20 %: with a 3 ns CK high at ss -40 C, CK to CB1 took 366 ps and CB1 to C2 290 ps, and
1.2 times 656 ps is 0.79 ns; CKB high is as long.

.. list-table:: make ripple at commit 77d51ea, CK high 0.79 ns
   :header-rows: 1

   * - Point
     - Wrong carries
     - C2 at CK fall, worst, from its level
     - CB1 at CK fall, worst, from its level
     - CK to CB1, CB1 to C2
   * - tt -40 C
     - 0
     - +0.51 % of VDD
     - +5.60 %
     - 213 ps, 169 ps
   * - tt 25 C
     - 0
     - -0.17 %
     - +5.09 %
     - 209 ps, 173 ps
   * - tt 125 C
     - 0
     - -0.77 %
     - +4.55 %
     - 205 ps, 174 ps
   * - ss -40 C
     - 0
     - -32.35 % (C2 at 63 % of VDD)
     - +4.00 %
     - 361 ps, 292 ps
   * - ss 25 C
     - 0
     - -29.87 %
     - +4.05 %
     - 345 ps, 291 ps
   * - ss 125 C
     - 0
     - -24.73 %
     - +4.00 %
     - 326 ps, 276 ps

Every carry is right at every point. At ss, C2 has not reached 95 % of VDD when CK
falls, because the plan's rule adds 20 % to the 50 % delays and the last 45 % of the
swing takes longer than that: the pairs carry C past VDD - VBE, where Q1 stops, more
slowly than Q1 lifts it. The held level is then finished by the keeper, which this
bench does not judge. The chain bench must set CK high so that every carry reaches its
level, or judge the held level as well. On the schematic of pc_pcarry_1 before it was
drawn, CK high was 0.71 ns by the same rule.

pc_inv_1
--------

pc_inv_1 is the static inverter, Y = !A, with the devices of sg13g2_inv_1; the chain
takes GB and PB of every P stage from it. Its pins are A and Y, on Metal2, and it
uses no clock. It and the two static carry gates below are drawn by
``pilot/layout/static.py`` (:doc:`row_template`, Static cells).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MNA
     - sg13_lv_nmos
     - 0.74 / 0.13
     - Y, A, VSS
     - pull-down
   * - MPA
     - sg13_lv_pmos
     - 1.12 / 0.13
     - Y, A, VDD
     - pull-up

pc_a21oi_1
----------

pc_a21oi_1 is Y = !(A1 & A2 | B1), with the devices of sg13g2_a21oi_1; alternating
with pc_o21ai_1 it forms the static CMOS carry chain that the study compares the
dynamic chain with. Its pins are A1, A2, B1 and Y.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MNA1, MNA2
     - sg13_lv_nmos
     - 0.74 / 0.13 each
     - Y, A1, net1 and net1, A2, VSS
     - series pull-down of A1 & A2
   * - MNB1
     - sg13_lv_nmos
     - 0.74 / 0.13
     - Y, B1, VSS
     - pull-down of B1
   * - MPA1, MPA2
     - sg13_lv_pmos
     - 1.12 / 0.13 each
     - net2, A1, VDD and net2, A2, VDD
     - parallel pull-up of A1 and A2
   * - MPB1
     - sg13_lv_pmos
     - 1.12 / 0.13
     - Y, B1, net2
     - series pull-up of B1

pc_o21ai_1
----------

pc_o21ai_1 is Y = !((A1 | A2) & B1), with the devices of sg13g2_o21ai_1, whose gates
are 0.15 um long. Its pins are A1, A2, B1 and Y.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MNA1, MNA2
     - sg13_lv_nmos
     - 0.74 / 0.15 each
     - net1, A1, VSS and net1, A2, VSS
     - parallel pull-down of A1 and A2
   * - MNB1
     - sg13_lv_nmos
     - 0.74 / 0.15
     - Y, B1, net1
     - series pull-down of B1
   * - MPA1, MPA2
     - sg13_lv_pmos
     - 1.12 / 0.15 each
     - net14, A1, VDD and Y, A2, net14
     - series pull-up of A1 and A2
   * - MPB1
     - sg13_lv_pmos
     - 1.12 / 0.15
     - Y, B1, VDD
     - pull-up of B1

Static cells against the kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make static`` runs ``benches/static.sp``: each static cell and the kit cell of the
same function, both extracted by ``signoff extract``, in one deck at tt 1.2 V 25 C,
100 ps input edges. The delays are from A of the inverters and A1 of the others, with
A2 = 1 and B1 = 0 (a21oi) and A2 = 0 and B1 = 1 (o21ai); the energy is that which the
copy's own supply gives over one rise and one fall of the input at 25 fF, the load's
C VDD^2 included; each pin's capacitance is the mean charge of its two edges over VDD,
the other inputs at values that make Y follow it.

.. list-table:: Static cells and kit cells, tt 1.2 V 25 C, extracted
   :header-rows: 1

   * - Figure
     - pc_inv_1
     - sg13g2_inv_1
     - pc_a21oi_1
     - sg13g2_a21oi_1
     - pc_o21ai_1
     - sg13g2_o21ai_1
   * - area (um2)
     - 21.77
     - 5.44
     - 48.99
     - 9.07
     - 48.99
     - 9.07
   * - Y falls, 25 fF (ps)
     - 100.2
     - 96.2
     - 174.3
     - 156.5
     - 179.7
     - 161.5
   * - Y rises, 25 fF (ps)
     - 115.0
     - 110.1
     - 225.0
     - 201.1
     - 276.3
     - 246.9
   * - Y falls, 300 fF (ps)
     - 703.2
     - 698.9
     - 1293.3
     - 1274.4
     - 1303.0
     - 1284.9
   * - Y rises, 300 fF (ps)
     - 872.7
     - 867.4
     - 1794.5
     - 1771.3
     - 2147.9
     - 2118.9
   * - energy of a cycle, 25 fF (fJ)
     - 41.3
     - 39.4
     - 48.5
     - 42.9
     - 50.4
     - 44.8
   * - input capacitance (fF)
     - A 4.43
     - A 3.09
     - A1 5.33, A2 5.56, B1 7.27
     - A1 3.09, A2 2.96, B1 3.24
     - A1 4.95, A2 5.44, B1 7.68
     - A1 3.35, A2 3.49, B1 3.64

Run: ``make static`` at commit 6fe3151; the kit cells' areas are from their LEF. The
static cells switch within 5 % (inverter) and 12 % (the others) of the kit cells at
25 fF and within 2 % at 300 fF, where the load sets the edge. What they lose is wiring:
the row is three times as tall as the kit's, the strips face each other across the
NWell edge with a channel of four to eight tracks between them, and every input's
escapes and its pin stub run about 2 um on Metal2, so that the inputs load their
drivers with 1.4 to 2.3 times the kit cells' capacitance and a cycle costs 5 to 13 %
more energy.

By hand, the energy of a cycle of pc_inv_1 is (25 fF + C_Y) VDD^2, C_Y being what Y
charges besides the load: its wiring in the extracted netlist, 0.53 fF to the
supplies and 0.63 fF to A, counted twice since A moves the other way; the drain
junctions, whose areas and perimeters the extraction gives (0.37 um2 and 2.47 um for
MNA, 0.55 um2 and 3.23 um for MPA), at about 1 fF/um2 and 0.1 fF/um, 1.5 fF; and the
gate overlap of both devices, 1.86 um at about 0.35 fF/um, counted twice, 1.3 fF. The
junction and overlap densities are round figures for a 0.13 um process, not read from
the kit's models. With C_Y = 4.6 fF the cycle costs 42.6 fJ against the 41.3 fJ that
``make static`` measures, 3 % apart.

Extracted against schematic
---------------------------

The plan's target is an extracted delay within 1.3 times the schematic's. For the
inverters the ratio is that of the two runs of ``make size``, CK 50 % to Y 50 % at
tt 1.2 V 25 C with 25 fF, on the schematic and on the netlist that ``signoff
extract`` writes. For the carry cells it is that of the evaluation edges of ``make
targets`` (Sizing targets), run once on the extracted netlists and once with the
carry cell's schematic in their place, the same deck otherwise.

.. list-table:: Delay from CK to the output, tt 1.2 V 25 C, 25 fF
   :header-rows: 1

   * - Cell
     - Edge and run
     - Schematic
     - Extracted
     - Ratio
   * - pc_ninv_1
     - CK to Y, ``make size`` at commit bc3a713
     - 115 ps
     - 180 ps
     - 1.56
   * - pc_pinv_1
     - CK to Y, ``make size`` at commit bc3a713
     - 165 ps
     - 228 ps
     - 1.38
   * - pc_ncarry_1
     - CK to CB with G = 0 and P = C = 1, ``make targets`` at commit 49ab86e
     - 129.2 ps
     - 199.2 ps
     - 1.54
   * - pc_pcarry_1
     - CK to C with GB = 1 and PB = CB = 0, ``make targets`` at commit 49ab86e
     - 212.1 ps
     - 303.2 ps
     - 1.43

No cell meets 1.3 yet, and all four stand in the pending list with their ratios. The
ratios of earlier floorplans, and the nets whose wiring sets the edges, are in
:doc:`sizing` (Delay ratio by floorplan).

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
     - 47
     - 255.83
     - sg13g2_nand2_1 (with the clock), sg13g2_inv_1
     - 7.26, 5.44
   * - pc_pinv_1
     - 46
     - 250.39
     - sg13g2_nor2_1, sg13g2_inv_1
     - 7.26, 5.44
   * - pc_ncarry_1
     - 50
     - 272.16
     - sg13g2_a21oi_1
     - 9.07
   * - pc_pcarry_1
     - 51
     - 277.60
     - sg13g2_o21ai_1
     - 9.07

The areas are the figures of ``signoff run signoff/pilot.toml``, and the kit's are
from its LEF. The budget of the plan is 41 sites for the inverters and 45 for the
carry cells, which all four exceed
(``signoff/pending``). Most of the width is the two npn13G2 with their rings and the
npnG2.d space to the nMOS zone, 13.94 um together (:doc:`row_template`, Dynamic
cells).

Layout
------

.. figure:: images/pc_ninv_1.png

   pc_ninv_1, drawn by ``make cells`` and pictured by ``make pictures``.

.. figure:: images/pc_pinv_1.png

   pc_pinv_1.

.. figure:: images/pc_ncarry_1.png

   pc_ncarry_1.

.. figure:: images/pc_pcarry_1.png

   pc_pcarry_1.

The two npn13G2 sit against the cell sides in their substrate rings, Q1 at the left
and Q2 at the right, each with its base escape facing the nMOS zone between them, so
that the base drivers and the evaluation block sit between the two bases. The pMOS
devices lie in the NWell above, inside the well ring (see :doc:`row_template`). MOS
devices are drawn as strips that share diffusion, with
straight GatPoly and a gate contact on the side facing the channel; a device named
twice in the strips is drawn as two fingers. Every terminal that does not go to a
rail leaves on Metal2, and Metal1 tracks in the channel join them. The bases and the
inner nets that the benches probe (B1, B2, X and F) carry a Metal2 label with no pin
shape, which the LEF leaves out.

Each cell states next to its generator which of its nets are clocks (CK, CKB and
the local copy, CKBn or CKn), which are precharged (X and Y of pc_ninv_1, Y of
pc_pinv_1) and which are npn13G2 bases (B1, B2). The precharged nodes and the bases
are the guarded nets, and the generator keeps the clocks away from them:

.. list-table::
   :header-rows: 1

   * - Where
     - Rule
   * - channel
     - a clock piece and a guarded piece never share a Metal1 track or take
       neighbouring tracks where their spans come within 0.96 um (two Metal2
       pitches) of each other
   * - channel
     - a piece whose terminals all lie above the channel takes the highest free
       track and every other piece the lowest, so that escapes stay short
   * - pMOS strips
     - a clock gate and a guarded source/drain column keep a free Metal2 track
       between their escapes, and so do a clock and a guarded end column of two
       neighbouring strips
   * - pins
     - a clock pin keeps two free Metal2 tracks from a guarded pin, one from any
       other pin; a pin stub lies on an escape of its own net or a Metal2 pitch
       from it, so that the two leave no notch
   * - npn13G2
     - each base escape faces the nMOS zone, its collector escape the cell side

The pMOS strips are tried in every order and direction, from the given anchor edge
first, and the first arrangement whose channel routes is kept. The nMOS strips keep
the given order. The orders written in ``pilot/layout/cells.py`` were chosen among the
arrangements that route at the chosen sizes: each was built, extracted and simulated
for its evaluation and restore at 25 fF and measured by ``pilot.measure.coupling``, by an
exploration script that is not part of the repository, and the one with fast edges
and the least clock share was kept. In pc_ninv_1 the nMOS strips run, from the left,
the evaluation block with the clock inverter, the feedback strip with MN1 at its
right end, and MNB and MNG beside the base of Q2; the pMOS strips start from the
right edge. In pc_pinv_1 the base drivers of Q2 (MNE, MN2) come first and those of
Q1 (MN1, with MNC and the clock inverter) last, so both bases cross the zone; the
arrangements with each driver beside its own base measured a larger clock share on
every guarded net. The strip rule is not applied to the nMOS zone: drawn with it,
the cells came out two to five sites wider in the exploration.

Clock budget
~~~~~~~~~~~~

``make coupling`` (``pilot/measure/coupling.py``) reads the netlist that ``signoff extract``
writes for every dynamic cell. For every net it prints the wiring capacitance (the
sum of the C lines at the net, supplies included), the gate capacitance that it
drives and its largest aggressor. The gate capacitance is the oxide capacitance of
every MOS gate on the net in the schematic, W (L + 2 lov) eps_ox / t_ox, with
t_ox and lov of the kit's sg13_lv models. For every precharged node and base it
sums the coupling to the clock nets and divides it by wiring plus gate capacitance.
Diffusion and npn13G2 junction capacitance are left out, so the share is an upper
bound. A share over 5 % fails unless ``signoff/pending`` lists it as
``coupling:CELL:NET``; a listed row under which nothing fails fails too. ``make
signoff`` runs it before it calls signoff, so CI runs it on every landing.

.. list-table:: Clock share of the inverters' guarded nets, % of wiring plus gate capacitance
   :header-rows: 1

   * - Cell
     - Net
     - As drawn
     - Largest clock
   * - pc_ninv_1
     - X
     - 2.38
     - CKBn 0.212 fF
   * - pc_ninv_1
     - Y
     - 5.40
     - CKBn 0.695 fF
   * - pc_ninv_1
     - B1
     - 14.18
     - CKBn 0.432 fF
   * - pc_ninv_1
     - B2
     - 0.59
     - CKBn 0.025 fF
   * - pc_pinv_1
     - Y
     - 13.94
     - CKB 1.846 fF
   * - pc_pinv_1
     - B1
     - 7.66
     - CKB 0.271 fF
   * - pc_pinv_1
     - B2
     - 13.44
     - CKB 0.639 fF

.. list-table:: Clock share of the carry cells' guarded nets, % of wiring plus gate capacitance
   :header-rows: 1

   * - Cell
     - Net
     - As drawn
     - Largest clock
   * - pc_ncarry_1
     - X
     - 2.28
     - CKBn 0.299 fF
   * - pc_ncarry_1
     - CB
     - 4.31
     - CKBn 0.559 fF
   * - pc_ncarry_1
     - B1
     - 13.32
     - CKBn 0.434 fF
   * - pc_ncarry_1
     - B2
     - 0.59
     - CKBn 0.024 fF
   * - pc_pcarry_1
     - C
     - 12.68
     - CKB 1.933 fF
   * - pc_pcarry_1
     - B1
     - 16.23
     - CKB 0.923 fF
   * - pc_pcarry_1
     - B2
     - 18.77
     - CKB 0.412 fF

Runs: ``make coupling`` at commit bc3a713 for the inverters and at commit 49ab86e for
the carry cells.

Five of the seven guarded nets of the inverters and four of the seven of the carry
cells are over 5 % and stand in the pending list with their numbers. What remains is
the device itself, as a KLayout scan of the clock and guarded shapes within 0.3 um of
each other shows on both inverters of bc3a713 (a script outside the repository): a
clock-gated device drives each of them (MN1 and MP1 drive B1 of pc_ninv_1 from CKBn,
MN1 touches its Y; MN1, MNC and MN2 of pc_pinv_1 are gated by CKB), and in a strip
the gate escape rises beside the column of its drain, one Metal2 pitch apart in the
nMOS zone, for 1 to 2.7 um. In the carry cells a guarded piece on the lowest channel
track also passes over the gate pads of the clocked nMOS devices, and no arrangement
of their strips has a lower share on its worst guarded net (:doc:`sizing`, Clock
share by floorplan). The couplings between other nets, such as F onto B1, are judged
by their effect in the swing, hold and static_current rows (:doc:`study`).

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Source
   * - layout
     - ``build/gds/NAME.gds``
     - ``pilot/layout/cells.py`` (not committed)
   * - schematic
     - ``cells/NAME.spice``
     - written from the circuit tables above, not from the layout
   * - LEF
     - ``lef/pilot_carry.lef``
     - generated by ``python3 -m pilot.layout.lef`` from the layout, compared with the
       rebuilt one by sign-off
   * - Verilog
     - ``verilog/NAME.v``
     - generated by ``python3 -m pilot.timing.verilog`` from the typical Liberty file:
       latches with preset (N-cell) or clear (P-cell) whose output moves one way
       while CK is high, with specify delays, setup, hold and widths
   * - Liberty
     - ``lib/pilot_carry_tt_1p20V_25C.lib``, ``lib/pilot_carry_ss_1p08V_125C.lib``
     - generated by ``python3 -m pilot.timing.characterise`` from the netlists that
       ``signoff extract`` writes (:doc:`liberty`)

``tests/test_cell_tables.py`` compares every device table of this page, and the
chosen sizes in :doc:`sizing` (Sizing sweep), with the schematics and with what the
cell generators draw: type, width, length and finger count of every device. It also
compares the sizes in the generators with the schematics, and the hand-estimate path
of the loads bench with MPK and MPY of pc_pinv_1.
