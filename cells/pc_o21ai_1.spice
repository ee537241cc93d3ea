* pc_o21ai_1: Y = !((A1 | A2) & B1), with the devices of sg13g2_o21ai_1
.subckt pc_o21ai_1 A1 A2 B1 Y VDD VSS
XMN0 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.15u ng=1 m=1
XMN1 Y B1 net1 VSS sg13_lv_nmos w=0.74u l=0.15u ng=1 m=1
XMN2 net1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.15u ng=1 m=1
XMP0 net14 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u ng=1 m=1
XMP1 Y A2 net14 VDD sg13_lv_pmos w=1.12u l=0.15u ng=1 m=1
XMP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u ng=1 m=1
.ends
