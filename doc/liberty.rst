Characterisation
================

``make lib`` characterises the dynamic and the static cells on the netlists that
``signoff extract`` writes and writes one Liberty file for each corner of the locked
limits:
``lib/pilot_carry_tt_1p20V_25C.lib`` (tt, 1.20 V, 25 C) and
``lib/pilot_carry_ss_1p08V_125C.lib`` (ss, 1.08 V, 125 C, worst-case resistors,
capacitors and bipolars). Each file holds at its own corner only: the ss file does not
bound the dynamic cells at ss 1.08 V 25 C or -40 C, where their evaluation and the
N-cells' precharge are slower than at 125 C, and the typical file does not bound the
P-cells' predischarge at tt 1.20 V 125 C, which is slower than at 25 C
(:doc:`design_review`, second review, case 2, and Cases from the landed views, case 26);
no file is given at those points yet (``signoff/pending``). ``make verilog`` writes the
Verilog models from the typical file. Both are committed, say in their first line which
generator wrote them, and are compared with the rebuilt ones by the ``[[rebuilt]]``
entries of the sign-off configuration. ``make views`` copies the rebuilt files over the
committed ones.

The characteriser is ``pilot/timing/characterise.py``. Each ngspice run has its own folder
under ``build/char/CORNER/CELL``, with the kit's ``.spiceinit`` and one thread, and
as many runs go at once as the machine has cores. The device models and corner
sections are those that signoff uses for the corner (``mos_``, ``res_``, ``cap_``,
``hbt_`` and ``dio_`` of the kit's corner files). Every run uses
``method=gear reltol=1e-4 trtol=7 abstol=1e-10``, the tolerances of the swing bench, at
which the npn13G2 no longer stalls ngspice in the setup searches of the re-sized
pc_ninv_1. The runs of delay and transition tables, of the dynamic and the static cells
alike, take a largest step of 5 ps (Runs and their cost); the constraint searches and
the passive edges take 20 ps, and the leakage states 1 ms. A
run that ngspice ends with an error, a measure that fails or reads as no number, a
missing netlist and an output that does not reach its level each stop the
characterisation with the run's folder in the message.

Each ngspice run is a deck of several table points of one cell at one corner,
simulated one after the other (Runs and their cost). ``make lib-diff`` compares every
figure of the rebuilt Liberty files with the committed ones
(``python3 -m pilot.timing.libdiff``, below).

The latch model
---------------

Every dynamic cell holds its output while both clocks are low, so Liberty gives it
as a latch (Cells). The latch's enable is not CK alone: an N-cell's output only
falls while CK is high, and does not rise again when A returns, so the enable is the
evaluation itself.

.. list-table::
   :header-rows: 1

   * - Cell
     - enable
     - data_in
     - restore
     - function of Y
   * - pc_ninv_1
     - ``CK & A``
     - ``!A``
     - ``preset : "CKB"``
     - ``IQ``
   * - pc_pinv_1
     - ``CK & !A``
     - ``!A``
     - ``clear : "CKB"``
     - ``IQ``

A latch with enable ``CK`` and data ``!A`` fails the logic check on the step of the
vectors where A returns while CK is high (the transistors keep the evaluated level,
the latch follows A); with the enables above, logic passes on both Liberty files and
both Verilog models.

Arcs and tables
---------------

.. list-table::
   :header-rows: 1

   * - Arc
     - Liberty
     - Output edge (N, P)
     - Run
   * - CK to Y
     - ``rising_edge``, ``non_unate``
     - fall, rise
     - precharge with A at its evaluating level, CKB falls, CK rises 3 ns later
   * - A to Y
     - ``combinational``, ``negative_unate``
     - fall, rise
     - precharge with A at the other level, CK rises, A moves 3 ns later
   * - CKB to Y, ``when "A"`` and ``when "!A"``
     - ``preset`` (``positive_unate``) or ``clear`` (``negative_unate``)
     - rise, fall
     - an evaluation, A held or returned while CK is high, CK falls, CKB rises 3 ns
       later
   * - setup and hold of A to the falling CK
     - ``setup_falling``, ``hold_falling``; ``rise_constraint`` (N), ``fall_constraint``
       (P)
     - 
     - see Constraints
   * - CK and CKB pulse widths
     - ``min_pulse_width``, ``rise_constraint``
     - 
     - see Constraints

Delay and transition tables are indexed by input slew and load:

- input slew, 20 to 80 % of a straight ramp: 0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns;
- load: 1, 5, 12, 25, 50, 100, 200 and 300 fF.

The small steps sit where the delay bends, below the cells' own output slews and at
loads of one to a few inputs. ``max_capacitance`` is the last load and
``max_transition`` the last slew. Delays run from 50 % to 50 % and slews from 20 to
80 % (the kit's thresholds). An arc's run starts from a settled state: the measured
edge comes 3 ns after the last clock edge, as in the runs that signoff's arcs check
makes.

The restore by CKB depends on the level at which A is held through it, by up to 20 %
in pc_pinv_1 at tt (99.5 ps with A low and 87.6 ps with A high at 50 ps and 12 fF,
457.3 ps and 380.6 ps at 1.6 ns and 1 fF, in the file of commit af93adf), so each
cell has one CKB arc for each level of A, with ``when`` and ``sdf_cond``, rather than
one table of the slower state.

pc_ncarry_1 has the same runs, taken in the states below. Every arc of a carry cell is
written with the ``when`` of the state that it was measured in, and with its
``sdf_cond``; the setup and hold of a data input are measured in the state of its
arc, and the widths in the state of the series pair, the slower path.

.. list-table::
   :header-rows: 1

   * - Arc to CB
     - ``when``
     - Run
   * - G
     - ``!P & !C``
     - G rises 3 ns after CK
   * - P
     - ``!G & C``
     - P rises 3 ns after CK
   * - C
     - ``!G & P``
     - C rises 3 ns after CK, the late input of the chain
   * - CK
     - ``G & !P & !C`` and ``!G & P & C``
     - CK rises with the inputs of the state held from the precharge
   * - CKB
     - ``!G & P & C`` and ``!G & !P & !C``
     - after an evaluation by the series pair, held, or by G, with G back at 0
       while CK is high

The latch of pc_ncarry_1 has the enable ``CK & (G | P & C)`` and the data
``!(G | P & C)``, with ``preset : "CKB"``. Its leakage is given in the 29 states that
legal sequences reach: precharge and a hold after it with each of the eight input
vectors, an evaluation with each vector, and a hold after each of the five
evaluations that lower CB.

pc_pcarry_1 is characterised as the mirror of pc_ncarry_1, by the same builder
(``carry`` in ``pilot/timing/characterise.py``): its arcs to C are those of the table
above with each input complemented (GB under ``PB & CB``, PB under ``GB & !CB``, CB
under ``GB & !PB``), C rises while CK is high and CKB restores it low. Its latch has
the enable ``CK & (!GB | !PB & !CB)``, the data ``!GB | !PB & !CB`` and ``clear :
"CKB"``.

Both CKB arcs are measured with the inputs held through the restore, and the vectors
of pc_pcarry_1 in ``signoff/pilot.toml`` change the inputs only in a step after CKB
has risen, so that signoff's arcs check simulates the same. With the inputs changed in
the same step as CKB (the vectors before commit 4b3ce13), the check read the restore
after an evaluation by the pair up to 20 % slower than the tables of ``GB & PB & CB``
(163.2 ps against 138.3 ps at tt, 100 ps, 25 fF) and up to 17 % faster than those of
``GB & !PB & !CB`` (a fall slew of 188.4 ps against 214.1 ps at tt, 400 ps, 25 fF): PB and CB rising
with CKB turn the pairs off while C falls. In the chain, CB rises as the N stage
before it precharges, about when CKB restores C, and the tables give such a restore
only within the spread just stated. The arc under ``GB & PB & CB`` is not simulated by
signoff, since no allowed sequence reaches it: C is high only after an input has
fallen, and an input rises again only while CKB is high.

Constraints
-----------

Each constraint is found by a search between a failing and a passing bound, on the
grid of a bisection to 5 ps (steps of 2.9 to 3.9 ps). The passing bound is also the
reference: A 6 ns before CK falls for a setup, an 8 ns (CK) or 12 ns (CKB) pulse for
a width. The search is described under Runs and their cost.

A setup or a width holds when Y is within the swing rows of its new level where the
next phase starts: at least 95 % of VDD for a high level and at most 5 % for a low
one, 0.2 ns after the 50 % point of the clock edge that ends the phase (the plan's
gap, between the 50 % points of the two clocks). Y must also come within 10 % of VDD
of that level no later than 1.1 times the time that the reference takes, and stay
there to the end of the run.

- Setup of A to the falling CK, at 300 fF: A may arrive this long before CK falls.
  A's edge comes 3 ns after CK has risen, as in the arcs, and CK falls the setup
  after it.
- Hold of A to the falling CK, at 1 fF: A may arrive this long after CK falls (a
  negative hold: before it) and leave the held level within 10 % of VDD of its rail.
  Only a move toward the other rail counts; A's edge couples Y of pc_pinv_1 up to
  0.14 V below VSS, which is no loss of the level.
- Width of CK high, at 300 fF: the shortest pulse that evaluates the cell. The
  reference's time runs from CK's 50 % point.
- Width of CKB high, at 300 fF, from the evaluated level: the same for the restore.

A width that already works at the failing bound is given as the shortest pulse that
its two ramps allow, the whole ramp (slew / 0.6) and 1 ps. Setups and widths are
taken at the largest load and holds at the smallest, so that each holds at every load
of the tables. Tables run over constrained and related slews of 0.02, 0.15 and 0.6 ns.

At 300 fF the clock edge that ends a phase also ends the strong drive of Y: MPK of a
P-cell's evaluation, and the restore of every cell. The keepers (MPE toward VDD, MNH
of the P-cells toward VSS) then move Y over nanoseconds, so the level where the next
phase starts, not the arrival, sets most constraints. In ``make liberty-check`` at commit
1edb2ab the copies 10 % short of the setups and widths of pc_ninv_1, pc_ncarry_1 and
pc_pcarry_1 met both 10 % levels in eight of nine cases and failed on this level
alone (Checks). The figures at the table point of 150 ps, from ``make lib`` at commit
1edb2ab:

.. list-table::
   :header-rows: 1

   * - Cell
     - Setups, tt
     - CK, CKB width, tt
     - Setups, ss
     - CK, CKB width, ss
   * - pc_ninv_1
     - A 175.8 ps
     - 251.0 ps, 1801.8 ps
     - A 322.8 ps
     - 293.0 ps, 2742.2 ps
   * - pc_pinv_1
     - A 2065.9 ps
     - 2113.3 ps, 1523.4 ps
     - A 3166.5 ps
     - 3250.0 ps, 2452.2 ps
   * - pc_ncarry_1
     - G 186.0 ps, P 168.9 ps, C 168.9 ps
     - 251.0 ps, 1810.6 ps
     - G 339.8 ps, P 322.8 ps, C 315.9 ps
     - 332.0 ps, 2759.8 ps
   * - pc_pcarry_1
     - GB 2171.9 ps, PB 2171.9 ps, CB 2161.6 ps
     - 2285.2 ps, 1602.5 ps
     - GB 3327.2 ps, PB 3330.6 ps, CB 3316.9 ps
     - 3507.8 ps, 2578.1 ps

The CK widths of the N-cells at tt are the floor of their ramps (251 ps). The P-cells'
setups and CK widths, about 2.1 ns at tt and 3.3 ns at ss, are the time that their
evaluation takes to lift 300 fF to 95 % of VDD; a smaller load needs less, which the
tables do not give, since they are indexed by slew alone.

Capacitance, energy and leakage
-------------------------------

- Pin capacitance is charge over swing: the charge that the input's source gives over
  its ramp and 0.5 ns, divided by VDD, for every edge of the pin that the runs make at
  a slew of 0.1 ns. ``rise_capacitance`` and ``fall_capacitance`` are the means of
  each edge, with their ranges; ``capacitance`` is the mean of the two.
- Internal energy of an output arc is the energy that VDD gives from the start of the
  input ramp until the output has settled (3 ns and 40 ns per pF of load), less the
  supply's current at the end of that window times its length, less the load's C VDD²
  where the edge charges it from VDD.
- Internal energy of an input edge that leaves Y where it is (``internal_power`` of
  the pin, with its state in ``when``) is counted over the ramp and 1 ns, less the
  current of the 0.3 ns before the edge, which follows 3 ns without an edge. Such an
  edge mostly moves charge through the wiring capacitance, so a rising edge can give
  energy back to the supply.
- Leakage is the power that all sources give after the state has been held for
  100 ms, when no floating node moves any more. The states are those that legal
  sequences reach: precharge with either A, evaluation with either A, a hold after
  precharge with either A and a hold after an evaluation. ``cell_leakage_power`` is
  their mean.

Static cells
------------

pc_inv_1, pc_a21oi_1 and pc_o21ai_1 are combinational in Liberty. Y has the cell's
``function``, and each input has one ``combinational``, ``negative_unate`` arc for each
state of the other inputs in which Y follows it. Every arc is measured in its state and
written with that state as ``when`` and as ``sdf_cond``. The characteriser finds the
states from the function (``Static`` in ``pilot/timing/characterise.py``) and refuses a
function with an input that Y never follows or that Y rises with.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc to Y
     - ``when``
   * - pc_inv_1
     - A
     - none
   * - pc_a21oi_1
     - A1
     - ``A2 & !B1``
   * -
     - A2
     - ``A1 & !B1``
   * -
     - B1
     - ``!A1 & !A2``, ``!A1 & A2``, ``A1 & !A2``
   * - pc_o21ai_1
     - A1
     - ``!A2 & B1``
   * -
     - A2
     - ``!A1 & B1``
   * -
     - B1
     - ``!A1 & A2``, ``A1 & !A2``, ``A1 & A2``

Each state of B1 is characterised because the states differ in one edge or the
other, by which of the parallel pair conducts. The delays below are those of the
Liberty files that ``make lib`` wrote on the layouts of commit 664493d, at 100 ps and
25 fF (the committed files).

.. list-table::
   :header-rows: 1

   * - Arc
     - ``when``
     - Y rise, tt
     - Y fall, tt
     - Y rise, ss
     - Y fall, ss
   * - pc_inv_1 A
     -
     - 126.1 ps
     - 112.0 ps
     - 175.8 ps
     - 158.2 ps
   * - pc_a21oi_1 A1
     - ``A2 & !B1``
     - 237.0 ps
     - 184.5 ps
     - 357.0 ps
     - 282.6 ps
   * - pc_a21oi_1 A2
     - ``A1 & !B1``
     - 241.6 ps
     - 185.1 ps
     - 363.5 ps
     - 286.4 ps
   * - pc_a21oi_1 B1
     - ``!A1 & !A2``
     - 181.3 ps
     - 120.4 ps
     - 266.6 ps
     - 172.7 ps
   * - pc_a21oi_1 B1
     - ``!A1 & A2``
     - 228.5 ps
     - 120.7 ps
     - 343.9 ps
     - 173.1 ps
   * - pc_a21oi_1 B1
     - ``A1 & !A2``
     - 236.1 ps
     - 120.9 ps
     - 355.5 ps
     - 173.4 ps
   * - pc_o21ai_1 A1
     - ``!A2 & B1``
     - 285.7 ps
     - 188.8 ps
     - 426.3 ps
     - 294.6 ps
   * - pc_o21ai_1 A2
     - ``!A1 & B1``
     - 284.4 ps
     - 185.3 ps
     - 421.7 ps
     - 288.9 ps
   * - pc_o21ai_1 B1
     - ``!A1 & A2``
     - 160.1 ps
     - 181.5 ps
     - 225.9 ps
     - 281.5 ps
   * - pc_o21ai_1 B1
     - ``A1 & !A2``
     - 160.7 ps
     - 188.5 ps
     - 226.6 ps
     - 293.1 ps
   * - pc_o21ai_1 B1
     - ``A1 & A2``
     - 159.5 ps
     - 149.7 ps
     - 225.2 ps
     - 225.5 ps

B1 of pc_a21oi_1 raises Y up to 23 % sooner with both A inputs low, when both pMOS of
the pair conduct, and B1 of pc_o21ai_1 lowers it up to 21 % sooner with both high,
when both nMOS of the pair conduct. B1 also has an arc without ``when``, for tools that read no
condition: at each point and output edge it holds the delay and transition of the
state with the longest delay. signoff's arcs check takes the delay of an arc as that
of the slowest state that its ``when`` allows, which for this arc is every state of
B1.

Runs
~~~~

A table point is two copies, one for each output edge. Each copy starts from the
operating point with the other inputs at the levels of its state, and the input moves
at 1 ns, up for a falling Y and down for a rising Y. Its window runs from the start of
the ramp until 3 ns and 40 ns per pF after the ramp's end. The delay, the transition,
the internal energy and the input's charge are read as for the arcs of the dynamic
cells. A deck holds one arc at one slew: both edges at the eight loads, 16 copies.
The leakage of every input vector shares one deck.

The largest step is 5 ps, as for the dynamic cells. At 1 fF and slews up to 100 ps
the transitions at tt are 16 to 105 ps, and at a step of 20 ps they came out up to
6.5 ps (18 %) away from a run at a 1 ps step and ``trtol=1``, where signoff's arcs check
allows 5 % or 2 ps. At 5 ps they
lie within 0.6 ps of it, and the delays within 0.4 ps. These figures come from
pc_inv_1, A1 of pc_a21oi_1 and B1 of pc_o21ai_1 (state ``A1 & A2``) at tt, slews of 20,
100 and 400 ps and every load, in a run outside the repository.

``make lib`` on the layouts of commit 664493d made 160 runs of the static cells at
both corners, 154 of arcs and 6 of leakage, with 2,500 copies and 678 s of run time
over its jobs; the whole library took 598 s on 8 jobs, the machine otherwise idle.
Earlier, on layouts with the strips against the ties, the static cells alone took
151 s on four jobs (a run outside make at commit 94eff70).

Capacitance, energy and leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Pin capacitance is charge over swing, from the input's edges in the copies at a
  slew of 100 ps and a load of 5 fF, over every state of the pin: ``rise_capacitance``
  from the rising input and ``fall_capacitance`` from the falling one. Y moves against
  the input in every such copy, so the charge holds the input's coupling to Y twice.
  B1 of pc_a21oi_1 has 7.28 fF at tt against 5.39 fF for A1; its coupling to Y in the
  extracted netlist counts twice.
- Internal energy is that of the dynamic cells' arcs (Capacitance, energy and
  leakage), with ``rise_power`` and ``fall_power`` in one ``internal_power`` group for
  each measured arc (the arc of B1 without ``when`` has none). A falling Y takes little from VDD, so ``fall_power`` lies between -2.2 fJ and
  4.2 fJ at tt, against 9 to 18 fJ for ``rise_power`` at 100 ps and 25 fF. It is
  negative where the input's edge couples charge back into the supply (B1 of
  pc_a21oi_1 under ``!A1 & !A2``: -0.99 fJ at tt, 100 ps and 25 fF).
