* paper N-cell with one change: once Y has crossed the feedback threshold, the base drive of each npn13G2 ends and a device empties the base
.subckt study_base_drive_end_ninv A CK CKB Y VDD VSS
* local clock inverter
XMPI CKBn CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNI CKBn CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* second inverter: G follows Y
XMPG G F VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNG G F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* base of Q1: driven while CKB is high until Y is high, emptied to VSS otherwise
XMP1 n3 CKBn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPD B1 G n3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 B1 CKBn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMND B1 G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* evaluation block from Y into the base of Q2, open once Y is low
XMNS Y G n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNA n2 A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNK n1 CK B2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNQ B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* feedback and restore
XMPF F Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE Y F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
