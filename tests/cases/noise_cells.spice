* A cells.spice as signoff writes it for the noise bench, cut down: an extracted caparray (Magic's
* instance names, l before w, the plates' coupling capacitors, dummies, a continuation line) with
* CA 4, CB 3, C1 1, C3 2, C4 1 unit and one 15.26 x 7.01 um rectangle (1.1607 units), C5 2, CF 1
* per half, then another cell. tests/test_noise.py reads its units.
* caparray, extracted by Magic
.subckt caparray ca_p_t ca_p_b ca_n_t ca_n_b cb_p_t cb_p_b cb_n_t cb_n_b c1_p_t c1_p_b c1_n_t c1_n_b
+ c3_p_t c3_p_b c3_n_t c3_n_b c4_p_t c4_p_b c4_n_t c4_n_b c5_p_t c5_p_b c5_n_t c5_n_b cf_p_t cf_p_b cf_n_t cf_n_b dum
Cw0 c1_n_b c1_n_t 5.81716e-15
Cw1 c3_n_b ca_n_b 6.34696e-14
Cw2 c5_p_t dum 2.1e-15
X0 ca_p_t ca_p_b cap_cmim l=9.6u w=9.6u
X1 ca_p_t ca_p_b cap_cmim l=9.6u w=9.6u
X2 ca_p_t ca_p_b cap_cmim l=9.6u w=9.6u
X3 ca_p_t ca_p_b cap_cmim l=9.6u w=9.6u
X4 ca_n_t ca_n_b cap_cmim l=9.6u w=9.6u
X5 ca_n_t ca_n_b cap_cmim l=9.6u w=9.6u
X6 ca_n_t ca_n_b cap_cmim l=9.6u w=9.6u
X7 ca_n_t ca_n_b cap_cmim l=9.6u w=9.6u
X8 dum dum cap_cmim l=9.6u w=9.6u
X9 cb_p_t cb_p_b cap_cmim l=9.6u w=9.6u
X10 cb_p_t cb_p_b cap_cmim l=9.6u w=9.6u
X11 cb_p_t cb_p_b cap_cmim l=9.6u w=9.6u
X12 cb_n_t cb_n_b cap_cmim l=9.6u w=9.6u
X13 cb_n_t cb_n_b cap_cmim l=9.6u w=9.6u
X14 cb_n_t cb_n_b cap_cmim
+ l=9.6u w=9.6u
X15 c1_p_t c1_p_b cap_cmim l=9.6u w=9.6u
X16 c1_n_t c1_n_b cap_cmim l=9.6u w=9.6u
X17 c3_p_t c3_p_b cap_cmim l=9.6u w=9.6u
X18 c3_p_t c3_p_b cap_cmim l=9.6u w=9.6u
X19 c3_n_t c3_n_b cap_cmim l=9.6u w=9.6u
X20 c3_n_t c3_n_b cap_cmim l=9.6u w=9.6u
X21 c4_p_t c4_p_b cap_cmim l=9.6u w=9.6u
X22 c4_p_t c4_p_b cap_cmim l=7.01u w=15.26u
X23 c4_n_t c4_n_b cap_cmim l=9.6u w=9.6u
X24 c4_n_t c4_n_b cap_cmim l=7.01u w=15.26u
X25 c5_p_t c5_p_b cap_cmim l=9.6u w=9.6u
X26 c5_p_t c5_p_b cap_cmim l=9.6u w=9.6u
X27 c5_n_t c5_n_b cap_cmim l=9.6u w=9.6u
X28 c5_n_t c5_n_b cap_cmim l=9.6u w=9.6u
X29 cf_p_t cf_p_b cap_cmim l=9.6u w=9.6u
X30 cf_n_t cf_n_b cap_cmim l=9.6u w=9.6u
X31 dum dum cap_cmim l=9.6u w=9.6u
.ends caparray

* bias
.subckt bias iref bias_en vbn vbp vbcm vcmi vdda vss
X0 x1 x1 vss vss sg13_lv_nmos w=1u l=1u
X1 ca_p_t ca_p_b cap_cmim l=9.6u w=9.6u
.ends bias
