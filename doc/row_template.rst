Row template
============

Every pilot-carry cell is drawn in one row template, ``pc_site``. The row is three
kit rows tall, because an npn13G2 with its substrate ring has to fit between the
VSS rail and the NWell, together with the 1.21 um that rule npnG2.d keeps between
TRANS and the NWell. The numbers below are the ones in ``pilot/layout/row.py``; the
generators take them from there. Coordinates are in um, from the lower left
corner of the cell. Rules are cited by their name in "SG13G2 Layout Rules"
(Rev. 0.4).

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - site
     - ``pc_site``, CLASS CORE, SYMMETRY Y
     -
   * - site width
     - 0.48
     - the Metal2 pitch of the kit's technology LEF
   * - row height
     - 11.34
     - 27 Metal1 tracks of 0.42, three kit rows
   * - rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 11.34 (VDD), full cell width
     - as the kit's cells
   * - flipped rows
     - alternate rows are mirrored about a rail and share it
     -
   * - cell width
     - a whole number of sites
     -
   * - signal pins
     - Metal2 stubs on the Metal2 track grid, x = (k + 1/2) 0.48, reaching up to y = 10.71
     - free on Metal2 up to the top edge, so that a router reaches them from above

Ties and wells
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - VSS tie
     - Activ from y = -0.30 to 0.30 along the whole width, pSD from -0.50 to 0.50 and
       0.20 past both cell sides, one contact a site
     - the tie is also the lower side of every substrate ring, so pSD encloses it by
       0.20 (npnG2.c) on every side, the cell sides too, where a row ends
   * - VDD tie
     - Activ from y = 11.04 to 11.64 along the whole width, one contact a site
     - upper side of the well ring
   * - NWell
     - from y = 7.14 to 11.88, and 0.24 past both cell sides
     - the lower edge is the same in every cell, so NWell abuts; 0.24 past the tie and
       the sides keeps NW.e and NW.a in a lone one-site cell
   * - nMOS Activ
     - at least 0.80 above the VSS rail centre
     - NFET gates keep pSD.j (0.30) to the tie's pSD, which reaches 0.50

The plan put N+ Activ at least 0.59 from the VSS rail centre, the distance at
which a flipped neighbour's TRANS keeps npnG2.d. The tie's pSD must enclose the
tie by 0.20 because the tie is part of the npn13G2 rings, so pSD reaches 0.50,
and rule pSD.j then puts nMOS gates, and with them their Activ, at 0.80. The
larger value keeps npnG2.d as well.

npn13G2 zone
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - TRANS
     - 4.90 by 5.31, from y = 0.62 to 5.93
     - its top lies 1.21 below the NWell edge (npnG2.d)
   * - device origin
     - y = 3.05, and x = 3.31 and 9.15 in the dynamic cells
     -
   * - ring
     - Activ 0.30 wide, 0.32 from TRANS on every side; the lower side is the VSS tie,
       the upper side (y = 6.25 to 6.55) runs along the whole nMOS zone too
     - see Guard rings
   * - pSD of the ring
     - from 0.20 outside the ring Activ to the edge of TRANS
     - as in the kit's own npn13G2: the DRC deck recognises the device by the hole of
       the tie's pSD, and the device's nSD:block then meets pSD only at TRANS (nSDB.c)
   * - two devices
     - side by side, one shared ring side between them (npnG2.f)
     -

The device inside TRANS is the kit's predefined npn13G2, shape for shape, with its
pin shapes and its TEXT labels (``npn13G2``, ``E``, ``B`` and ``C``), which the DRC
deck uses to recognise it. It is a subcell of its own and is never flattened
(section 6.1). Metal enters TRANS only to reach the base and collector strips and
the emitter pad: the base strip is extended on Metal1 to x = -1.44 of the device
origin and the collector strip to x = +1.44, where a Via1 takes each to Metal2.

Guard rings
-----------

Each npn13G2, every nMOS and every pMOS of a dynamic cell sits inside a closed
ring, so every precharged node (Y, and X of pc_ninv_1) is ringed wherever it has
diffusion. The substrate rings are pSD Activ tied to VSS: the rings of both
npn13G2 and of the nMOS zone form one Activ polygon with the VSS tie. The well ring
is Activ in NWell without pSD, tied to VDD, and forms one polygon with the VDD tie.
One spacing is stated for each ring kind. It is the least distance from the ring's
inner Activ edge to what it guards (TRANS of an npn13G2, the Activ of a MOS
device), and the generators take it from ``pilot/layout/row.py``.

