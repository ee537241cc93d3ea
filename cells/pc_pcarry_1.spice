* pc_pcarry_1
.subckt pc_pcarry_1 GB PB CB CK CKB C VDD VSS
* local clock inverter
XMPI CKn CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI CKn CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* evaluation block below the clocked top MPK: GB beside the series pair of PB and the
* late input CB, once into the base of Q1 and once carrying C to VDD
XMPK n1 CKn VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPAG B1 GB n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPAP n3 PB n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPAC B1 CB n3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPYG C GB n1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMPYP n4 PB n1 VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPYC C CB n4 VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1

* predischarge: the base of Q1 emptied into C, the base of Q2 fed from C, C carried to VSS
XMN1 B1 CKB C VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 C CKB B2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC C CKB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* feedback, base of Q2 emptied once C is low, weak keepers
XMPF F C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F C VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNE B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE C F VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNH C F VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1

XQ1 VDD B1 C VSS npn13G2 Nx=1
XQ2 C B2 VSS VSS npn13G2 Nx=1
.ends
