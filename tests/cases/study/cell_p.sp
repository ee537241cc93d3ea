* P cell of the deck builder test
.subckt test_pinv A CK CKB Y VDD VSS
.ends
