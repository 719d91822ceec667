v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset-dominant RS latch, Q' = NOT R & (S | Q): reset wins when S and R are both high.
rb = NOT R; nq = NOT(rb & (S | Q)) is a complementary OAI21 gate (non-ratioed, no keeper fight).
The output inverter drives Q, which feeds back to MP3 and MN3.} -200 360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p_S lab=S}
C {devices/ipin.sym} -400 -60 0 0 {name=p_R lab=R}
C {devices/opin.sym} -400 0 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} -400 60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 0 {name=MP5
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l1 sig_type=std_logic lab=R}
N -180 -240 -140 -240 {}
C {devices/lab_pin.sym} -140 -240 2 0 {name=l2 sig_type=std_logic lab=VDD}
N -180 -210 -180 -190 {}
C {devices/lab_pin.sym} -180 -190 2 0 {name=l3 sig_type=std_logic lab=rb}
N -180 -270 -180 -290 {}
C {devices/lab_pin.sym} -180 -290 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 40 0 0 {name=l5 sig_type=std_logic lab=R}
N -180 40 -140 40 {}
C {devices/lab_pin.sym} -140 40 2 0 {name=l6 sig_type=std_logic lab=VSS}
N -180 10 -180 -10 {}
C {devices/lab_pin.sym} -180 -10 2 0 {name=l7 sig_type=std_logic lab=rb}
N -180 70 -180 90 {}
C {devices/lab_pin.sym} -180 90 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP1
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l9 sig_type=std_logic lab=rb}
N 20 -240 60 -240 {}
C {devices/lab_pin.sym} 60 -240 2 0 {name=l10 sig_type=std_logic lab=VDD}
N 20 -210 20 -190 {}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l11 sig_type=std_logic lab=nq}
N 20 -270 20 -290 {}
C {devices/lab_pin.sym} 20 -290 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MP2
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l13 sig_type=std_logic lab=S}
N 220 -240 260 -240 {}
C {devices/lab_pin.sym} 260 -240 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 220 -210 220 -190 {}
C {devices/lab_pin.sym} 220 -190 2 0 {name=l15 sig_type=std_logic lab=stack_p}
N 220 -270 220 -290 {}
C {devices/lab_pin.sym} 220 -290 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MP3
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l17 sig_type=std_logic lab=Q}
N 420 -240 460 -240 {}
C {devices/lab_pin.sym} 460 -240 2 0 {name=l18 sig_type=std_logic lab=VDD}
N 420 -210 420 -190 {}
C {devices/lab_pin.sym} 420 -190 2 0 {name=l19 sig_type=std_logic lab=nq}
N 420 -270 420 -290 {}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l20 sig_type=std_logic lab=stack_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l21 sig_type=std_logic lab=rb}
N 20 40 60 40 {}
C {devices/lab_pin.sym} 60 40 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 20 10 20 -10 {}
C {devices/lab_pin.sym} 20 -10 2 0 {name=l23 sig_type=std_logic lab=nq}
N 20 70 20 90 {}
C {devices/lab_pin.sym} 20 90 2 0 {name=l24 sig_type=std_logic lab=stack_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 40 0 0 {name=l25 sig_type=std_logic lab=S}
N 220 40 260 40 {}
C {devices/lab_pin.sym} 260 40 2 0 {name=l26 sig_type=std_logic lab=VSS}
N 220 10 220 -10 {}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l27 sig_type=std_logic lab=stack_n}
N 220 70 220 90 {}
C {devices/lab_pin.sym} 220 90 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MN3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 40 0 0 {name=l29 sig_type=std_logic lab=Q}
N 420 40 460 40 {}
C {devices/lab_pin.sym} 460 40 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 420 10 420 -10 {}
C {devices/lab_pin.sym} 420 -10 2 0 {name=l31 sig_type=std_logic lab=stack_n}
N 420 70 420 90 {}
C {devices/lab_pin.sym} 420 90 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MP4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l33 sig_type=std_logic lab=nq}
N 620 -240 660 -240 {}
C {devices/lab_pin.sym} 660 -240 2 0 {name=l34 sig_type=std_logic lab=VDD}
N 620 -210 620 -190 {}
C {devices/lab_pin.sym} 620 -190 2 0 {name=l35 sig_type=std_logic lab=Q}
N 620 -270 620 -290 {}
C {devices/lab_pin.sym} 620 -290 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MN4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 40 0 0 {name=l37 sig_type=std_logic lab=nq}
N 620 40 660 40 {}
C {devices/lab_pin.sym} 660 40 2 0 {name=l38 sig_type=std_logic lab=VSS}
N 620 10 620 -10 {}
C {devices/lab_pin.sym} 620 -10 2 0 {name=l39 sig_type=std_logic lab=Q}
N 620 70 620 90 {}
C {devices/lab_pin.sym} 620 90 2 0 {name=l40 sig_type=std_logic lab=VSS}
