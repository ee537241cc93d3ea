Row template
============

Every pilot-carry cell is drawn in one row template, ``pc_site``. The row is three
kit rows tall, because an npn13G2 with its substrate ring has to fit between the
VSS rail and the NWell, together with the 1.21 um that rule npnG2.d keeps between
TRANS and the NWell. The numbers below are the ones in ``pilot/row.py``; the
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
       0.03 past both cell sides, one contact a site
     - the tie is also the lower side of every substrate ring, so pSD encloses it by
       0.20 (npnG2.c) and reaches 0.03 past the sides (pSD.c1 for a lone cell)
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
     - 0.32 is set by the tie, whose upper edge is at 0.30; the plan allows 0.20 to 0.40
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
ring, so every precharged node (Y, and X of the N-cell) is ringed wherever it has
diffusion. One spacing is stated for each ring kind. It is the least distance from
the ring's inner Activ edge to the diffusion it guards, and the generators keep
every ring at or beyond it.

.. list-table::
   :header-rows: 1

   * - Ring
     - Spacing
     - Where it is set
   * - npn13G2 substrate ring
     - 0.32 to TRANS
     - the VSS tie, as above
   * - substrate ring around the nMOS zone
     - 0.38 to N+ Activ
     - the right side: ring pSD 0.20 past its Activ (npnG2.c, the ring is joined to the
       npn13G2 rings) and pSD.d (0.18) to N+ Activ
   * - well ring around the pMOS zone
     - 0.33 to P+ Activ
     - the upper side, the VDD tie: pSD.d1 (0.03) and pSD.i (0.30)

The substrate rings are strapped to VSS on Metal1 along their upper side and their
two outer sides, and the well ring to VDD along its lower side and both sides, with
a contact every second site. Without the straps the lower side of the well ring
lies more than 6 um from a contact (LU.d), and the DRC deck reports it.

Dynamic cells
-------------

The two npn13G2 sit at the left, Q1 (the pull-up) first. The nMOS zone lies to
their right, starting 1.21 from the second TRANS (npnG2.d), and the pMOS zone runs
above, as high as the VDD tie allows. The space between the two zones, and above
the npn13G2 from y = 4.61, is a routing channel: every source, drain and gate that
does not go to a rail escapes on Metal2, and Metal1 tracks 0.42 apart join them.
A Via1 on a rail sits 0.215 inside the cell, with its pads long along the rail, so
that it keeps V1.b and Mn.b to its mirror image in the flipped row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Width (um)
     - Area (um2)
   * - pc_ninv_1
     - 46
     - 22.08
     - 250.39
   * - pc_pinv_1
     - 46
     - 22.08
     - 250.39

Both are over the plan's budget of 41 sites (223 um2); the pending list carries
this. The full-swing study added two devices to pc_ninv_1 and widened its MN1 and MPU,
and it took two devices out of pc_pinv_1 but widened its pull-up, which brought them
from 43 and 42 sites to 46 each. The widths
are those that ``make cells`` draws; the areas are the figures of
``signoff run signoff/pilot.toml`` at commit e94e517.
