pilot-carry
===========

pilot-carry is a cell library for IHP SG13G2 built on the BiCMOS dynamic gates of
H.P. Chen and Y.P. Wu, "Low voltage BiCMOS dynamic logic gates" (Electronics
Letters, 1994), re-sized for 1.2 V with sg13_lv devices and npn13G2. This manual
describes the cells, their row template, the test block, how the library is
signed off, how the cells are characterised, the full-swing study that chose the
circuits, the runs that sized them and their edges against load.

.. toctree::
   :maxdepth: 1

   cells
   row_template
   block
   signoff
   liberty
   design_review
   study
   sizing
   loads
