v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alarm-propagating dual-rail OR. Four C-elements form the minterms of A and B, and two more
detect the alarm code (11) on A and on B. Z0 ORs m00 with both alarm terms, Z1 ORs m01, m10
and m11 with them. Both OR stages have five inputs, and the two unused inputs of the Z0 stage
are tied to VSS, so each rail sees one C-element level and an equal OR stack.
The minterms enter each NOR's PMOS stack at the supply end, and the alarm terms and the tied
inputs next to the output. The stack nodes below the active input are discharged while data
is held and charged again on the return, so a minterm next to the output would return faster
than one at the supply end.} -200 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=B0}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=B1}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=Z0}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=Z1}
C {devices/iopin.sym} -400 -160 2 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -120 2 0 {name=p8 lab=VSS}
C {../C2X1/C2X1.sym} 0 -400 0 0 {name=xm00}
C {../C2X1/C2X1.sym} 0 -160 0 0 {name=xm01}
C {../C2X1/C2X1.sym} 0 80 0 0 {name=xm10}
C {../C2X1/C2X1.sym} 0 320 0 0 {name=xm11}
C {../C2X1/C2X1.sym} 0 560 0 0 {name=xalarma}
C {../C2X1/C2X1.sym} 0 800 0 0 {name=xalarmb}
C {OR5.sym} 500 -200 0 0 {name=xor0}
C {OR5.sym} 500 200 0 0 {name=xor1}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l1 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l2 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 80 -400 2 0 {name=l3 sig_type=std_logic lab=m00}
C {devices/lab_pin.sym} 0 -480 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -320 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l7 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 80 -160 2 0 {name=l8 sig_type=std_logic lab=m01}
C {devices/lab_pin.sym} 0 -240 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 60 0 0 {name=l11 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -80 100 0 0 {name=l12 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 80 80 2 0 {name=l13 sig_type=std_logic lab=m10}
C {devices/lab_pin.sym} 0 0 3 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 160 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 300 0 0 {name=l16 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -80 340 0 0 {name=l17 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 80 320 2 0 {name=l18 sig_type=std_logic lab=m11}
C {devices/lab_pin.sym} 0 240 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 400 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 540 0 0 {name=l21 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -80 580 0 0 {name=l22 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 80 560 2 0 {name=l23 sig_type=std_logic lab=alarm_a}
C {devices/lab_pin.sym} 0 480 3 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 640 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 780 0 0 {name=l26 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -80 820 0 0 {name=l27 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 80 800 2 0 {name=l28 sig_type=std_logic lab=alarm_b}
C {devices/lab_pin.sym} 0 720 3 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 880 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l31 sig_type=std_logic lab=alarm_a}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l32 sig_type=std_logic lab=alarm_b}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l35 sig_type=std_logic lab=m00}
C {devices/lab_pin.sym} 580 -200 2 0 {name=l36 sig_type=std_logic lab=Z0}
C {devices/lab_pin.sym} 500 -300 3 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -100 1 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 160 0 0 {name=l39 sig_type=std_logic lab=alarm_a}
C {devices/lab_pin.sym} 420 180 0 0 {name=l40 sig_type=std_logic lab=alarm_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l41 sig_type=std_logic lab=m01}
C {devices/lab_pin.sym} 420 220 0 0 {name=l42 sig_type=std_logic lab=m10}
C {devices/lab_pin.sym} 420 240 0 0 {name=l43 sig_type=std_logic lab=m11}
C {devices/lab_pin.sym} 580 200 2 0 {name=l44 sig_type=std_logic lab=Z1}
C {devices/lab_pin.sym} 500 100 3 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 300 1 0 {name=l46 sig_type=std_logic lab=VSS}
