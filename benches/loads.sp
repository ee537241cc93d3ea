loads: evaluation edge, full level and restore of the extracted pc_ninv_1 and pc_pinv_1 against load, beside the kit cells

* Figures, one line per cell and load (load_ff), times in ps:
*   eval_ps     CK 50 % to Y 50 %, Y falling (pc_ninv_1, A = 1) or rising (pc_pinv_1, A = 0)
*   full_ps     CK 50 % to Y at 5 % (pc_ninv_1) or 95 % (pc_pinv_1) of VDD
*   restore_ps  CKB 50 % to Y at 95 % of VDD after precharge from a low Y (pc_ninv_1),
*               or at 5 % after predischarge from a high Y (pc_pinv_1)
*   fall_ps     input 50 % to Y 50 %, Y falling (kit cells)
*   rise_ps     input 50 % to Y 50 %, Y rising (kit cells)
* start_pct is the level of Y just before CK rises, in % of VDD. A figure reads "failed"
* when Y never crosses or started more than 5 % of VDD short of its rail, and "late" when it
* crosses only after the clock phase that should have set it. Lines "pullup" and "hand"
* hold the level where Q1 stops and the hand estimate, both at 300 fF.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/extracted/pc_ninv_1.spice
.include build/extracted/pc_pinv_1.spice
.include build/loads/kit/sg13g2_nand2_1.spice
.include build/loads/kit/sg13g2_nor2_1.spice
.include build/loads/kit/sg13g2_inv_1.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear trtol=1

* phases between 50 % points, 100 ps edges (10 to 90 %) and 0.2 ns gaps:
* CKB high from t1 (settling precharge), CK high from t2, CKB high again from t3
.param tpre=5n teval=5n gap=0.2n edge=0.125n
.param t1=0.5n t2='t1 + tpre + gap' t3='t2 + teval + gap' tend='t3 + tpre + gap'
.csparam vsupply=vdd tpre=tpre teval=teval t2=t2 t3=t3 tend=tend

VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} {t1 - edge/2} {edge} {edge} {tpre - edge} {t3 - t1})
VCK ck 0 pulse(0 {vdd} {t2 - edge/2} {edge} {edge} {teval - edge} {2*tend})

* data set in the middle of the first precharge: N-cell A = 1, P-cell A = 0
VAN an 0 pwl(0 0 {t1 + tpre/2} 0 {t1 + tpre/2 + edge} {vdd})
VAP ap 0 pwl(0 {vdd} {t1 + tpre/2} {vdd} {t1 + tpre/2 + edge} 0)

* cells under test
XN10 an ck ckb yn10 vdd 0 pc_ninv_1
XN25 an ck ckb yn25 vdd 0 pc_ninv_1
XN50 an ck ckb yn50 vdd 0 pc_ninv_1
XN100 an ck ckb yn100 vdd 0 pc_ninv_1
XN300 an ck ckb yn300 vdd 0 pc_ninv_1
XP10 ap ck ckb yp10 vdd 0 pc_pinv_1
XP25 ap ck ckb yp25 vdd 0 pc_pinv_1
XP50 ap ck ckb yp50 vdd 0 pc_pinv_1
XP100 ap ck ckb yp100 vdd 0 pc_pinv_1
XP300 ap ck ckb yp300 vdd 0 pc_pinv_1

