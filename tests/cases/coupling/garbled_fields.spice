* case
.subckt case CK X VSS
C0 X CK 0.5f
C1 X VSS
.ends case
