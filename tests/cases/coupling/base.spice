* case, in the form of a Magic extraction; the C lines at b1 are those of pc_ninv_1 at ee1567b
.subckt case A CK CKB Y VDD VSS
XQ1 VDD b1 Y VSS npn13g2 nx=1
Cw0 A b1 0.01706f
Cw1 CK b1 1.685e-17
Cw2 CKB b1 2.56477e-15
Cw3 VDD b1 0.00112206p
Cw4 b1 VSS 1.05686e-15
Cw5 Y b1 1.54794e-15
Cw6 A CK 9.915e-16
Cw7 gn VSS 1f
.ends case
