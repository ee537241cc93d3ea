liberty_check: a second simulation of the Liberty figures that signoff does not simulate, pc_ninv_1 at tt, extracted

* signoff's arcs check simulates no setup, hold or pulse width of the dynamic cells, and
* no A to Y arc. This deck, written apart from pilot.timing.characterise, places the figures of
* lib/pilot_carry_tt_1p20V_25C.lib at one grid point each. pilot.timing.liberty_check reads them
* from the Liberty file into build/liberty_check/figures.inc (times in ns, loads in pF)
* and judges the figures that the deck prints:
*
*   a_delay_ps    A 50 % to Y 50 % with A rising while CK is high, at the grid point
*                 a_slew (20 to 80 %), a_load
*   a_energy_fj   the energy that this copy's own supply gives from the start of A's
*                 ramp for 3 ns and 40 ns per pF of load, less its current at the end
*                 times that window
*   *_pass_*, *_fail_*  copies with the setup, hold or width placed past the Liberty
*                 figure by the tolerance on its passing and on its failing side: Y at
*                 the end of the copy (end), at its due time (due) and where the next
*                 phase starts, 0.2 ns (gap) after the 50 % point of the falling CK
*                 (setup, CK width) or CKB (CKB width) that ends the copy's phase
*                 (phase), in % of VDD; the lowest Y of the hold copies (low)
*   *_due_ps      1.1 times the time that a reference copy (A 6 ns early, an 8 ns CK or a
*                 12 ns CKB pulse) takes from the 50 % point of A (setup) or of the clock
*                 (widths) until Y is within 10 % of VDD of its new level
*   placed_*      the figures as the deck placed them, so that the judge can tell a stale
*                 include
*
* Setups and holds are taken at the constraint slew c_slew, the CK and CKB widths at
* their own slews ck_slew and ckb_slew (both clock edges of the pulse and of its
* reference). Setups and widths are taken at c_load, holds at hold_load. Every copy
* precharges until 1 ns and waits 3 ns before its measured edges, as the characteriser's
* runs do; ramps are straight, their whole length the slew / 0.6.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_ninv_1.spice
.include build/liberty_check/figures.inc

.param vdd=1.2
.temp 25
* at the default abstol of 1 pA the npn13G2 stalls ngspice where a late input
* half-evaluates the cell
.options method=gear reltol=1e-4 trtol=1 abstol=1e-10

* ramps: the clock edge (100 ps from 10 to 90 %), A's slew, the constraint slew and the
* slews of the two widths
.param rc=0.125 ra='a_slew/0.6' rs='c_slew/0.6' rk='ck_slew/0.6' rb='ckb_slew/0.6'
* settling windows of the A arc and of the constraint copies
.param a_win='3 + 40*a_load' c_win='3 + 40*c_load'
* CKB falls at 1 ns; CK rises at tr and, in the setup and hold copies, falls at tf
.param tr=4.2 tf='tr + rs + c_win'
* the next phase starts gap after the 50 % point of a clock's fall
.param gap=0.2

VDD vdd 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)
VCKN ckn 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd})

* the A arc: CK high from tr, A rises 3 ns later
VA1 a1 0 pwl(0 0 {(tr + 3 - ra/2)*1n} 0 {(tr + 3 + ra/2)*1n} {vdd})
VDD1 vdd1 0 {vdd}
XD1 a1 ckn ckb y1 vdd1 0 pc_ninv_1
C1 y1 0 {a_load*1p}

* setup and hold: CK high from tr to tf
VCKC ckc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tf - rs/2)*1n} {vdd} {(tf + rs/2)*1n} 0)
VA0 a0 0 pwl(0 0 {(tf - 6 - rs/2)*1n} 0 {(tf - 6 + rs/2)*1n} {vdd})
VA2 a2 0 pwl(0 0 {(tf - setup_pass - rs/2)*1n} 0 {(tf - setup_pass + rs/2)*1n} {vdd})
VA3 a3 0 pwl(0 0 {(tf - setup_fail - rs/2)*1n} 0 {(tf - setup_fail + rs/2)*1n} {vdd})
VA4 a4 0 pwl(0 0 {(tf + hold_pass - rs/2)*1n} 0 {(tf + hold_pass + rs/2)*1n} {vdd})
VA5 a5 0 pwl(0 0 {(tf + hold_fail - rs/2)*1n} 0 {(tf + hold_fail + rs/2)*1n} {vdd})
XD0 a0 ckc ckb y0 vdd 0 pc_ninv_1
XD2 a2 ckc ckb y2 vdd 0 pc_ninv_1
XD3 a3 ckc ckb y3 vdd 0 pc_ninv_1
XD4 a4 ckc ckb y4 vdd 0 pc_ninv_1
XD5 a5 ckc ckb y5 vdd 0 pc_ninv_1
C0 y0 0 {c_load*1p}
C2 y2 0 {c_load*1p}
C3 y3 0 {c_load*1p}
C4 y4 0 {hold_load*1p}
C5 y5 0 {hold_load*1p}

