Full-swing study
================

At 1.2 V the base-emitter voltage of an npn13G2 takes most of the supply. An
emitter follower then stops well short of VDD, and a pull-down whose base is fed
from Y stops well above VSS. The study asks whether the full swing of the paper's
feedback-inverter gates, and the base drive of their npn13G2, survive at this
supply. It builds the N-cell and the P-cell of H.P. Chen and Y.P. Wu, "Low voltage
BiCMOS dynamic logic gates" (Electronics Letters, 1994, Figs. 1 and 2) as
schematics re-sized for 1.2 V, applies each candidate change of the plan to them
alone, and measures every variant with the swing bench at both corners and three
temperatures and over a supply sweep. The library's own cells are measured beside
them.

The paper's circuits
--------------------

In the paper a cell precharges while CK is low and evaluates while CK is high. Here
the cells run on the project's two-phase clocks: they precharge (N-cell) or
predischarge (P-cell) while CKB is high, evaluate while CK is high and hold while
both are low. A local inverter makes CKBn or CKn where a pMOS needs it. A clocked
device in series with each logic block keeps the block off outside CK high, where
the paper relies on its inputs being at their precharged level.

Every nMOS is 0.30 / 0.13 um and every pMOS 0.60 / 0.13 um, twice as wide for its
lower mobility, except the high restore MPE (0.30 / 0.13 um), which must give way
to Q2 when Y falls. No device is sized for a result. Both npn13G2 have Nx = 1. The
subcircuits are ``benches/study/paper_ninv.sp`` and ``benches/study/paper_pinv.sp``.

N-cell
~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 0.30 / 0.13
     - CKBn, CKB, VDD / VSS
     - local clock inverter
   * - MP1
     - sg13_lv_pmos
     - 0.60 / 0.13
     - B1, CKBn, VDD
     - drives the base of Q1 while CKB is high
   * - MN1
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B1, CKBn, VSS
     - empties the base of Q1 while CKB is low
   * - MNA
     - sg13_lv_nmos
     - 0.30 / 0.13
     - Y, A, n1
     - nMOS block, from Y
   * - MNK
     - sg13_lv_nmos
     - 0.30 / 0.13
     - n1, CK, B2
     - clocked device of the block, into the base of Q2
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 0.30 / 0.13
     - F, Y, VDD / VSS
     - feedback inverter
   * - MPE
     - sg13_lv_pmos
     - 0.30 / 0.13
     - Y, F, VDD
     - completes the high level
   * - MNE
     - sg13_lv_nmos
     - 0.30 / 0.13
     - Y, F, VSS
     - completes the low level
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - Q1: VDD, B1, Y; Q2: Y, B2, VSS (collector, base, emitter)
     - output pull-up and pull-down

The base of Q2 has no device of its own. It is emptied through the block into Y
while CK is high and floats outside it.

P-cell
~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Drain, gate, source
     - Role
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 0.30 / 0.13
     - CKn, CK, VDD / VSS
     - local clock inverter
   * - MPK
     - sg13_lv_pmos
     - 0.60 / 0.13
     - n1, CKn, VDD
     - clocked device of the block
   * - MPA
     - sg13_lv_pmos
     - 0.60 / 0.13
     - B1, A, n1
     - pMOS block, into the base of Q1
   * - MN1
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B1, CKB, VSS
     - empties the base of Q1 while CKB is high
   * - MN2
     - sg13_lv_nmos
     - 0.30 / 0.13
     - Y, CKB, B2
     - feeds the base of Q2 from Y while CKB is high
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.13, 0.30 / 0.13
     - F, Y, VDD / VSS
     - feedback inverter
   * - MPE
     - sg13_lv_pmos
     - 0.30 / 0.13
     - Y, F, VDD
     - completes the high level
   * - MNE
     - sg13_lv_nmos
     - 0.30 / 0.13
     - B2, F, VSS
     - empties the base of Q2 once Y is low
   * - Q1, Q2
     - npn13G2, Nx = 1
     -
     - as in the N-cell
     - output pull-up and pull-down

Variants
--------

