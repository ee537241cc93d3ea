* paper P-cell (Electronics Letters 1994, Fig. 2), re-sized for 1.2 V on two-phase clocks
.subckt study_paper_pinv A CK CKB Y VDD VSS
* local clock inverter
XMPI CKn CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNI CKn CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* evaluation block from VDD into the base of Q1, clocked by MPK
XMPK n1 CKn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPA B1 A n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* predischarge: q1 emptied to VSS, q2 fed from Y
XMN1 B1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN2 Y CKB B2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* feedback, high restore, base of Q2 emptied
XMPF F Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE B2 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
