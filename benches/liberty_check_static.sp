liberty_check_static: a second simulation of the internal energy of a combinational arc, pc_a21oi_1 at tt, extracted

* signoff's arcs check simulates the delays and transitions of the static cells, and
* their energy only as the rise and fall energy of each pin together, within a factor of
* 1.35. This deck, written apart from pilot.timing.characterise, simulates the internal
* energy of pc_a21oi_1's arc from A1 under when "A2 & !B1", with A2 at VDD and B1 at VSS,
* at the grid point of lib/pilot_carry_tt_1p20V_25C.lib nearest 100 ps and 25 fF.
* pilot.timing.liberty_check reads that point into build/liberty_check/static_figures.inc
* (times in ns, loads in pF) and judges what the deck prints:
*
*   a1_fall_energy_fj  A1 rises and Y falls: the energy that this copy's own supply gives
*                      from the start of A1's ramp until 3 ns and 40 ns per pF of load
*                      after its end, less its current at the end times that window
*   a1_rise_energy_fj  A1 falls and Y rises: the same, less the load's C VDD^2
*   placed_*           the grid point as the deck placed it, so that the judge can tell a
*                      stale include
*
* Each copy starts from its operating point and moves A1 at 1 ns on a straight ramp, its
* whole length the slew / 0.6.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include build/extracted/pc_a21oi_1.spice
.include build/liberty_check/static_figures.inc

.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4 trtol=1 abstol=1e-10

.param ra='a1_slew/0.6' a1_win='ra + 3 + 40*a1_load' t0=1

VH h 0 {vdd}

* A1 rising, Y falling
VA1 a1 0 pwl(0 0 {t0*1n} 0 {(t0 + ra)*1n} {vdd})
VDD1 vdd1 0 {vdd}
XD1 a1 h 0 y1 vdd1 0 pc_a21oi_1
C1 y1 0 {a1_load*1p}

* A1 falling, Y rising
VA2 a2 0 pwl(0 {vdd} {t0*1n} {vdd} {(t0 + ra)*1n} 0)
VDD2 vdd2 0 {vdd}
XD2 a2 h 0 y2 vdd2 0 pc_a21oi_1
C2 y2 0 {a1_load*1p}

.param t_stop='t0 + a1_win + 0.1'
.csparam supply=vdd t0=t0 t_stop=t_stop a1_win=a1_win a1_slew=a1_slew a1_load=a1_load
.tran 1p {t_stop*1n} 0 5p

.control
run

* ngspice goes on to the measures after a transient that stops early
if time[length(time) - 1] < (t_stop - 0.01) * 1n
  echo "liberty_check failed: the transient stopped early"
  quit 1
end

* placed figures
let placed_a1_slew_ps = a1_slew * 1000
let placed_a1_load_ff = a1_load * 1000
echo "placed_a1_slew_ps = $&placed_a1_slew_ps"
echo "placed_a1_load_ff = $&placed_a1_load_ff"

* Y must switch in both copies; a measure that finds no crossing fails the check
let half = supply / 2
meas tran t_y1 when v(y1)=half fall=1
meas tran t_y2 when v(y2)=half rise=1

let t_start = t0 * 1n
let t_end = t_start + a1_win * 1n
let t_tail = t_end - 0.5n
meas tran q_1 integ i(vdd1) from=$&t_start to=$&t_end
meas tran i_1 avg i(vdd1) from=$&t_tail to=$&t_end
meas tran q_2 integ i(vdd2) from=$&t_start to=$&t_end
meas tran i_2 avg i(vdd2) from=$&t_tail to=$&t_end
let a1_fall_energy_fj = -supply * (q_1 - i_1 * a1_win * 1n) * 1e15
let a1_rise_energy_fj = (-supply * (q_2 - i_2 * a1_win * 1n) - a1_load * 1p * supply * supply) * 1e15
echo "a1_fall_energy_fj = $&a1_fall_energy_fj"
echo "a1_rise_energy_fj = $&a1_rise_energy_fj"
.endc

.end
