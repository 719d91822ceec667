v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Conventional static C-element (non-ratioed, no keeper fight).
nz = NOT MAJ(A, B, Z) with mirrored pull-up and pull-down networks.
The output inverter drives Z, which feeds back to MP3 and MN3.} -200 300 0 0 0.3 0.3 {}
N 20 0 100 0 {}
N 20 120 100 120 {}
N 260 0 340 0 {}
N 260 120 340 120 {}
N 480 120 560 120 {}
N 740 0 820 0 {}
N 20 -200 100 -200 {}
N 20 -320 100 -320 {}
N 260 -200 340 -200 {}
N 260 -320 340 -320 {}
N 480 -320 560 -320 {}
N 740 -200 820 -200 {}
N -200 -400 20 -400 {}
N -200 240 20 240 {}
N 20 -400 260 -400 {}
N 20 240 260 240 {}
N 260 -400 480 -400 {}
N 260 240 480 240 {}
N 480 -400 740 -400 {}
N 480 240 740 240 {}
N 20 -400 20 -350 {}
N 20 150 20 240 {}
N 260 -400 260 -350 {}
N 260 150 260 240 {}
N 480 -400 480 -350 {}
N 480 150 480 240 {}
N 740 -400 740 -230 {}
N 740 30 740 240 {}
N 20 -290 20 -230 {}
N 20 -170 20 -100 {}
N 20 -100 20 -30 {}
N 20 30 20 90 {}
N 260 -290 260 -260 {}
N 260 -260 260 -230 {}
N 260 -260 480 -260 {}
N 480 -290 480 -260 {}
N 260 -170 260 -100 {}
N 260 -100 260 -30 {}
N 260 30 260 60 {}
N 260 60 260 90 {}
N 260 60 480 60 {}
N 480 60 480 90 {}
N 20 -100 260 -100 {}
N 260 -100 660 -100 {}
N 660 -200 700 -200 {}
N 660 0 700 0 {}
N 660 -200 660 -100 {}
N 660 -100 660 0 {}
N 740 -170 740 -100 {}
N 740 -100 740 -30 {}
N 740 -100 880 -100 {}
C {devices/ipin.sym} -180 -120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -180 -60 0 0 {name=p2 lab=B}
C {devices/opin.sym} 880 -100 0 0 {name=p3 lab=Z}
C {devices/iopin.sym} -200 -400 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 240 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 340 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MN4
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 120 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 120 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 120 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 560 120 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 -200 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MP2
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 100 -320 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MP3
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 340 -200 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -320 0 0 {name=MP4
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 -320 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -320 0 0 {name=MP5
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -320 0 0 {name=l20 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 560 -320 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 140 -100 0 0 {name=l23 sig_type=std_logic lab=nz}
C {devices/lab_wire.sym} 20 -260 0 0 {name=l24 sig_type=std_logic lab=stack_p}
C {devices/lab_wire.sym} 20 60 0 0 {name=l25 sig_type=std_logic lab=stack_n}
C {devices/lab_wire.sym} 380 -260 0 0 {name=l26 sig_type=std_logic lab=keep_p}
C {devices/lab_wire.sym} 380 60 0 0 {name=l27 sig_type=std_logic lab=keep_n}
