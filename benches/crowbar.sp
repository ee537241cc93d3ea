crowbar: charge through Q1 and Q2 together in one cycle of pc_ninv_1 and of its first cut, tt 1.2 V 25 C, 25 fF

* Figures, one line per cell and value of A:
*   charge_fc      charge of the shared current over one cycle
*   precharge_fc   the part from the gap before CKB rises to the gap before CK rises
*   eval_fc        the part from there to the end of the cycle
*   peak_ua        largest shared current
*   edge           the clock edge (ckb or ck) before the peak
*   after_ps       the time from that edge (50 %) to the peak
*   width_ps       the width of the peak at a tenth of its height
* edge, after_ps and width_ps read "none" where the peak is under 1 uA.
* The shared current is min(IC(Q1), IC(Q2)), taken as zero where either is negative.
* No current can pass from VDD through Q1 and on through Q2 faster than either
* collector carries it, and the base currents take other paths (B1 fills from VDD or
* empties into Y, B2 empties into VSS), so the lesser collector current is the
* largest through current the two devices allow.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include cells/pc_ninv_1.spice
.include benches/first_cut_ninv.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear trtol=1

* clocks as in the swing bench: period 10 ns from 0.5 ns, CKB high 3.0 ns, CK high
* 6.6 ns from t0 + 3.2 ns (50 % points), 0.2 ns gaps and 100 ps edges
VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.4375n 0.125n 0.125n 2.875n 10n)
VCK ck 0 pulse(0 {vdd} 3.6375n 0.125n 0.125n 6.475n 10n)

* A = 1 pulls Y low in every evaluation, A = 0 leaves it high
VA a 0 {vdd}
XS1 a ck ckb ys1 vdd 0 pc_ninv_1
XS0 0 ck ckb ys0 vdd 0 pc_ninv_1
XF1 a ck ckb yf1 vdd 0 first_cut_ninv
XF0 0 ck ckb yf0 vdd 0 first_cut_ninv
CS1 ys1 0 25f
CS0 ys0 0 25f
CF1 yf1 0 25f
CF0 yf0 0 25f

* At this 10 ps largest step the first cut's crowbar at the CKB edge is not settled: it
* reads about twice its value at 1 ps, while the shipped cell's figures move under 4 %.
.tran 5p 30.5n 0 10p

.control
save all @q.xs1.xq1.qnpn13g2[ic] @q.xs1.xq2.qnpn13g2[ic] @q.xs0.xq1.qnpn13g2[ic] @q.xs0.xq2.qnpn13g2[ic]
save @q.xf1.xq1.qnpn13g2[ic] @q.xf1.xq2.qnpn13g2[ic] @q.xf0.xq1.qnpn13g2[ic] @q.xf0.xq2.qnpn13g2[ic]
run

* A netlist that ngspice cannot read, or a transient that stops early, still reaches
* this point, so the run must have a transient that reaches its end.
strcmp notran $curplot tran1
if $notran <> 0
  echo "crowbar failed: no transient"
  quit 1
end
if time[length(time) - 1] < 30.4n
  echo "crowbar failed: the transient stopped early"
  quit 1
end

* cycle 2, from the middle of the gap before CKB rises at 20.5 ns; CK rises at 23.7 ns
let start = 20.4n
let middle = 23.6n
let stop = 30.4n
let ckb_edge = 20.5n
let ck_edge = 23.7n

let q1_xs1 = @q.xs1.xq1.qnpn13g2[ic]
let q2_xs1 = @q.xs1.xq2.qnpn13g2[ic]
let q1_xs0 = @q.xs0.xq1.qnpn13g2[ic]
let q2_xs0 = @q.xs0.xq2.qnpn13g2[ic]
let q1_xf1 = @q.xf1.xq1.qnpn13g2[ic]
let q2_xf1 = @q.xf1.xq2.qnpn13g2[ic]
let q1_xf0 = @q.xf0.xq1.qnpn13g2[ic]
let q2_xf0 = @q.xf0.xq2.qnpn13g2[ic]

set names = ( pc_ninv_1 pc_ninv_1 first_cut_ninv first_cut_ninv )
set insts = ( xs1 xs0 xf1 xf0 )
set datas = ( 1 0 1 0 )
foreach k 1 2 3 4
  set name = $names[$k]
  set inst = $insts[$k]
  set data = $datas[$k]
  let ic1 = q1_$inst
  let ic2 = q2_$inst
  let shared = (ic1 + ic2 - abs(ic1 - ic2))/2
  let shared = (shared + abs(shared))/2

  let charge = -1
  let first = -1
  let second = -1
  let peak = -1
  let tpeak = -1
  meas tran charge integ shared from=$&start to=$&stop
  meas tran first integ shared from=$&start to=$&middle
  meas tran second integ shared from=$&middle to=$&stop
  meas tran peak max shared from=$&start to=$&stop
  meas tran tpeak max_at shared from=$&start to=$&stop
  if charge < 0 | first < 0 | second < 0 | peak < 0 | tpeak < 0
    echo "crowbar $name a=$data failed"
  else
    * the edge before the peak, and the width of the peak through a tenth of it
    set edge = none
    set s_after = none
    set s_width = none
    if peak > 1u
      set edge = ckb
      let after = tpeak - ckb_edge
      if tpeak > middle
        set edge = ck
        let after = tpeak - ck_edge
      end
      let after = floor(1e13*after + 0.5)/10
      set s_after = "$&after"
      let tenth = peak/10
      let rise = -1
      let fall = -1
      meas tran rise when shared=$&tenth rise=last from=$&start to=$&tpeak
      meas tran fall when shared=$&tenth fall=1 from=$&tpeak to=$&stop
      set s_width = failed
      if rise > 0 & fall > rise
        let width = floor(1e13*(fall - rise) + 0.5)/10
        set s_width = "$&width"
      end
    end

    let charge = floor(1e18*charge + 0.5)/1e3
    let first = floor(1e18*first + 0.5)/1e3
    let second = floor(1e18*second + 0.5)/1e3
    let peak = floor(1e7*peak + 0.5)/10
    echo "crowbar $name a=$data charge_fc=$&charge precharge_fc=$&first eval_fc=$&second peak_ua=$&peak edge=$edge after_ps=$s_after width_ps=$s_width"
  end
end
.endc

.end
