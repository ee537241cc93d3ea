liberty_check_pcarry: a second simulation of the Liberty figures that signoff does not simulate, pc_pcarry_1 at tt, extracted

* The pc_ncarry_1 deck, benches/liberty_check_ncarry.sp, with the polarity of a P cell:
* C is predischarged low while CKB is high and rises while CK is high, and the inputs
* fall while CK is high. pc_pcarry_1 is held in the states of the characteriser's runs:
* GB high and PB low through the arc from CB, the setup and hold of CB and the widths,
* and CB low through the widths. pilot.timing.liberty_check reads the figures of the CB
* to C arc under when "GB & !PB", the setup and hold of CB and the CK and CKB widths into
* build/liberty_check/pcarry_figures.inc (times in ns, loads in pF) and judges what the
* deck prints:
*
*   cin_delay_ps  CB 50 % to C 50 % with CB falling while CK is high, at the grid point
*                 cin_slew (20 to 80 %), cin_load
*   cin_energy_fj the energy that this copy's own supply gives from the start of CB's
*                 ramp for 3 ns and 40 ns per pF of load, less its current at the end
*                 times that window, less the load's C VDD^2 that the rising C takes
*   *_pass_*, *_fail_*, *_due_ps, placed_*  as in benches/liberty_check.sp (end, due and
*                 phase), with CB for A and C for Y; a setup or CK width works with C
*                 high, a CKB width with C low, and the hold copies print the highest C
*                 (high)
*
* Copies, slews, loads and the times of every edge are those of the pc_ninv_1 deck.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_pcarry_1.spice
.include build/liberty_check/pcarry_figures.inc

.param vdd=1.2
.temp 25
* at the default abstol of 1 pA the npn13G2 stalls ngspice where a late input
* half-evaluates the cell
.options method=gear reltol=1e-4 trtol=1 abstol=1e-10

* ramps: the clock edge (100 ps from 10 to 90 %), CB's slew, the constraint slew and the
* slews of the two widths
.param rc=0.125 ri='cin_slew/0.6' rs='c_slew/0.6' rk='ck_slew/0.6' rb='ckb_slew/0.6'
* settling windows of the CB arc and of the constraint copies
.param cin_win='3 + 40*cin_load' c_win='3 + 40*c_load'
* CKB falls at 1 ns; CK rises at tr and, in the setup and hold copies, falls at tf
.param tr=4.2 tf='tr + rs + c_win'
* the next phase starts gap after the 50 % point of a clock's fall
.param gap=0.2

VDD vdd 0 {vdd}
VGB gb 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)
VCKN ckn 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd})

* the CB arc: CK high from tr, CB falls 3 ns later
VCB1 cb1 0 pwl(0 {vdd} {(tr + 3 - ri/2)*1n} {vdd} {(tr + 3 + ri/2)*1n} 0)
VDD1 vdd1 0 {vdd}
XD1 gb 0 cb1 ckn ckb c1 vdd1 0 pc_pcarry_1
C1 c1 0 {cin_load*1p}

* setup and hold: CK high from tr to tf
VCKC ckc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tf - rs/2)*1n} {vdd} {(tf + rs/2)*1n} 0)
VCB0 cb0 0 pwl(0 {vdd} {(tf - 6 - rs/2)*1n} {vdd} {(tf - 6 + rs/2)*1n} 0)
VCB2 cb2 0 pwl(0 {vdd} {(tf - setup_pass - rs/2)*1n} {vdd} {(tf - setup_pass + rs/2)*1n} 0)
VCB3 cb3 0 pwl(0 {vdd} {(tf - setup_fail - rs/2)*1n} {vdd} {(tf - setup_fail + rs/2)*1n} 0)
VCB4 cb4 0 pwl(0 {vdd} {(tf + hold_pass - rs/2)*1n} {vdd} {(tf + hold_pass + rs/2)*1n} 0)
VCB5 cb5 0 pwl(0 {vdd} {(tf + hold_fail - rs/2)*1n} {vdd} {(tf + hold_fail + rs/2)*1n} 0)
XD0 gb 0 cb0 ckc ckb c0 vdd 0 pc_pcarry_1
XD2 gb 0 cb2 ckc ckb c2 vdd 0 pc_pcarry_1
XD3 gb 0 cb3 ckc ckb c3 vdd 0 pc_pcarry_1
XD4 gb 0 cb4 ckc ckb c4 vdd 0 pc_pcarry_1
XD5 gb 0 cb5 ckc ckb c5 vdd 0 pc_pcarry_1
C0 c0 0 {c_load*1p}
C2 c2 0 {c_load*1p}
C3 c3 0 {c_load*1p}
C4 c4 0 {hold_load*1p}
C5 c5 0 {hold_load*1p}

