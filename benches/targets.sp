targets: the sizing figures of the extracted pc_ninv_1, pc_pinv_1, pc_ncarry_1 and pc_pcarry_1 at tt, beside sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1 and sg13g2_o21ai_1

* Lines read by pilot.measure.targets, times in ps, energies in fJ, capacitances in fF:
*   figure delay CELL EDGE load_ff=L start_pct=S ps=D
*       clock 50 % to Y 50 % in the measured cycle, S the level of Y 0.1 ns before that
*       clock edge in % of VDD. EDGE is evaluation, precharge or predischarge for the dynamic
*       cells, fall or rise for the kit cells. The carry edge of pc_ncarry_1 runs from C 50 %
*       to CB 50 %, with C rising while CK is high, and that of pc_pcarry_1 from CB 50 % to
*       C 50 %, with CB falling while CK is high.
*   figure energy CELL load_ff=25 supply_fj=E clock_fj=K fj=T
*       E is the charge that the copy's own supply gives over one cycle of both phases,
*       from the gap before CK rises to the same point one period later, times VDD. K is
*       the charge that each of its clock sources gives from the start of its rising edge
*       to the start of its falling edge, summed, times VDD. T = E + K.
*   figure capacitance CELL pin=PIN ff=C
*       the charge that the pin's own source gives over its edge and the 0.5 ns after it, over
*       VDD, mean of both edges: the dynamic cells while CKB is high with their other inputs
*       low, the kit cells with the other inputs at the levels that make Y follow the pin.
* A figure reads "failed" when its measure fails or when Y started more than 2 % of VDD
* short of its rail, and "late" when Y crosses only after the phase that should set it.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/extracted/pc_ninv_1.spice
.include build/extracted/pc_pinv_1.spice
.include build/extracted/pc_ncarry_1.spice
.include build/extracted/pc_pcarry_1.spice
.include build/targets/kit/sg13g2_nand2_1.spice
.include build/targets/kit/sg13g2_nor2_1.spice
.include build/targets/kit/sg13g2_a21oi_1.spice
.include build/targets/kit/sg13g2_o21ai_1.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear trtol=1

* 8 ns phases between 50 % points, 100 ps edges (10 to 90 %), 0.2 ns gaps. The phases are
* long so that a 300 fF load settles before the next edge: after 5 ns the nor2 rise was
* still 2.9 % of VDD short. CKB is high from t1, t3 and t5, CK from t2 and t4, and the
* measured cycle runs from the middle of the gap before t4 to the middle of the gap after
* the third precharge.
.param phase=8n gap=0.2n edge=0.125n period='2*(phase + gap)'
.param t1=0.5n t2='t1 + phase + gap' t3='t2 + phase + gap' t4='t3 + phase + gap' t5='t4 + phase + gap'
.param tend='t5 + phase + gap'
* the measured pin of each capacitance copy moves in the second precharge
.param ta1='t3 + 1.5n' ta2='t3 + 3.5n' tail=0.5n
* C of the N carry copies rises, and CB of the P carry copies falls, this long after CK, and
* each returns this long after CKB
.param wait=2n
.csparam vsupply=vdd phase=phase gap=gap edge=edge period=period t3=t3 t4=t4 t5=t5 tend=tend
.csparam ta1=ta1 ta2=ta2 tail=tail wait=wait

* every copy has its own supply, clocks and A, so that each charge is its own
.param ck_td='t2 - edge/2' ckb_td='t1 - edge/2' width='phase - edge'
.param c_td='t2 + wait - edge/2' c_width='phase + gap - edge'

* pc_ninv_1 with A = 1 and pc_pinv_1 with A = 0 switch Y in every evaluation
Vdd_n25 vdd_n25 0 {vdd}
Vck_n25 ck_n25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_n25 ckb_n25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_n25 a_n25 0 {vdd}
XN25 a_n25 ck_n25 ckb_n25 y_n25 vdd_n25 0 pc_ninv_1
CN25 y_n25 0 25f

Vdd_n300 vdd_n300 0 {vdd}
Vck_n300 ck_n300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_n300 ckb_n300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_n300 a_n300 0 {vdd}
XN300 a_n300 ck_n300 ckb_n300 y_n300 vdd_n300 0 pc_ninv_1
CN300 y_n300 0 300f

