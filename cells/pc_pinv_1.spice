* pc_pinv_1
.subckt pc_pinv_1 A CK CKB Y VDD VSS
* local clock inverter
XMPI CKn CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI CKn CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* evaluation block: base drive of Q1, and Y carried to VDD beside it
XMPK n1 CKn VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPA B1 A n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPY Y A n1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1

* predischarge: the base of Q1 emptied into Y, the base of Q2 fed from Y, Y carried to VSS
XMN1 B1 CKB Y VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 Y CKB B2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC Y CKB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* feedback, base of Q2 emptied once Y is low, weak keepers
XMPF F Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNE B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNH Y F VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
