* a divider whose middle sits at half the supply: a run that works
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 1k
.tran 1p 1n
.meas tran v_mid find v(mid) at=0.5n
.end
