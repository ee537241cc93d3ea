swing: levels, hold drift, reverse VBE and settled supply current of the dynamic cells

* Figures, each printed once for every dynamic cell (specification rows
* swing_high, swing_low, hold, npn_reverse_vbe and static_current):
*   high_pct       high level of Y (CB) at the end of the phase that sets it, in % of VDD
*   low_pct        low level of Y (CB) at the end of the phase that sets it, in % of VDD
*   drift_pct      drift of a held level toward the other rail, from the start of the
*                  clock edge that ends the phase setting it to the start of the next
*                  phase, at a load of one pc_ninv_1 input, in % of VDD
*   reverse_vbe_v  largest V(emitter) - V(base) of Q1 and Q2 of every copy of the cell
*   static_ua      largest supply current of the cell over the last 0.5 ns of each clock
*                  state held for 2.5 ns, for both output levels
* The same figures are printed with a prefix n_ (pc_ninv_1), p_ (pc_pinv_1), nc_
* (pc_ncarry_1) or pc_ (pc_pcarry_1) for the study, with n_vce, p_vce, nc_vce and pc_vce, the
* largest collector-emitter voltage of Q1 and Q2 (rated range), and for the carry cells:
*   nc_share_pct   drift of CB in the charge-sharing evaluation (G = P = 0, C rising onto a
*                  discharged n3), in % of VDD
*   nc_x_share_pct droop of X in that evaluation, in % of VDD
*   nc_late_pct    low level of CB after an evaluation in which C rises at 70 % of CK high
*   pc_share_pct   drift of C in the charge-sharing evaluation (GB = PB = 1, CB falling onto a
*                  charged n3 and n4), in % of VDD
*   pc_b1_share_mv rise of B1 in that evaluation, in mV
*   pc_late_pct    high level of C after an evaluation in which CB falls at 70 % of CK high
*
* Instances: XD* are the cells under test, XL* are loads. A cell under test is
* probed by its inner nets b1 and b2, the bases of Q1 and Q2, and pc_ncarry_1 by x.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include cells/pc_ninv_1.spice
.include cells/pc_pinv_1.spice
.include cells/pc_ncarry_1.spice
.include cells/pc_pcarry_1.spice

* signoff sets the temperature; a run by hand adds a .temp line
.param vdd=1.2
* A cut feedback inverter leaves F floating on its gates alone, and on such a copy
* ngspice stopped with "timestep too small" in Q2 at tt -40 C and 25 C at
* trtol=1 and the default abstol of 1 pA. ngspice's default truncation tolerance (trtol=7)
* and a current tolerance of 0.1 nA, a ten-thousandth of the static_current limit,
* run both faulted copies and the shipped cells at all six points.
.options reltol=1e-4 method=gear trtol=7 abstol=1e-10
* a path of 1 Tohm from every net to ground, so that a net left with gates alone
* (a cut contact) still has an operating point; with the default gmin the npn13G2
* stalled on such a netlist at ss -40 C, and 1e-11 runs it
.options rshunt=1e12 gmin=1e-11

* Clocks of the levels and the hold, period 10 ns from 0.5 ns, three cycles.
* In each cycle (start t0) CKB is high from t0 to t0 + 3.0 ns, CK from t0 + 3.2 ns to
* t0 + 9.8 ns (50 % points), with 0.2 ns gaps and 100 ps edges (10 to 90 %).
* Cycle 0 settles the cells, cycle 1 switches Y, cycle 2 precharges from the switched
* level and holds the precharged one through an evaluation that does not switch.
VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.4375n 0.125n 0.125n 2.875n 10n)
VCK ck 0 pulse(0 {vdd} 3.6375n 0.125n 0.125n 6.475n 10n)

* data, set in the middle of each precharge
* N-cell: A = 0, 1, 0; P-cell: A = 1, 0, 1
VAN an 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
VAP ap 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})

* levels at the sizing load: four pc_ncarry_1 inputs and wire, taken as 25 fF
XDN1 an ck ckb yn1 vdd 0 pc_ninv_1
CN1 yn1 0 25f
XDP1 ap ck ckb yp1 vdd 0 pc_pinv_1
CP1 yp1 0 25f

