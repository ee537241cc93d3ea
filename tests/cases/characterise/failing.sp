* a deck that ngspice refuses: the subcircuit it places is not defined
v1 top 0 1.2
x1 top mid nosuch
r2 mid 0 1k
.tran 1p 1n
.meas tran v_end find v(mid) at=0.5n
.end