Vdd_p25 vdd_p25 0 {vdd}
Vck_p25 ck_p25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_p25 ckb_p25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_p25 a_p25 0 0
XP25 a_p25 ck_p25 ckb_p25 y_p25 vdd_p25 0 pc_pinv_1
CP25 y_p25 0 25f

Vdd_p300 vdd_p300 0 {vdd}
Vck_p300 ck_p300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_p300 ckb_p300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_p300 a_p300 0 0
XP300 a_p300 ck_p300 ckb_p300 y_p300 vdd_p300 0 pc_pinv_1
CP300 y_p300 0 300f

* pc_ncarry_1 with G = 0 and P = C = 1 switches CB in every evaluation through the series pair
Vdd_cy25 vdd_cy25 0 {vdd}
Vck_cy25 ck_cy25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_cy25 ckb_cy25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vp_cy25 p_cy25 0 {vdd}
Vc_cy25 c_cy25 0 {vdd}
XCY25 0 p_cy25 c_cy25 ck_cy25 ckb_cy25 cb_cy25 vdd_cy25 0 pc_ncarry_1
CCY25 cb_cy25 0 25f

Vdd_cy300 vdd_cy300 0 {vdd}
Vck_cy300 ck_cy300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_cy300 ckb_cy300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vp_cy300 p_cy300 0 {vdd}
Vc_cy300 c_cy300 0 {vdd}
XCY300 0 p_cy300 c_cy300 ck_cy300 ckb_cy300 cb_cy300 vdd_cy300 0 pc_ncarry_1
CCY300 cb_cy300 0 300f

* pc_ncarry_1 with G = 0 and P = 1: C rises while CK is high and falls while CKB is high,
* as the output of a P stage does
Vdd_ci25 vdd_ci25 0 {vdd}
Vck_ci25 ck_ci25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_ci25 ckb_ci25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vp_ci25 p_ci25 0 {vdd}
Vc_ci25 c_ci25 0 pulse(0 {vdd} {c_td} {edge} {edge} {c_width} {period})
XCI25 0 p_ci25 c_ci25 ck_ci25 ckb_ci25 cb_ci25 vdd_ci25 0 pc_ncarry_1
CCI25 cb_ci25 0 25f

Vdd_ci300 vdd_ci300 0 {vdd}
Vck_ci300 ck_ci300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_ci300 ckb_ci300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vp_ci300 p_ci300 0 {vdd}
Vc_ci300 c_ci300 0 pulse(0 {vdd} {c_td} {edge} {edge} {c_width} {period})
XCI300 0 p_ci300 c_ci300 ck_ci300 ckb_ci300 cb_ci300 vdd_ci300 0 pc_ncarry_1
CCI300 cb_ci300 0 300f

* pc_pcarry_1 with GB = 1 and PB = CB = 0 raises C in every evaluation through the series pair
Vdd_py25 vdd_py25 0 {vdd}
Vck_py25 ck_py25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_py25 ckb_py25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
XPY25 vdd_py25 0 0 ck_py25 ckb_py25 y_py25 vdd_py25 0 pc_pcarry_1
CPY25 y_py25 0 25f

Vdd_py300 vdd_py300 0 {vdd}
Vck_py300 ck_py300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_py300 ckb_py300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
XPY300 vdd_py300 0 0 ck_py300 ckb_py300 y_py300 vdd_py300 0 pc_pcarry_1
CPY300 y_py300 0 300f

* pc_pcarry_1 with GB = 1 and PB = 0: CB falls while CK is high and rises while CKB is high,
* as the output of an N stage does
Vdd_pi25 vdd_pi25 0 {vdd}
Vck_pi25 ck_pi25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pi25 ckb_pi25 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vcb_pi25 cb_pi25 0 pulse({vdd} 0 {c_td} {edge} {edge} {c_width} {period})
XPI25 vdd_pi25 0 cb_pi25 ck_pi25 ckb_pi25 y_pi25 vdd_pi25 0 pc_pcarry_1
CPI25 y_pi25 0 25f

Vdd_pi300 vdd_pi300 0 {vdd}
Vck_pi300 ck_pi300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pi300 ckb_pi300 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Vcb_pi300 cb_pi300 0 pulse({vdd} 0 {c_td} {edge} {edge} {c_width} {period})
XPI300 vdd_pi300 0 cb_pi300 ck_pi300 ckb_pi300 y_pi300 vdd_pi300 0 pc_pcarry_1
CPI300 y_pi300 0 300f

