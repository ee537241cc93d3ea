Edges against load
==================

Each dynamic inverter drives its output with two npn13G2. Q2 pulls Y down from its
base, which the cell charges with full gate drive, so the falling edge of the
N-cell's evaluation and of the P-cell's predischarge is a bipolar edge. Q1 is an
emitter follower and lifts Y only to about VDD - VBE. A pMOS carries the rest of the
rising edge: MPU in the N-cell's precharge, MPY with its clocked foot MPK in the
P-cell's evaluation. At 1.2 V the npn13G2 can therefore pay only on the falling
edges.

Edges and restore
-----------------

``benches/loads.sp`` drives the extracted pc_ninv_1 and pc_pinv_1 at tt, 1.2 V and
25 C with the project's clocks (100 ps edges, 0.2 ns gaps, 5 ns phases), with A set
in the middle of the first precharge. A switches the N-cell's output (A = 1) and the
P-cell's (A = 0) in the evaluation that follows, and the next precharge or
predischarge restores it. Every phase is long enough for the 300 fF load. A point
that misses its level within its phase reads "failed" or "late" and fails ``make
loads``. The kit cells, extracted by ``signoff extract`` in the same way, are
switched by CK itself: sg13g2_nand2_1 on input B (the foot nMOS, where the N-cell
has its clock) with A at VDD, sg13g2_nor2_1 on input A with B at VSS.

.. list-table:: Delays in ps at tt 1.2 V 25 C, extracted netlists
   :header-rows: 1

   * - Edge
     - 10 fF
     - 25 fF
     - 50 fF
     - 100 fF
     - 300 fF
   * - pc_ninv_1 evaluation, CK to Y 50 % (falling)
     - 556
     - 563
     - 573
     - 588
     - 631
   * - pc_ninv_1, CK to Y 5 %
     - 598
     - 609
     - 624
     - 654
     - 751
   * - pc_ninv_1 restore, CKB to Y 95 %
     - 756
     - 962
     - 1299
     - 1924
     - 3891
   * - sg13g2_nand2_1 fall
     - 90
     - 152
     - 253
     - 457
     - 1269
   * - sg13g2_nand2_1 rise
     - 74
     - 116
     - 185
     - 323
     - 870
   * - pc_pinv_1 evaluation, CK to Y 50 % (rising)
     - 327
     - 382
     - 470
     - 637
     - 1234
   * - pc_pinv_1, CK to Y 95 %
     - 602
     - 717
     - 914
     - 1314
     - 2859
   * - pc_pinv_1 restore, CKB to Y 5 %
     - 450
     - 547
     - 705
     - 1012
     - 2210
   * - sg13g2_nor2_1 rise
     - 109
     - 195
     - 339
     - 626
     - 1773
   * - sg13g2_nor2_1 fall
     - 67
     - 100
     - 155
     - 265
     - 703
   * - sg13g2_inv_1 fall
     - 63
     - 97
     - 151
     - 261
     - 699
   * - sg13g2_inv_1 rise
     - 69
     - 110
     - 179
     - 317
     - 868

Run: ``make loads`` at commit ae65bb3 (ngspice-45, one thread, 30 s with the cell
build and both extractions). Kit delays are from input 50 % to Y 50 % with a 100 ps
input edge. The same bench with ``.tran 2p {tend} 0 2p`` moves no delay by more than
0.4 %.

The N-cell's evaluation through Q2 grows by 0.26 ps/fF, against 4.1 ps/fF for the
fall of sg13g2_nand2_1. Its intercept of about 550 ps lies inside the cell, in the
chain from CK through X and B2 to Q2, so the kit cell is faster up to about 130 fF,
and the N-cell is twice as fast at 300 fF (630 ps against 1269 ps). The plan's
targets for this edge (142 ps at 25 fF, 186 ps at 300 fF) are not met. The P-cell's
predischarge does not behave this way. Its Q2 takes its base from Y and stops near
VBE, and MNC carries the rest, so the restore grows from 450 ps at 10 fF to 2210 ps
at 300 fF, slower than the nor2 fall at every load.

