* pc_inv_1: Y = !A, with the devices of sg13g2_inv_1
.subckt pc_inv_1 A Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
