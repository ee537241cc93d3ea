hold_step: capacitance of a held N-cell output and its step at the falling CK edge, tt 1.2 V -40 C, extracted

* The hold case of the swing bench: pc_ninv_1 holds Y high through an evaluation with
* A = 0, loaded by one pc_ninv_1 input. Two copies: XD1 sees only the clocks, XD2 also
* loses a known charge of 1 fC from Y in 10 ps while CK is high, so that
*   c_node_ff = 1 fC / (its extra step)
* and the step of XD1 at the falling CK edge can be set against the charge-sharing
* estimate VDD * C(clock to Y) / c_node_ff.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/extracted/pc_ninv_1.spice

.param vdd=1.2
.temp -40
.options reltol=1e-4 method=gear trtol=1 rshunt=1e12 gmin=1e-11

* one precharge (CKB high to 3.0 ns), then CK high from 3.2 ns to 9.8 ns
VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.0 0.125n 0.125n 2.9375n 100n)
VCK ck 0 pulse(0 {vdd} 3.1375n 0.125n 0.125n 6.475n 100n)
VA a 0 0

XD1 a ck ckb y1 vdd 0 pc_ninv_1
XL1 y1 ck ckb l1 vdd 0 pc_ninv_1
XD2 a ck ckb y2 vdd 0 pc_ninv_1
XL2 y2 ck ckb l2 vdd 0 pc_ninv_1
IQ y2 0 pulse(0 100u 6n 1p 1p 10p 100n)

.tran 1p 10.5n 0 5p

.control
run
meas tran y1_before find v(y1) at=5.99n
meas tran y2_before find v(y2) at=5.99n
meas tran y1_after find v(y1) at=6.02n
meas tran y2_after find v(y2) at=6.02n
let c_node_ff = 1e-15 / ((y1_after - y2_after) - (y1_before - y2_before)) * 1e15
meas tran y1_edge find v(y1) at=9.7375n
meas tran y1_min min v(y1) from=9.7375n to=10.2n
let ck_fall_step_mv = 1000 * (y1_edge - y1_min)
print c_node_ff
print ck_fall_step_mv
.endc

.end
