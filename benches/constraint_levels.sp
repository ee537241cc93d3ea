constraint_levels: the dynamic outputs at their Liberty setups and pulse widths, at max_capacitance, extracted

* pilot.timing.constraint_levels reads the Liberty file of one corner at the table point of
* 150 ps on data and clocks: the setup of every data pin of the four dynamic cells to the
* falling CK, and the min_pulse_width of CK and CKB. It writes them, with the corner's model
* sections, temperature and VDD and each cell's max_capacitance, into the include below,
* which make points at the corner's own folder. Each copy holds the other inputs in the state
* of its Liberty arc and prints its output in % of VDD where the next phase starts, 0.2 ns
* after the end of the falling ramp of the clock that ends its phase:
*
*   CELL_setup_PIN_pct  PIN moves to evaluate, the setup before CK falls
*   CELL_ck_pct         a CK pulse of the width, from the precharge (predischarge)
*   CELL_ckb_pct        a CKB pulse of the width, after an evaluation
*   placed_*            every figure of the include, so that a stale one fails
*
* CELL is ninv, pinv, ncarry or pcarry. The setups and CK widths end with the evaluated
* level (low for an N cell, high for a P cell), the CKB widths with the restored one.

.include build/constraint_levels/figures.inc
.include build/extracted/pc_ninv_1.spice
.include build/extracted/pc_pinv_1.spice
.include build/extracted/pc_ncarry_1.spice
.include build/extracted/pc_pcarry_1.spice

* the characteriser's tolerances; at the default abstol of 1 pA the npn13G2 stalls ngspice
* where a late input half-evaluates a cell
.options method=gear reltol=1e-4 trtol=7 abstol=1e-10

* ramps of the plan's clock edge (100 ps from 10 to 90 %) and of the table point
.param rc=0.125 rs='slew/0.6'
* CKB falls at 1 ns and CK rises at tr, 3 ns after CKB's ramp; in the setup copies CK falls
* at tf, and the CKB copies evaluate for 3 ns and 40 ns per pF of the largest load before CKB
* rises at tb, 3 ns after CK's ramp
.param tr='1 + rc/2 + 3 + rs/2' tf='tr + 10'
.param win='3 + 40*max(max(ninv_load, pinv_load), max(ncarry_load, pcarry_load))'
.param tb='tr + win + rc/2 + 3 + rs/2'
.param t_stop='tb + 13'

VDD vdd 0 {vdd}
VCKB ckb 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0)

* setups: the data pin moves the setup before CK falls
VCKS cks 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tf - rs/2)*1n} {vdd} {(tf + rs/2)*1n} 0)
VNA nsa 0 pwl(0 0 {(tf - ninv_setup_a - rs/2)*1n} 0 {(tf - ninv_setup_a + rs/2)*1n} {vdd})
XNS nsa cks ckb ns vdd 0 pc_ninv_1
CNS ns 0 {ninv_load*1p}
VPA psa 0 pwl(0 {vdd} {(tf - pinv_setup_a - rs/2)*1n} {vdd} {(tf - pinv_setup_a + rs/2)*1n} 0)
XPS psa cks ckb ps vdd 0 pc_pinv_1
CPS ps 0 {pinv_load*1p}

* pc_ncarry_1: G under !P & !C, P under !G & C, C under !G & P
VNCG ncg 0 pwl(0 0 {(tf - ncarry_setup_g - rs/2)*1n} 0 {(tf - ncarry_setup_g + rs/2)*1n} {vdd})
VNCP ncp 0 pwl(0 0 {(tf - ncarry_setup_p - rs/2)*1n} 0 {(tf - ncarry_setup_p + rs/2)*1n} {vdd})
VNCC ncc 0 pwl(0 0 {(tf - ncarry_setup_c - rs/2)*1n} 0 {(tf - ncarry_setup_c + rs/2)*1n} {vdd})
XNCG ncg 0 0 cks ckb nsg vdd 0 pc_ncarry_1
XNCP 0 ncp vdd cks ckb nsp vdd 0 pc_ncarry_1
XNCC 0 vdd ncc cks ckb nsc vdd 0 pc_ncarry_1
CNCG nsg 0 {ncarry_load*1p}
CNCP nsp 0 {ncarry_load*1p}
CNCC nsc 0 {ncarry_load*1p}