- Leakage is given for every input vector, two for pc_inv_1 and eight for the others,
  each held for 100 ms as the states of the dynamic cells are, and
  ``cell_leakage_power`` is their mean: at tt 58.0 pW, 104.7 pW and 116.8 pW, at ss
  303.5 pW, 433.8 pW and 488.0 pW.

Verilog models
--------------

``python3 -m pilot.timing.verilog LIB OUTDIR`` writes one module a cell from a Liberty file.
A dynamic cell becomes the latch of its Liberty group, and its ``specify`` block
holds the tables read at an input slew of 75 ps (the clock edge of the plan, 100 ps
from 10 to 90 %) and a load of 25 fF, by bilinear interpolation. A point outside a
table's grid stops the generator; no table is extrapolated. An arc with one output
edge gives that edge's delay for both of the path's delays. The fill cells become
empty modules.

A static cell becomes a continuous assignment of its function, with one path for each
timing group, its ``cell_rise`` and ``cell_fall`` read at the same point. An arc with a
``when`` becomes an ``if`` path, and the arc of B1 without one its ``ifnone`` path.

Timing exceptions
-----------------

signoff's arcs check simulates the CK and CKB arcs at a grid point and at the bends of
each table, the pin capacitances, three leakage states and the pin energies that its
sequences reach. Its run on the files of commit d18c55a notes what it did not
simulate:

