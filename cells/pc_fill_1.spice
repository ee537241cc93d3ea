* pc_fill_1
.subckt pc_fill_1 VDD VSS
.ends
