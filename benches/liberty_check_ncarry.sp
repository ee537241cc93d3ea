liberty_check_ncarry: a second simulation of the Liberty figures that signoff does not simulate, pc_ncarry_1 at tt, extracted

* The pc_ninv_1 deck, benches/liberty_check.sp, with pc_ncarry_1 in the states of the
* characteriser's runs: G low and P high through the arc from C, the setup and hold of C
* and the widths, and C high through the widths. pilot.timing.liberty_check reads the
* figures of the C to CB arc under when "!G & P", the setup and hold of C and the CK and
* CKB widths into build/liberty_check/ncarry_figures.inc (times in ns, loads in pF) and
* judges what the deck prints:
*
*   cin_delay_ps  C 50 % to CB 50 % with C rising while CK is high, at the grid point
*                 cin_slew (20 to 80 %), cin_load
*   cin_energy_fj the energy that this copy's own supply gives from the start of C's
*                 ramp for 3 ns and 40 ns per pF of load, less its current at the end
*                 times that window
*   *_pass_*, *_fail_*, *_due_ps, placed_*  as in benches/liberty_check.sp (end, due,
*                 phase and low), with C for A and CB for Y
*
* Copies, slews, loads and the times of every edge are those of the pc_ninv_1 deck.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_ncarry_1.spice
.include build/liberty_check/ncarry_figures.inc

.param vdd=1.2
.temp 25
* at the default abstol of 1 pA the npn13G2 stalls ngspice where a late input
* half-evaluates the cell
.options method=gear reltol=1e-4 trtol=1 abstol=1e-10

* ramps: the clock edge (100 ps from 10 to 90 %), C's slew, the constraint slew and the
* slews of the two widths
.param rc=0.125 ri='cin_slew/0.6' rs='c_slew/0.6' rk='ck_slew/0.6' rb='ckb_slew/0.6'
* settling windows of the C arc and of the constraint copies
.param cin_win='3 + 40*cin_load' c_win='3 + 40*c_load'
* CKB falls at 1 ns; CK rises at tr and, in the setup and hold copies, falls at tf
.param tr=4.2 tf='tr + rs + c_win'
* the next phase starts gap after the 50 % point of a clock's fall
.param gap=0.2

VDD vdd 0 {vdd}
VPH ph 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)
VCKN ckn 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd})

* the C arc: CK high from tr, C rises 3 ns later
VC1 c1 0 pwl(0 0 {(tr + 3 - ri/2)*1n} 0 {(tr + 3 + ri/2)*1n} {vdd})
VDD1 vdd1 0 {vdd}
XD1 0 ph c1 ckn ckb cb1 vdd1 0 pc_ncarry_1
C1 cb1 0 {cin_load*1p}

* setup and hold: CK high from tr to tf
VCKC ckc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tf - rs/2)*1n} {vdd} {(tf + rs/2)*1n} 0)
VC0 c0 0 pwl(0 0 {(tf - 6 - rs/2)*1n} 0 {(tf - 6 + rs/2)*1n} {vdd})
VC2 c2 0 pwl(0 0 {(tf - setup_pass - rs/2)*1n} 0 {(tf - setup_pass + rs/2)*1n} {vdd})
VC3 c3 0 pwl(0 0 {(tf - setup_fail - rs/2)*1n} 0 {(tf - setup_fail + rs/2)*1n} {vdd})
VC4 c4 0 pwl(0 0 {(tf + hold_pass - rs/2)*1n} 0 {(tf + hold_pass + rs/2)*1n} {vdd})
VC5 c5 0 pwl(0 0 {(tf + hold_fail - rs/2)*1n} 0 {(tf + hold_fail + rs/2)*1n} {vdd})
XD0 0 ph c0 ckc ckb cb0 vdd 0 pc_ncarry_1
XD2 0 ph c2 ckc ckb cb2 vdd 0 pc_ncarry_1
XD3 0 ph c3 ckc ckb cb3 vdd 0 pc_ncarry_1
XD4 0 ph c4 ckc ckb cb4 vdd 0 pc_ncarry_1
XD5 0 ph c5 ckc ckb cb5 vdd 0 pc_ncarry_1
C0 cb0 0 {c_load*1p}
C2 cb2 0 {c_load*1p}
C3 cb3 0 {c_load*1p}
C4 cb4 0 {hold_load*1p}
C5 cb5 0 {hold_load*1p}

