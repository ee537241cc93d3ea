Design review
=============

A design review of the plan came before any design work, and a second list of
cases came later from reading the plan and the specification. Each finding is
listed here with the fix that the plan or the project took, and with the test or
run that covers it. A run marked open belongs to a later step and has a row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The nMOS that feeds the base of Q2 from Y is a source follower starved by
       VBE.
     - No evaluation at tt 1.08 V 25 C, at ss 1.2 V 25 C or at ss 1.08 V -40 C.
     - high
     - In pc_ninv_1 the nMOS devices discharge an internal node X, and MPB, a pMOS
       from VDD gated by X, drives the base of Q2. The study confirms the case: after
       a full precharge the paper's evaluation evaluates only at 125 C.
     - swing bench on the extracted cells at six points, and the study's variants
       level_high and x_drive (run, passes for the shipped cell).
   * - 2
     - The feedback window is inverted at 1.2 V and in the cold.
     - The emitter follower stops at 0.36 V at ss 1.08 V -40 C, below both inverter
       thresholds.
     - high
     - A device with full gate drive carries each level: MPU (pMOS, gate CKBn)
       precharges Y in pc_ninv_1, MPY (pMOS, gate A) lifts Y in pc_pinv_1 while it
       evaluates, and MNC (nMOS, gate CKB) pulls it down during predischarge. An
       nMOS in place of MPU left Y at 21.6 % of VDD after precharge at ss 1.08 V
       -40 C, so MPU is a pMOS. The study confirms the case on the paper's circuit.
     - swing bench on the extracted cells and on the paper's variant (run).
   * - 3
     - The 4-bit chain cannot ripple within one CK-high phase, and the clock table
       did not add up.
     - Two N stages need about 7.4 ns at tt.
     - high
     - The study sets the period, at most 20 ns. The swapped-phase fault is added
       once the clean chain passes.
     - chain bench, rows chain_errors and chain_period (open).
   * - 4
     - Nothing completes the P-cell's low level.
     - Predischarge stops at 0.61 V at tt.
     - high
     - pc_pinv_1 has MNC, an nMOS gated by CKB, which carries Y to VSS once Q2
       stops. The study confirms the case on the paper's P-cell.
     - swing bench on pc_pinv_1 at six points (run, passes); both cut-feedback
       faults (run, caught by the static current and hold rows).
   * - 5
     - Q1's emitter-base junction is reverse biased past BVEBO while an N-cell holds
       Y high.
     - 1.09 V at tt for the whole phase, against a minimum BVEBO of 1.0 V.
     - high
     - MN1 empties the base of Q1 into Y. The swing bench reads at most 0.26 V of
       reverse bias on the extracted cells at six points; the paper's circuit reads
       more than 1.1 V.
     - npn_reverse_vbe row at six points (run, passes), with a hand calculation on
       the study's level_high variant.
   * - 6
     - The CK edge couples through Q1's base-emitter capacitance into a floating Y,
       and coupling had no limit.
     - 0.114 V step at ss, 10 fF.
     - high
     - Emptying B1 into Y, MPK as keeper on X, and weak keepers on Y. The swing bench
       gives a drift of at most 5.61 % of VDD on the extracted cells at the load of
       one pc_ninv_1 input, most of it CK coupling onto Y and onto the input of the
       load, which a hand estimate of the charge sharing matches within 22 %.
     - hold row at six points (run, passes); coupling measurement and router fault
       (open).
   * - 7
     - The swing rows were written by phase.
     - A correct pc_pinv_1 fails them.
     - medium
     - The locked rows are written by level.
     - swing bench on pc_ninv_1 and pc_pinv_1 (run, passes); the carry cells are not
       built yet.
   * - 8
     - A P-cell's input rises in the gap after CK falls, and a combinational Liberty
       function misstates what the cell holds.
     - G1 = 0, P1 = 1 gives C2 = 0 once CB1 precharges in the gap.
     - medium
     - Every dynamic cell precharges only while CKB is high and holds in both gaps.
       The Verilog models are latches with preset or clear, and the signoff
       configuration gives precharge and legal.
     - logic check of both dynamic cells on their extracted netlists against the
       Verilog models and the Liberty latches of both corners (run, passes).
   * - 9
     - The 11.34 um row fits only if the npn13G2 ring's lower side is the VSS tie.
     - A separate ring puts TRANS 0.30 short of npnG2.d.
     - medium
     - The tie is the lower side of every npn13G2 ring, at a spacing of 0.32.
     - DRC of every cell and abutment in every flip (run, passes); the ring
       measurement, ``make rings``, on every built cell (run, passes), with the
       fault ring_too_close (caught).
   * - 10
     - The energy and delay comparisons were not like for like.
     - pc_ninv_1 at 20 um is 31 to 42 times the kit cells' area.
     - medium
     - Same outputs and loads, clock energy from the clock pins, delay at equal area
       and with area beside it, a width budget of 41 sites. The drawn cells are 46
       sites each.
     - energy bench and its hand calculation (open); width budget (open, over).
   * - 11
     - Benches at a 2 ps largest step do not fit the CI budget.
     - 68 s against 5.5 s for eight N-cells over 80 ns.
     - low
     - Benches use a 10 to 20 ps largest step.
     - the sizing and case benches use 10 ps (run).

