Sizing
======

The switching paths are sized for the targets of the plan on the extracted cells
(Sizing sweep, below, and :doc:`cells`, Sizing targets): the evaluation block and
the base drive of Q2 in pc_ninv_1, the pMOS block in pc_pinv_1, the clocked restores
of both, and the nMOS of each local clock inverter, which turns the clocked devices
on. The devices that hold the levels and end the base drive keep the sizes that the
full-swing study gave them. The levels, the hold and the settled current are judged
on the extracted netlists at both corners and three temperatures by the swing bench
(see :doc:`study`). The figures of the cells as they ship are in :doc:`cells`, and
this page keeps the runs that led to their sizes and floorplan.

The table below is ``make size`` at commit bc3a713: ``benches/size_inverters.sp`` at
tt 1.2 V 25 C with 25 fF on the schematics, and the same deck on the netlists that
``signoff extract`` writes.

.. list-table::
   :header-rows: 1

   * - Figure, tt 1.2 V 25 C, 25 fF
     - pc_ninv_1 schematic
     - pc_ninv_1 extracted
     - pc_pinv_1 schematic
     - pc_pinv_1 extracted
   * - delay, CK 50 % to Y 50 %
     - 115 ps
     - 180 ps
     - 165 ps
     - 228 ps
   * - precharge to 95 % or predischarge to 5 %, from CKB 50 %
     - 0.34 ns
     - 0.46 ns
     - 0.25 ns
     - 0.36 ns
   * - largest reverse VBE of Q1 and Q2
     - 0.083 V, 0.072 V
     - 0.041 V, 0.080 V
     - 0.073 V, 0.017 V
     - 0.071 V, 0.029 V

Delay ratio by floorplan
------------------------

The table below gives the ratio of the extracted to the schematic delay on the
floorplans before the present one, CK 50 % to Y 50 % at tt 1.2 V 25 C with 25 fF
from the two runs of ``make size``. The ratios of the cells as drawn are in
:doc:`cells` (Extracted against schematic).

.. list-table:: Delay CK to Y, tt 1.2 V 25 C, 25 fF, earlier floorplans
   :header-rows: 1

   * - Cell
     - Layout and sizes
     - Schematic
     - Extracted
     - Ratio
   * - pc_ninv_1
     - first layout (0323086)
     - 234 ps
     - 553 ps
     - 2.36
   * - pc_ninv_1
     - clocks kept apart (4e37fd3)
     - 234 ps
     - 552 ps
     - 2.36
   * - pc_pinv_1
     - first layout (0323086)
     - 215 ps
     - 381 ps
     - 1.77
   * - pc_pinv_1
     - clocks kept apart (4e37fd3)
     - 215 ps
     - 333 ps
     - 1.55

The floorplan with the nMOS zone between the two npn13G2 keeps B2 and X, which set
the evaluation of pc_ninv_1, from crossing the cell: at the sizes before re-sizing it
evaluates in 424 ps at 25 fF (candidate nb of the sweep below) against 552 ps with
the npn13G2 side by side. The ratio of pc_ninv_1 rose from 1.36 to 1.56 when MNA went
to 0.6 um and MNK to 2.4 um to keep the hold drift down (:doc:`study`): its schematic
delay moved by 2 ps and its extracted one by 25 ps. With the wiring capacitance of one
net at a time deleted from the extracted netlist of bc3a713 (a script outside the
repository, on the deck of ``make size``), the evaluation of pc_ninv_1 falls from 179
to 127 ps without the wiring of X and to 135 ps without that of B2, and its precharge
from 193 to 152 ps without CKBn; the evaluation of pc_pinv_1 falls from 228 to 190 ps
without CKn and to 189 ps without Y. Those nets join devices in both zones, so the next
gain is in the floorplan of the strips rather than in the devices.

Sizing sweep
------------

