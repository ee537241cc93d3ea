* case, 3 % from each clock
.subckt case CK CKB X VSS
C0 X CK 0.3f
C1 X CKB 0.3f
C2 X VSS 9.4f
.ends case