* pc_pcarry_1: GB under PB & CB, PB under GB & !CB, CB under GB & !PB
VPCG pcg 0 pwl(0 {vdd} {(tf - pcarry_setup_gb - rs/2)*1n} {vdd} {(tf - pcarry_setup_gb + rs/2)*1n} 0)
VPCP pcp 0 pwl(0 {vdd} {(tf - pcarry_setup_pb - rs/2)*1n} {vdd} {(tf - pcarry_setup_pb + rs/2)*1n} 0)
VPCC pcc 0 pwl(0 {vdd} {(tf - pcarry_setup_cb - rs/2)*1n} {vdd} {(tf - pcarry_setup_cb + rs/2)*1n} 0)
XPCG pcg vdd vdd cks ckb psg vdd 0 pc_pcarry_1
XPCP vdd pcp 0 cks ckb psp vdd 0 pc_pcarry_1
XPCC vdd 0 pcc cks ckb psc vdd 0 pc_pcarry_1
CPCG psg 0 {pcarry_load*1p}
CPCP psp 0 {pcarry_load*1p}
CPCC psc 0 {pcarry_load*1p}

* CK widths, in the state of the series pair (the inverters with A evaluating)
VCKN ckn 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + ninv_ck - rs/2)*1n} {vdd} {(tr + ninv_ck + rs/2)*1n} 0)
VCKP ckp 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + pinv_ck - rs/2)*1n} {vdd} {(tr + pinv_ck + rs/2)*1n} 0)
VCKNC cknc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + ncarry_ck - rs/2)*1n} {vdd} {(tr + ncarry_ck + rs/2)*1n} 0)
VCKPC ckpc 0 pwl(0 0 {(tr - rs/2)*1n} 0 {(tr + rs/2)*1n} {vdd} {(tr + pcarry_ck - rs/2)*1n} {vdd} {(tr + pcarry_ck + rs/2)*1n} 0)
XNK vdd ckn ckb nk vdd 0 pc_ninv_1
XPK 0 ckp ckb pk vdd 0 pc_pinv_1
XNCK 0 vdd vdd cknc ckb nck vdd 0 pc_ncarry_1
XPCK vdd 0 0 ckpc ckb pck vdd 0 pc_pcarry_1
CNK nk 0 {ninv_load*1p}
CPK pk 0 {pinv_load*1p}
CNCK nck 0 {ncarry_load*1p}
CPCK pck 0 {pcarry_load*1p}

* CKB widths after an evaluation in the same states, the inputs held through the restore
VCKE cke 0 pwl(0 0 {(tr - rc/2)*1n} 0 {(tr + rc/2)*1n} {vdd} {(tr + win - rc/2)*1n} {vdd} {(tr + win + rc/2)*1n} 0)
VCKBN ckbn 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + ninv_ckb - rs/2)*1n} {vdd} {(tb + ninv_ckb + rs/2)*1n} 0)
VCKBP ckbp 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + pinv_ckb - rs/2)*1n} {vdd} {(tb + pinv_ckb + rs/2)*1n} 0)
VCKBNC ckbnc 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + ncarry_ckb - rs/2)*1n} {vdd} {(tb + ncarry_ckb + rs/2)*1n} 0)
VCKBPC ckbpc 0 pwl(0 {vdd} {(1 - rc/2)*1n} {vdd} {(1 + rc/2)*1n} 0 {(tb - rs/2)*1n} 0 {(tb + rs/2)*1n} {vdd} {(tb + pcarry_ckb - rs/2)*1n} {vdd} {(tb + pcarry_ckb + rs/2)*1n} 0)
XNB vdd cke ckbn nb vdd 0 pc_ninv_1
XPB 0 cke ckbp pb vdd 0 pc_pinv_1
XNCB 0 vdd vdd cke ckbnc ncb vdd 0 pc_ncarry_1
XPCB vdd 0 0 cke ckbpc pcb vdd 0 pc_pcarry_1
CNB nb 0 {ninv_load*1p}
CPB pb 0 {pinv_load*1p}
CNCB ncb 0 {ncarry_load*1p}
CPCB pcb 0 {pcarry_load*1p}

