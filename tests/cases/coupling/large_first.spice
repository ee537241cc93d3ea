* case, two clocks of unequal coupling, the larger first
.subckt case CK CKB X VSS
C0 X VSS 9.6f
C1 CK X 0.3f
C2 X CKB 0.1f
.ends case
