** Test 2-input NAND for the drawing step
.subckt NAND2 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
XMN1 Z A mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