.. list-table::
   :header-rows: 1

   * - Ring
     - Spacing
     - Set by
   * - npn13G2 substrate ring
     - 0.32 to TRANS
     - the lower side: TRANS sits no higher than npnG2.d allows below the NWell edge
       (bottom at 0.62), and the tie's upper half, 0.30 wide like every ring side, is
       the ring's lower side; the other sides are drawn at the same spacing
   * - substrate ring around the nMOS zone
     - 0.38 to N+ Activ
     - the right side: the ring is joined to the npn13G2 rings, so its pSD reaches
       0.20 past its Activ (npnG2.c), and N+ Activ keeps pSD.d (0.18) from that pSD
   * - well ring around the pMOS zone
     - 0.33 to P+ Activ
     - the upper side, the VDD tie: along the gate a pMOS's pSD encloses its gate by
       pSD.i (0.30) and keeps pSD.d1 (0.03) from the N+ tie

The substrate rings are strapped to VSS on Metal1 along their upper side and their
two outer sides, and the well ring to VDD along its lower side and both sides, with
a contact every second site. Without the straps the lower side of the well ring
lies more than 6 um from a contact (LU.d), and the DRC deck reports it.
pc_pcarry_1 is drawn without the two long straps, so that channel tracks may cross the
rings' long sides (:doc:`cells`, Layout of pc_pcarry_1). Its substrate rings are tied
through their Activ to the outer straps and, along the sides of each npn13G2 ring, to
the VSS tie; its well ring's lower side carries a contact under a 0.30 um Metal1 pad
wherever LU.d needs one: two, at 8.29 and 16.19 um, in the 51-site cell.

Choice of spacings
~~~~~~~~~~~~~~~~~~

A ring collects the carriers that a diffusion injects when its node swings past a
rail, and it does so better the closer it sits. The kit's models cannot weigh this:
neither the npn13G2 nor the MOS models have a term for the distance to a tie, and
the extraction has no substrate resistance. The spacings are therefore weighed by
the layout rules and by width. The nMOS and well spacings are the least that the
rules allow for the rings as they are joined. The npn13G2 spacing is the one that
the lower side gives in this row, and the trial build below shows what 0.20 takes.
The width of a dynamic cell is set by its nMOS zone: the npn13G2 spacing enters it
three times (the left side of Q1 and both sides of the side that Q1 and Q2 share),
the nMOS spacing once. Unrounded, pc_ninv_1 is 21.605 wide and pc_pinv_1 21.820,
against 21.60 for 45 sites.

.. list-table::
   :header-rows: 1

   * - Ring
     - Spacing
     - Rules
     - pc_ninv_1, pc_pinv_1 (sites)
     - From
   * - npn13G2
     - 0.20
     - the spacing of the kit's own npn13G2 PCell; the deck checks npnG2.c only on
       Activ within 0.20 of TRANS, so here it then checks the whole joined tie;
       npnG2.e is met exactly (0.27 to the strap contacts)
     - 45, 45
     - trial build
   * - npn13G2
     - 0.32 (stated)
     - the most that the lower side allows
     - 46, 46
     - ``make cells``
   * - npn13G2
     - 0.40
     - TRANS would lie 1.13 below the NWell edge, 0.08 short of npnG2.d, so the row
       would grow by 0.08
     - 46, 46
     - calculation
   * - nMOS
     - 0.21
     - Act.b, and pSD.c1 with pSD.d, for a ring that is not part of an npn13G2 tie
     - 45, 46
     - calculation
   * - nMOS
     - 0.38 (stated)
     - npnG2.c and pSD.d
     - 46, 46
     - ``make cells``
   * - well
     - 0.21
     - across the gate only (pSD.c with pSD.d1); along the gate it is 0.12 short of
       pSD.i with pSD.d1
     - 46, 46
     - calculation
   * - well
     - 0.33 (stated)
     - pSD.i and pSD.d1
     - 46, 46
     - ``make cells``