.csparam supply=vdd slew=slew rs=rs tr=tr tf=tf tb=tb t_stop=t_stop
.csparam ninv_load=ninv_load pinv_load=pinv_load ncarry_load=ncarry_load pcarry_load=pcarry_load
.csparam ninv_setup_a=ninv_setup_a pinv_setup_a=pinv_setup_a
.csparam ncarry_setup_g=ncarry_setup_g ncarry_setup_p=ncarry_setup_p ncarry_setup_c=ncarry_setup_c
.csparam pcarry_setup_gb=pcarry_setup_gb pcarry_setup_pb=pcarry_setup_pb pcarry_setup_cb=pcarry_setup_cb
.csparam ninv_ck=ninv_ck pinv_ck=pinv_ck ncarry_ck=ncarry_ck pcarry_ck=pcarry_ck
.csparam ninv_ckb=ninv_ckb pinv_ckb=pinv_ckb ncarry_ckb=ncarry_ckb pcarry_ckb=pcarry_ckb
.tran 1p {t_stop*1n} 0 10p

.control
run

* ngspice goes on to the measures after a transient that stops early
if time[length(time) - 1] < (t_stop - 0.01) * 1n
  echo "constraint_levels failed: the transient stopped early"
  quit 1
end

* placed figures
let placed_vdd_mv = supply * 1000
let placed_slew_ps = slew * 1000
echo "placed_vdd_mv = $&placed_vdd_mv"
echo "placed_slew_ps = $&placed_slew_ps"
foreach name ninv_load pinv_load ncarry_load pcarry_load
  let placed_ff = $name * 1e3
  echo placed_{$name}_ff = $&placed_ff
end
foreach name ninv_setup_a pinv_setup_a ncarry_setup_g ncarry_setup_p ncarry_setup_c pcarry_setup_gb pcarry_setup_pb pcarry_setup_cb ninv_ck pinv_ck ncarry_ck pcarry_ck ninv_ckb pinv_ckb ncarry_ckb pcarry_ckb
  let placed_ps = $name * 1e3
  echo placed_{$name}_ps = $&placed_ps
end

* setups: where the next phase starts after CK's fall
let t_setup = (tf + rs/2 + 0.2) * 1n
meas tran ninv_setup_a_v find v(ns) at=$&t_setup
meas tran pinv_setup_a_v find v(ps) at=$&t_setup
meas tran ncarry_setup_g_v find v(nsg) at=$&t_setup
meas tran ncarry_setup_p_v find v(nsp) at=$&t_setup
meas tran ncarry_setup_c_v find v(nsc) at=$&t_setup
meas tran pcarry_setup_gb_v find v(psg) at=$&t_setup
meas tran pcarry_setup_pb_v find v(psp) at=$&t_setup
meas tran pcarry_setup_cb_v find v(psc) at=$&t_setup

* CK widths: after the fall of each copy's own CK
let t_ninv_ck = (tr + ninv_ck + rs/2 + 0.2) * 1n
let t_pinv_ck = (tr + pinv_ck + rs/2 + 0.2) * 1n
let t_ncarry_ck = (tr + ncarry_ck + rs/2 + 0.2) * 1n
let t_pcarry_ck = (tr + pcarry_ck + rs/2 + 0.2) * 1n
meas tran ninv_ck_v find v(nk) at=$&t_ninv_ck
meas tran pinv_ck_v find v(pk) at=$&t_pinv_ck
meas tran ncarry_ck_v find v(nck) at=$&t_ncarry_ck
meas tran pcarry_ck_v find v(pck) at=$&t_pcarry_ck

* CKB widths: after the fall of each copy's own CKB
let t_ninv_ckb = (tb + ninv_ckb + rs/2 + 0.2) * 1n
let t_pinv_ckb = (tb + pinv_ckb + rs/2 + 0.2) * 1n
let t_ncarry_ckb = (tb + ncarry_ckb + rs/2 + 0.2) * 1n
let t_pcarry_ckb = (tb + pcarry_ckb + rs/2 + 0.2) * 1n
meas tran ninv_ckb_v find v(nb) at=$&t_ninv_ckb
meas tran pinv_ckb_v find v(pb) at=$&t_pinv_ckb
meas tran ncarry_ckb_v find v(ncb) at=$&t_ncarry_ckb
meas tran pcarry_ckb_v find v(pcb) at=$&t_pcarry_ckb

foreach name ninv_setup_a pinv_setup_a ncarry_setup_g ncarry_setup_p ncarry_setup_c pcarry_setup_gb pcarry_setup_pb pcarry_setup_cb ninv_ck pinv_ck ncarry_ck pcarry_ck ninv_ckb pinv_ckb ncarry_ckb pcarry_ckb
  let level_pct = {$name}_v / supply * 100
  echo {$name}_pct = $&level_pct
end
.endc

.end
