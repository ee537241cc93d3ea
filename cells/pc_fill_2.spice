* pc_fill_2
.subckt pc_fill_2 VDD VSS
.ends
