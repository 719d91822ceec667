v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter cut off inside an instance} -160 140 0 0 0.3 0.3 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 100 0 {}
N -60 -60 -20 -60 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N -120 0 -60 0 {}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=Z}
C {devices/iopin.sym} -120 -100 2 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -120 100 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