Each variant applies one candidate change to the paper's circuit and keeps every
other device. Its files are ``benches/study/NAME_ninv.sp`` and
``benches/study/NAME_pinv.sp``, and ``pilot/study/study.py`` lists them in one table. The
variant ``library`` runs the library's ``cells/pc_ninv_1.spice`` and
``cells/pc_pinv_1.spice`` as they stand when the study runs, and ``first_cut`` the
library's first cells (``benches/first_cut_ninv.spice`` and
``benches/first_cut_pinv.spice``, the schematics of commit 4f23266), whose base drive
of Q2 lasts until the next phase.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Variant
     - Change
     - N-cell
     - P-cell
   * - paper
     - none
     - as above
     - as above
   * - base_into_y
     - MN1 empties the base of Q1 into Y instead of VSS
     - MN1: B1, CKBn, Y
     - MN1: B1, CKB, Y
   * - x_drive
     - the nMOS block discharges a precharged node X, and a pMOS from VDD gated by X
       feeds the base of Q2
     - MPX (X, CKBn, VDD) precharges X; MNA (X, A, n1) and MNK (n1, CK, VSS)
       discharge it; MPB (B2, X, VDD) drives the base of Q2 and MNB (B2, X, VSS)
       empties it while X is high
     - does not apply
   * - level_devices
     - a device with full gate drive carries each level of Y past the feedback
       threshold
     - MPU (Y, CKBn, VDD) while CKB is high; MNY (Y, A, n2) and MNZ (n2, CK, VSS)
       while CK is high
     - MPY (Y, A, n1) from the clocked device of the block while CK is high; MNC
       (Y, CKB, VSS) while CKB is high
   * - level_high
     - the high half of level_devices alone
     - MPU only
     - MPY only
   * - low_restore
     - an nMOS gated by the feedback inverter completes the low level
     - does not apply
     - MNR (Y, F, VSS)
   * - keeper
     - a weak nMOS gated by the feedback inverter holds the low level
     - does not apply
     - MNH (Y, F, VSS), 0.30 / 1.00 um
   * - base_drive_end
     - once Y has crossed the feedback threshold, the base drive of each npn13G2
       ends and a device empties the base
     - a second inverter MPG, MNG makes G from F; MPD (B1, G, n3) in series with
       MP1 and MND (B1, G, VSS); MNS (Y, G, n2) in series with the block and MNQ
       (B2, F, VSS)
     - MPG, MNG as in the N-cell; MPD (B1, G, n2) in series with the block and MND
       (B1, G, VSS); MNS (n3, G, B2) in series with MN2, whose base MNE already
       empties

Added devices take the sizes of their kind above. Three changes do not apply to
every cell:

- x_drive does not apply to the P-cell, because its block feeds the base of Q1
  from VDD through pMOS devices whose sources sit at the rail, so it already has
  full gate drive.
- low_restore does not apply to the N-cell, which already has a low restore (MNE)
  beside its high restore (MPE). The change mirrors MPE into the P-cell.
- keeper does not apply to the N-cell, where MPE and MNE, gated by the feedback
  inverter, already hold both levels of Y.

level_high is the high half of the level-device change, applied alone. It is
added because the paper's cells rarely reach the level that their evaluation
starts from, and the evaluation path can be seen only after a full precharge
(N-cell) or a full evaluation (P-cell). base_drive_end empties each base to VSS,
as the paper's MN1 does, and not into Y, which is the base_into_y change.

Bench and figures
-----------------

Every run is ``benches/swing.sp``, which drives two copies of each cell under test
at two loads (25 fF, and one pc_ninv_1 input) and a third copy on its own supply
with every clock state held for 2.5 ns. The bench prints one line for each figure
of each cell kind (``n_high_pct = 9.95e+01`` and so on). The study judges each cell
by the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Figure
     - How it is measured
     - Row and limit
   * - high (%)
     - the high level of Y in % of VDD where the clock edge that ends the phase
       setting it starts, at the lower of two precharges (N-cell) or after the
       evaluation that raises Y (P-cell), the worse of the two loads
     - swing_high, at least 95
   * - low (%)
     - the low level of Y in the same way, after the evaluation that lowers Y
       (N-cell) or at the higher of two predischarges (P-cell), the worse of the two
       loads
     - swing_low, at most 5
   * - drift (%)
     - the drift of a held level toward the other rail at the load of one
       pc_ninv_1 input, from the start of the edge that ends the phase setting it
       to the start of the next phase, in % of VDD
     - hold, at most 10
   * - reverse VBE (V)
     - the largest emitter-to-base voltage of Q1 and Q2 over the whole run, every
       copy
     - npn_reverse_vbe, at most 0.8; rated to 1.0
   * - VCE (V)
     - the largest collector-emitter voltage of Q1 (VDD - Y) and Q2 (Y), every copy
     - rated to 1.4
   * - static (uA)
     - the largest supply current of the third copy averaged over the last 0.5 ns
       of each clock state, for both output levels
     - static_current, at most 1