.. list-table::
   :header-rows: 1

   * - Not simulated by signoff
     - Why, as signoff notes it
     - What stands in
   * - setup, hold and the widths of CK and CKB, both cells
     - "constraints were not simulated, which takes a Liberty function that is read
       here, and no vectors": the cells carry their own logic vectors
     - ``make liberty-check`` (below), at one grid point of pc_ninv_1, pc_ncarry_1 and
       pc_pcarry_1 at tt, and ``make constraint-levels``, every setup and width at
       150 ps of the four dynamic cells at both corners, against the swing rows
   * - A to Y of both cells
     - no allowed input sequence shows them
     - ``make liberty-check``: the delay and the energy of pc_ninv_1's arc at one point,
       and its delay and fall transition at the smallest slew and load
   * - CKB to Y with A high (pc_ninv_1) and with A low (pc_pinv_1)
     - no allowed input sequence shows them (the pc_pinv_1 arc is the "1 more" of the
       note; the items that passed name every other arc)
     - the same runs as the other level of A, which signoff matches
   * - energy of Y's arcs, both cells; pin energy of A (both) and of CKB (pc_ninv_1)
     - no allowed input sequence shows them
     - ``make liberty-check``: the energy of pc_ninv_1's A arc
   * - leakage of pc_ninv_1 in the states that a DC operating point loses
     - the operating point does not keep the held state
     - none: the 100 ms hold is the project's own definition (Capacitance, energy and
       leakage); in the states that signoff compares, the two agree
   * - internal energy of each arc of the static cells
     - signoff compares each pin's rise and fall energy together, within a factor of
       1.35 (``signoff help models``, arcs)
     - ``make liberty-check``: both edges of A1 of pc_a21oi_1 under ``A2 & !B1``

