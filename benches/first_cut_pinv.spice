* first_cut_pinv: pc_pinv_1 as it stood at commit 4f23266 (cells/pc_pinv_1.spice), renamed
.subckt first_cut_pinv A CK CKB Y VDD VSS
* local clock inverters
XMPI1 CKn CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI1 CKn CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPI2 CKBn CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI2 CKBn CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* evaluation block
XMPK n1 CKn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMPA B1 A n1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPY Y A n1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN1 B1 CKn Y VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* predischarge
XMP2 B2 CKBn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 B2 CKBn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPC VSS CKBn Y VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* feedback and restore
XMPF F Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE Y F VSS VSS sg13_lv_nmos w=0.3u l=1.0u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
