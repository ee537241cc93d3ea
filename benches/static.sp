static: the static cells beside the kit cells of the same function, extracted, tt 1.2 V 25 C

* Lines read from the log, times in s, charges in C:
*   d_CELL_EDGE_LOAD  delay from the input's 50 % to Y's 50 %: EDGE is fall (input
*                     rises, Y falls) or rise, LOAD 25 or 300 fF; the input is A of the
*                     inverters and A1 of the others, with A2 = 1, B1 = 0 (a21oi) and
*                     A2 = 0, B1 = 1 (o21ai)
*   q_CELL            the charge that the copy's own supply gives over one full cycle of
*                     the input at 25 fF, from 0.5 ns before its rise to 4.5 ns after its
*                     fall; times VDD it is the energy of the cycle, the load's C VDD^2
*                     included
*   r_CELL_PIN, f_CELL_PIN
*                     the charge that the pin's source gives over its rise and over its
*                     fall, each with the next 0.5 ns, the other inputs at the
*                     sensitising values above and, for B1, A1 = A2 = 0 (a21oi) and
*                     A1 = 1, A2 = 0 (o21ai), Y loaded by 25 fF
*   e_CELL            q_CELL times VDD, in fJ
*   cap_CELL_PIN      the mean of the magnitudes of r_ and f_ over VDD, in fF
* Every input rises at 1 ns and falls at 6 ns, 100 ps from 10 to 90 %.

.lib cornerMOSlv.lib mos_tt
.include build/extracted/pc_inv_1.spice
.include build/extracted/pc_a21oi_1.spice
.include build/extracted/pc_o21ai_1.spice
.include build/static/kit/sg13g2_inv_1.spice
.include build/static/kit/sg13g2_a21oi_1.spice
.include build/static/kit/sg13g2_o21ai_1.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear

.param edge=0.125n
.param t_rise='1n - edge/2' t_fall='6n - edge/2'
.param width='5n - edge'

* the input of every delay and energy copy, and its ideal source
VIN in 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)

* pc_inv_1 and sg13g2_inv_1
VDI25 vdi25 0 {vdd}
XI25 in yi25 vdi25 0 pc_inv_1
CI25 yi25 0 25f
XI300 in yi300 vdd 0 pc_inv_1
CI300 yi300 0 300f
VDK25 vdk25 0 {vdd}
XK25 yk25 in vdk25 0 sg13g2_inv_1
CK25 yk25 0 25f
XK300 yk300 in vdd 0 sg13g2_inv_1
CK300 yk300 0 300f

* pc_a21oi_1 and sg13g2_a21oi_1, A1 with A2 = 1, B1 = 0
VDA25 vda25 0 {vdd}
XA25 in vdd 0 ya25 vda25 0 pc_a21oi_1
CA25 ya25 0 25f
XA300 in vdd 0 ya300 vdd 0 pc_a21oi_1
CA300 ya300 0 300f
VDB25 vdb25 0 {vdd}
XB25 yb25 in vdd 0 vdb25 0 sg13g2_a21oi_1
CB25 yb25 0 25f
XB300 yb300 in vdd 0 vdd 0 sg13g2_a21oi_1
CB300 yb300 0 300f

* pc_o21ai_1 and sg13g2_o21ai_1, A1 with A2 = 0, B1 = 1
VDO25 vdo25 0 {vdd}
XO25 in 0 vdd yo25 vdo25 0 pc_o21ai_1
CO25 yo25 0 25f
XO300 in 0 vdd yo300 vdd 0 pc_o21ai_1
CO300 yo300 0 300f
VDP25 vdp25 0 {vdd}
XP25 yp25 in 0 vdd vdp25 0 sg13g2_o21ai_1
CP25 yp25 0 25f
XP300 yp300 in 0 vdd vdd 0 sg13g2_o21ai_1
CP300 yp300 0 300f

VDD vdd 0 {vdd}