The switching paths of both inverters are sized on their extracted netlists against
the targets of the plan (tt, 1.2 V, 25 C), in two runs of ``make sweep``. The first
run, at commit 4c2bae5, drew 33 candidates on the previous floorplan, in which both
npn13G2 sat at the left of the cell and the nMOS zone to their right. There a pMOS
finger wider than 0.6 um left the channel too few tracks, so wider pMOS devices were
drawn in fingers of 0.6 um and the series pairs MNA and MNK, and MPG and MPB, as
separate stacks. That run found the devices that set each edge: MNA and MNK together
with MPB and MPG for the evaluation of pc_ninv_1, MPU, MP1, MNI and MN1 for its
precharge, MNI, MPK and MPY for the evaluation of pc_pinv_1, and MNC for its
predischarge. Its table is in the history of the repository at commit 2843a5a. The
sizes in the cells were set from those findings on the present floorplan, in which
the nMOS zone lies between the two npn13G2 and a device in one finger routes up to
1.8 um wide.

The second run, at commit bc3a713, is the table below. Each candidate is a set of
size changes from the chosen point, the sizes in ``pilot/layout/cells.py``, and is drawn by
the cell's own generator, so it has the strips and fingers of the built cell. The
candidates of each cell are the chosen point (n0, p0), the sizes before re-sizing
(nb, pb, those of commit 2f8eedf drawn on the present floorplan) and one-step
neighbours of the chosen point in the devices of the switching paths. These include
MNI, the nMOS of each local clock inverter, because CKBn gates MP1 and MPU in the
precharge of pc_ninv_1 and CKn gates MPK in the evaluation of pc_pinv_1. The devices
that hold the levels and end the base drive (MPE, MNE, MNH, MPK of pc_ninv_1 and the
feedback inverters) are not swept. Each candidate is written beside a schematic with
the same sizes, extracted by ``signoff extract`` (which compares the two) and
simulated. The generator takes the first arrangement of the pMOS strips that routes,
so the wiring of a candidate can differ from that of the chosen cell by more than
its changed devices account for. A candidate that does not route, or whose
extraction or simulation fails, is listed with the reason and has no figures.

Each figure is measured on two cycles of the plan's clocks: 5 ns phases, 0.2 ns gaps
and 100 ps edges. A is set to its active level in the first precharge and held, so Y
switches in every phase, and the edges are taken in the second cycle, from the
clock's 50 % point to Y's. Each copy of the cell in the deck, one a load, has its
own supply and clock sources. The sizing load is four inputs of the cell type that
the inverter drives plus 20 fF of wire, with the input capacitance of A from the
committed typical Liberty file, which still describes the cells before re-sizing:
four pc_pinv_1 inputs of 5.90 fF for pc_ninv_1 (43.6 fF), and four pc_ninv_1 inputs
of 6.32 fF for pc_pinv_1 (45.3 fF). The chosen pair is run once more, each cell at
the sizing load that the other's extracted input makes. The energy of a cycle at
25 fF is VDD times the supply charge over one period, from the middle of the gap
after an evaluation to the same point a period later, plus VDD times the charge that
each clock source delivers from the start of its rising ramp to the start of its
falling ramp. The input capacitance of A is taken as the characteriser takes it for
the Liberty file: the passive edges of A during precharge and during hold and the
data arc, at 0.1 ns slew. The width is that of the drawn candidate. A level more
than 5 % of VDD short of its rail at the end of any phase, or an edge that does not
cross within its phase, stops the candidate. It stops the whole sweep if the
candidate is a chosen point or a point before re-sizing, because the pair runs need
both.

.. include:: sweep_table.rst

The chosen point of pc_ninv_1 is n0. It meets the four edge targets, with 20 ps to
spare in the evaluation at 25 fF, 40 ps at 300 fF, and 106 ps and 371 ps in the
precharge. Its evaluation stack is unequal: MNA at 0.6 um and its clocked foot MNK at
2.4 um. With both at 1.8 um (n1) the evaluation is 26 ps faster, but the hold drift
of pc_ninv_1 rose to 8.9 % of VDD at tt 125 C (:doc:`study`), because the A input of a
pc_ninv_1 that evaluates under a held high couples its inner nodes back onto that
high through the wide MNA; at n0 the drift is 2.4 % and A takes 2.71 fF against
4.86 fF. MNA at 1.2 um (n2) is 22 ps faster at 1 fJ more and 0.6 fF more at A. MNK
at 1.8 um (n3) saves 14 fJ and 4 ps, but its strips route only in another
arrangement: in a worktree of bc3a713 with MNK at 1.8 um, ``signoff sim
signoff/pilot.toml swing --at temp=-40,25,125`` gave a hold drift of 4.97 % (ss
125 C) and ``pilot.measure.coupling`` clock shares of 8.45 % on Y and 18.77 % on B1, against
2.42 %, 5.40 % and 14.18 % at n0, so n0 is kept. MPB and
MPG at 1.8 um are the widest that route in one finger: at 2.4 um (n5) no arrangement
of the pMOS strips routes, and at 1.2 um (n4) the evaluation misses its target at
25 fF (202 ps). In the precharge, MPU at 0.6 um (n6) slows the edge at 300 fF by
321 ps, MP1 at 0.3 um (n7) by 171 ps and at 0.6 um (n8) by 42 ps, and MNI at 0.6 um
(n9) slows it by 24 ps at 25 fF; MNI at 1.2 um (n10) speeds it by 13 ps for 1 fJ, and
MN1 at 1.2 um (n11) slows it by 7 ps and costs 4 fJ, so it stays at 0.6 um.