* kit cells switched by their own CK: sg13g2_nand2_1 on B (the foot nMOS, where the
* N-cell has its clock) with A at VDD, sg13g2_nor2_1 on A (the pMOS next to VDD) with B
* at VSS
Vdd_a25 vdd_a25 0 {vdd}
Vck_a25 ck_a25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XA25 y_a25 vdd_a25 ck_a25 vdd_a25 0 sg13g2_nand2_1
CA25 y_a25 0 25f

Vdd_a300 vdd_a300 0 {vdd}
Vck_a300 ck_a300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XA300 y_a300 vdd_a300 ck_a300 vdd_a300 0 sg13g2_nand2_1
CA300 y_a300 0 300f

Vdd_o25 vdd_o25 0 {vdd}
Vck_o25 ck_o25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XO25 y_o25 ck_o25 0 vdd_o25 0 sg13g2_nor2_1
CO25 y_o25 0 25f

Vdd_o300 vdd_o300 0 {vdd}
Vck_o300 ck_o300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XO300 y_o300 ck_o300 0 vdd_o300 0 sg13g2_nor2_1
CO300 y_o300 0 300f

* sg13g2_a21oi_1 on A2 with A1 at VDD and B1 at VSS, the path of P and C in pc_ncarry_1
Vdd_aoi25 vdd_aoi25 0 {vdd}
Vck_aoi25 ck_aoi25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XAOI25 y_aoi25 vdd_aoi25 ck_aoi25 0 vdd_aoi25 0 sg13g2_a21oi_1
CAOI25 y_aoi25 0 25f

Vdd_aoi300 vdd_aoi300 0 {vdd}
Vck_aoi300 ck_aoi300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XAOI300 y_aoi300 vdd_aoi300 ck_aoi300 0 vdd_aoi300 0 sg13g2_a21oi_1
CAOI300 y_aoi300 0 300f

* sg13g2_o21ai_1 on A2 with A1 at VSS and B1 at VDD, the path of PB and CB in pc_pcarry_1
Vdd_oai25 vdd_oai25 0 {vdd}
Vck_oai25 ck_oai25 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XOAI25 y_oai25 0 ck_oai25 vdd_oai25 vdd_oai25 0 sg13g2_o21ai_1
COAI25 y_oai25 0 25f

Vdd_oai300 vdd_oai300 0 {vdd}
Vck_oai300 ck_oai300 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
XOAI300 y_oai300 0 ck_oai300 vdd_oai300 vdd_oai300 0 sg13g2_o21ai_1
COAI300 y_oai300 0 300f

* input capacitance of A: the dynamic cells with A moving to its active level and back
* while CKB is high, the nand2 with B high, so that Y follows A
Vdd_nc vdd_nc 0 {vdd}
Vck_nc ck_nc 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_nc ckb_nc 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_nc a_nc 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XNC a_nc ck_nc ckb_nc y_nc vdd_nc 0 pc_ninv_1
CNC y_nc 0 25f

Vdd_pc vdd_pc 0 {vdd}
Vck_pc ck_pc 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pc ckb_pc 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_pc a_pc 0 pwl(0 {vdd} {ta1 - edge/2} {vdd} {ta1 + edge/2} 0 {ta2 - edge/2} 0 {ta2 + edge/2} {vdd})
XPC a_pc ck_pc ckb_pc y_pc vdd_pc 0 pc_pinv_1
CPC y_pc 0 25f

Vdd_ac vdd_ac 0 {vdd}
Va_ac a_ac 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XAC y_ac a_ac vdd_ac vdd_ac 0 sg13g2_nand2_1
CAC y_ac 0 25f

* input capacitance of G, P and C of pc_ncarry_1, each pin alone; Va of a capacitance copy
* drives the pin that it measures
Vdd_cyg vdd_cyg 0 {vdd}
Vck_cyg ck_cyg 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_cyg ckb_cyg 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_cyg a_cyg 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XCYG a_cyg 0 0 ck_cyg ckb_cyg cb_cyg vdd_cyg 0 pc_ncarry_1
CCYG cb_cyg 0 25f