A sweep point works when the swing_high, swing_low and hold rows are met at that
VDD, a figure exactly at its limit counting as met. The lowest working VDD of a
variant is the lowest sweep point that works. The tables add "not all above" where
a point above it fails. Points outside the rated range are marked: V for VDD above
1.32 V (sg13_lv devices), R for a reverse VBE above 1.0 V (BVEBO) and C for a
collector-emitter voltage above 1.4 V (open-base BVCEO). C is marked whether or
not the base is held, because the bench does not see the base impedance, and it
appears near 1.40 V in most variants, because the VCE of Q1 is VDD - Y once Y is
low. In the table of every sweep point, ok marks a point that works, ``--`` one
that does not and ``err`` one whose run failed, and V in a column heading marks a
supply above 1.32 V.

Runs
~~~~

``make study`` runs ``python -m pilot.study.study all``. The parts ``corners`` and
``sweep`` can also be run alone, ``tables`` writes the tables again from the last
results, and ``-j`` sets the number of parallel runs (default: the number of
cores). The study writes each deck, its ``.spiceinit`` and its log to a folder of
its own under ``build/study/corners`` or ``build/study/sweep``, the results to
``build/study/corners.csv`` and ``build/study/sweep.csv``, and the tables below to
``doc/study_tables.rst``.

.. list-table::
   :header-rows: 1

   * - Part
     - Processes
     - VDD (V)
     - Temperatures (C)
   * - corners
     - tt (``mos_tt``, ``hbt_typ``), ss (``mos_ss``, ``hbt_wcs``)
     - 1.20 at tt, 1.08 at ss
     - -40, 25, 125
   * - sweep
     - tt, ss
     - 0.90 to 1.50 in 50 mV steps
     - -40, 25, 125

Each deck is the bench with its ``.lib``, ``.include``, ``.param vdd`` and
``.temp`` lines replaced by the run's own, and with the cells under test (the
instances named XD) renamed to the variant's subcircuits. The loads (XL) stay the
library's pc_ninv_1. A variant with both kinds of cell runs both in one run, and a
variant of one kind runs beside the paper's cell of the other kind, so that a failed
run costs no other variant its point. The bench
starts in the hold state, where the operating point of a cell with a floating
npn13G2 base failed with "timestep too small", so both bases and Y of every cell
under test are held at 0 V for the operating point only (``.ic``). The first clock
cycle of the bench settles the cells before any figure is taken. Every run uses one
ngspice thread, a fixed random seed and the bench's options (at the run
``reltol=1e-4 method=gear trtol=1`` and ``rshunt=1e12 gmin=1e-11``). No run is
limited by its time: ngspice stops a run after 40,000 time points (``stop after`` at
the top of the deck's control block), about ten times what a run takes. Seven decks
from the deck builder of commit 2f8eedf, across the variants, processes, supplies and
temperatures and run alone, took 3,238 to 4,306 time points. A run that exits with an
error, prints an ngspice error or "timestep too small", reaches the limit of time
points, or lacks or garbles a figure is reported as ``err``, never works, and makes
the command fail once the tables are written.

Results
-------

The tables are generated and name the runs that made them: both parts are one
``python -m pilot.study.study all -j 6`` at commit 08a1eef, with the re-sized cells as the
variant ``library`` and the swing bench's present tolerances (``trtol=7``,
``abstol=1e-10``). 5 of its 840 runs failed, every one with "timestep too small" on an
npn13G2 and reported as ``err``: the sweep points of library at tt 1.50 V 125 C, of
first_cut at tt 1.10 V and 1.35 V -40 C, of x_drive at tt 1.25 V -40 C and of
base_drive_end at tt 1.50 V 125 C. The command therefore ended with an error once the
tables were written. The previous run, ``make study`` at commit 351bf73 with the
tolerances of that time, failed 57 runs the same way.