The chosen point of pc_pinv_1 is p0. It meets the four edge targets, with 20 ps to
spare in the evaluation at 25 fF and 44 ps at 300 fF, and its input capacitance of A
(5.76 fF) is within its target of 5.8 fF. MPK at 2.4 um (p2) misses both evaluation
targets, at 261 ps and 1053 ps. MPY at 2.4 um (p3) and MPA at 1.2 um (p4) speed the
evaluation at 300 fF by 47 ps and 82 ps, but raise A past its target to 6.16 fF and
6.42 fF, and each fF at A is 4 fF on the pc_ninv_1 that drives it. MNC at 0.6 um
(p5) misses both predischarge targets, at 206 ps and 1018 ps. At 1.2 um (p6) it
speeds the predischarge to 111 ps and 484 ps at the same energy; its swing rows were
not run, and it is the first candidate of the next re-size. MNI at 0.9 um (p1)
saves 1 fJ but leaves 9 ps of the evaluation target at 25 fF, and MN2 at 0.9 um
(p7) moves no edge by more than 2 ps.

Re-sizing brings the evaluation of pc_ninv_1 from 424 ps to 180 ps at 25 fF and its
precharge at 300 fF from 1117 ps to 529 ps, and the evaluation of pc_pinv_1 at
300 fF from 1140 ps to 856 ps. It costs 30 fJ a cycle in pc_ninv_1 (228 fJ against
198 fJ) and 7 fJ in pc_pinv_1 (194 fJ against 187 fJ). No candidate meets the energy
target of 160 fJ, and both cells are over the 41-site budget at every candidate, at
47 and 46 sites.

The swing bench was run on the extracted pairs (nb, pb) and (n0, p0) at both corners
and three temperatures, in the same ``make sweep``. Every row holds at every point.
In pc_ninv_1 the hold drift falls from 3.6 to 4.4 % of VDD to 2.3 to 2.4 %, and the
settled current at ss from 0.18 to 0.25 uA to 0.03 to 0.05 uA; at tt it rises from
0.005 to 0.028 uA to 0.032 to 0.059 uA, and the largest reverse VBE rises from
0.063 V to 0.113 V (tt -40 C), which on the 25 fF copy is that of Q2, 59 ps after CK
rises. In pc_pinv_1 the drift falls slightly, the settled current rises by about a
fifth, to 0.141 uA at tt 125 C, and the largest reverse VBE from 0.081 V to 0.095 V.
The low levels of both cells stay under 0.04 % of VDD.

The chosen sizes, W and L in um, differ from those before re-sizing in these devices
alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Before (2f8eedf)
     - Chosen
     - Drawn as
   * - pc_ninv_1
     - MNA, MNK
     - 0.30 / 0.13 each
     - 0.60 / 0.13, 2.40 / 0.13
     - one finger each
   * - pc_ninv_1
     - MPB, MPG
     - 0.60 / 0.13 each
     - 1.80 / 0.13 each
     - one finger each
   * - pc_ninv_1
     - MPU
     - 0.60 / 0.13
     - 1.20 / 0.13
     - one finger
   * - pc_ninv_1
     - MP1
     - 0.30 / 0.13
     - 0.90 / 0.13
     - one finger
   * - pc_ninv_1
     - MNI
     - 0.30 / 0.13
     - 0.90 / 0.13
     - one finger
   * - pc_ninv_1
     - MN1
     - 1.20 / 0.13
     - 0.60 / 0.13
     - one finger
   * - pc_pinv_1
     - MNI
     - 0.30 / 0.13
     - 1.20 / 0.13
     - one finger
   * - pc_pinv_1
     - MPK
     - 2.40 / 0.13
     - 3.60 / 0.13
     - four fingers of 0.90
   * - pc_pinv_1
     - MNC
     - 0.60 / 0.13
     - 0.90 / 0.13
     - one finger