* levels and hold at the load of one pc_ninv_1 input
XDN2 an ck ckb yn2 vdd 0 pc_ninv_1
XLN2 yn2 ck ckb ln2 vdd 0 pc_ninv_1
XDP2 ap ck ckb yp2 vdd 0 pc_pinv_1
XLP2 yp2 ck ckb lp2 vdd 0 pc_ninv_1

* Clocks of the static current, period 10 ns from 0.5 ns: CKB high, gap, CK high, gap,
* 2.5 ns each between 50 % points. Each cell has its own supply.
VCKBS ckbs 0 pulse(0 {vdd} 0.4375n 0.125n 0.125n 2.375n 10n)
VCKS cks 0 pulse(0 {vdd} 5.4375n 0.125n 0.125n 2.375n 10n)
* data change just after CKB rises, so that each window lies 1.8 ns or more past them
VANS ans 0 pwl(0 0 10.6n 0 10.7n {vdd} 20.6n {vdd} 20.7n 0)
VAPS aps 0 pwl(0 {vdd} 10.6n {vdd} 10.7n 0 20.6n 0 20.7n {vdd})
VDDN3 vddn3 0 {vdd}
XDN3 ans cks ckbs yn3 vddn3 0 pc_ninv_1
CN3 yn3 0 25f
VDDP3 vddp3 0 {vdd}
XDP3 aps cks ckbs yp3 vddp3 0 pc_pinv_1
CP3 yp3 0 25f