.. include:: study_tables.rst

Mechanisms
----------

The numbers below are from the corner and sweep tables above. The paper's N-cell
never completes its precharge inside the rated range, so each mechanism of its
evaluation and hold is read from a variant that does: level_high and
level_devices (full precharge by MPU), or the paper's cell at 1.40 V and 125 C,
where its precharge completes.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Mechanism
     - Measured
     - Verdict
   * - inverted window
     - paper N-cell high level 34.2 % (0.41 V) at tt 1.20 V 25 C, 22.0 % at ss
       1.08 V -40 C, at most 43.2 % at the six corner points; 95 % is first
       reached at 1.35 V and 125 C (99.8 % tt, 97.4 % ss). The paper P-cell reaches
       its high at the corners only at 125 C.
     - confirmed. The feedback inverter never switches, and MNE holds Y against
       Q1 for the whole precharge, which draws 43 to 89 uA. low_restore and keeper
       move the same fight into the P-cell: high 22.0 to 43.2 % and 23.5 to 47.3 %.
   * - starved source follower
     - level_high N-cell low level after evaluation 96.2 % at tt 1.20 V 25 C,
       100 % at -40 C and at ss -40 C and 25 C, 94.1 % at ss 1.08 V 125 C, 0.0 % at
       tt 125 C only. In the sweep it evaluates at 125 C from 1.20 V (tt) and
       1.30 V (ss), at 25 C only at 1.50 V, and never at -40 C.
     - confirmed, and worse than in the design review, which found the ss corner
       (125 C) working: here MPE holds Y high against Q2.
   * - reverse bias of Q1
     - reverse VBE 1.11 to 1.23 V in level_devices (N-cell) at the corners, up to
       1.21 V in the paper P-cell (tt 1.20 V 25 C), and 1.42 V in the paper N-cell
       at 1.40 V 125 C (tt). With base_into_y: at most 0.06 V (N-cell) and 0.03 V
       (P-cell) at every corner point, 0.07 V at 1.40 V 125 C.
     - confirmed, past the 1.0 V of BVEBO at every supply from 1.00 V. Emptying
       B1 into Y removes it.
   * - CK-edge step
     - drift of the held high 13.4 to 14.0 % in level_devices and 13.7 to 14.6 %
       in level_high at the corners, at the load of one pc_ninv_1 input; 15.4 %
       (tt) and 16.6 % (ss) in the paper N-cell at 1.40 V 125 C, against 3.3 % and
       2.2 % in base_into_y at the same points.
     - confirmed, past the 10 % of the hold row at every point. The drift starts
       at the edge that ends the precharge, where MN1 pulls B1 from VDD to VSS, and
       moving the source of MN1 to Y removes most of it.
   * - P-cell low level
     - paper P-cell low level 94.5 % at tt 1.20 V 25 C and 92.4 % at ss 1.08 V
       125 C; level_high P-cell, whose evaluation always reaches the high, 88.9 to
       100 % at five corner points and 0.1 % at tt 125 C.
     - confirmed: MPE holds Y at VDD while MN2 feeds Q2 from Y. A level device with
       full gate drive settles it: level_devices meets every row at every corner
       point and works from 0.90 V at every temperature on both processes.

x_drive reaches a low level of 0.75 to 0.83 % at the five corner points that ran,
but only from the partial high that its precharge leaves, so the bench does not show
its base drive against a full high. Its Q2, driven from VDD with full gate drive,
stopped 16 sweep runs and one corner run with "timestep too small" at the tolerances
of commit 351bf73, and one sweep run (tt 1.25 V -40 C) at the present ones.

The library's cells, as they stood at the run, meet every row at every corner
point and work from 0.90 V at every temperature on both processes; at tt 125 C the
sweep point at 1.50 V, past the rated range, stopped with "timestep too small". The first cut
meets the levels and the hold but draws 16 to 52 uA of static current at every
corner point, and its own stalls leave some sweep points above its lowest working
VDD without a figure.

Shipped circuits
----------------

The shipped cells keep the paper's structure and add the changes that the tables
show to be needed, no more. base_into_y and level_devices are needed in both cells.
The N-cell also needs x_drive, because its evaluation through the source follower
reaches the low level only at 125 C, and with x_drive a way to end the base drive of
Q2. The device tables are in :doc:`cells`. The tables below give the reason for
every device that the paper's circuits do not have, with the figure that calls for
it.

