* a small extraction of known answer for scripts/merge_fingers.py
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=2u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=2u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=2u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=8u l=0.5u
X6 vdd g a vdd sg13_lv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=8u l=0.5u
X7 a b cap_cmim l=10u w=10u
X8 a b vss rppd l=11u w=1u
C0 a b 1.5f
Rfloat0 n1 0 1e15
.ends cell