* CK pulse widths, A high from the start; CK rises at tk, 3 ns after CKB's ramp
VAH ah 0 {vdd}
.param tk='1 + rc/2 + 3 + rk/2'
VCK10 ck10 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + 8 - rk/2)*1n} {vdd} {(tk + 8 + rk/2)*1n} 0)
VCK6 ck6 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_pass - rk/2)*1n} {vdd} {(tk + ck_pass + rk/2)*1n} 0)
VCK7 ck7 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_fail - rk/2)*1n} {vdd} {(tk + ck_fail + rk/2)*1n} 0)
XD10 ah ck10 ckb y10 vdd 0 pc_ninv_1
XD6 ah ck6 ckb y6 vdd 0 pc_ninv_1
XD7 ah ck7 ckb y7 vdd 0 pc_ninv_1
C10 y10 0 {c_load*1p}
C6 y6 0 {c_load*1p}
C7 y7 0 {c_load*1p}

* CKB pulse widths after an evaluation: CK high from tr for c_win, CKB's ramp 3 ns after
* CK's
.param tb='tr + c_win + rc/2 + 3 + rb/2'
VCKE cke 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd} {(tr + c_win - rc/2)*1n} {vdd} {(tr + c_win + rc/2)*1n} 0)
VCKB11 ckb11 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + 12 - rb/2)*1n} {vdd} {(tb + 12 + rb/2)*1n} 0)
VCKB8 ckb8 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_pass - rb/2)*1n} {vdd} {(tb + ckb_pass + rb/2)*1n} 0)
VCKB9 ckb9 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_fail - rb/2)*1n} {vdd} {(tb + ckb_fail + rb/2)*1n} 0)
XD11 ah cke ckb11 y11 vdd 0 pc_ninv_1
XD8 ah cke ckb8 y8 vdd 0 pc_ninv_1
XD9 ah cke ckb9 y9 vdd 0 pc_ninv_1
C11 y11 0 {c_load*1p}
C8 y8 0 {c_load*1p}
C9 y9 0 {c_load*1p}

.param t_stop='tb + 12 + c_win'
.csparam supply=vdd ra=ra tr=tr tf=tf tk=tk tb=tb t_stop=t_stop a_win=a_win c_win=c_win gap=gap
.csparam a_slew=a_slew a_load=a_load c_slew=c_slew c_load=c_load hold_load=hold_load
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
let placed_a_slew_ps = a_slew * 1000
let placed_a_load_ff = a_load * 1000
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
echo "placed_a_slew_ps = $&placed_a_slew_ps"
echo "placed_a_load_ff = $&placed_a_load_ff"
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

* the A arc
let half = supply / 2
meas tran t_a find time when v(a1)=half rise=1
meas tran t_y find time when v(y1)=half fall=1
let a_delay_ps = (t_y - t_a) * 1e12
echo "a_delay_ps = $&a_delay_ps"
let t_a1 = (tr + 3 - ra/2) * 1n
let t_a1_end = t_a1 + a_win * 1n
let t_a1_tail = t_a1_end - 0.5n
meas tran q_a1 integ i(vdd1) from=$&t_a1 to=$&t_a1_end
meas tran i_a1 avg i(vdd1) from=$&t_a1_tail to=$&t_a1_end
let a_energy_fj = -supply * (q_a1 - i_a1 * a_win * 1n) * 1e15
echo "a_energy_fj = $&a_energy_fj"

* due times from the reference copies
let low = 0.1 * supply
let high = 0.9 * supply
let t_a0 = (tf - 6) * 1n
meas tran s0 when v(y0)=low fall=1
let setup_due = 1.1 * (s0 - t_a0)
let t_k = tk * 1n
meas tran c10 when v(y10)=low fall=1
let ck_due = 1.1 * (c10 - t_k)
let t_b = tb * 1n
meas tran b11 when v(y11)=high rise=1 td=$&t_b
let ckb_due = 1.1 * (b11 - t_b)
let setup_due_ps = setup_due * 1e12
let ck_due_ps = ck_due * 1e12
let ckb_due_ps = ckb_due * 1e12
echo "setup_due_ps = $&setup_due_ps"
echo "ck_due_ps = $&ck_due_ps"
echo "ckb_due_ps = $&ckb_due_ps"

