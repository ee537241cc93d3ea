liberty_check_edge: a second simulation of a fast falling edge, pc_ninv_1 at tt, extracted

* signoff's arcs check simulates a grid point and the bends of each table, not the
* smallest load, where the falling edges of the N-cells are a few tens of ps. This deck,
* written apart from pilot.timing.characterise, simulates the A to Y arc of pc_ninv_1 at
* the first grid point of lib/pilot_carry_tt_1p20V_25C.lib, the smallest slew and load,
* at a largest step of 1 ps. pilot.timing.liberty_check reads that point into
* build/liberty_check/edge_figures.inc (times in ns, loads in pF) and judges what the
* deck prints:
*
*   edge_delay_ps  A 50 % to Y 50 % with A rising while CK is high
*   edge_fall_ps   Y 80 % to Y 20 %
*   placed_*       the grid point as the deck placed it, so that the judge can tell a
*                  stale include
*
* The copy precharges until 1 ns, CK rises at 4.2 ns and A 3 ns later, as in
* benches/liberty_check.sp; ramps are straight, their whole length the slew / 0.6.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_ninv_1.spice
.include build/liberty_check/edge_figures.inc

.param vdd=1.2
.temp 25
* at the default abstol of 1 pA the npn13G2 stalls ngspice where a late input
* half-evaluates the cell
.options method=gear reltol=1e-4 trtol=1 abstol=1e-10

.param rc=0.125 ra='edge_slew/0.6' tr=4.2 ta='tr + 3'

VDD vdd 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)
VCK ck 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd})
VA a 0 pwl(0 0 {(ta - ra/2)*1n} 0 {(ta + ra/2)*1n} {vdd})
XD a ck ckb y vdd 0 pc_ninv_1
C1 y 0 {edge_load*1p}

.param t_stop='ta + 3 + 40*edge_load'
.csparam supply=vdd ta=ta t_stop=t_stop edge_slew=edge_slew edge_load=edge_load
.tran 1p {t_stop*1n} 0 1p

.control
run

* ngspice goes on to the measures after a transient that stops early
if time[length(time) - 1] < (t_stop - 0.01) * 1n
  echo "liberty_check failed: the transient stopped early"
  quit 1
end

* placed figures
let placed_edge_slew_ps = edge_slew * 1000
let placed_edge_load_ff = edge_load * 1000
echo "placed_edge_slew_ps = $&placed_edge_slew_ps"
echo "placed_edge_load_ff = $&placed_edge_load_ff"

let half = supply / 2
let upper = 0.8 * supply
let lower = 0.2 * supply
let t_from = (ta - 1) * 1n
meas tran t_a find time when v(a)=half rise=1 td=$&t_from
meas tran t_y find time when v(y)=half fall=1 td=$&t_from
meas tran t_upper find time when v(y)=upper fall=1 td=$&t_from
meas tran t_lower find time when v(y)=lower fall=1 td=$&t_from
let edge_delay_ps = (t_y - t_a) * 1e12
let edge_fall_ps = (t_lower - t_upper) * 1e12
echo "edge_delay_ps = $&edge_delay_ps"
echo "edge_fall_ps = $&edge_fall_ps"
.endc

.end