MPY of pc_pinv_1 keeps 1.80 um in three fingers of 0.60 um. Every other device keeps
the size it had before re-sizing.

Sizing targets before re-sizing
-------------------------------

``make targets`` (:doc:`cells`, Sizing targets) measured the inverters before
re-sizing with the same bench. Every edge missed its target except the predischarge
of pc_pinv_1 at 25 fF, neither energy met its target, and both input capacitances met
theirs. The figures of the re-sized cells, their targets and the kit cells are in
:doc:`cells` (Sizing targets). The kit cells read the same in both runs.

.. list-table:: The inverters before re-sizing, tt 1.2 V 25 C, extracted netlists
   :header-rows: 1

   * - Figure
     - Before re-sizing (bcb084a)
   * - pc_ninv_1 evaluation, Y falls, 25 fF
     - 553.7 ps
   * - pc_ninv_1 evaluation, Y falls, 300 fF
     - 616.0 ps
   * - pc_ninv_1 precharge, Y rises, 25 fF
     - 453.9 ps
   * - pc_ninv_1 precharge, Y rises, 300 fF
     - 1144.6 ps
   * - pc_pinv_1 evaluation, Y rises, 25 fF
     - 335.7 ps
   * - pc_pinv_1 evaluation, Y rises, 300 fF
     - 1169.2 ps
   * - pc_pinv_1 predischarge, Y falls, 25 fF
     - 198.2 ps
   * - pc_pinv_1 predischarge, Y falls, 300 fF
     - 1011.4 ps
   * - pc_ninv_1 energy of a switching cycle, 25 fF
     - 236.2 fJ (supply 208.1, clocks 28.0)
   * - pc_pinv_1 energy of a switching cycle, 25 fF
     - 191.8 fJ (supply 173.8, clocks 17.9)
   * - pc_ninv_1 input capacitance of A
     - 6.12 fF
   * - pc_pinv_1 input capacitance of A
     - 4.90 fF

Run: ``make targets`` at commit bcb084a.

Energy by hand
--------------

``pilot/measure/energy.py`` calculates the charge of one switching cycle from the extracted
netlist, and ``make targets`` compares it with the bench's energy at 25 fF. Every net
of the cell except VDD, VSS and A is taken to move once each way by VDD, except the
base of an npn13G2 whose emitter is VSS, which rises to VBE. VBE is NF VT ln(IC / IS)
at 0.5 mA, 0.820 V for Nx = 1. The inner node of a series pair, which stops a
threshold short of a rail, is taken at the full swing. Each capacitance is counted at
every switched net that it touches, at that net's swing. The parts are:

.. list-table::
   :header-rows: 1

   * - Part
     - Capacitance
   * - load
     - 25 fF on Y
   * - wiring
     - the C lines of the extracted netlist at the net, supplies included
   * - MOS gates
     - W (L + 2 LOV) eps_ox / TOXO of every gate on the net, as in the clock budget
       (:doc:`cells`, Clock budget)
   * - MOS diffusions
     - the junction charge of every drain and source between the reverse biases at both
       ends of the swing, from AD, PD and W with the sg13_lv bottom, STI-edge and
       gate-edge parameters at tt (CJOR, VBIR and P of each). The STI edge is PD less
       W, as PSP counts it with SWJUNCAP = 3.
   * - npn13G2 junctions
     - CJE and CBEO between base and emitter, CJC, CJEP and CBCO between base and
       collector, CJCP between collector and substrate, at zero bias, counted at the
       emitter and collector
   * - npn13G2 bases
     - the same junctions counted at the base, and for a pull-down npn13G2 the base
       current and stored charge of its collector charge: Q IBEI / IS plus TF x 0.5 mA