* capacitance copies: each measured pin has a source of its own, Y loaded by 25 fF
VCI ci 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCI ci yci vdd 0 pc_inv_1
CCI yci 0 25f
VCK ck 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCK yck ck vdd 0 sg13g2_inv_1
CCK yck 0 25f
VCA1 ca1 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCA1 ca1 vdd 0 yca1 vdd 0 pc_a21oi_1
CCA1 yca1 0 25f
VCA2 ca2 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCA2 vdd ca2 0 yca2 vdd 0 pc_a21oi_1
CCA2 yca2 0 25f
VCA3 ca3 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCA3 0 0 ca3 yca3 vdd 0 pc_a21oi_1
CCA3 yca3 0 25f
VCB1 cb1 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCB1 ycb1 cb1 vdd 0 vdd 0 sg13g2_a21oi_1
CCB1 ycb1 0 25f
VCB2 cb2 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCB2 ycb2 vdd cb2 0 vdd 0 sg13g2_a21oi_1
CCB2 ycb2 0 25f
VCB3 cb3 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCB3 ycb3 0 0 cb3 vdd 0 sg13g2_a21oi_1
CCB3 ycb3 0 25f
VCO1 co1 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCO1 co1 0 vdd yco1 vdd 0 pc_o21ai_1
CCO1 yco1 0 25f
VCO2 co2 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCO2 0 co2 vdd yco2 vdd 0 pc_o21ai_1
CCO2 yco2 0 25f
VCO3 co3 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCO3 vdd 0 co3 yco3 vdd 0 pc_o21ai_1
CCO3 yco3 0 25f
VCP1 cp1 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCP1 ycp1 cp1 0 vdd vdd 0 sg13g2_o21ai_1
CCP1 ycp1 0 25f
VCP2 cp2 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCP2 ycp2 0 cp2 vdd vdd 0 sg13g2_o21ai_1
CCP2 ycp2 0 25f
VCP3 cp3 0 pulse(0 {vdd} {t_rise} {edge} {edge} {width} 20n)
XCP3 ycp3 vdd 0 cp3 vdd 0 sg13g2_o21ai_1
CCP3 ycp3 0 25f

.tran 5p 10.8n 0 10p

.meas tran d_pc_inv_1_fall_25 trig v(in) val=0.6 rise=1 targ v(yi25) val=0.6 fall=1
.meas tran d_pc_inv_1_rise_25 trig v(in) val=0.6 fall=1 targ v(yi25) val=0.6 rise=1
.meas tran d_pc_inv_1_fall_300 trig v(in) val=0.6 rise=1 targ v(yi300) val=0.6 fall=1
.meas tran d_pc_inv_1_rise_300 trig v(in) val=0.6 fall=1 targ v(yi300) val=0.6 rise=1
.meas tran d_sg13g2_inv_1_fall_25 trig v(in) val=0.6 rise=1 targ v(yk25) val=0.6 fall=1
.meas tran d_sg13g2_inv_1_rise_25 trig v(in) val=0.6 fall=1 targ v(yk25) val=0.6 rise=1
.meas tran d_sg13g2_inv_1_fall_300 trig v(in) val=0.6 rise=1 targ v(yk300) val=0.6 fall=1
.meas tran d_sg13g2_inv_1_rise_300 trig v(in) val=0.6 fall=1 targ v(yk300) val=0.6 rise=1
.meas tran d_pc_a21oi_1_fall_25 trig v(in) val=0.6 rise=1 targ v(ya25) val=0.6 fall=1
.meas tran d_pc_a21oi_1_rise_25 trig v(in) val=0.6 fall=1 targ v(ya25) val=0.6 rise=1
.meas tran d_pc_a21oi_1_fall_300 trig v(in) val=0.6 rise=1 targ v(ya300) val=0.6 fall=1
.meas tran d_pc_a21oi_1_rise_300 trig v(in) val=0.6 fall=1 targ v(ya300) val=0.6 rise=1
.meas tran d_sg13g2_a21oi_1_fall_25 trig v(in) val=0.6 rise=1 targ v(yb25) val=0.6 fall=1
.meas tran d_sg13g2_a21oi_1_rise_25 trig v(in) val=0.6 fall=1 targ v(yb25) val=0.6 rise=1
.meas tran d_sg13g2_a21oi_1_fall_300 trig v(in) val=0.6 rise=1 targ v(yb300) val=0.6 fall=1
.meas tran d_sg13g2_a21oi_1_rise_300 trig v(in) val=0.6 fall=1 targ v(yb300) val=0.6 rise=1
.meas tran d_pc_o21ai_1_fall_25 trig v(in) val=0.6 rise=1 targ v(yo25) val=0.6 fall=1
.meas tran d_pc_o21ai_1_rise_25 trig v(in) val=0.6 fall=1 targ v(yo25) val=0.6 rise=1
.meas tran d_pc_o21ai_1_fall_300 trig v(in) val=0.6 rise=1 targ v(yo300) val=0.6 fall=1
.meas tran d_pc_o21ai_1_rise_300 trig v(in) val=0.6 fall=1 targ v(yo300) val=0.6 rise=1
.meas tran d_sg13g2_o21ai_1_fall_25 trig v(in) val=0.6 rise=1 targ v(yp25) val=0.6 fall=1
.meas tran d_sg13g2_o21ai_1_rise_25 trig v(in) val=0.6 fall=1 targ v(yp25) val=0.6 rise=1
.meas tran d_sg13g2_o21ai_1_fall_300 trig v(in) val=0.6 rise=1 targ v(yp300) val=0.6 fall=1
.meas tran d_sg13g2_o21ai_1_rise_300 trig v(in) val=0.6 fall=1 targ v(yp300) val=0.6 rise=1

