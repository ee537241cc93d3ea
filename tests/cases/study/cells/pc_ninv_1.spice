* load cell of the deck builder test
.subckt pc_ninv_1 A CK CKB Y VDD VSS
.ends
