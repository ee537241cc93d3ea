pc_ninv_1 and pc_pinv_1 with the input returning during evaluation, tt 1.2 V 25 C, 25 fF load

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include cells/pc_ninv_1.spice
.include cells/pc_pinv_1.spice

.param vdd=1.2
.temp 25

* supply and clocks, one precharge, one evaluation and the gap after it
* CKB high from 0.1 ns to 2.1 ns, CK high from 2.3 ns to 4.3 ns (50 % points)
VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.0375n 0.125n 0.125n 1.875n 10n)
VCK ck 0 pulse(0 {vdd} 2.2375n 0.125n 0.125n 1.875n 10n)

* data set during precharge, returned 1 ns after CK rises
VAN an 0 pwl(0 0 1n 0 1.1n {vdd} 3.3n {vdd} 3.4n 0)
VAP ap 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.3n 0 3.4n {vdd})

XN an ck ckb yn vdd 0 pc_ninv_1
CLN yn 0 25f
XP ap ck ckb yp vdd 0 pc_pinv_1
CLP yp 0 25f

.tran 5p 4.5n 0 10p

* pc_ninv_1
.meas tran n_precharged find v(yn) at=2.25n
.meas tran n_delay trig v(ck) val='vdd/2' rise=1 targ v(yn) val='vdd/2' fall=1
.meas tran n_input_return find v(yn) at=3.3n
.meas tran n_eval_end find v(yn) at=4.25n
.meas tran n_gap find v(yn) at=4.45n
.meas tran n_after_return_max max v(yn) from=3.3n to=4.5n
.meas tran n_eval_end_pct param='100*n_eval_end/vdd'
.meas tran n_gap_pct param='100*n_gap/vdd'
.meas tran n_after_return_max_pct param='100*n_after_return_max/vdd'

* pc_pinv_1
.meas tran p_predischarged find v(yp) at=2.25n
.meas tran p_delay trig v(ck) val='vdd/2' rise=1 targ v(yp) val='vdd/2' rise=1
.meas tran p_input_return find v(yp) at=3.3n
.meas tran p_eval_end find v(yp) at=4.25n
.meas tran p_gap find v(yp) at=4.45n
.meas tran p_after_return_min min v(yp) from=3.3n to=4.5n
.meas tran p_eval_end_pct param='100*p_eval_end/vdd'
.meas tran p_gap_pct param='100*p_gap/vdd'
.meas tran p_after_return_min_pct param='100*p_after_return_min/vdd'

.end
