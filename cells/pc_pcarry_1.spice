* pc_pcarry_1
* The pairs of PB and CB are drawn as finger stacks, each with its own middle node.
.subckt pc_pcarry_1 GB PB CB CK CKB C VDD VSS
* local clock inverter
XMPI CKn CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI CKn CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* evaluation block below the clocked top MPK: GB beside the series pairs of PB and the
* late input CB, into the base of Q1 and to C
XMPK n1 CKn VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPAG B1 GB n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPAP0 n3a PB n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPAC0 B1 CB n3a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPAP1 n3b PB n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPAC1 B1 CB n3b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPYG C GB n1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMPYP0 n4a PB n1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYC0 C CB n4a VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYP1 n4b PB n1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYC1 C CB n4b VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYP2 n4c PB n1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYC2 C CB n4c VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYP3 n4d PB n1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMPYC3 C CB n4d VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1

* predischarge: the base of Q1 emptied into C, the base of Q2 fed from C, C carried to VSS
XMN1 B1 CKB C VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 C CKB B2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC C CKB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* n1 emptied while CK is low and C is low (F high), so that an input that falls after CK
* has fallen finds no charge to share with C; with C high it is left as it is
XMNN n1 CKn n5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNM n5 F VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* feedback, base of Q2 emptied once C is low, weak keepers
XMPF F C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F C VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNE B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE C F VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNH C F VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1

XQ1 VDD B1 C VSS npn13G2 Nx=1
XQ2 C B2 VSS VSS npn13G2 Nx=1
.ends
