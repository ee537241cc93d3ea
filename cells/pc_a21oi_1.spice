* pc_a21oi_1: Y = !(A1 & A2 | B1), with the devices of sg13g2_a21oi_1
.subckt pc_a21oi_1 A1 A2 B1 Y VDD VSS
XMN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN1 Y A1 net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 net2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP1 net2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B1 net2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