.. list-table:: pc_ninv_1
   :header-rows: 1
   :widths: 22 18 60

   * - Devices
     - Change
     - Reason
   * - MN1 from B1 into Y
     - base_into_y
     - The paper's MN1 holds B1 at VSS while Y is high: 1.11 to 1.23 V of reverse VBE
       in level_devices, whose Y reaches VDD, past the 1.0 V of BVEBO. Into Y it is
       at most 0.065 V.
   * - MPU
     - level_devices
     - Q1 alone leaves Y at 22.0 to 43.2 % of VDD after precharge at the corners, below the
       feedback threshold, so the window is inverted. With MPU the high level is
       at least 98.9 %.
   * - MPX, MPB, MNB, with MNA and MNK on X
     - x_drive
     - Fed from Y, the base of Q2 is a source follower starved by VBE: after a full
       precharge (level_high) the low level is 96.2 % of VDD at tt 1.20 V 25 C.
   * - MPG, MNG
     - base_drive_end
     - With x_drive alone MPB drives B2 for the rest of the evaluation once X is low.
       The first cut did so and drew 26 to 52 uA at the corners. MPG and MNG make B2
       the NOR of X and F, so the drive ends once Y has crossed the feedback
       threshold.
   * - MPK
     - keeper
     - Holds X high while Y is high, so that a cell whose clocks stop low keeps its
       output: a drooping X would turn MPB on. Its gate is F, never a base, because
       a keeper gated by B2 turns on against MNA and MNK once the base is emptied.

The sizes follow the extracted cell. MNE is 0.30 / 2.00 um and MPE 0.30 / 0.50 um, so
that neither holds against MPU or Q2: on the first cut's extracted netlist MPU could
not lift Y past MNE at ss 1.08 V -40 C (44.6 % of VDD after 3 ns), and with MNE at
2 um alone it reached 86.4 %. MN1 is 1.2 um wide, so that B1 follows a falling Y and
Q1 stays off (see :doc:`loads`).

.. list-table:: pc_pinv_1
   :header-rows: 1
   :widths: 22 18 60

   * - Devices
     - Change
     - Reason
   * - MN1 from B1 into Y
     - base_into_y
     - As in the N-cell: up to 1.21 V of reverse VBE in the paper's P-cell, at most
       0.034 V into Y.
   * - MPY, MNC
     - level_devices
     - The paper's P-cell reaches its high level only at 125 C, and its low level is
       92.4 % at ss 1.08 V 125 C where it does. level_devices meets every row at every corner
       point and works from 0.90 V at every temperature.
   * - MNH
     - keeper
     - A weak keeper of the low level. Without it nothing holds Y low while CK is
       high and A is 1, or while both clocks stop low, so leakage through MPY would
       decide the level of a stopped cell.

The P-cell takes the base of Q2 from Y, as the paper does, and so needs no device to
end it: Q2 stops once Y falls below VBE, and MNC carries Y the rest of the way. An
earlier P-cell of this issue drove B2 from VDD through MP2 and MPG with its own CKBn
inverter, 17 MOS devices against 13 and 48 sites against 46. It met every row too,
and restored faster at large loads (610 ps at 300 fF against 2210 ps, ``make loads``
at commit 873873a and at commit 351bf73), but it evaluated more slowly (421 ps against
382 ps at 25 fF) and drifted more (6.28 % of VDD at tt -40 C, against 1.98 %, in
``signoff run signoff/pilot.toml --only spec`` at commits 96597da and 351bf73).

The variant ``library`` in the tables above is these cells, on their schematics.

Extracted cells
---------------

``signoff run signoff/pilot.toml`` runs the swing bench on the netlists that
``signoff extract`` writes, at both corners and three temperatures. The first cut is
the layout generator and the schematics of commit 4f23266, run with the swing bench,
the limits and the bench entry of commit 873873a (a worktree of 4f23266 with those
three files copied in, ``make cells`` and ``signoff run signoff/pilot.toml --only
spec``). The shipped cells are run with the swing bench as it stands now, whose
tolerances (``trtol=7``, ``abstol=1e-10``) run a faulted copy with its feedback
inverter cut to the end at every point: the cells of commit ee1567b, before the redraw
that keeps the clocks apart from the guarded nets, and of commit 4e37fd3, after it, in
worktrees with the present ``benches/swing.sp`` copied in (``make cells`` and
``signoff sim signoff/pilot.toml swing --at temp=-40,25,125``), and the re-sized cells
with the nMOS zone between the npn13G2 in the spec check of ``signoff run
signoff/pilot.toml`` at commit bc3a713.