* CK pulse widths, CB low from the start; CK rises at tk, 3 ns after CKB's ramp
.param tk='1 + rc/2 + 3 + rk/2'
VCK10 ck10 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + 8 - rk/2)*1n} {vdd} {(tk + 8 + rk/2)*1n} 0)
VCK6 ck6 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_pass - rk/2)*1n} {vdd} {(tk + ck_pass + rk/2)*1n} 0)
VCK7 ck7 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_fail - rk/2)*1n} {vdd} {(tk + ck_fail + rk/2)*1n} 0)
XD10 gb 0 0 ck10 ckb c10 vdd 0 pc_pcarry_1
XD6 gb 0 0 ck6 ckb c6 vdd 0 pc_pcarry_1
XD7 gb 0 0 ck7 ckb c7 vdd 0 pc_pcarry_1
C10 c10 0 {c_load*1p}
C6 c6 0 {c_load*1p}
C7 c7 0 {c_load*1p}

* CKB pulse widths after an evaluation: CK high from tr for c_win, CKB's ramp 3 ns after
* CK's
.param tb='tr + c_win + rc/2 + 3 + rb/2'
VCKE cke 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd} {(tr + c_win - rc/2)*1n} {vdd} {(tr + c_win + rc/2)*1n} 0)
VCKB11 ckb11 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + 12 - rb/2)*1n} {vdd} {(tb + 12 + rb/2)*1n} 0)
VCKB8 ckb8 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_pass - rb/2)*1n} {vdd} {(tb + ckb_pass + rb/2)*1n} 0)
VCKB9 ckb9 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_fail - rb/2)*1n} {vdd} {(tb + ckb_fail + rb/2)*1n} 0)
XD11 gb 0 0 cke ckb11 c11 vdd 0 pc_pcarry_1
XD8 gb 0 0 cke ckb8 c8 vdd 0 pc_pcarry_1
XD9 gb 0 0 cke ckb9 c9 vdd 0 pc_pcarry_1
C11 c11 0 {c_load*1p}
C8 c8 0 {c_load*1p}
C9 c9 0 {c_load*1p}

.param t_stop='tb + 12 + c_win'
.csparam supply=vdd ri=ri tr=tr tf=tf tk=tk tb=tb t_stop=t_stop cin_win=cin_win c_win=c_win gap=gap
.csparam cin_slew=cin_slew cin_load=cin_load c_slew=c_slew c_load=c_load hold_load=hold_load
.csparam ck_slew=ck_slew ckb_slew=ckb_slew
.csparam setup_pass=setup_pass setup_fail=setup_fail hold_pass=hold_pass hold_fail=hold_fail
.csparam ck_pass=ck_pass ck_fail=ck_fail ckb_pass=ckb_pass ckb_fail=ckb_fail
.tran 1p {t_stop*1n} 0 20p

.control
run

* ngspice goes on to the measures after a transient that stops early
if time[length(time) - 1] < (t_stop - 0.01) * 1n
  echo "liberty_check failed: the transient stopped early"
  quit 1
end