Second review
-------------

The second review worked from the plan and the specification alone. Each case was
run on the schematics at tt 1.2 V 25 C with a 25 fF load, except where stated.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 22 20

   * - No.
     - Case
     - Run and result
     - Fix
     - Status
   * - 1
     - A transparent latch model lets the output return when a static input falls
       back during evaluation, which the cell cannot do.
     - ``benches/case_late_input.sp``: pc_ninv_1 falls to 9.6 mV and stays there
       after A returns to 0 while CK is still high; pc_pinv_1 rises to 1.20 V and
       stays. The case holds.
     - The Verilog models move only one way while CK is high, and the logic vectors
       of both cells include an input that returns during evaluation. In Liberty the
       latch's enable is the evaluation itself (``CK & A`` for an N-cell), so the
       function keeps the evaluated level too (:doc:`liberty`).
     - Verilog and Liberty fixed; ``tests/test_verilog.py`` plants a transparent
       model and catches it, and the logic check passes on both Liberty files.
   * - 2
     - The slow Liberty file is not at the slowest condition.
     - The sizing bench at ss 1.08 V: pc_ninv_1 417 ps at -40 C and 375 ps at
       125 C, pc_pinv_1 1063 ps at -40 C and 720 ps at 125 C. The case holds.
     - A Liberty file at ss 1.08 V -40 C, named as the file for setup timing and
       for setting CK high.
     - not built yet; pending row ``plan:liberty:ss_m40``.
   * - 3
     - A static inverter between an N-cell and a P-cell on one clock pair lets the
       P-cell evaluate on the precharged level.
     - ``benches/case_static_between.sp``: the P-cell output does not rise and stay
       high, as the case expected, but it glitches to 0.32 V (27 %) and ends the
       gap at 0.106 V (8.8 %), because the glitch leaves charge on the base of Q1
       that lands on Y when CK falls. With 100 fF on the N-cell the gap level is
       12 %. The case holds, with another failure than stated.
     - The block rule is stated at the receiving pin: through any static gates,
       N-cell inputs may only rise and P-cell inputs only fall while CK is high.
     - not built yet; pending row ``plan:rule:receiving_pin``, to be checked on
       block netlists.

Review of the revised plan
--------------------------

After the first cells landed, measurements of them found a static base current,
extracted delays twice the schematic's and a cold precharge broken inside the cell.
The plan gained a static-current row and in-cell wiring and coupling targets, and
one more review read them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 22 20

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 12
     - Ending the base drive of Q2 in pc_ninv_1 turns on the keeper of X, whose gate
       was B2.
     - 7.9 to 10.4 uA through MPK against MNA and MNK for the rest of CK high.
     - No device takes its gate from a base. MPK is gated by F, so it turns off
       once Y has fallen.
     - static_current row at six points (run, passes, at most 0.44 uA).
   * - 13
     - The window of the static current included a clock edge.
     - About 3 uA in every cell whatever its circuit.
     - Each clock state is held for 2.5 ns in the swing bench and the current is
       averaged over its last 0.5 ns; the data input changes just after CKB rises.
     - static_current row (run).
   * - 14
     - The in-cell and the channel coupling limits overlapped.
     - Two 10 % aggressors reach 20 % on one node.
     - One clock budget per node: 5 % inside the cell, 2 % from the channel.
     - coupling measurement of the dynamic-cell layout (open, pending
       ``plan:layout:clock_budget``).

