* pc_fill_4
.subckt pc_fill_4 VDD VSS
.ends
