* paper P-cell with one change: once Y has crossed the feedback threshold, the base drive of each npn13G2 ends and a device empties the base
.subckt study_base_drive_end_pinv A CK CKB Y VDD VSS
* local clock inverter
XMPI CKn CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNI CKn CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* second inverter: G follows Y
XMPG G F VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNG G F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* evaluation block from VDD into the base of Q1, open once Y is high
XMPK n1 CKn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPA n2 A n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPD B1 G n2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND B1 G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* predischarge: Q1 emptied to VSS, Q2 fed from Y until Y is low
XMN1 B1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN2 Y CKB n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNS n3 G B2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* feedback, high restore, base of Q2 emptied
XMPF F Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