* CK pulse widths, C high from the start; CK rises at tk, 3 ns after CKB's ramp
VCH ch 0 {vdd}
.param tk='1 + rc/2 + 3 + rk/2'
VCK10 ck10 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + 8 - rk/2)*1n} {vdd} {(tk + 8 + rk/2)*1n} 0)
VCK6 ck6 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_pass - rk/2)*1n} {vdd} {(tk + ck_pass + rk/2)*1n} 0)
VCK7 ck7 0 pwl(0 0 {(tk - rk/2)*1n} 0 {(tk + rk/2)*1n} {vdd} {(tk + ck_fail - rk/2)*1n} {vdd} {(tk + ck_fail + rk/2)*1n} 0)
XD10 0 ph ch ck10 ckb cb10 vdd 0 pc_ncarry_1
XD6 0 ph ch ck6 ckb cb6 vdd 0 pc_ncarry_1
XD7 0 ph ch ck7 ckb cb7 vdd 0 pc_ncarry_1
C10 cb10 0 {c_load*1p}
C6 cb6 0 {c_load*1p}
C7 cb7 0 {c_load*1p}

* CKB pulse widths after an evaluation: CK high from tr for c_win, CKB's ramp 3 ns after
* CK's
.param tb='tr + c_win + rc/2 + 3 + rb/2'
VCKE cke 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd} {(tr + c_win - rc/2)*1n} {vdd} {(tr + c_win + rc/2)*1n} 0)
VCKB11 ckb11 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + 12 - rb/2)*1n} {vdd} {(tb + 12 + rb/2)*1n} 0)
VCKB8 ckb8 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_pass - rb/2)*1n} {vdd} {(tb + ckb_pass + rb/2)*1n} 0)
VCKB9 ckb9 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rb/2)*1n} 0 {(tb + rb/2)*1n} {vdd} {(tb + ckb_fail - rb/2)*1n} {vdd} {(tb + ckb_fail + rb/2)*1n} 0)
XD11 0 ph ch cke ckb11 cb11 vdd 0 pc_ncarry_1
XD8 0 ph ch cke ckb8 cb8 vdd 0 pc_ncarry_1
XD9 0 ph ch cke ckb9 cb9 vdd 0 pc_ncarry_1
C11 cb11 0 {c_load*1p}
C8 cb8 0 {c_load*1p}
C9 cb9 0 {c_load*1p}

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

* the C arc
let half = supply / 2
meas tran t_c find time when v(c1)=half rise=1
meas tran t_cb find time when v(cb1)=half fall=1
let cin_delay_ps = (t_cb - t_c) * 1e12
echo "cin_delay_ps = $&cin_delay_ps"
let t_c1 = (tr + 3 - ri/2) * 1n
let t_c1_end = t_c1 + cin_win * 1n
let t_c1_tail = t_c1_end - 0.5n
meas tran q_c1 integ i(vdd1) from=$&t_c1 to=$&t_c1_end
meas tran i_c1 avg i(vdd1) from=$&t_c1_tail to=$&t_c1_end
let cin_energy_fj = -supply * (q_c1 - i_c1 * cin_win * 1n) * 1e15
echo "cin_energy_fj = $&cin_energy_fj"

* due times from the reference copies
let low = 0.1 * supply
let high = 0.9 * supply
let t_c0 = (tf - 6) * 1n
meas tran s0 when v(cb0)=low fall=1
let setup_due = 1.1 * (s0 - t_c0)
let t_k = tk * 1n
meas tran c10 when v(cb10)=low fall=1
let ck_due = 1.1 * (c10 - t_k)
let t_b = tb * 1n
meas tran b11 when v(cb11)=high rise=1 td=$&t_b
let ckb_due = 1.1 * (b11 - t_b)
let setup_due_ps = setup_due * 1e12
let ck_due_ps = ck_due * 1e12
let ckb_due_ps = ckb_due * 1e12
echo "setup_due_ps = $&setup_due_ps"
echo "ck_due_ps = $&ck_due_ps"
echo "ckb_due_ps = $&ckb_due_ps"

