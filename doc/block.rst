Test block
==========

The block ``inv4`` is the library's first placed and routed block. It proves the
row template with a real placer and router: pin access from above, Metal1 rails
joined by followpins, NWell and ties across flipped rows, and abutment of
dynamic and static cells with each other and with the fill cells. Four dynamic
inverters alternate N and P on one clock pair, an N carry cell takes its late input
from the first P stage and a P carry cell its late input from the N carry cell and its
GB from a static inverter, the two static carry gates feed one into the other, and the
fill cells come from filler placement, so every row cell of the library is used. The
block ``chain4`` of the plan will take its place.

.. image:: images/inv4.png
   :alt: inv4 after routing

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Inputs
     - Output
   * - stage0
     - pc_ninv_1
     - A
     - y0
   * - stage1
     - pc_pinv_1
     - y0
     - y1
   * - stage2
     - pc_ninv_1
     - y1
     - y2
   * - stage3
     - pc_pinv_1
     - y2
     - Y
   * - carry0
     - pc_ncarry_1
     - G, P, C from y1
     - CB on cb
   * - invert
     - pc_inv_1
     - G1
     - gb1
   * - carry1
     - pc_pcarry_1
     - GB from gb1, PB, CB from cb
     - C
   * - static0
     - pc_a21oi_1
     - A1 from A, A2 from G, B1 from P
     - s0
   * - static1
     - pc_o21ai_1
     - A1 from s0, A2 from P, B1 from G
     - S

CK and CKB go to every dynamic stage. The ports are A, G, P, G1, PB, CK, CKB, Y, C and
S, and VDD and VSS are pins of the supply ring.

Flow
----

``make block`` runs three steps, each writing under ``build/block``.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Output
   * - place and route
     - OpenROAD, ``block/flow.tcl``
     - ``inv4.odb``, ``inv4.def``, the router's report ``inv4.drc.rpt``, ``flow.log``
   * - stream-out
     - KLayout, ``python3 -m pilot.block.stream``
     - ``inv4.gds``
   * - run report
     - ``python3 -m pilot.block.blockreport``
     - ``inv4.rpt``

The script reads the kit's technology LEF from ``$PDK_ROOT`` and the library's
LEF from ``build/lef`` and the typical Liberty file from ``lib/``, and links the
structural netlist. Placement and routing are not timing-driven; the Liberty file is
read so that the block is linked as a timing tool would link it. The stream-out reads the routed DEF with the kit's
layer map and takes every placed cell from its own GDS in ``build/gds``, never
from its LEF abstract. It stops if a placed cell has no layout. The run report
stops the make target unless the detailed router ends with no violation, and
unless the router's report lists as many violations as its log counts.

Floorplan and supply
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - core
     - five rows of 120 sites (57.60 by 56.70 um), orientations N, FS, N, FS, N from
       the bottom
   * - margins
     - 24 sites on the left and right, one row height below and above
   * - tracks
     - Metal2 to Metal5 at x = 0.24 + k 0.48 and y = k 0.42, so that Metal2 runs
       through the pin columns of every cell
   * - rails
     - Metal1 followpins, 0.44 wide, on every row edge
   * - grid
     - Metal4 stripes 1.2 wide every 19.2 um, and a ring of Metal4 and Metal5,
       1.2 wide with 0.6 between VDD and VSS, 1.2 outside the core
   * - signal routing
     - Metal2 to Metal4
   * - placement
     - ``global_placement -density 0.6``, ``detailed_placement``, then
       ``filler_placement pc_fill_*``
   * - detailed routing
     - ``detailed_route -or_seed 1``

The block has one row for each cell, and flipped rows share their rails. The
legaliser does not shift a placed cell to open a gap. A 46-site cell that global
placement leaves in the middle of a 120-site row leaves 37 sites on either side, too
few for another, and with three rows the fourth cell found no place. Earlier, with
cells of 43 sites, 100 sites a row had failed the same way.

The fill cells carry ``CLASS CORE SPACER`` in the LEF, as the kit's fill cells
do, so that the utilisation and the placer count them as free space.

Run report
----------

The figures below are those of ``build/block/inv4.rpt`` from ``make block`` at commit
818726c; the routed check of ``signoff run signoff/pilot.toml`` passes on the same block
(12 items) on the branch that lands it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 80.64 by 79.38 um
   * - core
     - 57.60 by 56.70 um
   * - instances
     - 84: pc_ninv_1 2, pc_pinv_1 2, pc_ncarry_1 1, pc_pcarry_1 1, pc_inv_1 1,
       pc_a21oi_1 1, pc_o21ai_1 1, pc_fill_4 71, pc_fill_2 3, pc_fill_1 1
   * - cell area, without fill cells
     - 1681.95 um2
   * - utilisation
     - 51.5 %
   * - violations after detailed routing
     - 0
   * - OpenROAD run time
     - 20.4 s

The placement is that of ``build/block/inv4.def``, pictured above by ``make
pictures``; flipped rows share their rails, so cells in neighbouring rows meet at a
VDD or a VSS rail.

The routed check does not judge the block's timing, antennas or density, and
no simulation of the block is run.