The well ring spacing sets the top of the pMOS zone and with it the height of the
routing channel, not the width: each 0.42 more costs the channel one Metal1 track.

The trial build drew both dynamic cells with the generators of commit 0178f59,
``NPN_RING_SPACING`` set to 0.20 and TRANS moved down to 0.50, and ran
``signoff run signoff/pilot.toml --only drc,abutment,lvs,lef,original`` on them.
Both cells came out 45 sites wide (244.94 um2) and passed lvs. At 0.20 the deck
checks npnG2.c on the whole joined tie, and it failed at both cell sides of every
cell, where the VSS tie's pSD then reached only 0.03 past the side. With that pSD reaching 0.20 past the sides, drc passed on every cell but
pc_ninv_1, which kept one M2.b in its channel: two Metal2 escapes 0.14 apart at x
= 15.74 and 16.08 near y = 4.66, a case that the in-cell router does not yet
avoid. The VSS tie's pSD now reaches 0.20 past the sides in every cell (Ties and
wells). The spacing of 0.20, and the site that it wins in each dynamic cell, is
left to the floorplan of the dynamic cells, which redraws their channels; the
pending list carries the width.

The spacing of 0.21 around the nMOS zone would win a site in pc_ninv_1 as well. It
is not taken, because the ring is part of the npn13G2 substrate tie, whose pSD must
enclose its Activ by 0.20 (npnG2.c), although the deck checks that rule only on a
tie within 0.20 of TRANS.

Ring measurement
~~~~~~~~~~~~~~~~

``make rings`` runs ``python3 -m pilot.measure.rings build/gds CELL ...`` on every built
cell, and ``make signoff``, which CI calls, runs it before sign-off. It reads each
cell's GDS with KLayout. Every npn13G2 is found by its TRANS, and the count must be the one
that ``pilot/layout/cells.py`` states for the cell (``GUARDED``, beside the generators,
with the precharged nets). The diffusion of a precharged net is its Activ outside
GatPoly and outside TRANS, traced from the net's label through Cont, Metal1, Via1
and Metal2. The ring of a shape is the innermost hole of a merged Activ polygon that
contains it. It is a substrate ring if that polygon is pSD outside NWell and a well
ring if it lies in NWell without pSD. An npn13G2 and N+ diffusion need a substrate
ring, P+ diffusion in NWell a well ring. The spacing is the least Euclidean distance
between the shape's outline and the hole's.

The measurement fails on a missing or unreadable GDS, a GDS without the cell, a
count of TRANS other than the stated one, a precharged net with no label or no
diffusion, a shape in no closed ring (it says whether an Activ polygon spans the
shape with a gap), a ring of the wrong kind, and a spacing more than half a
database unit below the stated one. It prints a table for each cell and the least
spacing of each kind.

