* pc_a21oi_1: Y = !(A1 & A2 | B1), with the devices of sg13g2_a21oi_1, each named by its gate
.subckt pc_a21oi_1 A1 A2 B1 Y VDD VSS
XMNB1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNA1 Y A1 net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNA2 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA1 net2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPA2 net2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB1 Y B1 net2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
