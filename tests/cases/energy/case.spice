* a cell for the hand energy: an nMOS and a pMOS on Y, a pull-down npn13G2, three wires
.subckt case A CK Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=0.13u pre_layout=0
X1 Y CK VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.6u l=0.13u pre_layout=0
XQ2 Y b2 VSS VSS npn13g2 nx=1
C0 Y VSS 2f
C1 Y b2 1f
C2 A VDD 1f
.ends case
