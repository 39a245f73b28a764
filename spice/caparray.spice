* caparray: the cap_cmim unit array of both integrators, both halves (the drawn block).
* Written by `python3 -m meas.capacitors --write spice/caparray.spice` (meas/capacitors.py, the
* generator, holds the set); do not edit by hand. One line a unit, so that each unit draws its own
* mismatch. Unit: cap_cmim 9.6 um x 9.6 um = 139.8 fF, mismatch sigma 1%/sqrt(um2).
* Pins: NAME_HALF_t is the top plate (faces a virtual ground or a switch to one), NAME_HALF_b the
* bottom plate (faces an OTA output or a driven node). Plate parasitics are not here: the parent
* adds its estimate for the schematic, and extraction of the drawn array replaces it.
* dum: the drawn array's ring of dummy units (plates shorted) and the substrate under it; the parent
* ties it to vss. The schematic has no dummies, so here the pin meets nothing.
* CA = 37.0000 units = 5.172 pF per half: integrator 1 feedback
* CB = 24.0000 units = 3.355 pF per half: integrator 2 feedback
* C1 = 7.0000 units = 0.978 pF per half: unswitched input, band-pass zero at DC
* C3 = 10.0394 units = 1.403 pF per half: switched, v1 into integrator 2 (omega0 path)
* C4 = 5.1358 units = 0.718 pF per half: unswitched damping, v1 into integrator 2 (1/Q)
* C5 = 13.0000 units = 1.817 pF per half: switched, vo into integrator 1 (omega0 path)
* CF = 30.0000 units = 4.193 pF per half: fast-settling spoiler, in parallel with C4 while fast is high
* C3's rectangle: w 11.900 um x l 8.050 um = 1.0394 units, the unit's perimeter-to-area ratio (R29)
* C4's rectangle: w 14.660 um x l 7.140 um = 1.1358 units, the unit's perimeter-to-area ratio (R29)
.subckt caparray ca_p_t ca_p_b ca_n_t ca_n_b cb_p_t cb_p_b cb_n_t cb_n_b c1_p_t c1_p_b c1_n_t c1_n_b c3_p_t c3_p_b c3_n_t c3_n_b c4_p_t c4_p_b c4_n_t c4_n_b c5_p_t c5_p_b c5_n_t c5_n_b cf_p_t cf_p_b cf_n_t cf_n_b dum
xu_ca_p_1 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_2 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_3 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_4 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_5 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_6 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_7 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_8 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_9 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_10 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_11 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_12 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_13 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_14 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_15 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_16 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_17 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_18 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_19 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_20 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_21 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_22 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_23 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_24 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_25 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_26 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_27 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_28 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_29 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_30 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_31 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_32 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_33 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_34 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_35 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_36 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_p_37 ca_p_t ca_p_b cap_cmim w=9.6u l=9.6u
xu_ca_n_1 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_2 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_3 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_4 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_5 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_6 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_7 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_8 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_9 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_10 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_11 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_12 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_13 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_14 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_15 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_16 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_17 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_18 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_19 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_20 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_21 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_22 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_23 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_24 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_25 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_26 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_27 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_28 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_29 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_30 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_31 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_32 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_33 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_34 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_35 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_36 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_ca_n_37 ca_n_t ca_n_b cap_cmim w=9.6u l=9.6u
xu_cb_p_1 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_2 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_3 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_4 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_5 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_6 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_7 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_8 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_9 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_10 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_11 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_12 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_13 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_14 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_15 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_16 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_17 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_18 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_19 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_20 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_21 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_22 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_23 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_p_24 cb_p_t cb_p_b cap_cmim w=9.6u l=9.6u
xu_cb_n_1 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_2 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_3 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_4 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_5 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_6 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_7 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_8 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_9 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_10 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_11 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_12 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_13 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_14 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_15 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_16 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_17 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_18 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_19 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_20 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_21 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_22 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_23 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_cb_n_24 cb_n_t cb_n_b cap_cmim w=9.6u l=9.6u
xu_c1_p_1 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_2 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_3 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_4 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_5 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_6 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_p_7 c1_p_t c1_p_b cap_cmim w=9.6u l=9.6u
xu_c1_n_1 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_2 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_3 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_4 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_5 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_6 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c1_n_7 c1_n_t c1_n_b cap_cmim w=9.6u l=9.6u
xu_c3_p_1 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_2 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_3 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_4 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_5 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_6 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_7 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_8 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_9 c3_p_t c3_p_b cap_cmim w=9.6u l=9.6u
xu_c3_p_10 c3_p_t c3_p_b cap_cmim w=11.900u l=8.050u
xu_c3_n_1 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_2 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_3 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_4 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_5 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_6 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_7 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_8 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_9 c3_n_t c3_n_b cap_cmim w=9.6u l=9.6u
xu_c3_n_10 c3_n_t c3_n_b cap_cmim w=11.900u l=8.050u
xu_c4_p_1 c4_p_t c4_p_b cap_cmim w=9.6u l=9.6u
xu_c4_p_2 c4_p_t c4_p_b cap_cmim w=9.6u l=9.6u
xu_c4_p_3 c4_p_t c4_p_b cap_cmim w=9.6u l=9.6u
xu_c4_p_4 c4_p_t c4_p_b cap_cmim w=9.6u l=9.6u
xu_c4_p_5 c4_p_t c4_p_b cap_cmim w=14.660u l=7.140u
xu_c4_n_1 c4_n_t c4_n_b cap_cmim w=9.6u l=9.6u
xu_c4_n_2 c4_n_t c4_n_b cap_cmim w=9.6u l=9.6u
xu_c4_n_3 c4_n_t c4_n_b cap_cmim w=9.6u l=9.6u
xu_c4_n_4 c4_n_t c4_n_b cap_cmim w=9.6u l=9.6u
xu_c4_n_5 c4_n_t c4_n_b cap_cmim w=14.660u l=7.140u
xu_c5_p_1 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_2 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_3 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_4 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_5 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_6 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_7 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_8 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_9 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_10 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_11 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_12 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_p_13 c5_p_t c5_p_b cap_cmim w=9.6u l=9.6u
xu_c5_n_1 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_2 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_3 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_4 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_5 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_6 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_7 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_8 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_9 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_10 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_11 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_12 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_c5_n_13 c5_n_t c5_n_b cap_cmim w=9.6u l=9.6u
xu_cf_p_1 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_2 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_3 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_4 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_5 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_6 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_7 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_8 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_9 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_10 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_11 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_12 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_13 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_14 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_15 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_16 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_17 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_18 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_19 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_20 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_21 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_22 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_23 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_24 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_25 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_26 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_27 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_28 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_29 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_p_30 cf_p_t cf_p_b cap_cmim w=9.6u l=9.6u
xu_cf_n_1 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_2 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_3 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_4 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_5 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_6 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_7 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_8 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_9 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_10 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_11 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_12 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_13 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_14 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_15 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_16 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_17 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_18 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_19 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_20 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_21 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_22 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_23 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_24 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_25 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_26 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_27 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_28 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_29 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
xu_cf_n_30 cf_n_t cf_n_b cap_cmim w=9.6u l=9.6u
.ends caparray
