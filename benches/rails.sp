rails: excursions of the nets of the extracted dynamic cells past either rail, tt 1.2 V -40 C

* The clocks, data and loads of the swing bench, cycles 0 to 2. For every net of a cell
* that is neither a supply nor a pin driven by a source, the largest excursion above
* VDD and below VSS over the run is printed as "rail NET over_mv=.. under_mv=..", and
* for B1 of pc_ninv_1 the time that it stays more than 0.2 V above VDD after the CKB
* edge of cycle 1. tt -40 C is where the swing bench's cells ran furthest past the rails.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/extracted/pc_ninv_1.spice
.include build/extracted/pc_pinv_1.spice

.param vdd=1.2
.temp -40
.options reltol=1e-4 method=gear trtol=1 rshunt=1e12 gmin=1e-11

VDD vdd 0 {vdd}
VCKB ckb 0 pulse(0 {vdd} 0.4375n 0.125n 0.125n 2.875n 10n)
VCK ck 0 pulse(0 {vdd} 3.6375n 0.125n 0.125n 6.475n 10n)
VAN an 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
VAP ap 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})

XDN1 an ck ckb yn1 vdd 0 pc_ninv_1
CN1 yn1 0 25f
XDP1 ap ck ckb yp1 vdd 0 pc_pinv_1
CP1 yp1 0 25f
XDN2 an ck ckb yn2 vdd 0 pc_ninv_1
XLN2 yn2 ck ckb ln2 vdd 0 pc_ninv_1
XDP2 ap ck ckb yp2 vdd 0 pc_pinv_1
XLP2 yp2 ck ckb lp2 vdd 0 pc_ninv_1

.tran 5p 30.5n 0 10p

.control
run
if time[length(time) - 1] < 30.49n
  echo "rails failed: the transient stopped early"
  quit 1
end

foreach net yn1 yn2 xdn1.b1 xdn2.b1 xdn1.b2 xdn2.b2 xdn1.x xdn2.x xdn1.f xdn2.f xdn1.ckbn xdn2.ckbn xdn1.n1 xdn2.n1 xdn1.n2 xdn2.n2
  let over_mv = 1000 * vecmax(v($net) - v(vdd))
  let under_mv = -1000 * vecmin(v($net))
  echo "rail pc_ninv_1 $net over_mv=$&over_mv under_mv=$&under_mv"
end
foreach net yp1 yp2 xdp1.b1 xdp2.b1 xdp1.b2 xdp2.b2 xdp1.f xdp2.f xdp1.ckn xdp2.ckn xdp1.n1 xdp2.n1
  let over_mv = 1000 * vecmax(v($net) - v(vdd))
  let under_mv = -1000 * vecmin(v($net))
  echo "rail pc_pinv_1 $net over_mv=$&over_mv under_mv=$&under_mv"
end

meas tran b1_up when v(xdn1.b1)=1.4 rise=1 from=10.4n to=13n
meas tran b1_down when v(xdn1.b1)=1.4 fall=1 from=10.4n to=13n
let b1_above_ps = 1e12 * (b1_down - b1_up)
echo "rail pc_ninv_1 b1_above_0.2v_ps=$&b1_above_ps"
.endc

.end