* setup: CB at the end, at the due time after C and where the next phase starts
let t_end = (tf + c_win) * 1n
let t_due2 = (tf - setup_pass) * 1n + setup_due
let t_due3 = (tf - setup_fail) * 1n + setup_due
let t_phase = (tf + gap) * 1n
meas tran cb2_end find v(cb2) at=$&t_end
meas tran cb2_due find v(cb2) at=$&t_due2
meas tran cb2_phase find v(cb2) at=$&t_phase
meas tran cb3_end find v(cb3) at=$&t_end
meas tran cb3_due find v(cb3) at=$&t_due3
meas tran cb3_phase find v(cb3) at=$&t_phase
let setup_pass_end_pct = cb2_end / supply * 100
let setup_pass_due_pct = cb2_due / supply * 100
let setup_fail_end_pct = cb3_end / supply * 100
let setup_fail_due_pct = cb3_due / supply * 100
let setup_pass_phase_pct = cb2_phase / supply * 100
let setup_fail_phase_pct = cb3_phase / supply * 100
echo "setup_pass_end_pct = $&setup_pass_end_pct"
echo "setup_pass_due_pct = $&setup_pass_due_pct"
echo "setup_fail_end_pct = $&setup_fail_end_pct"
echo "setup_fail_due_pct = $&setup_fail_due_pct"
echo "setup_pass_phase_pct = $&setup_pass_phase_pct"
echo "setup_fail_phase_pct = $&setup_fail_phase_pct"

* hold: the lowest CB from CK's rise to the end
let t_from = tr * 1n
meas tran cb4_low min v(cb4) from=$&t_from to=$&t_end
meas tran cb5_low min v(cb5) from=$&t_from to=$&t_end
let hold_pass_low_pct = cb4_low / supply * 100
let hold_fail_low_pct = cb5_low / supply * 100
echo "hold_pass_low_pct = $&hold_pass_low_pct"
echo "hold_fail_low_pct = $&hold_fail_low_pct"

* CK width: CB at the end of each copy, at the due time after CK and where the next
* phase starts
let t_end6 = (tk + ck_pass + c_win) * 1n
let t_end7 = (tk + ck_fail + c_win) * 1n
let t_due = t_k + ck_due
let t_phase6 = (tk + ck_pass + gap) * 1n
let t_phase7 = (tk + ck_fail + gap) * 1n
meas tran cb6_end find v(cb6) at=$&t_end6
meas tran cb6_due find v(cb6) at=$&t_due
meas tran cb6_phase find v(cb6) at=$&t_phase6
meas tran cb7_end find v(cb7) at=$&t_end7
meas tran cb7_due find v(cb7) at=$&t_due
meas tran cb7_phase find v(cb7) at=$&t_phase7
let ck_pass_end_pct = cb6_end / supply * 100
let ck_pass_due_pct = cb6_due / supply * 100
let ck_fail_end_pct = cb7_end / supply * 100
let ck_fail_due_pct = cb7_due / supply * 100
let ck_pass_phase_pct = cb6_phase / supply * 100
let ck_fail_phase_pct = cb7_phase / supply * 100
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
meas tran cb8_end find v(cb8) at=$&t_end8
meas tran cb8_due find v(cb8) at=$&t_due
meas tran cb8_phase find v(cb8) at=$&t_phase8
meas tran cb9_end find v(cb9) at=$&t_end9
meas tran cb9_due find v(cb9) at=$&t_due
meas tran cb9_phase find v(cb9) at=$&t_phase9
let ckb_pass_end_pct = cb8_end / supply * 100
let ckb_pass_due_pct = cb8_due / supply * 100
let ckb_fail_end_pct = cb9_end / supply * 100
let ckb_fail_due_pct = cb9_due / supply * 100
let ckb_pass_phase_pct = cb8_phase / supply * 100
let ckb_fail_phase_pct = cb9_phase / supply * 100
echo "ckb_pass_end_pct = $&ckb_pass_end_pct"
echo "ckb_pass_due_pct = $&ckb_pass_due_pct"
echo "ckb_fail_end_pct = $&ckb_fail_end_pct"
echo "ckb_fail_due_pct = $&ckb_fail_due_pct"
echo "ckb_pass_phase_pct = $&ckb_pass_phase_pct"
echo "ckb_fail_phase_pct = $&ckb_fail_phase_pct"
.endc

.end
