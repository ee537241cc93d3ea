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
       from VDD gated by X, drives the base of Q2. The sizing bench at ss 1.08 V
       gives a delay of 417 ps at -40 C and 375 ps at 125 C on the schematic.
     - ``benches/size_inverters.sp`` at tt (run); the swing bench at six corner and
       temperature points (open).
   * - 2
     - The feedback window is inverted at 1.2 V and in the cold.
     - The emitter follower stops at 0.36 V at ss 1.08 V -40 C, below both inverter
       thresholds.
     - high
     - A device with full gate drive carries each level: MPU (pMOS, gate CKBn)
       precharges Y in pc_ninv_1, MPY (pMOS, gate A) lifts Y in pc_pinv_1 while it
       evaluates, and MPC pulls it down during predischarge. An nMOS in place of
       MPU left Y at 21.6 % of VDD after precharge at ss 1.08 V -40 C, so MPU is a
       pMOS. The paper's circuit itself is measured by the study.
     - sizing bench (run); swing bench with the paper's variant (open).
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
     - pc_pinv_1 has MPC and drives the base of Q2 from CKBn through MP2, so Q2
       saturates. The sizing bench reads -30 mV after predischarge at tt.
     - sizing bench (run); swing bench on pc_pinv_1 and both cut-contact faults
       (open).
   * - 5
     - Q1's emitter-base junction is reverse biased past BVEBO while an N-cell holds
       Y high.
     - 1.09 V at tt for the whole phase, against a minimum BVEBO of 1.0 V.
     - high
     - MN1 empties the base of Q1 into Y. The sizing bench reads at most 0.087 V of
       reverse bias on any npn13G2 at tt and 0.095 V at ss.
     - sizing bench (run); npn_reverse_vbe row and its measurement (open).
   * - 6
     - The CK edge couples through Q1's base-emitter capacitance into a floating Y,
       and coupling had no limit.
     - 0.114 V step at ss, 10 fF.
     - high
     - Emptying B1 into Y, MPK as keeper on X, and the feedback pair MPE and MNE as
       keeper on Y. The sizing bench gives a drift of the held levels of at most
       0.23 % of VDD at tt, 25 fF.
     - hold row at the load of one pc_ninv_1 input, coupling measurement, router
       fault (open).
   * - 7
     - The swing rows were written by phase.
     - A correct pc_pinv_1 fails them.
     - medium
     - The locked rows are written by level.
     - swing bench on all four dynamic cells (open).
   * - 8
     - A P-cell's input rises in the gap after CK falls, and a combinational Liberty
       function misstates what the cell holds.
     - G1 = 0, P1 = 1 gives C2 = 0 once CB1 precharges in the gap.
     - medium
     - Every dynamic cell precharges only while CKB is high and holds in both gaps.
       The Verilog models are latches with preset or clear, and the signoff
       configuration gives precharge and legal.
     - logic check of both dynamic cells on their extracted netlists (run, passes);
       Liberty latches (open).
   * - 9
     - The 11.34 um row fits only if the npn13G2 ring's lower side is the VSS tie.
     - A separate ring puts TRANS 0.30 short of npnG2.d.
     - medium
     - The tie is the lower side of every npn13G2 ring, at a spacing of 0.32.
     - DRC of every cell and abutment in every flip (run, passes).
   * - 10
     - The energy and delay comparisons were not like for like.
     - pc_ninv_1 at 20 um is 31 to 42 times the kit cells' area.
     - medium
     - Same outputs and loads, clock energy from the clock pins, delay at equal area
       and with area beside it, a width budget of 41 sites. The drawn cells are 43
       and 42 sites.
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
       of both cells include an input that returns during evaluation. The Liberty
       form of the rule (inputs settle before CK rises) belongs to the
       characteriser.
     - Verilog fixed; ``tests/test_verilog.py`` plants a transparent model and
       catches it. Liberty open.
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
