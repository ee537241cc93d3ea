ripple: pc_ncarry_1 into pc_pcarry_1 on one clock pair, every combination of C0, G0, P0, G1 and P1

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/extracted/pc_ncarry_1.spice
.include build/extracted/pc_pcarry_1.spice
.include build/extracted/pc_ninv_1.spice
.include build/extracted/pc_pinv_1.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear trtol=7 abstol=1e-10
.options rshunt=1e12 gmin=1e-11

* CK high is the two stages' summed delays at the slowest point plus 20 %: at ss -40 C with a
* 3 ns CK high, CK to CB1 took 366 ps and CB1 to C2 290 ps, and 1.2 times 656 ps is 0.79 ns.
* CKB high is as long.
.param ckhigh=0.79n ckbhigh=ckhigh gap=0.2n edge=0.125n t0=0.5n
.param period='ckbhigh + ckhigh + 2*gap' change='t0 + ckbhigh/2' tend='t0 + 33*period'
.csparam vsupply=vdd ckhigh=ckhigh ckbhigh=ckbhigh gap=gap edge=edge t0=t0 period=period tend=tend

VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} {t0 - edge/2} {edge} {edge} {ckbhigh - edge} {period})
VCK ck 0 pulse(0 {vdd} {t0 + ckbhigh + gap - edge/2} {edge} {edge} {ckhigh - edge} {period})

* Cycle 0 evaluates with every input low, cycles 1 to 32 the Gray code of C0 G0 P0 G1 P1
* (C0 the highest bit), so that the charge-sharing pair of each stage occurs: G0 = 0, C0 = 1
* with P0 falling, and G1 = 0 with P1 falling while the first carry is 1. The inputs change
* in the middle of CKB high; GB1 and PB1 are the ideal complements of G1 and P1.
VC0 c0 0 pwl(0 0
+ {change + 17*period - 50p} 0 {change + 17*period + 50p} {vdd})
VG0 g0 0 pwl(0 0
+ {change + 9*period - 50p} 0 {change + 9*period + 50p} {vdd}
+ {change + 25*period - 50p} {vdd} {change + 25*period + 50p} 0)
VP0 p0 0 pwl(0 0
+ {change + 5*period - 50p} 0 {change + 5*period + 50p} {vdd}
+ {change + 13*period - 50p} {vdd} {change + 13*period + 50p} 0
+ {change + 21*period - 50p} 0 {change + 21*period + 50p} {vdd}
+ {change + 29*period - 50p} {vdd} {change + 29*period + 50p} 0)
VGB1 gb1 0 pwl(0 {vdd}
+ {change + 3*period - 50p} {vdd} {change + 3*period + 50p} 0
+ {change + 7*period - 50p} 0 {change + 7*period + 50p} {vdd}
+ {change + 11*period - 50p} {vdd} {change + 11*period + 50p} 0
+ {change + 15*period - 50p} 0 {change + 15*period + 50p} {vdd}
+ {change + 19*period - 50p} {vdd} {change + 19*period + 50p} 0
+ {change + 23*period - 50p} 0 {change + 23*period + 50p} {vdd}
+ {change + 27*period - 50p} {vdd} {change + 27*period + 50p} 0
+ {change + 31*period - 50p} 0 {change + 31*period + 50p} {vdd})
VPB1 pb1 0 pwl(0 {vdd}
+ {change + 2*period - 50p} {vdd} {change + 2*period + 50p} 0
+ {change + 4*period - 50p} 0 {change + 4*period + 50p} {vdd}
+ {change + 6*period - 50p} {vdd} {change + 6*period + 50p} 0
+ {change + 8*period - 50p} 0 {change + 8*period + 50p} {vdd}
+ {change + 10*period - 50p} {vdd} {change + 10*period + 50p} 0
+ {change + 12*period - 50p} 0 {change + 12*period + 50p} {vdd}
+ {change + 14*period - 50p} {vdd} {change + 14*period + 50p} 0
+ {change + 16*period - 50p} 0 {change + 16*period + 50p} {vdd}
+ {change + 18*period - 50p} {vdd} {change + 18*period + 50p} 0
+ {change + 20*period - 50p} 0 {change + 20*period + 50p} {vdd}
+ {change + 22*period - 50p} {vdd} {change + 22*period + 50p} 0
+ {change + 24*period - 50p} 0 {change + 24*period + 50p} {vdd}
+ {change + 26*period - 50p} {vdd} {change + 26*period + 50p} 0
+ {change + 28*period - 50p} 0 {change + 28*period + 50p} {vdd}
+ {change + 30*period - 50p} {vdd} {change + 30*period + 50p} 0
+ {change + 32*period - 50p} 0 {change + 32*period + 50p} {vdd})