* placed figures
let placed_cin_slew_ps = cin_slew * 1000
let placed_cin_load_ff = cin_load * 1000
let placed_c_slew_ps = c_slew * 1000
let placed_c_load_ff = c_load * 1000
let placed_hold_load_ff = hold_load * 1000
let placed_ck_slew_ps = ck_slew * 1000
let placed_ckb_slew_ps = ckb_slew * 1000
let placed_setup_pass_ps = setup_pass * 1000
let placed_setup_fail_ps = setup_fail * 1000
let placed_hold_pass_ps = hold_pass * 1000
let placed_hold_fail_ps = hold_fail * 1000
let placed_ck_pass_ps = ck_pass * 1000
let placed_ck_fail_ps = ck_fail * 1000
let placed_ckb_pass_ps = ckb_pass * 1000
let placed_ckb_fail_ps = ckb_fail * 1000
echo "placed_cin_slew_ps = $&placed_cin_slew_ps"
echo "placed_cin_load_ff = $&placed_cin_load_ff"
echo "placed_c_slew_ps = $&placed_c_slew_ps"
echo "placed_c_load_ff = $&placed_c_load_ff"
echo "placed_hold_load_ff = $&placed_hold_load_ff"
echo "placed_ck_slew_ps = $&placed_ck_slew_ps"
echo "placed_ckb_slew_ps = $&placed_ckb_slew_ps"
echo "placed_setup_pass_ps = $&placed_setup_pass_ps"
echo "placed_setup_fail_ps = $&placed_setup_fail_ps"
echo "placed_hold_pass_ps = $&placed_hold_pass_ps"
echo "placed_hold_fail_ps = $&placed_hold_fail_ps"
echo "placed_ck_pass_ps = $&placed_ck_pass_ps"
echo "placed_ck_fail_ps = $&placed_ck_fail_ps"
echo "placed_ckb_pass_ps = $&placed_ckb_pass_ps"
echo "placed_ckb_fail_ps = $&placed_ckb_fail_ps"

* the CB arc
let half = supply / 2
meas tran t_cb find time when v(cb1)=half fall=1
meas tran t_c find time when v(c1)=half rise=1
let cin_delay_ps = (t_c - t_cb) * 1e12
echo "cin_delay_ps = $&cin_delay_ps"
let t_cb1 = (tr + 3 - ri/2) * 1n
let t_cb1_end = t_cb1 + cin_win * 1n
let t_cb1_tail = t_cb1_end - 0.5n
meas tran q_cb1 integ i(vdd1) from=$&t_cb1 to=$&t_cb1_end
meas tran i_cb1 avg i(vdd1) from=$&t_cb1_tail to=$&t_cb1_end
let cin_energy_fj = (-supply * (q_cb1 - i_cb1 * cin_win * 1n) - cin_load * 1p * supply * supply) * 1e15
echo "cin_energy_fj = $&cin_energy_fj"

* due times from the reference copies
let low = 0.1 * supply
let high = 0.9 * supply
let t_cb0 = (tf - 6) * 1n
meas tran s0 when v(c0)=high rise=1
let setup_due = 1.1 * (s0 - t_cb0)
let t_k = tk * 1n
meas tran k10 when v(c10)=high rise=1
let ck_due = 1.1 * (k10 - t_k)
let t_b = tb * 1n
meas tran b11 when v(c11)=low fall=1 td=$&t_b
let ckb_due = 1.1 * (b11 - t_b)
let setup_due_ps = setup_due * 1e12
let ck_due_ps = ck_due * 1e12
let ckb_due_ps = ckb_due * 1e12
echo "setup_due_ps = $&setup_due_ps"
echo "ck_due_ps = $&ck_due_ps"
echo "ckb_due_ps = $&ckb_due_ps"

* setup: C at the end, at the due time after CB and where the next phase starts
let t_end = (tf + c_win) * 1n
let t_due2 = (tf - setup_pass) * 1n + setup_due
let t_due3 = (tf - setup_fail) * 1n + setup_due
let t_phase = (tf + gap) * 1n
meas tran c2_end find v(c2) at=$&t_end
meas tran c2_due find v(c2) at=$&t_due2
meas tran c2_phase find v(c2) at=$&t_phase
meas tran c3_end find v(c3) at=$&t_end
meas tran c3_due find v(c3) at=$&t_due3
meas tran c3_phase find v(c3) at=$&t_phase
let setup_pass_end_pct = c2_end / supply * 100
let setup_pass_due_pct = c2_due / supply * 100
let setup_fail_end_pct = c3_end / supply * 100
let setup_fail_due_pct = c3_due / supply * 100
let setup_pass_phase_pct = c2_phase / supply * 100
let setup_fail_phase_pct = c3_phase / supply * 100
echo "setup_pass_end_pct = $&setup_pass_end_pct"
echo "setup_pass_due_pct = $&setup_pass_due_pct"
echo "setup_fail_end_pct = $&setup_fail_end_pct"
echo "setup_fail_due_pct = $&setup_fail_due_pct"
echo "setup_pass_phase_pct = $&setup_pass_phase_pct"
echo "setup_fail_phase_pct = $&setup_fail_phase_pct"

