small bench of the deck builder

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include cells/pc_ninv_1.spice
.include cells/pc_pinv_1.spice
.param vdd=1.2
.param load=10f
.temp 25

VDD vdd 0 {vdd}
XDN1 a ck ckb yn vdd 0 pc_ninv_1
XLN1 yn ck ckb ln vdd 0 pc_ninv_1
XDP1 a ck ckb yp vdd 0 pc_pinv_1
XLP1 yp ck ckb lp vdd 0 pc_ninv_1
CN yn 0 {load}

.control
run
.endc
.end
