* a stand-in for an extracted pc_ninv_1: its ports alone
.subckt pc_ninv_1 A CK CKB Y VDD VSS
R1 A VSS 1meg
.ends
