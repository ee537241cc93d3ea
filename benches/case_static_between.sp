pc_ninv_1 through a static inverter into pc_pinv_1 on one clock pair, tt 1.2 V 25 C, 25 fF load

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

* N-cell input set during precharge and held
VAN an 0 pwl(0 0 1n 0 1.1n {vdd})

XN an ck ckb yn vdd 0 pc_ninv_1
CLN yn 0 25f

* static inverter, loaded by the P-cell input only
XMNS ys yn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPS ys yn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

XP ys ck ckb yp vdd 0 pc_pinv_1
CLP yp 0 25f

.tran 5p 4.5n 0 10p

* chain edges from CK rise
.meas tran n_delay trig v(ck) val='vdd/2' rise=1 targ v(yn) val='vdd/2' fall=1
.meas tran static_delay trig v(ck) val='vdd/2' rise=1 targ v(ys) val='vdd/2' rise=1
.meas tran p_rise_time when v(yp)='vdd/2' rise=1
.meas tran p_delay trig v(ck) val='vdd/2' rise=1 targ v(yp) val='vdd/2' rise=1

* P-cell output, correct value 0
.meas tran p_predischarged find v(yp) at=2.25n
.meas tran p_eval_max max v(yp) from=2.3n to=4.3n
.meas tran p_eval_end find v(yp) at=4.25n
.meas tran p_gap find v(yp) at=4.45n
.meas tran p_eval_end_pct param='100*p_eval_end/vdd'
.meas tran p_gap_pct param='100*p_gap/vdd'

.end
