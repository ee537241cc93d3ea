liberty_check: a second simulation of the Liberty figures that signoff does not simulate, pc_ninv_1 at tt, extracted

* signoff's arcs check simulates no setup, hold or pulse width of the dynamic cells, and
* no A to Y arc. This deck, written apart from pilot.characterise, places the figures of
* lib/pilot_carry_tt_1p20V_25C.lib (as of commit d18c55a) at one grid point each and 30 %
* short of them.
*
*   a_delay_ps    A 50 % to Y 50 % with A rising while CK is high, A slew 100 ps (20 to
*                 80 %), 25 fF; the table gives 553.1 ps
*   a_energy_fj   the energy that this copy's own supply gives from the start of A's ramp
*                 for 4 ns, less its current at the end times 4 ns; the table gives 84.3 fJ
*   setup_y_pct   Y at the end, in % of VDD, with A rising the setup (445.8 ps) before CK
*                 falls, both slews 150 ps, 300 fF: at most 10 to work
*   setup_short_y_pct  the same with A 30 % late: above 10 if the setup is needed
*   hold_y_pct    the lowest Y, in % of VDD, with A rising the hold (-363.3 ps) after CK
*                 falls, both slews 150 ps, 1 fF: at least 90 to work
*   hold_short_y_pct   the same with A 30 % of the hold early: below 90 if the hold is needed
*   ck_width_y_pct, ck_short_y_pct    Y after a CK pulse of 433.6 ps (slew 150 ps, 300 fF)
*                 and of 70 % of it: at most 10, and above 10
*   ckb_width_y_pct, ckb_short_y_pct  Y after a CKB pulse of 2988.3 ps from the evaluated
*                 level (slew 150 ps, 300 fF) and of 70 % of it: at least 90, and below 90
*   *_arrival_ps  for the setup and both widths, and for the CKB width 30 % short: when Y
*                 comes within 10 % of VDD of its new level, from the 50 % point of A (setup)
*                 or of the clock (widths); *_due_ps
*                 is 1.1 times the arrival of a reference copy with A 6 ns early or an 8 ns
*                 pulse. The characteriser requires the arrival by then as well.
*
* Every copy precharges until 1 ns and waits 3 ns before its measured edges, as the
* characteriser's runs do; ramps are straight, their whole length the slew / 0.6.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_ninv_1.spice

.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4 trtol=1

* figures of the Liberty file, ns
.param a_slew=0.1 setup=0.4458 hold=-0.3633 ck_width=0.4336 ckb_width=2.9883
* ramps: the clock edge (100 ps from 10 to 90 %), 100 ps and 150 ps slews
.param rc=0.125 ra='a_slew/0.6' rs='0.15/0.6'
* CKB falls at 1 ns; CK rises at tr and, in the constraint copies, falls at tf
.param tr=4.2 tf='tr + rs + 15'

VDD vdd 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)
VCKN ckn 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd})

* the A arc: CK high from tr, A rises 3 ns later
VA1 a1 0 pwl(0 0 {(tr + 3 - ra/2)*1n} 0 {(tr + 3 + ra/2)*1n} {vdd})
VDD1 vdd1 0 {vdd}
XD1 a1 ckn ckb y1 vdd1 0 pc_ninv_1
C1 y1 0 25f

* setup and hold: CK high from tr to tf, both slews 150 ps
VCKC ckc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tf - rs/2)*1n} {vdd} {(tf + rs/2)*1n} 0)
VA2 a2 0 pwl(0 0 {(tf - setup - rs/2)*1n} 0 {(tf - setup + rs/2)*1n} {vdd})
VA3 a3 0 pwl(0 0 {(tf - 0.7*setup - rs/2)*1n} 0 {(tf - 0.7*setup + rs/2)*1n} {vdd})
VA4 a4 0 pwl(0 0 {(tf + hold - rs/2)*1n} 0 {(tf + hold + rs/2)*1n} {vdd})
VA5 a5 0 pwl(0 0 {(tf + hold - 0.3*abs(hold) - rs/2)*1n} 0 {(tf + hold - 0.3*abs(hold) + rs/2)*1n} {vdd})
VA0 a0 0 pwl(0 0 {(tf - 6 - rs/2)*1n} 0 {(tf - 6 + rs/2)*1n} {vdd})
XD0 a0 ckc ckb y0 vdd 0 pc_ninv_1
C0 y0 0 300f
XD2 a2 ckc ckb y2 vdd 0 pc_ninv_1
XD3 a3 ckc ckb y3 vdd 0 pc_ninv_1
XD4 a4 ckc ckb y4 vdd 0 pc_ninv_1
XD5 a5 ckc ckb y5 vdd 0 pc_ninv_1
C2 y2 0 300f
C3 y3 0 300f
C4 y4 0 1f
C5 y5 0 1f

* CK pulse widths, A high from the start
VAH ah 0 {vdd}
VCK6 ck6 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + ck_width - rs/2)*1n} {vdd} {(tr + ck_width + rs/2)*1n} 0)
VCK7 ck7 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + 0.7*ck_width - rs/2)*1n} {vdd} {(tr + 0.7*ck_width + rs/2)*1n} 0)
VCK10 ck10 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + 8 - rs/2)*1n} {vdd} {(tr + 8 + rs/2)*1n} 0)
XD10 ah ck10 ckb y10 vdd 0 pc_ninv_1
C10 y10 0 300f
XD6 ah ck6 ckb y6 vdd 0 pc_ninv_1
XD7 ah ck7 ckb y7 vdd 0 pc_ninv_1
C6 y6 0 300f
C7 y7 0 300f