The rising edges show where the npn13G2 does not pay. At 300 fF Q1 reaches a peak of
517 uA in the N-cell's precharge, but its current has fallen to a tenth of that when
Y is at 0.43 V, and MPU (0.6 um) carries Y the rest of the way. The N-cell's restore
grows by 10.8 ps/fF and takes 3.9 ns at 300 fF, 4.5 times the nand2 rise. In the
P-cell's evaluation Q1 peaks at 80 uA and stops at 0.31 V, below the 50 % point, so
that edge is a pMOS edge. It is faster than the nor2 rise above about 105 fF only
because its pMOS path is wider (2.4 um and 1.8 um in series, against two devices of
1.12 um).

Hand estimate
-------------

The P-cell's evaluation at 300 fF is checked against C dV / I. A DC sweep in the
same run of MPK and MPY in series, at the sizes of the schematic of pc_pinv_1 (3.6 um
and 1.8 um) with both gates at VSS, gives a mean current of 225.6 uA while Y moves
from 0 V to 0.6 V, so 300 fF x 0.6 V / 225.6 uA = 798 ps. The local clock inverter
turns MPK on 52 ps after CK crosses 50 %, which brings the estimate to 850 ps against
the 856 ps that the same run simulates, 0.6 % short. The estimate leaves out the
capacitance of Y inside the cell (15.7 fF of wiring in the extracted netlist, 5 % of
the load) and MNH, which works against the edge until F falls, and also the current
of Q1, which helps the edge until Y reaches 0.32 V. It is close enough to catch a
factor of 2 in the simulated delay.

Run: ``make loads`` at commit 4b6e5e5, its ``hand`` line and the pc_pinv_1 row at
300 fF, on the re-sized cells. The table above is of the cells before re-sizing, on
which the same estimate, with MPK at 2.4 um, gave 1046 ps against the 1234 ps
simulated, 15 % short.

Crowbar through Q1 and Q2
-------------------------

``benches/crowbar.sp`` measures the charge that passes through Q1 and Q2 together in
one 10 ns cycle of pc_ninv_1 at tt, 1.2 V, 25 C and 25 fF, with the clocks of the
swing bench and A = 1, so that Y falls in every evaluation and is restored in every
precharge. The cycle starts in the middle of the gap before CKB rises. The shared
current is the lesser of the two collector currents, taken as zero where either is
negative. Current that passes from VDD through Q1 and on through Q2 can be no larger
than either collector current, and the base currents take other paths, so this is
the largest through current that the two devices allow. Q1's emitter current would
add its base current, which reaches Y from B1 and not from VDD through Q1's
collector.

The first cut is the schematic of pc_ninv_1 at commit 4f23266, copied as
``first_cut_ninv`` into ``benches/first_cut_ninv.spice``. Its extracted netlist is
made from the layout generator of that commit.

.. list-table:: Shared charge of one cycle with A = 1, tt 1.2 V 25 C, 25 fF, 1 ps largest step
   :header-rows: 1

   * - Netlist
     - Charge (fC)
     - In precharge (fC)
     - In evaluation (fC)
     - Peak (uA)
     - Peak at
     - Width at a tenth (ps)
   * - first cut, schematic
     - 0.98
     - 0.52
     - 0.46
     - 6.7
     - CKB + 152 ps
     - 123
   * - pc_ninv_1, schematic
     - 0.57
     - 0.08
     - 0.49
     - 9.8
     - CK + 268 ps
     - 102
   * - first cut, extracted
     - 5.74
     - 0.54
     - 5.19
     - 198
     - CK + 510 ps
     - 43
   * - pc_ninv_1, extracted
     - 0.70
     - 0.01
     - 0.69
     - 18
     - CK + 593 ps
     - 92

Runs, at commit 873873a:

