* case, two clocks of unequal coupling, the smaller first
.subckt case CK CKB X VSS
C0 X CKB 0.1f
C1 CK X 0.3f
C2 X VSS 9.6f
.ends case