.meas tran q_pc_inv_1 integ i(vdi25) from=0.5n to=10.5n
.meas tran q_sg13g2_inv_1 integ i(vdk25) from=0.5n to=10.5n
.meas tran q_pc_a21oi_1 integ i(vda25) from=0.5n to=10.5n
.meas tran q_sg13g2_a21oi_1 integ i(vdb25) from=0.5n to=10.5n
.meas tran q_pc_o21ai_1 integ i(vdo25) from=0.5n to=10.5n
.meas tran q_sg13g2_o21ai_1 integ i(vdp25) from=0.5n to=10.5n

.meas tran r_pc_inv_1_A integ i(vci) from=0.9n to=1.6n
.meas tran f_pc_inv_1_A integ i(vci) from=5.9n to=6.6n
.meas tran r_sg13g2_inv_1_A integ i(vck) from=0.9n to=1.6n
.meas tran f_sg13g2_inv_1_A integ i(vck) from=5.9n to=6.6n
.meas tran r_pc_a21oi_1_A1 integ i(vca1) from=0.9n to=1.6n
.meas tran f_pc_a21oi_1_A1 integ i(vca1) from=5.9n to=6.6n
.meas tran r_pc_a21oi_1_A2 integ i(vca2) from=0.9n to=1.6n
.meas tran f_pc_a21oi_1_A2 integ i(vca2) from=5.9n to=6.6n
.meas tran r_pc_a21oi_1_B1 integ i(vca3) from=0.9n to=1.6n
.meas tran f_pc_a21oi_1_B1 integ i(vca3) from=5.9n to=6.6n
.meas tran r_sg13g2_a21oi_1_A1 integ i(vcb1) from=0.9n to=1.6n
.meas tran f_sg13g2_a21oi_1_A1 integ i(vcb1) from=5.9n to=6.6n
.meas tran r_sg13g2_a21oi_1_A2 integ i(vcb2) from=0.9n to=1.6n
.meas tran f_sg13g2_a21oi_1_A2 integ i(vcb2) from=5.9n to=6.6n
.meas tran r_sg13g2_a21oi_1_B1 integ i(vcb3) from=0.9n to=1.6n
.meas tran f_sg13g2_a21oi_1_B1 integ i(vcb3) from=5.9n to=6.6n
.meas tran r_pc_o21ai_1_A1 integ i(vco1) from=0.9n to=1.6n
.meas tran f_pc_o21ai_1_A1 integ i(vco1) from=5.9n to=6.6n
.meas tran r_pc_o21ai_1_A2 integ i(vco2) from=0.9n to=1.6n
.meas tran f_pc_o21ai_1_A2 integ i(vco2) from=5.9n to=6.6n
.meas tran r_pc_o21ai_1_B1 integ i(vco3) from=0.9n to=1.6n
.meas tran f_pc_o21ai_1_B1 integ i(vco3) from=5.9n to=6.6n
.meas tran r_sg13g2_o21ai_1_A1 integ i(vcp1) from=0.9n to=1.6n
.meas tran f_sg13g2_o21ai_1_A1 integ i(vcp1) from=5.9n to=6.6n
.meas tran r_sg13g2_o21ai_1_A2 integ i(vcp2) from=0.9n to=1.6n
.meas tran f_sg13g2_o21ai_1_A2 integ i(vcp2) from=5.9n to=6.6n
.meas tran r_sg13g2_o21ai_1_B1 integ i(vcp3) from=0.9n to=1.6n
.meas tran f_sg13g2_o21ai_1_B1 integ i(vcp3) from=5.9n to=6.6n

