** Test inverter for the drawing step
.subckt INV A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
XMN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
