* DRORX1 rise delay, A=0 then B=0, by .meas
* A deck of its own for the rail-balance delay check. A0 and B0 go through sg13g2_inv_1 and
* sg13g2_inv_2 and Z0 drives four sg13g2_inv_1. A0 rises at 0.5 ns and B0 at 1.5 ns, so B0 arrives
* last and Z0 rises after it. The test puts the model lines after the title and replaces
* @STDCELL@ and @NETLIST@ with the kit's cell netlist and the DRORX1 netlist.
.include @STDCELL@
.include @NETLIST@
vsupply vdd 0 1.2
va0 ina0 0 pwl(0 0 0.475n 0 0.525n 1.2)
vb0 inb0 0 pwl(0 0 1.475n 0 1.525n 1.2)
va1 ina1 0 0
vb1 inb1 0 0
xa0first mida0 ina0 vdd 0 sg13g2_inv_1
xa0second a0 mida0 vdd 0 sg13g2_inv_2
xb0first midb0 inb0 vdd 0 sg13g2_inv_1
xb0second b0 midb0 vdd 0 sg13g2_inv_2
xa1first mida1 ina1 vdd 0 sg13g2_inv_1
xa1second a1 mida1 vdd 0 sg13g2_inv_2
xb1first midb1 inb1 vdd 0 sg13g2_inv_1
xb1second b1 midb1 vdd 0 sg13g2_inv_2
xcell a0 a1 b0 b1 z0 z1 vdd 0 DRORX1
xload0 l0 z0 vdd 0 sg13g2_inv_1
xload1 l1 z0 vdd 0 sg13g2_inv_1
xload2 l2 z0 vdd 0 sg13g2_inv_1
xload3 l3 z0 vdd 0 sg13g2_inv_1
xload4 l4 z1 vdd 0 sg13g2_inv_1
xload5 l5 z1 vdd 0 sg13g2_inv_1
xload6 l6 z1 vdd 0 sg13g2_inv_1
xload7 l7 z1 vdd 0 sg13g2_inv_1
.control
tran 1p 2.5n 0 1p
meas tran rise trig v(b0) val=0.6 rise=1 targ v(z0) val=0.6 rise=1
print rise
quit
.endc
.end
