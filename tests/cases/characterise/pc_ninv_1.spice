* a resistive stand-in with the ports of pc_ninv_1: Y is half of A
.subckt pc_ninv_1 A CK CKB Y VDD VSS
R1 A Y 1k
R2 Y VSS 1k
.ends