Vdd_cyp vdd_cyp 0 {vdd}
Vck_cyp ck_cyp 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_cyp ckb_cyp 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_cyp a_cyp 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XCYP 0 a_cyp 0 ck_cyp ckb_cyp cb_cyp vdd_cyp 0 pc_ncarry_1
CCYP cb_cyp 0 25f

Vdd_cyc vdd_cyc 0 {vdd}
Vck_cyc ck_cyc 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_cyc ckb_cyc 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_cyc a_cyc 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XCYC 0 0 a_cyc ck_cyc ckb_cyc cb_cyc vdd_cyc 0 pc_ncarry_1
CCYC cb_cyc 0 25f

* input capacitance of A1, A2 and B1 of sg13g2_a21oi_1: A1 and A2 each with the other at
* VDD and B1 at VSS, B1 with A1 and A2 at VSS
Vdd_aoia1 vdd_aoia1 0 {vdd}
Va_aoia1 a_aoia1 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XAOIA1 y_aoia1 a_aoia1 vdd_aoia1 0 vdd_aoia1 0 sg13g2_a21oi_1
CAOIA1 y_aoia1 0 25f

Vdd_aoia2 vdd_aoia2 0 {vdd}
Va_aoia2 a_aoia2 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XAOIA2 y_aoia2 vdd_aoia2 a_aoia2 0 vdd_aoia2 0 sg13g2_a21oi_1
CAOIA2 y_aoia2 0 25f

Vdd_aoib1 vdd_aoib1 0 {vdd}
Va_aoib1 a_aoib1 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XAOIB1 y_aoib1 0 0 a_aoib1 vdd_aoib1 0 sg13g2_a21oi_1
CAOIB1 y_aoib1 0 25f

* input capacitance of GB, PB and CB of pc_pcarry_1, each pin falling and rising again with
* the other two high
Vdd_pyg vdd_pyg 0 {vdd}
Vck_pyg ck_pyg 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pyg ckb_pyg 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_pyg a_pyg 0 pwl(0 {vdd} {ta1 - edge/2} {vdd} {ta1 + edge/2} 0 {ta2 - edge/2} 0 {ta2 + edge/2} {vdd})
XPYG a_pyg vdd_pyg vdd_pyg ck_pyg ckb_pyg y_pyg vdd_pyg 0 pc_pcarry_1
CPYG y_pyg 0 25f

Vdd_pyp vdd_pyp 0 {vdd}
Vck_pyp ck_pyp 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pyp ckb_pyp 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_pyp a_pyp 0 pwl(0 {vdd} {ta1 - edge/2} {vdd} {ta1 + edge/2} 0 {ta2 - edge/2} 0 {ta2 + edge/2} {vdd})
XPYP vdd_pyp a_pyp vdd_pyp ck_pyp ckb_pyp y_pyp vdd_pyp 0 pc_pcarry_1
CPYP y_pyp 0 25f

Vdd_pyc vdd_pyc 0 {vdd}
Vck_pyc ck_pyc 0 pulse(0 {vdd} {ck_td} {edge} {edge} {width} {period})
Vckb_pyc ckb_pyc 0 pulse(0 {vdd} {ckb_td} {edge} {edge} {width} {period})
Va_pyc a_pyc 0 pwl(0 {vdd} {ta1 - edge/2} {vdd} {ta1 + edge/2} 0 {ta2 - edge/2} 0 {ta2 + edge/2} {vdd})
XPYC vdd_pyc vdd_pyc a_pyc ck_pyc ckb_pyc y_pyc vdd_pyc 0 pc_pcarry_1
CPYC y_pyc 0 25f

* input capacitance of A1, A2 and B1 of sg13g2_o21ai_1: A1 and A2 each with the other at
* VSS and B1 at VDD, B1 with A1 at VDD and A2 at VSS
Vdd_oaia1 vdd_oaia1 0 {vdd}
Va_oaia1 a_oaia1 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XOAIA1 y_oaia1 a_oaia1 0 vdd_oaia1 vdd_oaia1 0 sg13g2_o21ai_1
COAIA1 y_oaia1 0 25f

Vdd_oaia2 vdd_oaia2 0 {vdd}
Va_oaia2 a_oaia2 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XOAIA2 y_oaia2 0 a_oaia2 vdd_oaia2 vdd_oaia2 0 sg13g2_o21ai_1
COAIA2 y_oaia2 0 25f

