* case, 0.51 fF of 10 fF from the clock
.subckt case CK X VSS
C0 X CK 0.51f
C1 X VSS 9.49f
.ends case
