* a measure placed after the end of its run
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 1k
.tran 1p 1n
.meas tran v_end find v(mid) at=2n
.end