.. list-table:: Extracted cells, worst of both loads, % of VDD, V and uA
   :header-rows: 1

   * - Cell
     - Point
     - High
     - Low
     - Drift
     - Reverse VBE
     - Static
   * - first cut pc_ninv_1
     - ss 1.08 V -40 C
     - 44.6
     - 0.82
     - 56.5
     - 0.075
     - 31.6
   * - first cut pc_ninv_1
     - ss 1.08 V 25 C
     - 71.5
     - 0.79
     - 6.27
     - 0.101
     - 30.5
   * - first cut pc_ninv_1
     - ss 1.08 V 125 C
     - 99.7
     - 0.73
     - 6.60
     - 0.104
     - 30.2
   * - first cut pc_pinv_1
     - ss 1.08 V -40 C, 25 C, 125 C
     - 100
     - 0.70 to 0.77
     - 4.70 to 4.99
     - 0.184 to 0.208
     - 25.0 to 38.6
   * - first cut, both
     - tt 1.20 V, -40 C, 25 C, 125 C
     - stopped
     - stopped
     - stopped
     - stopped
     - stopped
   * - pc_ninv_1, ee1567b
     - six points
     - 99.996 to 100
     - -0.092 to 0.001
     - 5.31 to 5.61
     - 0.086 to 0.106
     - 0.036 to 0.433
   * - pc_ninv_1, 4e37fd3
     - six points
     - 99.996 to 100
     - -0.246 to 0.000
     - 3.62 to 4.88
     - 0.043 to 0.070
     - 0.008 to 0.452
   * - pc_ninv_1, re-sized
     - six points
     - 99.999 to 100
     - -0.063 to 0.011
     - 2.29 to 2.42
     - 0.071 to 0.113
     - 0.031 to 0.059
   * - pc_pinv_1, ee1567b
     - six points
     - 99.999 to 100
     - 0.012 to 0.039
     - 1.37 to 1.98
     - 0.214 to 0.259
     - 0.072 to 0.119
   * - pc_pinv_1, 4e37fd3
     - six points
     - 99.999 to 100
     - 0.011 to 0.036
     - 1.28 to 1.84
     - 0.068 to 0.075
     - 0.068 to 0.113
   * - pc_pinv_1, re-sized
     - six points
     - 99.999 to 100
     - 0.010 to 0.029
     - 0.99 to 1.46
     - 0.070 to 0.095
     - 0.085 to 0.141
   * - pc_ncarry_1, 49ab86e
     - six points
     - 100
     - 0.286 to 0.700
     - 2.24 to 2.35
     - 0.083 to 0.111
     - 0.150 to 0.235
   * - pc_pcarry_1, 49ab86e
     - six points
     - 99.983 to 100
     - 0.000
     - 1.51 to 2.25
     - 0.163 to 0.203
     - 0.040 to 0.171

The carry cells' rows are those of the spec check of ``signoff run
signoff/pilot.toml --only spec`` at commit 49ab86e, pc_ncarry_1 at 65 fF and
pc_pcarry_1 at 40 fF, each also at one pc_ninv_1 input (:doc:`cells`).

The first cut fails swing_high at ss 1.08 V -40 C and 25 C and static_current at
every point, and ngspice stops with "timestep too small" on an npn13G2 in all three
tt runs, even with the options of the swing bench. The shipped cells meet every row
at every point, before and after the redraw. The low level reads up to 0.25 % of
VDD below zero (2.7 mV at ss 125 C), which is why the bench entry lists low_pct
under ``as_printed``.