It does not check that a ring carries contacts (the ties and straps are under the
deck's LU rules), the diffusion of nets that are not precharged, or a piece of a
precharged net's diffusion that is cut from its label, which lvs reports as an
open.

The realised spacings below are from ``make rings`` at commit 4e37fd3, after the
redraw that keeps the clocks apart from the guarded nets. Where a net has several
diffusions, the least is given.

.. list-table::
   :header-rows: 1

   * - Cell
     - Shape
     - Ring
     - Least spacing
     - Stated
   * - pc_ninv_1
     - Q1, Q2 (TRANS)
     - substrate
     - 0.320, 0.320
     - 0.32
   * - pc_ninv_1
     - X, N+ (MNA)
     - substrate
     - 1.400
     - 0.38
   * - pc_ninv_1
     - X, P+ (MPX, MPK)
     - well
     - 0.630
     - 0.33
   * - pc_ninv_1
     - Y, N+ (MN1, MNE)
     - substrate
     - 0.500
     - 0.38
   * - pc_ninv_1
     - Y, P+ (MPU, MPE)
     - well
     - 0.330
     - 0.33
   * - pc_pinv_1
     - Q1, Q2 (TRANS)
     - substrate
     - 0.320, 0.320
     - 0.32
   * - pc_pinv_1
     - Y, N+ (MNC, MN1, MN2, MNH)
     - substrate
     - 0.500
     - 0.38
   * - pc_pinv_1
     - Y, P+ (MPY, MPE)
     - well
     - 0.330
     - 0.33

The fill cells hold nothing to guard. At its closest, every precharged diffusion
lies 0.50 above the VSS tie or 0.33 below the VDD tie. The right side of the nMOS
zone faces CKBn in pc_ninv_1 and B2 in pc_pinv_1, and the rounding of the width to
whole sites leaves it 0.855 and 0.640 from them.

As a hand reading of the drawn coordinates, TRANS of the left npn13G2 in pc_ninv_1
(Q2 since the redraw) spans x =
0.86 to 5.76 (its origin at 3.31, less and plus half of 4.90) and y = 0.62 to 5.93.
The inner edges of its ring are at x = 0.54 (0.24 + 0.30) on the left, y = 0.30
(the top of the VSS tie) below, y = 6.25 above and x = 6.08 on the right, so the
least spacing is 0.32, which the measurement gives (0.320). A test repeats the
reading on a fresh build.

The fault ``ring_too_close`` (``tests/faults/ring_too_close.patch``) draws the ring
of the right npn13G2 in pc_ninv_1 (Q1 since the redraw) one grid step (5 nm) inside
its stated spacing. ``make rings`` then fails with 0.315 against 0.320, and the
faults check of ``make signoff`` at commit 8eca815 reports the fault caught.

Dynamic cells
-------------

The two npn13G2 sit against the cell sides, Q1 at the left and Q2 at the right, each
in its own substrate ring, and the nMOS zone lies between them, 1.21 um from each
TRANS (npnG2.d). The substrate ring of the zone has only its upper side of its own;
its lower side is the VSS tie, and the npn13G2 rings close it at both ends. Each base
escape faces the nMOS zone and each collector escape the cell side. The pMOS zone
runs above, as high as the VDD tie allows. The space between the two zones is a
routing channel: every source, drain and gate that does not go to a rail escapes on
Metal2, and Metal1 tracks 0.42 um apart join them. Above the npn13G2 the channel
starts at y = 4.61, clear of the collector escapes; below that, a track may run over
an npn13G2 only between the two base escapes, and its lowest track keeps a Via1 and
Metal2 area clear of the base escape below it. The rules that keep the clock nets off
the precharged nodes and the bases are in :doc:`cells` (Layout).
A Via1 on a rail sits 0.215 inside the cell, with its pads long along the rail, so
that it keeps V1.b and Mn.b to its mirror image in the flipped row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Width (um)
     - Area (um2)
   * - pc_ninv_1
     - 47
     - 22.56
     - 255.83
   * - pc_pinv_1
     - 46
     - 22.08
     - 250.39
   * - pc_ncarry_1
     - 50
     - 24.00
     - 272.16
   * - pc_pcarry_1
     - 51
     - 24.48
     - 277.60

The plan's budget for an inverter is 41 sites (19.68 um, 223 um2) and for a carry
cell 45 sites (21.60 um, 245 um2). pc_ninv_1 is six sites over its budget,
pc_pinv_1 five, pc_ncarry_1 five and pc_pcarry_1 six, and the pending list carries
this.

.. list-table:: Width against the budget
   :header-rows: 1

   * - Cell
     - Budget (sites)
     - Drawn (sites)
     - Unrounded (um)
     - Over by (um)
     - nMOS zone (um)
   * - pc_ninv_1
     - 41
     - 47
     - 22.445
     - 2.765
     - 8.505
   * - pc_pinv_1
     - 41
     - 46
     - 22.000
     - 2.320
     - 8.060
   * - pc_ncarry_1
     - 45
     - 50
     - 24.000
     - 2.400
     - 10.060
   * - pc_pcarry_1
     - 45
     - 51
     - 24.320
     - 2.720
     - 10.380

The unrounded width is the nMOS zone plus 13.94 um: two npn13G2 of 4.90 um with their
rings (0.24 um to the ring, 0.30 um of ring and 0.32 um to TRANS at each cell side)
and 1.21 um of npnG2.d on each side of the zone. For 41 sites the nMOS zone would have
to be 5.74 um long. It holds one row of strips: eight devices in pc_ninv_1, one of
them MNE with a 2 um gate, and seven in pc_pinv_1, with MNH at 2 um. Before the redraw
the npn13G2 sat side by side at the left and shared a ring side, which took 13.73 um
for the same nMOS zone; the zone between them costs 0.21 um of that and shortens the
nets that set the edges (:doc:`sizing`, Delay ratio by floorplan). A second row of
nMOS strips at the top of the zone, facing down into the channel, was tried: the
channel router, which gives each piece of a net one track and joins the pieces at
their terminals, found no routing for it, because the escapes of the two rows meet in
the few tracks between them. pc_ninv_1 has three nMOS strips where it had two, so
that MNB and MNG sit beside the base of Q2, and that costs it one site.
pc_ncarry_1 has the three strips of pc_ninv_1 with the evaluation block as one strip
(n1, P, n3, C, X, G, n1, CK, VSS, CKB, CKBn), so that C sits next to X; its nMOS zone
would have to be 7.66 um long for 45 sites. pc_pcarry_1 has four nMOS strips: those
of pc_pinv_1, with MNI in two fingers and MNN and MNM, which empty n1, in the strip of
the clock inverter. The widths are those that ``make cells`` draws, and the areas are
the figures of ``signoff run signoff/pilot.toml`` at commit bc3a713 for the inverters,
at commit 884ab16 for pc_ncarry_1 and at commit 49ab86e for pc_pcarry_1.

Static cells
------------

pc_inv_1, pc_a21oi_1 and pc_o21ai_1 are drawn by ``pilot/layout/static.py``: one nMOS
strip in the substrate zone and one pMOS strip in the NWell, each with its gate
contacts toward the NWell edge. The pMOS strip sits as low in the NWell as NW.c
allows (its Activ from y = 7.45 um) and the nMOS strip as high below the edge as the
channel between them allows, so that the escapes that join the two strips are about
2 um long rather than the 8 um of strips against the ties; the supply columns run on
Metal1 to their rails instead. The in-cell router joins the escapes on Metal1 tracks,
as few as the cell's nets and then one more at a time. A pin is a Metal2 stub on the
routing grid, at x = (k + 1/2) 0.48 um, that rises from its net's track to the top of
the channel, below the pMOS gate pads, at least 0.725 um long so that it has Mn.d
alone; it lies on an escape of its own net or a Metal2 pitch from every escape that
comes down from the pMOS strip. The cells carry no guard ring.

Every N+ Activ keeps 0.35 um from both cell sides. The TRANS of a dynamic cell lies
0.86 um inside its side (0.24 um to the ring, 0.30 um of ring and 0.32 um to TRANS),
and npnG2.d asks 1.21 um from TRANS to any unrelated N+ Activ, so a static cell
abutted to a dynamic one keeps npnG2.d whatever its flip. P+ Activ keeps 0.21 um,
pSD.c and pSD.d1, from the sides; where the pSD of the pMOS strip would end closer to
a side than pSD.b, it runs on to the side, so that it leaves no gap to the pSD of an
abutted cell that does the same. Each strip is tried at every offset from its side in
steps of 0.01 um that keeps these margins, until the pins find room and the channel
routes.

.. list-table:: Static cells against their budget and the kit cells
   :header-rows: 1

   * - Cell
     - Budget (sites)
     - Drawn (sites)
     - Area (um2)
     - nMOS strip, pMOS strip (um)
     - Kit cell (sites)
   * - pc_inv_1
     - 4
     - 4
     - 21.77
     - 0.965, 0.965
     - sg13g2_inv_1 (3)
   * - pc_a21oi_1
     - 6
     - 9
     - 48.99
     - 2.110, 2.450
     - sg13g2_a21oi_1 (5)
   * - pc_o21ai_1
     - 7
     - 9
     - 48.99
     - 2.470, 2.130
     - sg13g2_o21ai_1 (5)

The widths are those of ``make cells`` and the areas the figures of ``signoff run
signoff/pilot.toml --only drc,lvs,lef,original,abutment`` on the layouts of commit
664493d. The strips of pc_a21oi_1 and pc_o21ai_1 fit in
6 and 7 sites with their margins; the pins do not: every grid position within a
Metal2 pitch of a pMOS gate or column escape of another net is taken, the pMOS strip
spans nearly the whole cell, and three inputs and Y find room with stubs of Mn.d
only in 9 sites. Both stand in the pending list.