Vdd_oaib1 vdd_oaib1 0 {vdd}
Va_oaib1 a_oaib1 0 pwl(0 0 {ta1 - edge/2} 0 {ta1 + edge/2} {vdd} {ta2 - edge/2} {vdd} {ta2 + edge/2} 0)
XOAIB1 y_oaib1 vdd_oaib1 0 a_oaib1 vdd_oaib1 0 sg13g2_o21ai_1
COAIB1 y_oaib1 0 25f

.tran 5p {tend} 0 10p

.control
run

* A netlist that ngspice cannot read, or a transient that stops early, still reaches
* this point, so the run must have a transient that reaches its end.
strcmp notran $curplot tran1
if $notran <> 0
  echo "targets failed: no transient"
  quit 1
end
if time[length(time) - 1] < tend - 1p
  echo "targets failed: the transient stopped early"
  quit 1
end
let half = vsupply/2
let ckrise = t4
let ckfall = t4 + phase
let ckbrise = t5
let ckbfall = t5 + phase
let before = 0.1n
let from = t4 - gap/2
let to = from + period

* delays: each from a rising CK, a rising CKB, a falling CK, a rising C or a falling CB
* (trigger 1 to 5); the output is Y, or CB where cb is 1
set copies = ( n25 n300 n25 n300 p25 p300 p25 p300 a25 a300 a25 a300 o25 o300 o25 o300 )
set copies = ( $copies ci25 ci300 cy25 cy300 cy25 cy300 aoi25 aoi300 aoi25 aoi300 )
set copies = ( $copies pi25 pi300 py25 py300 py25 py300 oai25 oai300 oai25 oai300 )
set cells = ( pc_ninv_1 pc_ninv_1 pc_ninv_1 pc_ninv_1 pc_pinv_1 pc_pinv_1 pc_pinv_1 pc_pinv_1 )
set cells = ( $cells sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 )
set cells = ( $cells sg13g2_nor2_1 sg13g2_nor2_1 sg13g2_nor2_1 sg13g2_nor2_1 )
set cells = ( $cells pc_ncarry_1 pc_ncarry_1 pc_ncarry_1 pc_ncarry_1 pc_ncarry_1 pc_ncarry_1 )
set cells = ( $cells sg13g2_a21oi_1 sg13g2_a21oi_1 sg13g2_a21oi_1 sg13g2_a21oi_1 )
set cells = ( $cells pc_pcarry_1 pc_pcarry_1 pc_pcarry_1 pc_pcarry_1 pc_pcarry_1 pc_pcarry_1 )
set cells = ( $cells sg13g2_o21ai_1 sg13g2_o21ai_1 sg13g2_o21ai_1 sg13g2_o21ai_1 )
set edges = ( evaluation evaluation precharge precharge evaluation evaluation predischarge predischarge )
set edges = ( $edges fall fall rise rise fall fall rise rise )
set edges = ( $edges carry carry evaluation evaluation precharge precharge fall fall rise rise )
set edges = ( $edges carry carry evaluation evaluation predischarge predischarge fall fall rise rise )
set falling = ( 1 1 0 0 0 0 1 1 1 1 0 0 1 1 0 0 1 1 1 1 0 0 1 1 0 0 0 0 0 0 1 1 1 1 0 0 )
set triggers = ( 1 1 2 2 1 1 2 2 1 1 3 3 1 1 3 3 4 4 1 1 2 2 1 1 3 3 5 5 1 1 2 2 1 1 3 3 )
set cb = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set loads = ( 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 25 300 )
set loads = ( $loads 25 300 25 300 25 300 25 300 25 300 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  set copy = $copies[$k]
  set output = y_$copy
  if $cb[$k] = 1
    set output = cb_$copy
  end
  set trignode = ck_$copy
  set trigdir = rise
  let at = ckrise
  let window = phase
  if $triggers[$k] = 2
    set trignode = ckb_$copy
    let at = ckbrise
  end
  if $triggers[$k] = 3
    set trigdir = fall
    let at = ckfall
  end
  if $triggers[$k] = 4
    set trignode = c_$copy
    let at = ckrise + wait
    let window = phase - wait
  end
  if $triggers[$k] = 5
    set trignode = cb_$copy
    set trigdir = fall
    let at = ckrise + wait
    let window = phase - wait
  end
  set dir = rise
  if $falling[$k] = 1
    set dir = fall
  end
  let td = at - before
  let start = -1
  let delay = -1
  meas tran start find v($output) at=$&td
  meas tran delay trig v($trignode) val=$&half $trigdir=1 td=$&td targ v($output) val=$&half $dir=1 td=$&td
  let start = floor(1e3*start/vsupply + 0.5)/10
  let short = start
  if $falling[$k] = 1
    let short = 100 - start
  end
  set s_delay = failed
  if short <= 2
    if delay > window
      set s_delay = late
    else
      if delay > 0
        let delay = floor(1e13*delay + 0.5)/10
        set s_delay = "$&delay"
      end
    end
  end
  echo "figure delay $cells[$k] $edges[$k] load_ff=$loads[$k] start_pct=$&start ps=$s_delay"
end

* energy of one cycle at 25 fF
set copies = ( n25 p25 a25 o25 cy25 aoi25 py25 oai25 )
set cells = ( pc_ninv_1 pc_pinv_1 sg13g2_nand2_1 sg13g2_nor2_1 pc_ncarry_1 sg13g2_a21oi_1 pc_pcarry_1 sg13g2_o21ai_1 )
set clocked = ( 2 2 1 1 2 1 2 1 )
foreach k 1 2 3 4 5 6 7 8
  set copy = $copies[$k]
  let ck_from = ckrise - edge/2
  let ck_to = ckfall - edge/2
  let ckb_from = ckbrise - edge/2
  let ckb_to = ckbfall - edge/2
  let q_supply = 1
  let q_ck = 1
  let q_ckb = 0
  meas tran q_supply integ i(vdd_$copy) from=$&from to=$&to
  meas tran q_ck integ i(vck_$copy) from=$&ck_from to=$&ck_to
  if $clocked[$k] = 2
    let q_ckb = 1
    meas tran q_ckb integ i(vckb_$copy) from=$&ckb_from to=$&ckb_to
  end
  set s_supply = failed
  set s_clock = failed
  set s_total = failed
  if q_supply < 0
    if q_ck < 0
      if q_ckb <= 0
        let supply = -1e15*vsupply*q_supply
        let clock = -1e15*vsupply*(q_ck + q_ckb)
        let total = floor(10*(supply + clock) + 0.5)/10
        let supply = floor(10*supply + 0.5)/10
        let clock = floor(10*clock + 0.5)/10
        set s_supply = "$&supply"
        set s_clock = "$&clock"
        set s_total = "$&total"
      end
    end
  end
  echo "figure energy $cells[$k] load_ff=25 supply_fj=$s_supply clock_fj=$s_clock fj=$s_total"
end

* input capacitance of each pin
set copies = ( nc pc ac cyg cyp cyc aoia1 aoia2 aoib1 pyg pyp pyc oaia1 oaia2 oaib1 )
set cells = ( pc_ninv_1 pc_pinv_1 sg13g2_nand2_1 pc_ncarry_1 pc_ncarry_1 pc_ncarry_1 )
set cells = ( $cells sg13g2_a21oi_1 sg13g2_a21oi_1 sg13g2_a21oi_1 pc_pcarry_1 pc_pcarry_1 pc_pcarry_1 )
set cells = ( $cells sg13g2_o21ai_1 sg13g2_o21ai_1 sg13g2_o21ai_1 )
set pins = ( A A A G P C A1 A2 B1 GB PB CB A1 A2 B1 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set copy = $copies[$k]
  let first_from = ta1 - edge/2
  let first_to = ta1 + edge/2 + tail
  let second_from = ta2 - edge/2
  let second_to = ta2 + edge/2 + tail
  let q_first = 0
  let q_second = 0
  meas tran q_first integ i(va_$copy) from=$&first_from to=$&first_to
  meas tran q_second integ i(va_$copy) from=$&second_from to=$&second_to
  set s_cap = failed
  if q_first * q_second < 0
    let cap = 1e15*(abs(q_first) + abs(q_second))/(2*vsupply)
    let cap = floor(100*cap + 0.5)/100
    set s_cap = "$&cap"
  end
  echo "figure capacitance $cells[$k] pin=$pins[$k] ff=$s_cap"
end
.endc

.end
