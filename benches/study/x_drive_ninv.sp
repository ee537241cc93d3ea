* paper N-cell with one change: the nMOS block discharges a precharged node X, and a pMOS from VDD gated by X feeds the base of Q2
.subckt study_x_drive_ninv A CK CKB Y VDD VSS
* local clock inverter
XMPI CKBn CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNI CKBn CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* base of Q1: driven while CKB is high, emptied to VSS otherwise
XMP1 B1 CKBn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 B1 CKBn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* X precharged while CKB is high, discharged by the block while CK is high
XMPX X CKBn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNA X A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNK n1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* base of Q2 driven from VDD while X is low, emptied while X is high
XMPB B2 X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNB B2 X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* feedback and restore
XMPF F Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNF F Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPE Y F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE Y F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

XQ1 VDD B1 Y VSS npn13G2 Nx=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1
.ends