Two further limits of the tables:

- The arcs start from a settled cell. At the plan's 0.2 ns gap, CK rises while the
  cell still settles from the precharge, and CK to Y is slower: pc_ninv_1 590 ps
  against 568 ps (tt, 100 ps, 100 fF), 948 ps against 890 ps (ss, 20 ps, 100 fF),
  pc_pinv_1 364 ps against 355 ps (tt, 20 ps, 25 fF). These come from the
  characteriser's CK arc run with its wait set to 0.2 ns and to 14 ns, a run outside
  the repository. A chain that uses the plan's gaps needs up to 7 % on CK to Y,
  within the 20 % that the plan adds to CK high.
- Inputs are monotonic while CK is high (Clocking). The tables hold no arc for an
  input that returns during evaluation; the cell keeps its evaluated level, as the
  latch's enable says.

Runs and their cost
-------------------

Reading the kit's model sections (the ``.lib`` sections of the corner files) takes
about 0.3 s of every ngspice run, where the OSDI models that ``.spiceinit`` loads take
0.01 s. A deck therefore holds several table points of one cell at one corner, and
its control section simulates them one after the other: before each point's
transient, ``alter`` gives the PWL sources of A, CK and CKB the point's waves and the
load its value. Every transient starts from its own operating point, and each point's
measures carry its index, so that delays, energies and pin charges are read back to
the point that made them. A point whose measure is missing or fails fails the whole
deck, with the deck's folder in the message.

.. list-table::
   :header-rows: 1

   * - Deck
     - Points, simulated in turn
   * - an arc at one input slew
     - the eight loads
   * - the passive edges of one pin in one state
     - the seven slews
   * - leakage
     - the seven states
   * - one step of the constraint searches of a kind
     - one trial of every table point still searching

Copies of the cell side by side in one deck, each with its own sources, were tried
first and dropped. The eight loads of pc_ninv_1's A arc at tt took 3.1 to 4.9 s of
analysis as one matrix, against 2.6 s for the eight points in runs of their own, two
runs at a time on two cores, and their delays and transitions moved by up to 3.2 %
where the copies shared time points. Simulated in turn, the same points give the
figures of runs of their own to the last printed digit.

Constraint searches
~~~~~~~~~~~~~~~~~~~