* hold: the highest C from CK's rise to the end
let t_from = tr * 1n
meas tran c4_high max v(c4) from=$&t_from to=$&t_end
meas tran c5_high max v(c5) from=$&t_from to=$&t_end
let hold_pass_high_pct = c4_high / supply * 100
let hold_fail_high_pct = c5_high / supply * 100
echo "hold_pass_high_pct = $&hold_pass_high_pct"
echo "hold_fail_high_pct = $&hold_fail_high_pct"

* CK width: C at the end of each copy, at the due time after CK and where the next
* phase starts
let t_end6 = (tk + ck_pass + c_win) * 1n
let t_end7 = (tk + ck_fail + c_win) * 1n
let t_due = t_k + ck_due
let t_phase6 = (tk + ck_pass + gap) * 1n
let t_phase7 = (tk + ck_fail + gap) * 1n
meas tran c6_end find v(c6) at=$&t_end6
meas tran c6_due find v(c6) at=$&t_due
meas tran c6_phase find v(c6) at=$&t_phase6
meas tran c7_end find v(c7) at=$&t_end7
meas tran c7_due find v(c7) at=$&t_due
meas tran c7_phase find v(c7) at=$&t_phase7
let ck_pass_end_pct = c6_end / supply * 100
let ck_pass_due_pct = c6_due / supply * 100
let ck_fail_end_pct = c7_end / supply * 100
let ck_fail_due_pct = c7_due / supply * 100
let ck_pass_phase_pct = c6_phase / supply * 100
let ck_fail_phase_pct = c7_phase / supply * 100
echo "ck_pass_end_pct = $&ck_pass_end_pct"
echo "ck_pass_due_pct = $&ck_pass_due_pct"
echo "ck_fail_end_pct = $&ck_fail_end_pct"
echo "ck_fail_due_pct = $&ck_fail_due_pct"
echo "ck_pass_phase_pct = $&ck_pass_phase_pct"
echo "ck_fail_phase_pct = $&ck_fail_phase_pct"

* CKB width: the same for the predischarge
let t_end8 = (tb + ckb_pass + c_win) * 1n
let t_end9 = (tb + ckb_fail + c_win) * 1n
let t_due = t_b + ckb_due
let t_phase8 = (tb + ckb_pass + gap) * 1n
let t_phase9 = (tb + ckb_fail + gap) * 1n
meas tran c8_end find v(c8) at=$&t_end8
meas tran c8_due find v(c8) at=$&t_due
meas tran c8_phase find v(c8) at=$&t_phase8
meas tran c9_end find v(c9) at=$&t_end9
meas tran c9_due find v(c9) at=$&t_due
meas tran c9_phase find v(c9) at=$&t_phase9
let ckb_pass_end_pct = c8_end / supply * 100
let ckb_pass_due_pct = c8_due / supply * 100
let ckb_fail_end_pct = c9_end / supply * 100
let ckb_fail_due_pct = c9_due / supply * 100
let ckb_pass_phase_pct = c8_phase / supply * 100
let ckb_fail_phase_pct = c9_phase / supply * 100
echo "ckb_pass_end_pct = $&ckb_pass_end_pct"
echo "ckb_pass_due_pct = $&ckb_pass_due_pct"
echo "ckb_fail_end_pct = $&ckb_fail_end_pct"
echo "ckb_fail_due_pct = $&ckb_fail_due_pct"
echo "ckb_pass_phase_pct = $&ckb_pass_phase_pct"
echo "ckb_fail_phase_pct = $&ckb_fail_phase_pct"
.endc

.end