* CKB pulse widths after an evaluation: CK high from tr to tr + 15, CKB high 3 ns later
.param tb='tr + 15 + rc + 3'
.csparam supply=vdd ra=ra tr=tr tf=tf setup=setup ck_width=ck_width ckb_width=ckb_width tb=tb
VCKE cke 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd} {(tr + 15 - rc/2)*1n} {vdd} {(tr + 15 + rc/2)*1n} 0)
VCKB8 ckb8 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + ckb_width - rs/2)*1n} {vdd} {(tb + ckb_width + rs/2)*1n} 0)
VCKB9 ckb9 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + 0.7*ckb_width - rs/2)*1n} {vdd} {(tb + 0.7*ckb_width + rs/2)*1n} 0)
VCKB11 ckb11 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + 8 - rs/2)*1n} {vdd} {(tb + 8 + rs/2)*1n} 0)
XD11 ah cke ckb11 y11 vdd 0 pc_ninv_1
C11 y11 0 300f
XD8 ah cke ckb8 y8 vdd 0 pc_ninv_1
XD9 ah cke ckb9 y9 vdd 0 pc_ninv_1
C8 y8 0 300f
C9 y9 0 300f

.tran 1p 55n 0 20p

.control
run
let half = supply / 2
meas tran t_a find time when v(a1)=half rise=1
meas tran t_y find time when v(y1)=half fall=1
let a_delay_ps = (t_y - t_a) * 1e12
echo "a_delay_ps = $&a_delay_ps"
let t_a1 = (tr + 3 - ra/2) * 1n
let t_a1_end = t_a1 + 4n
let t_a1_tail = t_a1_end - 0.5n
meas tran q_a1 integ i(vdd1) from=$&t_a1 to=$&t_a1_end
meas tran i_a1 avg i(vdd1) from=$&t_a1_tail to=$&t_a1_end
let a_energy_fj = -supply * (q_a1 - i_a1 * 4n) * 1e15
echo "a_energy_fj = $&a_energy_fj"
let t_end = (tf + 15) * 1n
meas tran y2_end find v(y2) at=$&t_end
meas tran y3_end find v(y3) at=$&t_end
let setup_y_pct = y2_end / supply * 100
let setup_short_y_pct = y3_end / supply * 100
echo "setup_y_pct = $&setup_y_pct"
echo "setup_short_y_pct = $&setup_short_y_pct"
let t_from = tr * 1n
meas tran y4_low min v(y4) from=$&t_from to=$&t_end
meas tran y5_low min v(y5) from=$&t_from to=$&t_end
let hold_y_pct = y4_low / supply * 100
let hold_short_y_pct = y5_low / supply * 100
echo "hold_y_pct = $&hold_y_pct"
echo "hold_short_y_pct = $&hold_short_y_pct"
let t_ck = (tr + ck_width + 15) * 1n
meas tran y6_end find v(y6) at=$&t_ck
meas tran y7_end find v(y7) at=$&t_ck
let ck_width_y_pct = y6_end / supply * 100
let ck_short_y_pct = y7_end / supply * 100
echo "ck_width_y_pct = $&ck_width_y_pct"
echo "ck_short_y_pct = $&ck_short_y_pct"
let t_ckb = (tb + ckb_width + 15) * 1n
meas tran y8_end find v(y8) at=$&t_ckb
meas tran y9_end find v(y9) at=$&t_ckb
let ckb_width_y_pct = y8_end / supply * 100
let ckb_short_y_pct = y9_end / supply * 100
echo "ckb_width_y_pct = $&ckb_width_y_pct"
echo "ckb_short_y_pct = $&ckb_short_y_pct"
let low = 0.1 * supply
let high = 0.9 * supply
let t_a0 = (tf - 6) * 1n
let t_a2 = (tf - setup) * 1n
meas tran s0 when v(y0)=low fall=1
meas tran s2 when v(y2)=low fall=1
let setup_due_ps = 1.1 * (s0 - t_a0) * 1e12
let setup_arrival_ps = (s2 - t_a2) * 1e12
echo "setup_due_ps = $&setup_due_ps"
echo "setup_arrival_ps = $&setup_arrival_ps"
meas tran c10 when v(y10)=low fall=1
meas tran c6 when v(y6)=low fall=1
let ck_due_ps = 1.1 * (c10 - t_from) * 1e12
let ck_width_arrival_ps = (c6 - t_from) * 1e12
echo "ck_due_ps = $&ck_due_ps"
echo "ck_width_arrival_ps = $&ck_width_arrival_ps"
let t_b = tb * 1n
meas tran b11 when v(y11)=high rise=1 td=$&t_b
meas tran b8 when v(y8)=high rise=1 td=$&t_b
meas tran b9 when v(y9)=high rise=1 td=$&t_b
let ckb_due_ps = 1.1 * (b11 - t_b) * 1e12
let ckb_width_arrival_ps = (b8 - t_b) * 1e12
let ckb_short_arrival_ps = (b9 - t_b) * 1e12
echo "ckb_due_ps = $&ckb_due_ps"
echo "ckb_width_arrival_ps = $&ckb_width_arrival_ps"
echo "ckb_short_arrival_ps = $&ckb_short_arrival_ps"
.endc

.end