* pc_ncarry_1: three sequences of G P C, one vector an evaluation (cycles 0, 1, 2), which
* between them hold all eight
*   a  000, 011, 001 with C rising just after CK: the charge-sharing case
*   b  010, 011 with C late, 101 with C late
*   c  100, 110, 111
* G and P change in the middle of precharge. C either settles there too or rises while CK
* is high: 0.1 ns after CK is fully high in sequence a, and at 70 % of CK high where it is
* late (50 % point 4.65 ns after CK's). Before such a rise C falls in the gap after CK,
* ahead of the precharge of X, so that a discharged n3 stays discharged, which is the worst
* case that the input rules allow.
VP_A p_a 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
VC_A c_a 0 pwl(0 0 12n 0 12.1n {vdd} 20.3625n {vdd} 20.4625n 0 23.8n 0 23.9n {vdd})
VG_B g_b 0 pwl(0 0 22n 0 22.1n {vdd})
VP_B p_b 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
VC_B c_b 0 pwl(0 0 18.3n 0 18.4n {vdd} 20.3625n {vdd} 20.4625n 0 28.3n 0 28.4n {vdd})
VP_C p_c 0 pwl(0 0 12n 0 12.1n {vdd})
VC_C c_c 0 pwl(0 0 22n 0 22.1n {vdd})

* levels at the sizing load: four pc_pcarry_1 CB inputs (11.25 fF each in the tt Liberty) and
* 20 fF of wire, 65 fF
XDCA1 0 p_a c_a ck ckb cb_a1 vdd 0 pc_ncarry_1
CCA1 cb_a1 0 65f
XDCB1 g_b p_b c_b ck ckb cb_b1 vdd 0 pc_ncarry_1
CCB1 cb_b1 0 65f
XDCC1 vdd p_c c_c ck ckb cb_c1 vdd 0 pc_ncarry_1
CCC1 cb_c1 0 65f

* levels and hold at the load of one pc_ninv_1 input
XDCA2 0 p_a c_a ck ckb cb_a2 vdd 0 pc_ncarry_1
XLCA2 cb_a2 ck ckb lca2 vdd 0 pc_ninv_1
XDCB2 g_b p_b c_b ck ckb cb_b2 vdd 0 pc_ncarry_1
XLCB2 cb_b2 ck ckb lcb2 vdd 0 pc_ninv_1
XDCC2 vdd p_c c_c ck ckb cb_c2 vdd 0 pc_ncarry_1
XLCC2 cb_c2 ck ckb lcc2 vdd 0 pc_ninv_1

* static current of pc_ncarry_1: 000, then 011, then 001 onto the discharged n3, with C
* falling after CK falls in cycle 1 and rising after CK rises in cycle 2, 1.7 ns or more
* before the windows
VP_S p_s 0 pwl(0 0 10.6n 0 10.7n {vdd} 20.6n {vdd} 20.7n 0)
VC_S c_s 0 pwl(0 0 10.6n 0 10.7n {vdd} 18.1n {vdd} 18.2n 0 25.6n 0 25.7n {vdd})
VDDC3 vddc3 0 {vdd}
XDC3 0 p_s c_s cks ckbs cb3 vddc3 0 pc_ncarry_1
CC3 cb3 0 65f

* pc_pcarry_1: three sequences of GB PB CB, one vector an evaluation (cycles 0, 1, 2), which
* between them hold all eight
*   a  111, 100, 110 with CB falling just after CK: the charge-sharing case
*   b  101, 100 with CB late, 010 with CB late
*   c  011, 001, 000
* GB and PB change in the middle of predischarge. CB is high through every predischarge, as
* the output of an N stage is, and falls while CK is high: 0.1 ns after CK is fully high, or
* at 70 % of CK high where it is late. After such a fall CB rises in the gap after CK, ahead
* of the predischarge of B1, so that n3 and n4 stay charged, which is the worst case that the
* input rules allow.
VPB_A pb_a 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
VCB_A cb_a 0 pwl(0 {vdd} 13.8n {vdd} 13.9n 0 20.3625n 0 20.4625n {vdd} 23.8n {vdd} 23.9n 0)
VGB_B gb_b 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
VPB_B pb_b 0 pwl(0 0 22n 0 22.1n {vdd})
VCB_B cb_b 0 pwl(0 {vdd} 18.3n {vdd} 18.4n 0 20.3625n 0 20.4625n {vdd} 28.3n {vdd} 28.4n 0)
VPB_C pb_c 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
VCB_C cb_c 0 pwl(0 {vdd} 23.8n {vdd} 23.9n 0)

* levels at the sizing load: four pc_ncarry_1 C inputs (4.64 fF each in the tt Liberty) and
* 20 fF of wire, 38.6 fF, taken as 40 fF
XDPA1 vdd pb_a cb_a ck ckb c_pa1 vdd 0 pc_pcarry_1
CPA1 c_pa1 0 40f
XDPB1 gb_b pb_b cb_b ck ckb c_pb1 vdd 0 pc_pcarry_1
CPB1 c_pb1 0 40f
XDPC1 0 pb_c cb_c ck ckb c_pc1 vdd 0 pc_pcarry_1
CPC1 c_pc1 0 40f

* levels, hold and charge sharing at the load of one pc_ninv_1 input, where the shared charge
* lifts C most
XDPA2 vdd pb_a cb_a ck ckb c_pa2 vdd 0 pc_pcarry_1
XLPA2 c_pa2 ck ckb lpa2 vdd 0 pc_ninv_1

* static current of pc_pcarry_1: 111, then 100, then 110 onto the charged n3 and n4, with CB
* falling after CK rises and rising after CK falls, 1.7 ns or more before the windows
VPB_S pb_s 0 pwl(0 {vdd} 10.6n {vdd} 10.7n 0 20.6n 0 20.7n {vdd})
VCB_S cb_s 0 pwl(0 {vdd} 15.6n {vdd} 15.7n 0 18.1n 0 18.2n {vdd} 25.6n {vdd} 25.7n 0)
VDDPS vddps 0 {vdd}
XDPS vdd pb_s cb_s cks ckbs c_ps vddps 0 pc_pcarry_1
CPS c_ps 0 40f

* With both clocks low at the start, the operating point of the pc_pcarry_1 copies failed at
* ss -40 C (gmin and source stepping both gave up). Their bases and C are therefore held at
* 0 V for the operating point only; cycle 0 settles them.
.ic v(xdpa1.b1)=0 v(xdpa1.b2)=0 v(c_pa1)=0 v(xdpb1.b1)=0 v(xdpb1.b2)=0 v(c_pb1)=0
.ic v(xdpc1.b1)=0 v(xdpc1.b2)=0 v(c_pc1)=0 v(xdpa2.b1)=0 v(xdpa2.b2)=0 v(c_pa2)=0
.ic v(xdps.b1)=0 v(xdps.b2)=0 v(c_ps)=0

.tran 5p 30.5n 0 10p

.control
run

* ngspice goes on to the measures after a transient that stops early
if time[length(time) - 1] < 30.49n
  echo "swing failed: the transient stopped early"
  quit 1
end
meas tran vdd_v find v(vdd) at=1n

* levels: the value where the clock edge that ends the phase starts
* N-cell high after the precharges of cycles 1 and 2, low after the evaluation of cycle 1
meas tran n1_h1 find v(yn1) at=13.4375n
meas tran n1_h2 find v(yn1) at=23.4375n
meas tran n1_l1 find v(yn1) at=20.2375n
meas tran n2_h1 find v(yn2) at=13.4375n
meas tran n2_h2 find v(yn2) at=23.4375n
meas tran n2_l1 find v(yn2) at=20.2375n
let n_high_pct = 100 * min(n1_h1, n1_h2) / vdd_v
let n_low_pct = 100 * n1_l1 / vdd_v
let n_high_pct2 = 100 * min(n2_h1, n2_h2) / vdd_v
let n_low_pct2 = 100 * n2_l1 / vdd_v
* P-cell low after the predischarges of cycles 1 and 2, high after the evaluation of cycle 1
meas tran p1_l1 find v(yp1) at=13.4375n
meas tran p1_l2 find v(yp1) at=23.4375n
meas tran p1_h1 find v(yp1) at=20.2375n
meas tran p2_l1 find v(yp2) at=13.4375n
meas tran p2_l2 find v(yp2) at=23.4375n
meas tran p2_h1 find v(yp2) at=20.2375n
let p_low_pct = 100 * max(p1_l1, p1_l2) / vdd_v
let p_high_pct = 100 * p1_h1 / vdd_v
let p_low_pct2 = 100 * max(p2_l1, p2_l2) / vdd_v
let p_high_pct2 = 100 * p2_h1 / vdd_v

* hold, at the load of one pc_ninv_1 input
* N-cell: low held through the gap after evaluation 1; high held from the end of
* precharge 2 through evaluation 2 and both gaps
meas tran ln find v(yn2) at=20.2375n
meas tran ln_max max v(yn2) from=20.2375n to=20.4375n
meas tran hn find v(yn2) at=23.4375n
meas tran hn_min min v(yn2) from=23.4375n to=30.4375n
let n_drift_pct = 100 * max(ln_max - ln, hn - hn_min) / vdd_v
* P-cell: high held through the gap after evaluation 1; low held from the end of
* predischarge 2 through evaluation 2 and both gaps
meas tran hp find v(yp2) at=20.2375n
meas tran hp_min min v(yp2) from=20.2375n to=20.4375n
meas tran lp find v(yp2) at=23.4375n
meas tran lp_max max v(yp2) from=23.4375n to=30.4375n
let p_drift_pct = 100 * max(lp_max - lp, hp - hp_min) / vdd_v

* pc_ncarry_1 high after precharges 1 and 2, every copy
meas tran a1_h1 find v(cb_a1) at=13.4375n
meas tran a1_h2 find v(cb_a1) at=23.4375n
meas tran b1_h1 find v(cb_b1) at=13.4375n
meas tran b1_h2 find v(cb_b1) at=23.4375n
meas tran c1_h1 find v(cb_c1) at=13.4375n
meas tran c1_h2 find v(cb_c1) at=23.4375n
meas tran a2_h1 find v(cb_a2) at=13.4375n
meas tran a2_h2 find v(cb_a2) at=23.4375n
meas tran b2_h1 find v(cb_b2) at=13.4375n
meas tran b2_h2 find v(cb_b2) at=23.4375n
meas tran c2_h1 find v(cb_c2) at=13.4375n
meas tran c2_h2 find v(cb_c2) at=23.4375n
let nc_high_pct = 100 * min(min(min(a1_h1, a1_h2), min(b1_h1, b1_h2)), min(c1_h1, c1_h2)) / vdd_v
let nc_high_pct2 = 100 * min(min(min(a2_h1, a2_h2), min(b2_h1, b2_h2)), min(c2_h1, c2_h2)) / vdd_v

* pc_ncarry_1 low after every evaluation that lowers CB (lk after evaluation k)
meas tran a1_l1 find v(cb_a1) at=20.2375n
meas tran b1_l1 find v(cb_b1) at=20.2375n
meas tran b1_l2 find v(cb_b1) at=30.2375n
meas tran c1_l0 find v(cb_c1) at=10.2375n
meas tran c1_l1 find v(cb_c1) at=20.2375n
meas tran c1_l2 find v(cb_c1) at=30.2375n
meas tran a2_l1 find v(cb_a2) at=20.2375n
meas tran b2_l1 find v(cb_b2) at=20.2375n
meas tran b2_l2 find v(cb_b2) at=30.2375n
meas tran c2_l0 find v(cb_c2) at=10.2375n
meas tran c2_l1 find v(cb_c2) at=20.2375n
meas tran c2_l2 find v(cb_c2) at=30.2375n
let nc_low_pct = 100 * max(max(max(a1_l1, b1_l1), max(b1_l2, c1_l0)), max(c1_l1, c1_l2)) / vdd_v
let nc_low_pct2 = 100 * max(max(max(a2_l1, b2_l1), max(b2_l2, c2_l0)), max(c2_l1, c2_l2)) / vdd_v
let nc_late_pct = 100 * b1_l1 / vdd_v

* pc_ncarry_1 hold, copies at one pc_ninv_1 input: high held through every evaluation that
* does not lower CB and both gaps, low held through the gap after every one that does
meas tran a2_h0 find v(cb_a2) at=3.4375n
meas tran b2_h0 find v(cb_b2) at=3.4375n
meas tran a2_min0 min v(cb_a2) from=3.4375n to=10.4375n
meas tran a2_min2 min v(cb_a2) from=23.4375n to=30.4375n
meas tran b2_min0 min v(cb_b2) from=3.4375n to=10.4375n
meas tran a2_max1 max v(cb_a2) from=20.2375n to=20.4375n
meas tran b2_max1 max v(cb_b2) from=20.2375n to=20.4375n
meas tran b2_max2 max v(cb_b2) from=30.2375n to=30.4375n
meas tran c2_max0 max v(cb_c2) from=10.2375n to=10.4375n
meas tran c2_max1 max v(cb_c2) from=20.2375n to=20.4375n
meas tran c2_max2 max v(cb_c2) from=30.2375n to=30.4375n
let nc_drift_high = max(max(a2_h0 - a2_min0, a2_h2 - a2_min2), b2_h0 - b2_min0)
let nc_drift_low = max(max(a2_max1 - a2_l1, b2_max1 - b2_l1), b2_max2 - b2_l2)
let nc_drift_low = max(nc_drift_low, max(max(c2_max0 - c2_l0, c2_max1 - c2_l1), c2_max2 - c2_l2))
let nc_drift_pct = 100 * max(nc_drift_high, nc_drift_low) / vdd_v
let nc_share_pct = 100 * (a2_h2 - a2_min2) / vdd_v
meas tran x_a2_h2 find v(xdca2.x) at=23.4375n
meas tran x_a2_min2 min v(xdca2.x) from=23.4375n to=30.4375n
let nc_x_share_pct = 100 * (x_a2_h2 - x_a2_min2) / vdd_v

* pc_pcarry_1 low after predischarges 1 and 2, every copy
meas tran pa1_l1 find v(c_pa1) at=13.4375n
meas tran pa1_l2 find v(c_pa1) at=23.4375n
meas tran pb1_l1 find v(c_pb1) at=13.4375n
meas tran pb1_l2 find v(c_pb1) at=23.4375n
meas tran pc1_l1 find v(c_pc1) at=13.4375n
meas tran pc1_l2 find v(c_pc1) at=23.4375n
meas tran pa2_l1 find v(c_pa2) at=13.4375n
meas tran pa2_l2 find v(c_pa2) at=23.4375n
let pc_low_pct = 100 * max(max(max(pa1_l1, pa1_l2), max(pb1_l1, pb1_l2)), max(pc1_l1, pc1_l2)) / vdd_v
let pc_low_pct2 = 100 * max(pa2_l1, pa2_l2) / vdd_v

* pc_pcarry_1 high after every evaluation that raises C (hk after evaluation k)
meas tran pa1_h1 find v(c_pa1) at=20.2375n
meas tran pb1_h1 find v(c_pb1) at=20.2375n
meas tran pb1_h2 find v(c_pb1) at=30.2375n
meas tran pc1_h0 find v(c_pc1) at=10.2375n
meas tran pc1_h1 find v(c_pc1) at=20.2375n
meas tran pc1_h2 find v(c_pc1) at=30.2375n
meas tran pa2_h1 find v(c_pa2) at=20.2375n
let pc_high_pct = 100 * min(min(min(pa1_h1, pb1_h1), min(pb1_h2, pc1_h0)), min(pc1_h1, pc1_h2)) / vdd_v
let pc_high_pct2 = 100 * pa2_h1 / vdd_v
let pc_late_pct = 100 * pb1_h1 / vdd_v

* pc_pcarry_1 hold at one pc_ninv_1 input: low held through the evaluations that do not
* raise C (all inputs high, then the charge-sharing case) and both gaps, high held through
* the gap after the one that does
meas tran pa2_l0 find v(c_pa2) at=3.4375n
meas tran pa2_max0 max v(c_pa2) from=3.4375n to=10.4375n
meas tran pa2_max2 max v(c_pa2) from=23.4375n to=30.4375n
meas tran pa2_min1 min v(c_pa2) from=20.2375n to=20.4375n
let pc_drift_pct = 100 * max(max(pa2_max0 - pa2_l0, pa2_max2 - pa2_l2), pa2_h1 - pa2_min1) / vdd_v
let pc_share_pct = 100 * (pa2_max2 - pa2_l2) / vdd_v
meas tran b1_pa2_l2 find v(xdpa2.b1) at=23.4375n
meas tran b1_pa2_max2 max v(xdpa2.b1) from=23.4375n to=30.4375n
let pc_b1_share_mv = 1000 * (b1_pa2_max2 - b1_pa2_l2)

* reverse base-emitter voltage of Q1 (emitter Y) and Q2 (emitter VSS), every copy,
* over the whole run
let n_rev = max(max(vecmax(v(yn1) - v(xdn1.b1)), vecmax(-v(xdn1.b2))), max(vecmax(v(yn2) - v(xdn2.b1)), vecmax(-v(xdn2.b2))))
let n_rev = max(n_rev, max(vecmax(v(yn3) - v(xdn3.b1)), vecmax(-v(xdn3.b2))))
let p_rev = max(max(vecmax(v(yp1) - v(xdp1.b1)), vecmax(-v(xdp1.b2))), max(vecmax(v(yp2) - v(xdp2.b1)), vecmax(-v(xdp2.b2))))
let p_rev = max(p_rev, max(vecmax(v(yp3) - v(xdp3.b1)), vecmax(-v(xdp3.b2))))
let nc_rev = max(max(vecmax(v(cb_a1) - v(xdca1.b1)), vecmax(-v(xdca1.b2))), max(vecmax(v(cb_a2) - v(xdca2.b1)), vecmax(-v(xdca2.b2))))
let nc_rev = max(nc_rev, max(max(vecmax(v(cb_b1) - v(xdcb1.b1)), vecmax(-v(xdcb1.b2))), max(vecmax(v(cb_b2) - v(xdcb2.b1)), vecmax(-v(xdcb2.b2)))))
let nc_rev = max(nc_rev, max(max(vecmax(v(cb_c1) - v(xdcc1.b1)), vecmax(-v(xdcc1.b2))), max(vecmax(v(cb_c2) - v(xdcc2.b1)), vecmax(-v(xdcc2.b2)))))
let nc_rev = max(nc_rev, max(vecmax(v(cb3) - v(xdc3.b1)), vecmax(-v(xdc3.b2))))
let pc_rev = max(max(vecmax(v(c_pa1) - v(xdpa1.b1)), vecmax(-v(xdpa1.b2))), max(vecmax(v(c_pa2) - v(xdpa2.b1)), vecmax(-v(xdpa2.b2))))
let pc_rev = max(pc_rev, max(max(vecmax(v(c_pb1) - v(xdpb1.b1)), vecmax(-v(xdpb1.b2))), max(vecmax(v(c_pc1) - v(xdpc1.b1)), vecmax(-v(xdpc1.b2)))))
let pc_rev = max(pc_rev, max(vecmax(v(c_ps) - v(xdps.b1)), vecmax(-v(xdps.b2))))

* largest collector-emitter voltage of Q1 (collector VDD) and Q2 (collector Y), every copy
let n_vce = max(max(vecmax(v(vdd) - v(yn1)), vecmax(v(yn1))), max(vecmax(v(vdd) - v(yn2)), vecmax(v(yn2))))
let n_vce = max(n_vce, max(vecmax(v(vddn3) - v(yn3)), vecmax(v(yn3))))
let p_vce = max(max(vecmax(v(vdd) - v(yp1)), vecmax(v(yp1))), max(vecmax(v(vdd) - v(yp2)), vecmax(v(yp2))))
let p_vce = max(p_vce, max(vecmax(v(vddp3) - v(yp3)), vecmax(v(yp3))))
let nc_vce = max(max(vecmax(v(vdd) - v(cb_a1)), vecmax(v(cb_a1))), max(vecmax(v(vdd) - v(cb_a2)), vecmax(v(cb_a2))))
let nc_vce = max(nc_vce, max(max(vecmax(v(vdd) - v(cb_b1)), vecmax(v(cb_b1))), max(vecmax(v(vdd) - v(cb_b2)), vecmax(v(cb_b2)))))
let nc_vce = max(nc_vce, max(max(vecmax(v(vdd) - v(cb_c1)), vecmax(v(cb_c1))), max(vecmax(v(vdd) - v(cb_c2)), vecmax(v(cb_c2)))))
let nc_vce = max(nc_vce, max(vecmax(v(vddc3) - v(cb3)), vecmax(v(cb3))))
let pc_vce = max(max(vecmax(v(vdd) - v(c_pa1)), vecmax(v(c_pa1))), max(vecmax(v(vdd) - v(c_pa2)), vecmax(v(c_pa2))))
let pc_vce = max(pc_vce, max(max(vecmax(v(vdd) - v(c_pb1)), vecmax(v(c_pb1))), max(vecmax(v(vdd) - v(c_pc1)), vecmax(v(c_pc1)))))
let pc_vce = max(pc_vce, max(vecmax(v(vddps) - v(c_ps)), vecmax(v(c_ps))))

* static current: the last 0.5 ns before each clock edge of cycles 1 and 2, drawn
* from the cell's own supply (the source current is negative while it delivers)
meas tran in1 avg i(vddn3) from=12.4375n to=12.9375n
meas tran in2 avg i(vddn3) from=14.9375n to=15.4375n
meas tran in3 avg i(vddn3) from=17.4375n to=17.9375n
meas tran in4 avg i(vddn3) from=19.9375n to=20.4375n
meas tran in5 avg i(vddn3) from=22.4375n to=22.9375n
meas tran in6 avg i(vddn3) from=24.9375n to=25.4375n
meas tran in7 avg i(vddn3) from=27.4375n to=27.9375n
meas tran in8 avg i(vddn3) from=29.9375n to=30.4375n
meas tran ip1 avg i(vddp3) from=12.4375n to=12.9375n
meas tran ip2 avg i(vddp3) from=14.9375n to=15.4375n
meas tran ip3 avg i(vddp3) from=17.4375n to=17.9375n
meas tran ip4 avg i(vddp3) from=19.9375n to=20.4375n
meas tran ip5 avg i(vddp3) from=22.4375n to=22.9375n
meas tran ip6 avg i(vddp3) from=24.9375n to=25.4375n
meas tran ip7 avg i(vddp3) from=27.4375n to=27.9375n
meas tran ip8 avg i(vddp3) from=29.9375n to=30.4375n
let n_static = -1e6 * min(min(min(in1, in2), min(in3, in4)), min(min(in5, in6), min(in7, in8)))
let p_static = -1e6 * min(min(min(ip1, ip2), min(ip3, ip4)), min(min(ip5, ip6), min(ip7, ip8)))
meas tran ic1 avg i(vddc3) from=12.4375n to=12.9375n
meas tran ic2 avg i(vddc3) from=14.9375n to=15.4375n
meas tran ic3 avg i(vddc3) from=17.4375n to=17.9375n
meas tran ic4 avg i(vddc3) from=19.9375n to=20.4375n
meas tran ic5 avg i(vddc3) from=22.4375n to=22.9375n
meas tran ic6 avg i(vddc3) from=24.9375n to=25.4375n
meas tran ic7 avg i(vddc3) from=27.4375n to=27.9375n
meas tran ic8 avg i(vddc3) from=29.9375n to=30.4375n
let nc_static = -1e6 * min(min(min(ic1, ic2), min(ic3, ic4)), min(min(ic5, ic6), min(ic7, ic8)))
meas tran is1 avg i(vddps) from=12.4375n to=12.9375n
meas tran is2 avg i(vddps) from=14.9375n to=15.4375n
meas tran is3 avg i(vddps) from=17.4375n to=17.9375n
meas tran is4 avg i(vddps) from=19.9375n to=20.4375n
meas tran is5 avg i(vddps) from=22.4375n to=22.9375n
meas tran is6 avg i(vddps) from=24.9375n to=25.4375n
meas tran is7 avg i(vddps) from=27.4375n to=27.9375n
meas tran is8 avg i(vddps) from=29.9375n to=30.4375n
let pc_static = -1e6 * min(min(min(is1, is2), min(is3, is4)), min(min(is5, is6), min(is7, is8)))

let high_pct = n_high_pct
print high_pct
let high_pct = n_high_pct2
print high_pct
let high_pct = p_high_pct
print high_pct
let high_pct = p_high_pct2
print high_pct
let high_pct = nc_high_pct
print high_pct
let high_pct = nc_high_pct2
print high_pct
let high_pct = pc_high_pct
print high_pct
let high_pct = pc_high_pct2
print high_pct
let low_pct = n_low_pct
print low_pct
let low_pct = n_low_pct2
print low_pct
let low_pct = p_low_pct
print low_pct
let low_pct = p_low_pct2
print low_pct
let low_pct = nc_low_pct
print low_pct
let low_pct = nc_low_pct2
print low_pct
let low_pct = pc_low_pct
print low_pct
let low_pct = pc_low_pct2
print low_pct
let drift_pct = n_drift_pct
print drift_pct
let drift_pct = p_drift_pct
print drift_pct
let drift_pct = nc_drift_pct
print drift_pct
let drift_pct = pc_drift_pct
print drift_pct
let reverse_vbe_v = n_rev
print reverse_vbe_v
let reverse_vbe_v = p_rev
print reverse_vbe_v
let reverse_vbe_v = nc_rev
print reverse_vbe_v
let reverse_vbe_v = pc_rev
print reverse_vbe_v
let static_ua = n_static
print static_ua
let static_ua = p_static
print static_ua
let static_ua = nc_static
print static_ua
let static_ua = pc_static
print static_ua
print n_high_pct n_high_pct2 n_low_pct n_low_pct2 n_drift_pct n_rev n_vce n_static
print p_high_pct p_high_pct2 p_low_pct p_low_pct2 p_drift_pct p_rev p_vce p_static
print nc_high_pct nc_high_pct2 nc_low_pct nc_low_pct2 nc_drift_pct nc_rev nc_vce nc_static
print nc_share_pct nc_x_share_pct nc_late_pct
print pc_high_pct pc_high_pct2 pc_low_pct pc_low_pct2 pc_drift_pct pc_rev pc_vce pc_static
print pc_share_pct pc_b1_share_mv pc_late_pct
.endc

.end
