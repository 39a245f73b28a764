* cells: dut holds one m element, one kit MOS, one kit resistor, one capacitor and inner twice
.subckt dut a b vdd
m1 a b 0 0 nmodel w=1u
xn a b 0 0 sg13_lv_nmos w=1u
+ l=0.13u
xr a b 0 rppd w=1u l=2u
c1 a 0 1p
x1 a b inner
x2 b a inner
.ends dut
.subckt inner p q
xp p q vdd vdd sg13_lv_pmos w=2u l=0.13u
r1 p q 1k
.ends inner
