* pc_ncarry_1
.subckt pc_ncarry_1 G P C CK CKB CB VDD VSS
* local clock inverter
XMPI CKBn CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI CKBn CKB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* pull-up base drive and precharge
XMP1 B1 CKBn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN1 B1 CKBn CB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPU CB CKBn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPX X CKBn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* evaluation block: G beside the series pair of P and C, the late input C next to X
XMNDG X G n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNDC X C n3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMNDP n3 P n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMNK n1 CK VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMPK X F VDD VDD sg13_lv_pmos w=0.3u l=1.0u ng=1 m=1

* pull-down base drive, ended by the feedback inverter
XMPG n2 F VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMPB B2 X n2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMNB B2 X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNG B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* feedback and restore
XMPF F CB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F CB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMPE CB F VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNE CB F VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1

XQ1 VDD B1 CB VSS npn13G2 Nx=1
XQ2 CB B2 VSS VSS npn13G2 Nx=1
.ends
