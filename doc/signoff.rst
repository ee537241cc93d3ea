Sign-off
========

The library is judged by ``signoff run signoff/pilot.toml``, the sign-off command
of the machine, which the project uses as it is. Only a run whose last line is
``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that every check that
failed has a row in ``signoff/pending``, which CI prints after every run. The
pending list also holds every cell, block, fault and figure of the plan that is
not built or not met yet; no release is cut while it holds a row.

Configuration
-------------

``signoff/pilot.toml`` configures the library as kind cells on the kit
ihp-sg13g2, and includes ``signoff/pilot.limits.toml``, an exact copy of the
locked specification, whose corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C,
worst-case resistors, capacitors and bipolars).

The swing bench is the ``[[bench]]`` named swing of the locked specification. Its
low level of Y settles up to a millivolt below zero after the clock edges, so the
entry lists ``low_pct`` under ``as_printed``, which lets a negative low level stand
as printed.

Both dynamic cells carry ``precharge = "CKB"`` and ``legal = "!(CK & CKB)"``.
Under these settings the logic check's own vectors never raise CK, so each dynamic
cell lists its vectors: a precharge, both gaps, an evaluation that switches the
output and one that holds it, and an input that returns while CK is still high,
which the output must not follow. The logic check simulates the extracted
netlists on these vectors at tt and ss and compares them with the Verilog models.
It does not sample other sequences.

The static cells pc_inv_1, pc_a21oi_1 and pc_o21ai_1 each have a ``[[cell]]`` entry
whose vectors raise and lower every input once with the other inputs at each of their
combinations, so that the logic and arcs checks see every sensitising state of every
arc. Being combinational, they need no legal or precharge key. Their Verilog models
are ``[[rebuilt]]`` entries like the others.

Checks and their state
----------------------

.. list-table::
   :header-rows: 1

   * - Check
     - State
   * - lock, drc, abutment, lvs, pex, lef, original
     - pass for pc_ninv_1, pc_pinv_1 and the fill cells
   * - rebuilt
     - the committed LEF, both Liberty files and the five Verilog models equal the
       rebuilt ones
   * - logic
     - passes on the listed vectors against the Verilog models and the Liberty
       functions of both corners
   * - routed
     - passes on the block ``inv4`` (``[routed]`` names ``build/block/inv4.odb`` and
       ``build/block/inv4.gds``)
   * - liberty, arcs
     - pass for both Liberty files (``lib/``), written by ``make lib`` from the
       extracted netlists; what arcs does not simulate, and what stands in, is under
       Timing exceptions in :doc:`liberty`
   * - spec
     - swing_high, swing_low, hold, npn_reverse_vbe and static_current pass on the
       extracted cells at tt and ss, each at -40 C, 25 C and 125 C
       (``benches/swing.sp``); chain_errors and chain_period are open, with no chain
       bench yet
   * - faults
     - the feedback inverter of each dynamic cell, cut from its output by a patch
       under ``tests/faults``, is caught by the static_current and the hold rows;
       the substrate ring of Q1 in pc_ninv_1, drawn one grid step inside its
       stated spacing (``ring_too_close``), is caught by ``make rings``

``make signoff`` runs the ring measurement, ``make rings`` (:doc:`row_template`,
Guard rings), on every built cell before it calls signoff, and stops if a ring is
missing, open, of the wrong kind or closer than stated. It then runs the clock
budget, ``make coupling`` (:doc:`cells`, Clock budget), on the extracted dynamic
cells, and stops if the clock nets couple more than 5 % onto a precharged node or
a base that the pending list does not carry, or if a coupling row of the pending
list has nothing failing under it. It runs the sizing targets, ``make targets``
(:doc:`cells`, Sizing targets), which stops on a figure it cannot measure or an energy
more than 25 % from its hand calculation, and prints a missed target without stopping.
Last, it runs the second simulation of the Liberty figures that signoff does not
simulate, ``make liberty-check`` (:doc:`liberty`, Checks), which stops on a figure
beyond its tolerance, and ``make constraint-levels`` (:doc:`liberty`, Constraint
levels), which stops where a setup or pulse width of either Liberty file leaves a
dynamic output outside the swing rows at 300 fF.

``signoff run`` writes its report to ``build/signoff/pilot``, and a signoff command
empties the folder of its logs before it starts. Every ``signoff extract`` that make
runs therefore names a folder of its own with ``--out`` (``build/extract`` for the
dynamic cells, ``build/loads/extract`` and ``build/targets/extract`` for the kit
cells), so that a bench run after sign-off leaves the report in place.
``tests/test_extract_folders.py`` reads the commands of make and fails on an
extraction without such a folder.

``.ci/run`` on a clean clone of main at commit 4374840 took 10 min 32 s on 8 cores on
2026-12-20 and ended SIGNOFF OPEN with 13 checks passed and spec open (the chain
rows). Of the checks, faults took 151 s, arcs 50 s and spec 32 s.