* Kit cells switched by CK itself: sg13g2_nand2_1 on its B input (the foot nMOS,
* where the N-cell has its clock) with A at VDD, sg13g2_nor2_1 on its A input (the
* pMOS next to VDD) with B at VSS.
XA10 ya10 vdd ck vdd 0 sg13g2_nand2_1
XA25 ya25 vdd ck vdd 0 sg13g2_nand2_1
XA50 ya50 vdd ck vdd 0 sg13g2_nand2_1
XA100 ya100 vdd ck vdd 0 sg13g2_nand2_1
XA300 ya300 vdd ck vdd 0 sg13g2_nand2_1
XO10 yo10 ck 0 vdd 0 sg13g2_nor2_1
XO25 yo25 ck 0 vdd 0 sg13g2_nor2_1
XO50 yo50 ck 0 vdd 0 sg13g2_nor2_1
XO100 yo100 ck 0 vdd 0 sg13g2_nor2_1
XO300 yo300 ck 0 vdd 0 sg13g2_nor2_1
XI10 yi10 ck vdd 0 sg13g2_inv_1
XI25 yi25 ck vdd 0 sg13g2_inv_1
XI50 yi50 ck vdd 0 sg13g2_inv_1
XI100 yi100 ck vdd 0 sg13g2_inv_1
XI300 yi300 ck vdd 0 sg13g2_inv_1

* pMOS path of pc_pinv_1 (MPK and MPY at their schematic sizes, gates at VSS) for the
* hand estimate; held at VDD during the transient, swept after it
XHK hn1 0 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XHY hy 0 hn1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
VHY hy 0 {vdd}

* loads
CN10 yn10 0 10f
CN25 yn25 0 25f
CN50 yn50 0 50f
CN100 yn100 0 100f
CN300 yn300 0 300f
CP10 yp10 0 10f
CP25 yp25 0 25f
CP50 yp50 0 50f
CP100 yp100 0 100f
CP300 yp300 0 300f
CA10 ya10 0 10f
CA25 ya25 0 25f
CA50 ya50 0 50f
CA100 ya100 0 100f
CA300 ya300 0 300f
CO10 yo10 0 10f
CO25 yo25 0 25f
CO50 yo50 0 50f
CO100 yo100 0 100f
CO300 yo300 0 300f
CI10 yi10 0 10f
CI25 yi25 0 25f
CI50 yi50 0 50f
CI100 yi100 0 100f
CI300 yi300 0 300f

.tran 5p {tend} 0 10p

.control
save all @q.xn300.xq1.qnpn13g2[ic] @q.xp300.xq1.qnpn13g2[ic]
run

* A netlist that ngspice cannot read, or a transient that stops early, still reaches
* this point, so the run must have a transient that reaches its end.
strcmp notran $curplot tran1
if $notran <> 0
  echo "load failed: no transient"
  quit 1
end
if time[length(time) - 1] < tend - 1p
  echo "load failed: the transient stopped early"
  quit 1
end
let half = vsupply/2
let low = 0.05*vsupply
let high = 0.95*vsupply
let tev = t2 - 0.1n
let tre = t3 - 0.1n

* dynamic cells: each figure must cross within its own phase
foreach k 1 2
  if $k = 1
    set name = pc_ninv_1
    set node = yn
    set dir = fall
    set back = rise
    let full = low
    let rest = high
    let rail = vsupply
  else
    set name = pc_pinv_1
    set node = yp
    set dir = rise
    set back = fall
    let full = high
    let rest = low
    let rail = 0
  end
  foreach ld 10 25 50 100 300
    let eval = -1
    let fin = -1
    let res = -1
    let start = -1
    meas tran start find v($node$ld) at=$&tev
    meas tran eval trig v(ck) val=$&half rise=1 targ v($node$ld) val=$&half $dir=1 td=$&tev
    meas tran fin trig v(ck) val=$&half rise=1 targ v($node$ld) val=$&full $dir=1 td=$&tev
    meas tran res trig v(ckb) val=$&half rise=2 targ v($node$ld) val=$&rest $back=1 td=$&tre
    let start = floor(1e3*start/vsupply + 0.5)/10
    * a start past its rail is a finished restore; only one short of it fails
    let short = start
    if rail > 0
      let short = 100 - start
    end
    if short > 5
      let eval = -1
      let fin = -1
    end
    set s_eval = failed
    if eval > teval
      set s_eval = late
    else
      if eval > 0
        let eval = floor(1e13*eval + 0.5)/10
        set s_eval = "$&eval"
      end
    end
    set s_fin = failed
    if fin > teval
      set s_fin = late
    else
      if fin > 0
        let fin = floor(1e13*fin + 0.5)/10
        set s_fin = "$&fin"
      end
    end
    set s_res = failed
    if res > tpre
      set s_res = late
    else
      if res > 0
        let res = floor(1e13*res + 0.5)/10
        set s_res = "$&res"
      end
    end
    echo "load $name load_ff=$ld start_pct=$&start eval_ps=$s_eval full_ps=$s_fin restore_ps=$s_res"
  end
