* N cell of the deck builder test
.subckt test_ninv A CK CKB Y VDD VSS
.ends