Cases from the measured inverters
---------------------------------

These cases came from ngspice runs of the first cut of pc_ninv_1 and pc_pinv_1
(commit 4f23266), on the schematics and on the extracted netlists. The study and the
pages :doc:`study` and :doc:`loads` hold the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 44 30

   * - No.
     - Case
     - Run and result
     - Status
   * - 1
     - Static base current: 47.8 uA in pc_ninv_1 after an evaluation that pulls Y
       low, 37.8 uA in pc_pinv_1 through every predischarge.
     - Swing bench on the first cut's extracted cells: 30 to 32 uA (N) and 25 to
       39 uA (P) at ss. The shipped cells: at most 0.44 uA at six points.
     - Fixed. pc_ninv_1 ends the drive of Q2 through MPG and MNG; pc_pinv_1 feeds
       the base of Q2 from Y, so the drive ends with Y.
   * - 2
     - Extraction doubles the delays.
     - ``make size``: CK to Y at tt 25 fF is 553 ps extracted against 234 ps on the
       schematic for pc_ninv_1 and 381 ps against 215 ps for pc_pinv_1.
     - Still open and listed (``plan:layout:delay_ratio``): the floorplan belongs to
       the dynamic-cell layout.
   * - 3
     - Cold precharge fails after extraction.
     - The first cut's extracted pc_ninv_1 reaches 44.6 % of VDD at ss 1.08 V
       -40 C; the shipped cell 99.996 % or more at every point. Deleting the 3.09 fF
       between B1 and F does not restore it (45.6 %); a weaker MNE does (86.4 % with
       MNE alone at 2 um).
     - Fixed, at another cause than stated: MPU fought MNE while F was still high.
   * - 4
     - Crowbar through Q1 and Q2, about 190 uA and 5.6 to 6.1 fC a cycle.
     - ``benches/crowbar.sp``: the first cut's extracted cell passes 5.74 fC, 198 uA
       at the evaluation edge, where B1 lags a falling Y. Ending the base drive
       removes the part at the CKB edge only (3.07 fC left); MN1 at 1.2 um brings it
       to 0.69 fC and 18 uA.
     - Fixed in the shipped cell to 0.69 fC, against 0.49 fC on its schematic.
   * - 5
     - ngspice stalls on the npn13G2.
     - The swing bench sets ``reltol=1e-4 method=gear trtol=1``, ``gmin=1e-11`` and
       ``rshunt=1e12`` and fails when its transient stops early. The shipped cells
       run at every point; the first cut's extracted cells still stop in the three
       tt runs, and x_drive stops at some sweep points of the study, each reported
       as a failed run.
     - Handled: no bench drops a point silently. The stalls of the first cut and of
       x_drive stand in the study as failed runs.
   * - 6
     - The pull-up npn13G2 does little at 1.2 V.
     - ``benches/loads.sp``: Q1's current falls to a tenth of its peak at 0.43 V
       (N) and 0.31 V (P) at 300 fF; the N-cell's evaluation through Q2 grows by
       0.26 ps/fF against 4.1 ps/fF for sg13g2_nand2_1 and is faster above about
       130 fF.
     - Answered by the study (:doc:`loads`); not a bug.
   * - 7
     - Levels past the rails.
     - ``benches/rails.sp``: B1 of pc_ninv_1 goes 382 mV above VDD for 183 ps past
       0.2 V; every other net stays within 0.28 V of its rails.
     - Answered: no junction is forward biased long enough to matter. The coupling
       behind B1's excursion is pending with the clock budget.
   * - 8
     - Clock coupling inside the cells, and the hold row at 125 C.
     - The hold row passes at 125 C with the present layout: 5.61 % (N) and 1.98 %
       (P) at ss 125 C. In the extraction CKB and CKBn carry 53 % of the wiring
       capacitance of B1 in pc_ninv_1 and 29 % of X.
     - Still open and listed (``plan:layout:clock_budget``): the measurement comes
       with the dynamic-cell layout.