.. code-block:: sh

   # the shipped cell's extracted netlist, then the first cut's
   make extract
   mkdir -p build/loads/first_cut
   git archive 4f23266 | tar -x -C build/loads/first_cut
   (cd build/loads/first_cut && ../../../.venv/bin/python -m pilot.layout.build --out build/gds pc_ninv_1 \
       && signoff extract signoff/pilot.toml pc_ninv_1 --to extracted)
   sed -e 's/^\.subckt pc_ninv_1 /.subckt first_cut_ninv /' -e 's/^\.ends pc_ninv_1/.ends first_cut_ninv/' \
       build/loads/first_cut/extracted/pc_ninv_1.spice > build/loads/first_cut/first_cut_ninv.spice

   # run folders
   for run in crowbar_1ps crowbar_all_ext_1ps; do
       mkdir -p build/loads/$run
       cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/loads/$run/
       echo "set num_threads=1" >> build/loads/$run/.spiceinit
   done

   # schematics, 1 ps (57 s)
   sed 's/^\.tran 5p 30.5n 0 10p/.tran 1p 30.5n 0 1p/' benches/crowbar.sp > build/loads/crowbar_1ps/crowbar.sp
   HOME=$PWD/build/loads/crowbar_1ps PDK=ihp-sg13g2 ngspice -b build/loads/crowbar_1ps/crowbar.sp

   # extracted netlists, 1 ps (54 s)
   sed -e 's#^\.include cells/pc_ninv_1.spice#.include build/extracted/pc_ninv_1.spice#' \
       -e 's#^\.include benches/first_cut_ninv.spice#.include build/loads/first_cut/first_cut_ninv.spice#' \
       -e 's/^\.tran 5p 30.5n 0 10p/.tran 1p 30.5n 0 1p/' \
       benches/crowbar.sp > build/loads/crowbar_all_ext_1ps/crowbar.sp
   HOME=$PWD/build/loads/crowbar_all_ext_1ps PDK=ihp-sg13g2 ngspice -b build/loads/crowbar_all_ext_1ps/crowbar.sp

A cycle that leaves Y high (A = 0) passes at most 0.009 fC in every row.

On the extracted netlists the crowbar flows at the evaluation edge, as Y reaches the
bottom of its fall. MN1 empties B1 into Y, so B1 follows Y only as fast as MN1 can
discharge it, and when Q2 pulls Y down quickly B1 lags far enough behind to turn Q1
on. The first cut's 198 uA and 5.74 fC agree with the figures measured on the landed
inverters (about 190 uA, 5.6 fC to 6.1 fC). Ending the base drive of Q2 once Y has
fallen removes the part at the CKB edge, where the first cut still drove B2 when Q1
turned on (0.54 fC down to 0.01 fC extracted). With MN1 of the first cut's width
(0.3 um, the same runs at commit c622d3d) the part at the CK edge still came to 124
uA and 3.07 fC. MN1 is therefore 1.2 um wide in the shipped cell, which brings it to
18 uA and 0.69 fC, 0.8 fJ from VDD in each switching cycle against the 36 fJ that
charging 25 fF to VDD draws. On the schematics, whose B1 carries no wiring, the
evaluation part is 0.46 fC in the first cut and 0.49 fC in the shipped cell. As a
hand check of the integral, a triangle with the first cut's extracted peak (198 uA)
and a base of 43 ps / 0.9 (its width at a tenth of the peak) holds 4.7 fC, 9 % under
the 5.19 fC of the evaluation part.

The bench itself runs at the project's 10 ps largest step, where it takes 11 s.
There the shipped cell's charges stay within 5 % of the table (0.571 fC on the
schematic, 0.665 fC extracted, with a 15.6 uA peak), but the first cut's crowbar at
the CKB edge is not settled: its schematic reads 1.67 fC with a 74.5 uA peak, and
its extracted netlist stops with "timestep too small" on Q2, which the bench reports
as a failed run. The table therefore gives the 1 ps runs.
