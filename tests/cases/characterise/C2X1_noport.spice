* C2X1 without its Z port
.subckt C2X1 A B VDD VSS
XMN6 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
