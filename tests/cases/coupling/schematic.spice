* case
.subckt case A GN GP X VDD VSS
XMN X GN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP X GP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=2
XQ1 VDD B1 X VSS npn13G2 Nx=1
.ends
