pc_ninv_1 and pc_pinv_1 sizing bench, tt 1.2 V 25 C, 25 fF load

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include cells/pc_ninv_1.spice
.include cells/pc_pinv_1.spice

.param vdd=1.2
.temp 25

* supply and clocks, 10 ns period
* 0.125 ns ramps give 100 ps from 10 to 90 %, and 50 % falls on the phase limits
VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.0375n 0.125n 0.125n 4.275n 10n)
VCK ck 0 pulse(0 {vdd} 4.8375n 0.125n 0.125n 4.475n 10n)

* data set during precharge: N-cell A = 1 then 0, P-cell A = 0 then 1
VAN an 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
VAP ap 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 11n 0 11.1n {vdd})

* four pc_ncarry_1 inputs and wire
XN an ck ckb yn vdd 0 pc_ninv_1
CLN yn 0 25f
XP ap ck ckb yp vdd 0 pc_pinv_1
CLP yp 0 25f

.tran 5p 20n 0 10p

* levels in the gap after each phase, drifts from the end of the driving phase
* pc_ninv_1
.meas tran n_pre1 find v(yn) at=4.8n
.meas tran n_eval1 find v(yn) at=9.9n
.meas tran n_pre2 find v(yn) at=14.8n
.meas tran n_eval2 find v(yn) at=19.9n
.meas tran n_pre1_pct param='100*n_pre1/vdd'
.meas tran n_eval1_pct param='100*n_eval1/vdd'
.meas tran n_pre2_pct param='100*n_pre2/vdd'
.meas tran n_eval2_pct param='100*n_eval2/vdd'
.meas tran n_end_pre1 find v(yn) at=4.4n
.meas tran n_gap1_min min v(yn) from=4.4n to=4.9n
.meas tran n_gap1_drift_pct param='100*(n_end_pre1-n_gap1_min)/vdd'
.meas tran n_end_pre2 find v(yn) at=14.4n
.meas tran n_high_min min v(yn) from=14.4n to=20n
.meas tran n_high_drift_pct param='100*(n_end_pre2-n_high_min)/vdd'
.meas tran n_end_eval1 find v(yn) at=9.4n
.meas tran n_low_max max v(yn) from=9.4n to=10n
.meas tran n_low_drift_pct param='100*(n_low_max-n_end_eval1)/vdd'
.meas tran n_delay trig v(ck) val='vdd/2' rise=1 targ v(yn) val='vdd/2' fall=1 td=4.5n
.meas tran n_pre_time trig v(ckb) val='vdd/2' rise=2 targ v(yn) val='0.95*vdd' rise=1 td=10n
.meas tran n_q1_reverse max par('v(yn)-v(xn.b1)') from=0 to=20n
.meas tran n_q2_reverse max par('-v(xn.b2)') from=0 to=20n

* pc_pinv_1
.meas tran p_pre1 find v(yp) at=4.8n
.meas tran p_eval1 find v(yp) at=9.9n
.meas tran p_pre2 find v(yp) at=14.8n
.meas tran p_eval2 find v(yp) at=19.9n
.meas tran p_pre1_pct param='100*p_pre1/vdd'
.meas tran p_eval1_pct param='100*p_eval1/vdd'
.meas tran p_pre2_pct param='100*p_pre2/vdd'
.meas tran p_eval2_pct param='100*p_eval2/vdd'
.meas tran p_end_pre1 find v(yp) at=4.4n
.meas tran p_gap1_max max v(yp) from=4.4n to=4.9n
.meas tran p_gap1_drift_pct param='100*(p_gap1_max-p_end_pre1)/vdd'
.meas tran p_end_pre2 find v(yp) at=14.4n
.meas tran p_low_max max v(yp) from=14.4n to=20n
.meas tran p_low_drift_pct param='100*(p_low_max-p_end_pre2)/vdd'
.meas tran p_end_eval1 find v(yp) at=9.4n
.meas tran p_high_min min v(yp) from=9.4n to=10n
.meas tran p_high_drift_pct param='100*(p_end_eval1-p_high_min)/vdd'
.meas tran p_delay trig v(ck) val='vdd/2' rise=1 targ v(yp) val='vdd/2' rise=1 td=4.5n
.meas tran p_pre_time trig v(ckb) val='vdd/2' rise=2 targ v(yp) val='0.05*vdd' fall=1 td=10n
.meas tran p_q1_reverse max par('v(yp)-v(xp.b1)') from=0 to=20n
.meas tran p_q2_reverse max par('-v(xp.b2)') from=0 to=20n

.end
