* case, 0.5 fF of 10 fF from the clock
.subckt case CK X VSS
C0 X CK 0.5f
C1 X VSS 9.5f
.ends case