* setup: Y at the end, at the due time after A and where the next phase starts
let t_end = (tf + c_win) * 1n
let t_due2 = (tf - setup_pass) * 1n + setup_due
let t_due3 = (tf - setup_fail) * 1n + setup_due
let t_phase = (tf + gap) * 1n
meas tran y2_end find v(y2) at=$&t_end
meas tran y2_due find v(y2) at=$&t_due2
meas tran y2_phase find v(y2) at=$&t_phase
meas tran y3_end find v(y3) at=$&t_end
meas tran y3_due find v(y3) at=$&t_due3
meas tran y3_phase find v(y3) at=$&t_phase
let setup_pass_end_pct = y2_end / supply * 100
let setup_pass_due_pct = y2_due / supply * 100
let setup_fail_end_pct = y3_end / supply * 100
let setup_fail_due_pct = y3_due / supply * 100
let setup_pass_phase_pct = y2_phase / supply * 100
let setup_fail_phase_pct = y3_phase / supply * 100
echo "setup_pass_end_pct = $&setup_pass_end_pct"
echo "setup_pass_due_pct = $&setup_pass_due_pct"
echo "setup_fail_end_pct = $&setup_fail_end_pct"
echo "setup_fail_due_pct = $&setup_fail_due_pct"
echo "setup_pass_phase_pct = $&setup_pass_phase_pct"
echo "setup_fail_phase_pct = $&setup_fail_phase_pct"

* hold: the lowest Y from CK's rise to the end
let t_from = tr * 1n
meas tran y4_low min v(y4) from=$&t_from to=$&t_end
meas tran y5_low min v(y5) from=$&t_from to=$&t_end
let hold_pass_low_pct = y4_low / supply * 100
let hold_fail_low_pct = y5_low / supply * 100
echo "hold_pass_low_pct = $&hold_pass_low_pct"
echo "hold_fail_low_pct = $&hold_fail_low_pct"

* CK width: Y at the end of each copy, at the due time after CK and where the next
* phase starts
let t_end6 = (tk + ck_pass + c_win) * 1n
let t_end7 = (tk + ck_fail + c_win) * 1n
let t_due = t_k + ck_due
let t_phase6 = (tk + ck_pass + gap) * 1n
let t_phase7 = (tk + ck_fail + gap) * 1n
meas tran y6_end find v(y6) at=$&t_end6
meas tran y6_due find v(y6) at=$&t_due
meas tran y6_phase find v(y6) at=$&t_phase6
meas tran y7_end find v(y7) at=$&t_end7
meas tran y7_due find v(y7) at=$&t_due
meas tran y7_phase find v(y7) at=$&t_phase7
let ck_pass_end_pct = y6_end / supply * 100
let ck_pass_due_pct = y6_due / supply * 100
let ck_fail_end_pct = y7_end / supply * 100
let ck_fail_due_pct = y7_due / supply * 100
let ck_pass_phase_pct = y6_phase / supply * 100
let ck_fail_phase_pct = y7_phase / supply * 100
echo "ck_pass_end_pct = $&ck_pass_end_pct"
echo "ck_pass_due_pct = $&ck_pass_due_pct"
echo "ck_fail_end_pct = $&ck_fail_end_pct"
echo "ck_fail_due_pct = $&ck_fail_due_pct"
echo "ck_pass_phase_pct = $&ck_pass_phase_pct"
echo "ck_fail_phase_pct = $&ck_fail_phase_pct"

* CKB width: the same for the restore
let t_end8 = (tb + ckb_pass + c_win) * 1n
let t_end9 = (tb + ckb_fail + c_win) * 1n
let t_due = t_b + ckb_due
let t_phase8 = (tb + ckb_pass + gap) * 1n
let t_phase9 = (tb + ckb_fail + gap) * 1n
meas tran y8_end find v(y8) at=$&t_end8
meas tran y8_due find v(y8) at=$&t_due
meas tran y8_phase find v(y8) at=$&t_phase8
meas tran y9_end find v(y9) at=$&t_end9
meas tran y9_due find v(y9) at=$&t_due
meas tran y9_phase find v(y9) at=$&t_phase9
let ckb_pass_end_pct = y8_end / supply * 100
let ckb_pass_due_pct = y8_due / supply * 100
let ckb_fail_end_pct = y9_end / supply * 100
let ckb_fail_due_pct = y9_due / supply * 100
let ckb_pass_phase_pct = y8_phase / supply * 100
let ckb_fail_phase_pct = y9_phase / supply * 100
echo "ckb_pass_end_pct = $&ckb_pass_end_pct"
echo "ckb_pass_due_pct = $&ckb_pass_due_pct"
echo "ckb_fail_end_pct = $&ckb_fail_end_pct"
echo "ckb_fail_due_pct = $&ckb_fail_due_pct"
echo "ckb_pass_phase_pct = $&ckb_pass_phase_pct"
echo "ckb_fail_phase_pct = $&ckb_fail_phase_pct"
.endc

.end