The redraw lowered the drift of both cells and the reverse VBE of pc_pinv_1 at every
point. Re-sizing, with the nMOS zone between the npn13G2, halved the drift of
pc_ninv_1 again and cut its settled current at ss from 0.43 to 0.05 uA. Three figures
are worse
than before the redraw (ee1567b), and they stand in the pending list: the reverse VBE
of pc_ninv_1 (0.113 V against 0.106 V, at tt -40 C), where X falls faster through the
wider MNK and pulls B2 below VSS through the gate-drain capacitance of the wider MPB
before MPB turns on; its low level, 0.011 % of VDD above VSS against 0.001 %; and the
settled current of pc_pinv_1 (0.141 uA against 0.119 uA, at tt 125 C). Every row
holds with a wide margin. A pc_ninv_1 with MNA and MNK both at 1.8 um evaluated
25 ps sooner at 25 fF (``make targets`` at commits 3c7307e and bc3a713) but
drifted 8.9 % at tt 125 C, against 10 % allowed (``signoff sim signoff/pilot.toml
swing --corner tt --at temp=125`` at commit 3c7307e, with the bench of that commit):
the A input of the pc_ninv_1 that loads the hold copy evaluates
while the copy holds its high, and its wide MNA couples the fall of its inner nodes
back onto the held Y. MNA at 0.6 um with MNK at 2.4 um keeps the edge and the drift
down.

Cold precharge
~~~~~~~~~~~~~~

The first cut's extracted pc_ninv_1 fails its precharge at ss 1.08 V -40 C, where
its schematic passes. The same run with the 3.09 fF between B1 and F deleted from the
netlist reads 45.6 %, so that capacitance is not the cause. With the length of MNE
set to 2 um it reads 86.4 %: MPU fights MNE while F is still high, and in the cold
the threshold of the feedback inverter is high and Q1 lifts Y by little. The shipped
cell has the weaker MNE and a wider MPU, and its layout no longer runs F beside B1
(0.003 fF).

Hand checks
-----------

**Reverse VBE.** In level_high the paper's MN1 holds B1 at VSS while MPU holds Y at
VDD, so the reverse bias of Q1 is VDD itself: 1.20 V at tt 1.20 V 25 C. The corner
run reads 1.225 V, 2 % above.

**Drift.** At the falling CK edge the held high of pc_ninv_1 loses the charge that
the clock takes through its coupling, and nothing else moves in 100 ps. In the
netlist that ``signoff extract`` writes, CK couples 0.488 fF onto Y of the cell and
0.992 fF onto A of the pc_ninv_1 that loads it, 1.480 fF in all.
``benches/hold_step.sp`` (``make hold-step`` at commit 34c0d70) measures the
capacitance of the held node at tt 1.20 V -40 C as 22.9 fF, from its step when it
loses 1 fC. The estimate is 1.20 V x 1.480 fF / 22.9 fF = 77.6 mV (6.5 % of VDD),
against the 63.7 mV (5.31 %) that the same bench and the swing bench measure, 22 %
above it. The estimate leaves out MPE, which returns charge during the edge.

Levels past the rails
---------------------

``benches/rails.sp`` (``make rails`` at commit 34c0d70) prints the largest excursion
of every net of both extracted cells past either rail at tt 1.20 V -40 C, where the
cells ran furthest past them. The largest is B1 of pc_ninv_1, 382 mV above VDD at
the start of precharge and more than 0.2 V above it for 183 ps. While Y is high MN1
cannot hold B1 at Y, because an nMOS does not pass a high level, so B1 floats. The
clock edges at the end of each precharge, CKB falling and then CKBn rising, leave it
about 145 mV above VDD, and the rising CKB at the start of the next lifts it by
another 237 mV, through the 2.56 fF that CKB couples onto B1 in this layout. As a
hand check of that step, B1 carries 8.15 fF of wiring and about 3 fF of Q1's base
and of the drains of MP1 and MN1, so 1.20 V x 2.56 fF / 11.2 fF = 274 mV, 16 % above
the simulated step. The excursion forward biases the base-collector junction of Q1
and the drain of MP1. Every other net stays within 0.28 V of its rails: B1 of
pc_pinv_1 goes 277 mV below VSS, n1 of pc_ninv_1 209 mV below VSS, n1 of pc_pinv_1
190 mV above VDD, X 143 mV below VSS, and Y 102 mV above VDD and 83 mV below VSS. A
junction forward biased by under 0.4 V for under 0.2 ns passes far less charge than
the tens of femtocoulombs that the cells switch, so none of these matters to the
levels, which the swing rows judge on the same netlists. The coupling of the clocks
onto B1 is far past the clock budget of the dynamic-cell layout, which is pending.