.meas tran e_pc_inv_1 param='-q_pc_inv_1*vdd*1e15'
.meas tran e_sg13g2_inv_1 param='-q_sg13g2_inv_1*vdd*1e15'
.meas tran e_pc_a21oi_1 param='-q_pc_a21oi_1*vdd*1e15'
.meas tran e_sg13g2_a21oi_1 param='-q_sg13g2_a21oi_1*vdd*1e15'
.meas tran e_pc_o21ai_1 param='-q_pc_o21ai_1*vdd*1e15'
.meas tran e_sg13g2_o21ai_1 param='-q_sg13g2_o21ai_1*vdd*1e15'
.meas tran cap_pc_inv_1_A param='(abs(r_pc_inv_1_A)+abs(f_pc_inv_1_A))/2/vdd*1e15'
.meas tran cap_sg13g2_inv_1_A param='(abs(r_sg13g2_inv_1_A)+abs(f_sg13g2_inv_1_A))/2/vdd*1e15'
.meas tran cap_pc_a21oi_1_A1 param='(abs(r_pc_a21oi_1_A1)+abs(f_pc_a21oi_1_A1))/2/vdd*1e15'
.meas tran cap_pc_a21oi_1_A2 param='(abs(r_pc_a21oi_1_A2)+abs(f_pc_a21oi_1_A2))/2/vdd*1e15'
.meas tran cap_pc_a21oi_1_B1 param='(abs(r_pc_a21oi_1_B1)+abs(f_pc_a21oi_1_B1))/2/vdd*1e15'
.meas tran cap_sg13g2_a21oi_1_A1 param='(abs(r_sg13g2_a21oi_1_A1)+abs(f_sg13g2_a21oi_1_A1))/2/vdd*1e15'
.meas tran cap_sg13g2_a21oi_1_A2 param='(abs(r_sg13g2_a21oi_1_A2)+abs(f_sg13g2_a21oi_1_A2))/2/vdd*1e15'
.meas tran cap_sg13g2_a21oi_1_B1 param='(abs(r_sg13g2_a21oi_1_B1)+abs(f_sg13g2_a21oi_1_B1))/2/vdd*1e15'
.meas tran cap_pc_o21ai_1_A1 param='(abs(r_pc_o21ai_1_A1)+abs(f_pc_o21ai_1_A1))/2/vdd*1e15'
.meas tran cap_pc_o21ai_1_A2 param='(abs(r_pc_o21ai_1_A2)+abs(f_pc_o21ai_1_A2))/2/vdd*1e15'
.meas tran cap_pc_o21ai_1_B1 param='(abs(r_pc_o21ai_1_B1)+abs(f_pc_o21ai_1_B1))/2/vdd*1e15'
.meas tran cap_sg13g2_o21ai_1_A1 param='(abs(r_sg13g2_o21ai_1_A1)+abs(f_sg13g2_o21ai_1_A1))/2/vdd*1e15'
.meas tran cap_sg13g2_o21ai_1_A2 param='(abs(r_sg13g2_o21ai_1_A2)+abs(f_sg13g2_o21ai_1_A2))/2/vdd*1e15'
.meas tran cap_sg13g2_o21ai_1_B1 param='(abs(r_sg13g2_o21ai_1_B1)+abs(f_sg13g2_o21ai_1_B1))/2/vdd*1e15'

.end