Review of the static cells, the channel router and the chain
------------------------------------------------------------

After the re-sized inverters landed, the plan gained the static cells, the channel
router's rule check and net separation, the pins of pc_chain4 and the definition of
its energy per evaluation. One more review read them; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 22 20

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 19
     - Static cells at the kit's site count break npnG2.d beside a dynamic cell.
     - The TRANS of a dynamic cell lies 0.86 um inside its side, and npnG2.d asks
       1.21 um to any N+ Activ; pc_inv_1 in 3 sites would put its nMOS 1.10 um from
       the neighbour's TRANS.
     - Every N+ Activ of a static cell keeps 0.35 um from both sides (Row template,
       Static cells); static widths of 4, 6 and 7 sites, a wider cell in the pending
       list.
     - the abutment check of ``signoff run signoff/pilot.toml``, which places every
       row cell beside every other, the static cells beside both dynamic inverters,
       in every flip (run, passes).
   * - 20
     - The swapped-phase fault is refused before it can race.
     - Swapping CK and CKB of one stage breaks the same-clock-pair rule, the router
       refuses the netlist and writes no GDS, and the fault counts as no catch.
     - The rule check is a step of its own; the router draws any netlist, and the
       fault's build draws the swapped block without the check.
     - the fault entries of the chain, carried by the issue of the channel router and
       pc_chain4 (open, pending ``plan:fault:swapped_clock_phase``).
   * - 21
     - A free track was counted as separation.
     - With one empty track between them, CK puts about 63 aF/um on a carry, 3.6 fF
       over a 57 um run, 10 % of a 36 fF carry net.
     - CK and CKB take the two tracks nearest the row beside a VSS shield along the
       whole row; no clock vertical beside a dynamic vertical over the same span.
     - the coupling measurement of pc_chain4 and the router's tests and fault,
       carried by the issue of the channel router and pc_chain4 (open, pending
       ``plan:fault:router_without_separation``).
   * - 22
     - The chain's energy per evaluation counted net clock charge, which is zero over
       whole cycles.
     - Eight dynamic cells draw about 209 fJ a cycle from the clock sources between
       rising and falling edges, and about nothing net over the cycle.
     - Clock charge from each rising edge to the following falling edge, as the
       energy of a cycle of a single cell is taken (Cells, Sizing targets).
     - the energy bench of the chain with a hand calculation at one point, carried by
       the issue of the channel router and pc_chain4 (open, pending
       ``plan:block:pc_chain4``).

Cases from the landed views
---------------------------

These cases came from runs on the extracted cells and the committed views.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 22 20

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 23
     - Liberty setups and widths left outputs short of full swing at 300 fF.
     - 87.2 to 89.8 % high, 7.7 to 11.8 % low where the next phase starts.
     - Constraints found by the swing rows.
     - ``make constraint-levels`` (run, passes).
   * - 24
     - The N-cells' falling transitions at 1 and 5 fF were up to 3.4 ps late.
     - 23.45 ps in the table against 21.32 ps at a 1 ps step (tt).
     - Table points at a largest step of 5 ps.
     - ``make liberty-check``, the edge deck (run, passes).
   * - 25
     - The Characterisation page let the ss file pass for the slow bound.
     - Evaluation at ss 1.08 V -40 C is slower than the ss 125 C tables give.
     - The page says that no file bounds it yet.
     - pending row ``plan:liberty:ss_m40``.
   * - 26
     - Each Liberty file holds at its own temperature only.
     - Setups and widths miss swing rows at ss 25 C and -40 C (ss file) and tt 125 C
       (tt file).
     - The page names these points.
     - pending rows ``plan:liberty:ss_m40``, ``ss_25`` and ``tt_125``.
