* Output stage currents of an X1 drive
* The NMOS and PMOS of sg13g2_inv_1 size, gate fully on, drain swept from VDD to 0. The delay
* hand calculation integrates C dV / I over the first half of the output swing.
xmn dn g 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xmp dp gp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
vdd vdd 0 1.2
vg g 0 1.2
vgp gp 0 0
vdn dn 0 1.2
vdp dp 0 0
.control
dc vdn 0 1.2 0.01
wrdata nmos.txt -i(vdn)
dc vdp 0 1.2 0.01
wrdata pmos.txt i(vdp)
quit
.endc
.end
