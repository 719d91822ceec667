v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -40 20 {}
L 4 40 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=BP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Z dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -36 -27 0 0 0.2 0.2 {}
T {BP} -36 13 0 0 0.2 0.2 {}
T {Z} 36 -7 0 1 0.2 0.2 {}
T {C+} -16 -22 0 0 0.6 0.6 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
T {@symname} 45 -60 0 0 0.25 0.25 {}
T {@name} 45 45 0 0 0.25 0.25 {}