.. list-table:: Charge of one switching cycle at 25 fF in fC, tt 1.2 V 25 C
   :header-rows: 1

   * - Part
     - pc_ninv_1 before re-sizing
     - pc_ninv_1 re-sized
     - pc_pinv_1 before re-sizing
     - pc_pinv_1 re-sized
   * - load
     - 30.00
     - 30.00
     - 30.00
     - 30.00
   * - wiring
     - 75.44
     - 60.80
     - 65.11
     - 70.07
   * - MOS gates
     - 46.63
     - 67.63
     - 37.90
     - 46.65
   * - MOS diffusions
     - 5.06
     - 7.63
     - 5.60
     - 6.86
   * - npn13G2 junctions
     - 6.90
     - 6.90
     - 6.90
     - 6.90
   * - npn13G2 bases
     - 8.92
     - 8.91
     - 8.93
     - 8.93
   * - total
     - 172.95
     - 181.88
     - 154.45
     - 169.42
   * - times VDD
     - 207.5 fJ
     - 218.3 fJ
     - 185.3 fJ
     - 203.3 fJ
   * - bench
     - 236.2 fJ
     - 228.0 fJ
     - 191.8 fJ
     - 194.1 fJ
   * - hand over bench
     - 0.879
     - 0.957
     - 0.966
     - 1.047

Runs: ``make targets`` at commits bcb084a (before re-sizing) and bc3a713 (re-sized).

The hand figure lies 4 % under the bench for pc_ninv_1 and 5 % above it for
pc_pinv_1 after re-sizing (12 % and 3 % under before), within the 25 % required, and
``make targets`` fails if either cell moves past it. The hand calculation leaves out
every current that flows through two devices at once, such as that of the feedback
inverter while Y moves, of a keeper that an edge overrides and of the base drive of Q2
until F turns MPG off, which makes it fall short of the bench. It counts a capacitance
between two switched nets once at each net, which is exact when the two move at
different times, too high when they move together and too low when they move in
opposite directions. MOS gates are taken at their full oxide capacitance whether the
channel is on or off.

Clock share by floorplan
------------------------

``make coupling`` (:doc:`cells`, Clock budget) measured the clock share of the
inverters' guarded nets on two layouts before the present one: that of ee1567b, and
that of 4e37fd3, which keeps the clocks apart from the guarded nets. The shares of
the cells as drawn are in :doc:`cells` (Clock budget).

.. list-table:: Clock share of the inverters' guarded nets on earlier floorplans, % of wiring plus gate capacitance
   :header-rows: 1

   * - Cell
     - Net
     - Before (ee1567b)
     - Clocks kept apart (4e37fd3)
   * - pc_ninv_1
     - X
     - 21.26
     - 2.71
   * - pc_ninv_1
     - Y
     - 14.37
     - 9.58
   * - pc_ninv_1
     - B1
     - 52.96
     - 20.86
   * - pc_ninv_1
     - B2
     - 1.36
     - 0.68
   * - pc_pinv_1
     - Y
     - 15.03
     - 7.54
   * - pc_pinv_1
     - B1
     - 33.94
     - 7.56
   * - pc_pinv_1
     - B2
     - 23.97
     - 5.70

Runs: ``make coupling`` at commit 4e37fd3; the first column is the same measurement on
the cells of ee1567b. The shares of pc_pinv_1 rose with the redraw: the coupling from
CKB rose from 0.34 to 0.64 fF on B2 and from 1.10 to 1.85 fF on Y.

A search of the carry cells' arrangements (a script outside the repository, at commit
4b3ce13) drew 187 arrangements of pc_pcarry_1's strips, nMOS orders among them, and
106 of pc_ncarry_1's, extracted each of the 10 that routed and measured it: none had
a lower share on its worst guarded net than the arrangement in ``pilot/layout/cells.py``.
It found where the rest of the coupling lies: besides the nMOS gate escapes that rise
beside a guarded column (MN1 and MNC beside C, MN1 beside B1, MN2 beside B2), the
lowest channel track runs 0.18 um above the Metal1 gate pads of the clocked nMOS
devices, and a guarded piece on it passes over them: B2 of pc_pcarry_1 over six such
pads, B1 of pc_ncarry_1 over those of CK and CKB. The channel router keeps clock and
guarded pieces apart only from each other, not from the gate pads under the lowest
track; that rule, not the order of the strips, is the next lever.