end

* kit cells, both edges from CK
set names = ( sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_inv_1 )
set nodes = ( ya yo yi )
foreach k 1 2 3
  set name = $names[$k]
  set node = $nodes[$k]
  foreach ld 10 25 50 100 300
    let fall = -1
    let rise = -1
    meas tran fall trig v(ck) val=$&half rise=1 targ v($node$ld) val=$&half fall=1 td=$&tev
    meas tran rise trig v(ck) val=$&half fall=1 targ v($node$ld) val=$&half rise=1 td=$&tev
    set s_fall = failed
    if fall > 0
      let fall = floor(1e13*fall + 0.5)/10
      set s_fall = "$&fall"
    end
    set s_rise = failed
    if rise > 0
      let rise = floor(1e13*rise + 0.5)/10
      set s_rise = "$&rise"
    end
    echo "load $name load_ff=$ld fall_ps=$s_fall rise_ps=$s_rise"
  end
end

* Q1 at 300 fF: peak collector current while it lifts Y, and the level of Y where
* that current has fallen to a tenth of the peak
foreach k 1 2
  if $k = 1
    set name = pc_ninv_1
    let iq = @q.xn300.xq1.qnpn13g2[ic]
    let y = v(yn300)
    let from = tre
    let to = t3 + tpre
  else
    set name = pc_pinv_1
    let iq = @q.xp300.xq1.qnpn13g2[ic]
    let y = v(yp300)
    let from = tev
    let to = t2 + teval
  end
  let peak = -1
  let tpeak = -1
  let tstop = -1
  let ystop = -1
  meas tran peak max iq from=$&from to=$&to
  meas tran tpeak max_at iq from=$&from to=$&to
  let tenth = peak/10
  meas tran tstop when iq=$&tenth fall=1 td=$&tpeak
  set s_peak = failed
  set s_stop = failed
  if tstop > 0
    meas tran ystop find y at=$&tstop
    let peak = floor(1e7*peak + 0.5)/10
    let ystop = floor(1e3*ystop + 0.5)/1e3
    set s_peak = "$&peak"
    set s_stop = "$&ystop"
  end
  echo "pullup $name load_ff=300 q1_peak_ua=$s_peak q1_stop_v=$s_stop"
end

* Hand estimate of the P-cell's evaluation edge at 300 fF: C (VDD/2) / I, with I the
* mean current of the pMOS path over Y from 0 to VDD/2 in a DC sweep. The delay of
* the local clock inverter (CK 50 % to CKn 50 %) is printed beside it.
let ckn = -1
meas tran ckn trig v(ck) val=$&half rise=1 targ v(xp300.ckn) val=$&half fall=1 td=$&tev
set s_ckn = failed
if ckn > 0
  let ckn = floor(1e13*ckn + 0.5)/10
  set s_ckn = "$&ckn"
end
set s_half = "$&half"

* the sweep makes a new plot, so values of the transient pass through variables
dc vhy 0 $s_half 0.01
let path = -1
meas dc path avg i(vhy)
set s_path = failed
set s_estimate = failed
if path > 0
  let estimate = floor(1e13*300e-15*$s_half/path + 0.5)/10
  let path = floor(1e7*path + 0.5)/10
  set s_path = "$&path"
  set s_estimate = "$&estimate"
end
echo "hand pc_pinv_1 load_ff=300 path_ua=$s_path estimate_ps=$s_estimate ckn_ps=$s_ckn"
.endc

.end