A trial of a constraint gives a margin: how far Y lies inside the 10 % line of its
level, in volts, at the end of the run and, for setups and widths, when it is due.
The trial works where the margin is zero or more. The searches of a constraint kind
start at the table's middle point (slews of 150 ps), between the kind's bounds. The
other points then start from its value: the first step tries the two ends of the
block of 128 grid steps that holds it, and a block whose ends both work or both fail
doubles toward the side that is still open until it brackets the constraint or
reaches a bound. Inside the bracket each step tries the grid point that the ITP
method picks from the margins of the two ends (I. F. D. Oliveira and R. H. C.
Takahashi, "An enhancement of the bisection method average performance preserving
minmax optimality", ACM Transactions on Mathematical Software, 2020). For a monotonic
test the search ends on the grid point that a bisection to the same resolution ends
on, in at most one step more than a bisection of the bracket. The margin of an
N-cell setup or hold changes from working to failing within about 40 ps, where the
method has little to gain, and that of pc_pinv_1's setup changes over about 300 ps,
where it takes fewer steps.

Largest step
~~~~~~~~~~~~

The table points take a largest step of 5 ps, the constraint searches and passive
edges 20 ps. Every delay and transition of the four dynamic cells, 2,464 figures a
corner, was simulated again at a largest step of 2 ps and ``trtol=1``, by a script
outside the repository that runs the characteriser's own decks at those settings, and
compared with the files of commit af93adf and with those of commit 1edb2ab, whose table
points took 20 ps.

.. list-table::
   :header-rows: 1

   * - Files
     - Largest delay difference
     - Largest transition difference
     - Outside 5 % or 2 ps
   * - af93adf, tt
     - 1.24 ps (0.75 %)
     - 1.17 ps (1.90 %)
     - none
   * - af93adf, ss
     - 0.76 ps (0.53 %)
     - 0.62 ps (0.76 %)
     - none
   * - 1edb2ab, tt
     - 14.18 ps (3.27 %)
     - 13.71 ps (10.97 %)
     - 4 transitions
   * - 1edb2ab, ss
     - 10.40 ps (2.66 %)
     - 8.69 ps (9.61 %)
     - 49 transitions

Every transition outside the tolerance at 20 ps is a falling output of an N-cell at 1 fF
or 5 fF, 21 to 45 ps long, which the 20 ps step put 2.1 to 3.4 ps late (pc_ninv_1's CK to
Y at ss, 1.6 ns and 1 fF: 40.59 ps against 37.21 ps). The largest differences in ps, up
to 14.2 ps at 20 ps, come from the restores of pc_ncarry_1 at 300 fF, where they are
2.8 % of the delay and 1.3 % of the transition.

The step costs run time in the settled parts of each window, which the 5 ps step
samples four times as densely. ``make lib`` at commit af93adf took 559 s on 8 jobs, the
machine otherwise idle, with 4,450 s of run time over its jobs, of which the table
points of the dynamic cells took 2,346 s; at commit 1edb2ab it took 381 s, with 3,036 s
and 896 s.

Profile
~~~~~~~

``make lib`` of both inverters at both corners, with the characteriser of commit
deb0774 (one point a run) and of commit 0b2fccb (one deck a run), each in a clean
clone on cores 0 and 1 (``taskset -c 0,1``, two jobs). The runs of deb0774 were
counted by a wrapper around its ``simulate``, a script outside the repository; those
of 0b2fccb are the profile that the characteriser prints.

.. list-table::
   :header-rows: 1

   * - Kind
     - deb0774 runs
     - deb0774 s
     - 0b2fccb runs
     - 0b2fccb points
     - 0b2fccb s
   * - A arcs
     - 225
     - 135.6
     - 28
     - 224
     - 80.3
   * - CK arcs
     - 224
     - 132.1
     - 28
     - 224
     - 75.7
   * - CKB arcs
     - 448
     - 338.1
     - 56
     - 448
     - 223.1
   * - passive edges
     - 112
     - 62.5
     - 16
     - 112
     - 35.8
   * - leakage
     - 28
     - 11.3
     - 4
     - 28
     - 4.3
   * - setup
     - 504
     - 574.5
     - 88
     - 345
     - 210.2
   * - hold
     - 432
     - 277.7
     - 84
     - 347
     - 129.8
   * - CK width
     - 128
     - 105.7
     - 61
     - 93
     - 63.7
   * - CKB width
     - 192
     - 245.2
     - 84
     - 124
     - 146.9
   * - all
     - 2,293
     - 1,882.7
     - 449
     - 1,945
     - 969.8

Seconds are the wall time of each run, summed over both jobs. ``make lib`` took
954 s with deb0774 and 501 s with 0b2fccb on two cores, and 303 s and 160 s on all
eight cores of the project's machine. One of the 225 A runs of deb0774 was run again
at the next tolerances after a stall.

Within a run of deb0774, reading the models and the netlist took 0.23 to 0.37 s of
CPU time, the transient up to the measured edge 0.04 to 0.07 s, and the measured edge
and its settling window the rest, 0.21 s (passive edges) to 0.75 s (setups), in a
sample of twelve runs of each kind, each run cut once at its measured edge and once
after its netlist, by a script outside the repository. At the largest step of 20 ps
a transient's cost grows with its simulated time: the A run at 300 fF, 19.4 ns long,
has 1,013 time points. Now that the models are read once a deck, the settling
windows (3 ns and 40 ns per pF) and the 3 ns waits before each edge are most of what
remains, and they are where a further saving lies.

The two inverters at both corners take 501 s on two cores against the budget of
5 minutes, which stands in ``signoff/pending``. Each carry cell has seven output arcs
(two CK conditions, G, P and C, two CKB conditions) against four, passive edges of
three data pins and setup and hold searches for three pins; from the profile above
that is about 480 s of runs for each carry cell and corner, against 242 s for an
inverter, so the four dynamic cells of release 1 would take about 24 minutes on two
cores, against the budget of 20.

Agreement with one point a run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m pilot.timing.libdiff`` compared the Liberty files of ``make lib`` at
commit 0b2fccb with those of commit deb0774, figure by figure. At tt every delay,
transition, hold, width and leakage is the same to the printed digit. The figures
that moved:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
     - Where
     - Why
   * - setup, tt
     - 3.4 ps (0.2 %)
     - pc_pinv_1, slews 20 ps and 150 ps
     - A now follows CK by 3 ns where it used to wait up to 15 ns of CK high; one
       grid step of the search
   * - transition, ss
     - 2.2 ps (4.6 %); seven figures past 0.5 % and 0.5 ps
     - pc_ninv_1's A arc at a slew of 1.6 ns, loads of 5 to 300 fF
     - a transient that follows others in a deck takes other time points; at 5 fF
       the old run gave 43.6 ps, the new 41.6 ps, and a run at a largest step of
       1 ps and ``trtol=1`` 41.1 ps
   * - delay, ss
     - 0.46 ps (0.06 %)
     - the same arc
     - the same
   * - energy of a passive edge, tt and ss
     - 0.28 fJ (5.9 %)
     - A of pc_pinv_1, 20 ps
     - ngspice's ``meas`` command in a control section integrates a charge other than a
       ``.meas`` line of the netlist does: one fall of A gave -3.90e-15 C as a
       ``.meas`` line and -4.11e-15 C as a ``meas`` command, and -4.19e-15 C at a
       1 ps step and ``trtol=1``
   * - pin capacitance, tt and ss
     - 0.1 fF (1.0 %)
     - the range of CKB of pc_pinv_1
     - the same charges

``make liberty-check`` passes on the rebuilt typical file.

Checks
------

The second simulation is ``benches/liberty_check.sp`` (``make liberty-check``), a deck
written apart from the characteriser, on the extracted pc_ninv_1 at tt.
``python -m pilot.timing.liberty_check place`` reads its figures from the committed
``lib/pilot_carry_tt_1p20V_25C.lib`` into an include that the deck reads, and
``python -m pilot.timing.liberty_check judge`` compares what the deck prints with the same
file. ``make signoff`` runs the check, so CI repeats it on every landing and on every
rebuilt Liberty file. The deck uses the characteriser's options, ``abstol=1e-10``
included, because at the default of 1 pA the npn13G2 stalls ngspice where a late
input half-evaluates the cell.

Each figure is placed at one grid point of its table: the A to Y arc at the slew and
load nearest 100 ps and 25 fF, the setup and hold at the slew nearest 150 ps for both
pins, and each width at a slew of its own (below). Setups and widths are taken at the
largest load (``max_capacitance``) and holds at the smallest. The deck simulates the
delay and the internal energy of the A to Y arc directly. A constraint is placed
twice, moved by its tolerance toward its passing side (a longer setup or pulse, a
later hold) and toward its failing side. The first copy must work and the second must
not, by the tests of Constraints: a held level within 10 % of VDD of its rail, and for
a setup or width, Y within 5 % of VDD of its level 0.2 ns after the 50 % point of the
clock edge that ends the phase, and within 10 % by 1.1 times the time of a reference
copy and at the end. The deck's own constraint then lies within the tolerance of the
Liberty figure.

A width can only be tested where its failing copy is a real pulse, longer than its
two ramps. A width at the characteriser's floor (Constraints) has no such copy: the
copy is shorter than the floor, which is only 1 ps longer than the ramps. The
re-sized pc_ninv_1 evaluates on the shortest full CK pulse at slews of 150 ps and
600 ps, where its CK widths are the floors of 251 ps and 1001 ps. Each width is
therefore taken at its own slew, the grid slew nearest 150 ps at which the width,
less its margin, is longer than its ramps; of two slews equally near, the shorter is
taken. Both clock edges of the width's copies and of their reference run at that
slew, and the deck prints it with the other placed figures, so that a stale include
still fails. When no slew of a width's table qualifies, the check fails and gives the
width, its ramps and its margin at every slew.
On the Liberty file of commit 1edb2ab the CK widths of pc_ninv_1 and pc_ncarry_1 are
taken at 20 ps, where they are 109.4 ps and 121.1 ps, results of the search, and every
other width at 150 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - Agreement at commit 70703b1
     - Agreement at commit f96404e
   * - A to Y delay
     - 5 %
     - 0.03 %
     - 0.06 %
   * - A to Y internal energy
     - 5 %
     - 0.05 %
     - 0.03 %
   * - setup, hold, CK and CKB widths
     - 10 % of the figure, at least 15 ps
     - 5 ps
     - 2.5 ps

The agreement of the constraints comes from runs with the tolerance set to zero and
the least margin to 5 ps and to 2.5 ps. At commit 70703b1 these were runs of
``make liberty-check``: at 5 ps every copy behaved as the Liberty file says, and at
2.5 ps the copy on the failing side of every constraint still worked. At commit
f96404e, on the re-sized cells, they were runs of the deck outside make, with includes
that ``pilot.timing.liberty_check`` wrote with those settings: at both margins every copy
behaved as the Liberty file says, the CK width at 20 ps included. The Liberty figure
is the passing bound of a search with steps of 2.9 to 3.9 ps, so it lies up to one
step above the characteriser's own threshold. The deck's threshold lay 2.5 to 5 ps
below the figure at commit 70703b1 and within 2.5 ps of it at commit f96404e. Every
tolerance lies far inside a factor of 2: a constraint halved or doubled moves by 50 %
or 100 % and a hold with its sign swapped by 200 %. The least margin of 15 ps, three
times the larger agreement, applies to constraints below 150 ps, which at commit
3c7307e are the setup, the hold and the CK width. A swapped edge or sense fails as
well. The check reads the A to Y arc only as the ``cell_fall`` and ``fall_power``
tables of an arc from A and refuses it unless it is ``negative_unate``, the setup and
hold only as the ``rise_constraint`` of ``setup_falling`` and ``hold_falling``, and
the widths only as the ``rise_constraint`` of ``min_pulse_width``, so that any other
edge leaves the figure missing.

The check fails, naming the figure, both values and the tolerance, on a figure beyond
its tolerance in either direction. It also fails on a missing or unreadable Liberty
file, cell, pin, table or value, on units other than ns, V and pF or a nominal point
other than 1.2 V and 25 C, on a copy outside the characteriser's search bounds, on a
width whose failing copy is no longer than its ramps at every slew of its table, on a
figure missing, garbled or printed twice in the log, on a placed figure that the
Liberty file does not give (a stale include, the width slews included), and on any
ngspice error, failed measure or transient that stops early.

``make liberty-check`` at commit af93adf, on the committed typical file. Levels are
given where the next phase starts and when due:

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - Deck
     - Tolerance
   * - A to Y delay, 100 ps, 25 fF
     - 203.1 ps
     - 202.6 ps (-0.25 %)
     - 5 %
   * - A to Y internal energy, 100 ps, 25 fF
     - 87.9 fJ
     - 88.1 fJ (+0.16 %)
     - 5 %
   * - setup, slews 150 ps, 300 fF
     - 175.8 ps
     - at 193.4 ps Y is at 3.3 % and 5.4 % (366.1 ps after A); at 158.2 ps at 11.7 %
       and 9.7 %
     - 17.6 ps
   * - hold, slews 150 ps, 1 fF
     - -128.9 ps
     - at -113.9 ps Y's lowest is 96.5 %; at -143.9 ps it is -2.8 %
     - 15.0 ps
   * - CK width, slew 20 ps, 300 fF
     - 109.4 ps
     - at 124.4 ps Y is at 3.5 % and 5.3 % (302.9 ps after CK); at 94.4 ps at 7.1 %
       and 5.9 %
     - 15.0 ps
   * - CKB width, slew 150 ps, 300 fF
     - 1801.8 ps
     - at 1981.9 ps Y is at 96.6 % and 92.7 % (1802.8 ps after CKB); at 1621.6 ps at
       92.6 % and 92.5 %
     - 180.2 ps

Every figure lies within its tolerance. Y ends within 0.7 % of its rail in every
copy; each failing copy above fails on the level where the next phase starts.

pc_ncarry_1 is checked the same way by a deck of its own,
``benches/liberty_check_ncarry.sp``, run as a second ngspice job on the extracted
cell, with G at VSS and P at VDD, and C at VDD for the widths. It places the C to CB
arc under ``when "!G & P"`` (delay and internal energy), the setup and hold of C and
the two widths, chosen and judged as for pc_ninv_1; the judge prints one table for each
cell. ``make liberty-check`` at commit af93adf, on the committed typical file:

.. list-table::
   :header-rows: 1

   * - Figure of pc_ncarry_1
     - Liberty
     - Deck
     - Tolerance
   * - C to CB delay, 100 ps, 25 fF
     - 199.9 ps
     - 199.5 ps (-0.22 %)
     - 5 %
   * - C to CB internal energy, 100 ps, 25 fF
     - 88.4 fJ
     - 88.5 fJ (+0.05 %)
     - 5 %
   * - setup of C, slews 150 ps, 300 fF
     - 168.9 ps
     - works at 185.8 ps, not at 152.1 ps
     - 16.9 ps
   * - hold of C, slews 150 ps, 1 fF
     - -89.8 ps
     - works at -74.8 ps, not at -104.8 ps
     - 15.0 ps
   * - CK width, slew 20 ps, 300 fF
     - 121.1 ps
     - works at 136.1 ps, not at 106.1 ps
     - 15.0 ps
   * - CKB width, slew 150 ps, 300 fF
     - 1810.6 ps
     - works at 1991.6 ps, not at 1629.5 ps
     - 181.1 ps

Every figure lies within its tolerance. On the Liberty file that the characteriser
wrote from the schematic, before the layout, the CK width at 20 ps was 46.9 ps, within
its margin of its ramps of 33.3 ps at every slew of its table, and the check failed
for want of a failing copy. ``tests/test_liberty_check.py`` keeps that case as a known
miss, and a second one: a garbled figure is reported at a line number that counts
ngspice's progress lines. Nothing compares the port order of the decks' instances
with the extracted netlist's subcircuit line.

pc_pcarry_1 has a third deck, ``benches/liberty_check_pcarry.sp``, with the polarity
of a P cell. C is low after the predischarge and rises while CK is high, and CB falls
to evaluate. The deck holds GB at VDD and PB at VSS, and CB at VSS for the widths. It
places the CB to C arc under ``when "GB & !PB"``, the setup and hold of CB and the two
widths, chosen as for the N cells. The check reads the arc only from the ``cell_rise``
and ``rise_power`` tables and the setup and hold only from the ``fall_constraint``
tables, and reads the widths as for the N cells. The deck subtracts the load's C VDD²
from the energy of the rising C, as the characteriser does (Capacitance, energy and
leakage). A setup or CK width copy works when C ends within 10 % of VDD of VDD and is
there when due, a CKB width copy when C does so at VSS, and a hold copy while C's
highest stays within 10 % of VDD above VSS.

The figures below are those of ``make liberty-check`` at commit af93adf, on the
committed typical file. The setup of CB and the CK width are long because C, rising
at 300 fF, must be within 5 % of VDD 0.2 ns after CK falls, about 2.4 ns after CB's
edge: the pairs carry C past VDD - VBE, where Q1 stops, to the rail. The hold of CB is
positive: CB falling sooner than 0.35 ns after CK, before MNN and MNM have emptied n1,
still shares n1's charge with C (:doc:`cells`, pc_pcarry_1).

.. list-table::
   :header-rows: 1

   * - Figure of pc_pcarry_1
     - Liberty
     - Deck
     - Tolerance
   * - CB to C delay, 100 ps, 25 fF
     - 194.9 ps
     - 194.1 ps (-0.40 %)
     - 5 %
   * - CB to C internal energy, 100 ps, 25 fF
     - 64.1 fJ
     - 63.9 fJ (-0.38 %)
     - 5 %
   * - setup of CB, slews 150 ps, 300 fF
     - 2161.6 ps
     - works at 2377.8 ps, not at 1945.5 ps
     - 216.2 ps
   * - hold of CB, slews 150 ps, 1 fF
     - 347.7 ps
     - works at 382.4 ps, not at 312.9 ps
     - 34.8 ps
   * - CK width, slew 150 ps, 300 fF
     - 2285.2 ps
     - works at 2513.7 ps, not at 2056.6 ps
     - 228.5 ps
   * - CKB width, slew 150 ps, 300 fF
     - 1602.5 ps
     - works at 1762.8 ps, not at 1442.3 ps
     - 160.3 ps

Every figure lies within its tolerance. On the drawing of commit 77d51ea, with MNN and
MNM at 0.30 um, the hold of CB was 406.2 ps, and the deck was also run with the
tolerance set to zero and the least margin to 5 ps and to 2.5 ps, with includes that
``pilot.timing.liberty_check`` wrote with those settings: at 5 ps every copy behaved as
the Liberty file says, and at 2.5 ps so did every copy but the failing copy of the
hold, which still worked, so the deck's hold lay 2.5 to 5 ps below the figure and its
setup and widths within 2.5 ps of theirs. Those tighter runs were not repeated on the
drawing of commit 49ab86e.

The static cells have a fourth deck, ``benches/liberty_check_static.sp``, for the one
figure of theirs that signoff does not simulate on its own: the internal energy of an
arc. It simulates the arc from A1 of the extracted pc_a21oi_1 under ``when "A2 &
!B1"``, with A2 at VDD and B1 at VSS, at the grid point nearest 100 ps and 25 fF. One
copy raises A1 and one lowers it, each with its own supply and from its operating
point, at a largest step of 5 ps and ``trtol=1``. The window and the load's C VDD² of
the rising Y are those of the characteriser (Static cells). The check reads the point
from the ``rise_power`` table and both figures from the ``internal_power`` group of A1
under that ``when``, and judges each edge on its own at 5 %, so that a factor of 2 in
either fails. It fails, as the other decks do, on a missing or garbled log, figure,
table or group, on a stale include and on a copy in which Y does not cross VDD / 2.

``make liberty-check`` on the layouts of commit 664493d, on the committed typical
file:

.. list-table::
   :header-rows: 1

   * - Figure of pc_a21oi_1
     - Liberty
     - Deck
     - Tolerance
   * - A1 to Y internal energy, Y rising, ``A2 & !B1``, 100 ps, 25 fF
     - 12.02 fJ
     - 12.01 fJ (-0.03 %)
     - 5 %
   * - A1 to Y internal energy, Y falling, ``A2 & !B1``, 100 ps, 25 fF
     - 0.82 fJ
     - 0.82 fJ (+0.55 %)
     - 5 %

On the earlier layouts, with the strips against the ties, the same check read 15.07 fJ
and 0.97 fJ (commit 94eff70): the shorter escapes took a fifth off the energy.

The N-cells' falling edges are fastest at the first grid point of their tables, the
smallest slew and load, a point that signoff's arcs check does not simulate. A fifth
deck, ``benches/liberty_check_edge.sp``, simulates the A to Y arc of the extracted
pc_ninv_1 at that point of the typical file (20 ps, 1 fF) at a largest step of 1 ps and
``trtol=1``, and the check judges its delay and fall transition against the
``cell_fall`` and ``fall_transition`` tables within 5 % or 2 ps, the tolerance of
signoff's arcs check. It fails as the other decks do, and on an arc from A that is not
``negative_unate`` or lacks either table. ``make liberty-check`` at commit af93adf, on
the committed typical file:

.. list-table::
   :header-rows: 1

   * - Figure of pc_ninv_1
     - Liberty
     - Deck
     - Tolerance
   * - A to Y delay, 20 ps, 1 fF
     - 159.97 ps
     - 160.45 ps (+0.30 %)
     - 5 % or 2 ps
   * - A to Y fall transition, 20 ps, 1 fF
     - 21.71 ps
     - 21.32 ps (-1.79 %)
     - 5 % or 2 ps

The same deck at a largest step of 2 ps gives 160.38 ps and 21.35 ps. With the
characteriser's ``trtol=7`` it gives 21.71 ps at 5 ps, the table's figure, and
23.45 ps at 20 ps (runs of the deck outside make at commit af93adf).

Hand calculations:

- Pin capacitance of A of pc_ninv_1. The C lines of the extracted netlist of commit
  bc3a713 that touch A sum to 2.00 fF (0.46 fF to CK and 0.45 fF to X the largest);
  the gate of MNA, 0.60 um by 0.13 um with its overlaps at the kit's nMOS oxide of
  2.24 nm (15.4 fF/um2), adds at most 1.75 fF. The estimate, 3.75 fF, lies 38 %
  above the tt table's 2.71 fF, because it counts the full oxide where the channel of
  MNA is off in most of the states that the table averages; ``make targets``, a second
  simulation, reads 2.45 fF with A switching while CKB is high (:doc:`cells`, Sizing
  targets).
- CK to Y of pc_pinv_1 at 300 fF. The hand estimate of Edges against load (Hand
  estimate), C dV / I through MPK and MPY at the sizes of the schematic plus the delay
  of the local clock inverter, is 850 ps (``make loads`` at commit 4b6e5e5). The tt
  table of commit 8e2d30b gives 846 ps at a slew of 50 ps and 867 ps at 100 ps, so
  857 ps at the 75 ps of the bench's clock, and the estimate lies 0.8 % under it. The
  estimate leaves out the capacitance of Y inside the cell and MNH, which slow the
  edge, and the current of Q1, which speeds it.

The sizing table of :doc:`sizing` is a second simulation of the CK to Y delays at
25 fF: 180 ps (pc_ninv_1) and 228 ps (pc_pinv_1) extracted at commit bc3a713. The tt
tables of that commit hold two CK arcs of each cell; at 25 fF and the slews of 50 and
100 ps, which bracket the bench's 75 ps, they give 176 to 203 ps for pc_ninv_1 and
162 to 233 ps for pc_pinv_1.

Constraint levels
~~~~~~~~~~~~~~~~~

``make constraint-levels`` holds the setups and widths of both committed Liberty files
to the swing rows, each file at its own corner (tt 1.20 V 25 C, and ss 1.08 V 125 C
with worst-case resistors, capacitors and bipolars), on the extracted cells.
``python -m pilot.timing.constraint_levels place`` writes the corner's model sections,
temperature and VDD, each cell's ``max_capacitance`` and its setups and widths at the
table point of 150 ps on data and clocks into the include of
``benches/constraint_levels.sp``. The deck holds one copy for the setup of every data
pin of the four dynamic cells and one for each CK and CKB width, placed exactly at the
Liberty figure, from straight ramps, with the other inputs in the state of the figure's
arc and 300 fF on the output. It reads each output 0.2 ns after the end of the falling
ramp of the clock that ends its phase, where the next clock's ramp starts when the gap
runs from ramp to ramp, and ``judge`` holds the level to swing_high (at least 95 % of
VDD) or swing_low (at most 5 %). That point lies half a clock ramp, 125 ps, after the
characteriser's (Constraints). The deck uses the characteriser's tolerances at a
largest step of 10 ps, with the 16 copies in one transient. ``make signoff`` runs the
check.

The check fails on a level outside its row, on a stale include, on a Liberty file at
no corner of the limits or off its corner's voltage or temperature, on a missing or
garbled file, cell, pin, table or figure, on a width no longer than its ramps, on a
setup or width outside the characteriser's bounds, and on any ngspice error or
transient that stops early.

``make constraint-levels`` at commit 1edb2ab, on the committed files:

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - Level
     - ss
     - Level
   * - pc_ninv_1
     - setup of A
     - 175.8 ps
     - 1.09 %
     - 322.8 ps
     - 1.40 %
   * - pc_ninv_1
     - CK width
     - 251.0 ps
     - 0.60 %
     - 293.0 ps
     - 1.40 %
   * - pc_ninv_1
     - CKB width
     - 1801.8 ps
     - 95.31 %
     - 2742.2 ps
     - 95.43 %
   * - pc_pinv_1
     - setup of A
     - 2065.9 ps
     - 95.82 %
     - 3166.5 ps
     - 95.79 %
   * - pc_pinv_1
     - CK width
     - 2113.3 ps
     - 95.80 %
     - 3250.0 ps
     - 95.80 %
   * - pc_pinv_1
     - CKB width
     - 1523.4 ps
     - 4.94 %
     - 2452.2 ps
     - 4.97 %
   * - pc_ncarry_1
     - setup of G
     - 186.0 ps
     - 1.07 %
     - 339.8 ps
     - 1.37 %
   * - pc_ncarry_1
     - setup of P
     - 168.9 ps
     - 1.08 %
     - 322.8 ps
     - 1.35 %
   * - pc_ncarry_1
     - setup of C
     - 168.9 ps
     - 1.07 %
     - 315.9 ps
     - 1.38 %
   * - pc_ncarry_1
     - CK width
     - 251.0 ps
     - 0.71 %
     - 332.0 ps
     - 1.35 %
   * - pc_ncarry_1
     - CKB width
     - 1810.6 ps
     - 95.27 %
     - 2759.8 ps
     - 95.42 %
   * - pc_pcarry_1
     - setup of GB
     - 2171.9 ps
     - 96.11 %
     - 3327.2 ps
     - 95.87 %
   * - pc_pcarry_1
     - setup of PB
     - 2171.9 ps
     - 96.11 %
     - 3330.6 ps
     - 95.87 %
   * - pc_pcarry_1
     - setup of CB
     - 2161.6 ps
     - 96.10 %
     - 3316.9 ps
     - 95.88 %
   * - pc_pcarry_1
     - CK width
     - 2285.2 ps
     - 96.11 %
     - 3507.8 ps
     - 95.88 %
   * - pc_pcarry_1
     - CKB width
     - 1602.5 ps
     - 4.89 %
     - 2578.1 ps
     - 4.97 %

The P-cells' CKB widths clear swing_low by only 0.03 to 0.11 % of VDD. Once CKB has
fallen the level hardly moves, so the half ramp gains little, and each figure lies
within one step of its search (2.9 to 3.9 ps) of the characteriser's threshold. The
N-cells' CKB widths clear swing_high by 0.27 to 0.43 %.

Tests
-----

``tests/test_characterise.py`` and ``tests/test_liberty.py``, with inputs in
``tests/cases/characterise``: two points in one deck, on a resistive stand-in of the
cell, are read back to their own point in both orders, and a point whose measure
fails or is missing fails the deck; a deck gives each point its waves, load and
transient before its measures; the constraint search lands where a bisection lands
for a straight, a step and a cubic margin, from no guess and from guesses on either
side and at a bound, in at most one step more than the bisection; a block whose ends
both work or both fail doubles toward the open side and ends at a bound that does not
behave; a setup's margin is the smallest of its three levels, in every order of
unequal ones; a table point just past the slew or load grid on any side fails and one on its edge is read; a garbled or missing measure, a deck that
ngspice refuses, a measure past the end of its run, a missing netlist, a netlist
without the cell, and a missing or garbled limits or Liberty file each fail with the
file or run in the message; outputs just past their settling, logic and half-rail
limits fail and just short of them pass, for arcs, passive edges, leakage states and
every kind of constraint; a setup or width of either kind of cell just past the
swing level where the next phase starts fails, the reference run included, and
that level is read 0.2 ns after the 50 % point of the clock edge that ends the
phase; every kind of arc run takes a largest step of 5 ps and every kind of
constraint run 20 ps; a late arrival fails a setup; the capacitance range takes
the least and greatest of unequal charges in both orders; the constraint search finds
a threshold on either side of zero and fails on bounds that do not behave; the
Verilog generator reads a small library at its point, writes its conditions, refuses
a pin that the cell lacks and a point past the grid, and its output compiles.

For the static cells the same files hold: the states of each input of the three cells,
and a cell that does not invert or an input that Y never follows fails; a copy moves
only its input, from the right level, at a 5 ps step, and its deck drives no clock; an
output just past its settling limit fails on either edge and one just short of it
passes; the energy of a rising Y leaves out the load; the arc without ``when`` takes
the slower of two unequal states in both orders, point by point, with its
transition; a leakage vector just past the logic limit fails; a whole cell on
made-up measures is written with every arc, condition, ``sdf_cond``, energy,
capacitance and leakage, and a deck that failed or an output that did not switch
fails it; an inverter on its schematic runs through ngspice. The Verilog generator
writes the assignment, the ``if`` and ``ifnone`` paths and a plain path, and fails
on an output with neither a function nor a latch, a pin that the cell lacks, a
missing delay table, a clocked arc and a cell without one output.
``tests/test_verilog.py`` runs every input vector through the committed models of
the static cells against the characteriser's function, and finds the two vectors
that a model with an OR in place of the AND gets wrong.

``tests/test_constraint_levels.py``, with a small library and a log in
``tests/cases/constraint_levels`` and without ngspice: every table is read at its
point of 150 ps; each copy's level at its swing row passes and 0.01 % past it
fails, and every copy ends at the level of its kind; a stale VDD, slew, load,
setup or width fails; a missing, garbled or repeated figure, a missing log, an
ngspice error and a stopped transient fail; a missing or garbled library, one at
no corner of the limits or off its corner's voltage, a missing cell, pin, timing
group, edge, ``max_capacitance`` or grid point fails; a width at its ramps fails
and one just past them is placed; a setup at zero or at the characteriser's
bound fails; the slow corner's include carries its models, temperature and VDD;
and the deck reads every parameter of the include and prints every figure that
the judge reads.

``tests/test_libdiff.py``, with a small library in ``tests/cases/libdiff``: a delay
0.5 ps off passes and one just past 0.5 ps and 0.5 % fails, a large delay within
0.5 % passes, a setup that moved is printed and not judged, the largest absolute and
relative differences are found in either order of two unequal ones, and a figure in
one file only, an index that differs, a garbled value and a missing file fail.

``tests/test_liberty_check.py``, with inputs in ``tests/cases/liberty_check`` and
without ngspice: a Liberty delay or energy just past its tolerance above and below
the deck's fails and one just inside passes, and so does the deck's figure against
the Liberty one; a constraint copy just past its level fails on either side and one
just inside passes; a setup or width copy within both 10 % levels but just past
the 5 % level where the next phase starts does not work, for each checked cell and
kind, and each deck reads that level 0.2 ns after the 50 % point of the copy's
own falling clock; a log with that level missing or garbled fails; the edge deck's
delay or transition just past 5 % or 2 ps, whichever is larger, fails on either
side and one just inside passes, the floor in both orders of two unequal figures,
and its first grid point, a stale include, a missing, garbled or repeated figure, a
missing log, an arc of another sense or without its table fail; the copies lie the tolerance either side, with the least margin
below 150 ps; a Liberty file without the hold, without the file, cell, pin, table or
value, with a swapped sense, edge or unit, and a garbled one each fail; a garbled,
missing, repeated or not-a-number figure, a missing log, an ngspice error, a failed
measure, a stopped transient and a stale include each fail; the deck reads every
parameter that the include sets and prints every figure that the judge reads. A CK
width at its ramps at 150 ps is taken at 20 ps, and a width just past its ramps by its
margin at 150 ps is taken there while one just short of it is taken at 20 ps; the
nearest slew that qualifies is found in either order of the index, and of two equally
near the shorter is taken; a CK or CKB width table at its ramps at every slew fails,
and so does a width placed at its ramps directly; a stale CK or CKB width slew fails,
and so does an include of the old slew.

For the static deck: either energy of the Liberty file or of the deck just past 5 %
above or below the other fails, one just inside passes, and a factor of 2 or of 1/2
fails; each edge is judged on its own; a library without pc_a21oi_1, its arc or its
``internal_power`` group, with the arc under another ``when``, a positive sense, no
output, a missing or garbled table or a grid point missing from either table fails;
a missing, garbled, not-a-number or repeated figure, a missing log, a failed
measure, an ngspice error, a stopped transient and a stale slew or load fail; the deck
holds A2 high and B1 low, reads every parameter that its include sets, prints every
figure that the judge reads and takes the load's C VDD² off the rising edge alone, and
``make extract`` writes its netlist.