* the first stage and the second on the same clocks, each output loaded as in a wider adder:
* the next carry input, the polarity buffer and 20 fF
XS1 g0 p0 c0 ck ckb cb1 vdd 0 pc_ncarry_1
XS2 gb1 pb1 cb1 ck ckb c2 vdd 0 pc_pcarry_1
XB1 cb1 ck ckb b1out vdd 0 pc_pinv_1
CW1 cb1 0 20f
XB2 c2 ck ckb b2out vdd 0 pc_ninv_1
CW2 c2 0 20f

* the operating point of pc_pcarry_1 with both clocks low fails at ss -40 C unless its bases
* and C start at 0 V
.ic v(xs2.b1)=0 v(xs2.b2)=0 v(c2)=0

.tran 5p {tend} 0 10p

.control
run
if time[length(time) - 1] < tend - 1p
  echo "ripple failed: the transient stopped early"
  quit 1
end
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2

* the expected carries of cycles 0 to 32, and the cycles whose second carry ripples through CB1
set c1 = ( 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 )
set c2 = ( 0 0 0 1 1 1 1 0 0 0 1 1 1 1 1 1 0 0 1 1 1 1 1 1 0 0 1 1 1 1 1 0 0 )
set via = ( 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 0 0 )

* Each carry where CK starts to fall: a carry on the wrong side of 50 % of VDD is wrong. Its
* margin, in % of VDD, is its distance past the level of the swing rows (a one at least 95 %,
* a zero at most 5 %), negative where it is short of that level.
let c2_errors = 0
let cb1_errors = 0
let c2_margin = 100
let cb1_margin = 100
let ck_cb1 = 0
let cb1_c2 = 0
let ck_c2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let start = t0 + ($k - 1)*period + ckbhigh + gap - edge
  let at = start + edge/2 + ckhigh
  meas tran c2_v find v(c2) at=$&at
  meas tran cb1_v find v(cb1) at=$&at
  let c2_pct = 100*c2_v/vdd_v
  let cb1_pct = 100*cb1_v/vdd_v
  let margin = 5 - c2_pct
  if $c2[$k] = 1
    let margin = c2_pct - 95
  end
  if margin < -45
    let c2_errors = c2_errors + 1
    echo "ripple wrong carry: cycle $k, C2 at $&c2_pct % of VDD, $c2[$k] expected"
  end
  let c2_margin = min(c2_margin, margin)
  let margin = cb1_pct - 95
  if $c1[$k] = 1
    let margin = 5 - cb1_pct
  end
  if margin < -45
    let cb1_errors = cb1_errors + 1
    echo "ripple wrong carry: cycle $k, CB1 at $&cb1_pct % of VDD, $c1[$k] expected as its complement"
  end
  let cb1_margin = min(cb1_margin, margin)

* stage delays, 50 % to 50 %: CK to CB1 wherever CB1 falls, CB1 to C2 and CK to C2 wherever
* C2 rises through CB1
  if $c1[$k] = 1
    let delay = -1
    meas tran delay trig v(ck) val=$&half rise=1 td=$&start targ v(cb1) val=$&half fall=1 td=$&start
    let ck_cb1 = max(ck_cb1, delay)
  end
  if $via[$k] = 1
    let delay = -1
    meas tran delay trig v(cb1) val=$&half fall=1 td=$&start targ v(c2) val=$&half rise=1 td=$&start
    let cb1_c2 = max(cb1_c2, delay)
    let delay = -1
    meas tran delay trig v(ck) val=$&half rise=1 td=$&start targ v(c2) val=$&half rise=1 td=$&start
    let ck_c2 = max(ck_c2, delay)
  end
end

let errors = c2_errors + cb1_errors
let c2_margin = floor(100*c2_margin + 0.5)/100
let cb1_margin = floor(100*cb1_margin + 0.5)/100
let ck_high_ps = floor(1e12*ckhigh + 0.5)
let ck_cb1_ps = floor(1e12*ck_cb1 + 0.5)
let cb1_c2_ps = floor(1e12*cb1_c2 + 0.5)
let ck_c2_ps = floor(1e12*ck_c2 + 0.5)
let rule_ps = floor(1.2*(ck_cb1_ps + cb1_c2_ps) + 0.5)
echo "ripple errors=$&errors c2_errors=$&c2_errors cb1_errors=$&cb1_errors c2_margin_pct=$&c2_margin cb1_margin_pct=$&cb1_margin"
echo "ripple delays ck_high_ps=$&ck_high_ps ck_cb1_ps=$&ck_cb1_ps cb1_c2_ps=$&cb1_c2_ps ck_c2_ps=$&ck_c2_ps rule_ps=$&rule_ps"
.endc

.end
