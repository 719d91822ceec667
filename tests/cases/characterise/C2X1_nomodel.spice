* C2X1 whose output stage names a device model that the kit does not have
.subckt C2X1 A B Z VDD VSS
XMN1 nz A stack_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 stack_n B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 nz Z keep_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 keep_n A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN5 keep_n B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN6 Z nz VSS VSS nokit_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 nz A stack_p VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP2 stack_p B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP3 nz Z keep_p VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP4 keep_p A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP5 keep_p B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP6 Z nz VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
