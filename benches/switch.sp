* switch: the switch network of spice/integrators.spice (subckt scnet itself) with real phases from
* the clock generator, its OTA outputs and virtual grounds driven by the bench (R19, R25, R26, R27).
* signoff supplies the cells (clkgen, bootsw, boostline, caparray), the models, the temperature and {vdd}.
* Sequence: power-down to 0.505 us (rst_int high, bias_en and clk_en low, vcmi parked at vss); then
* bias_en and clk_en rise 5 ns after a rising clock edge (as the sequencer raises them) and vcmi
* ramps to 0.30 V in 0.2 us; rst_int falls 0.75 us later (N_WAKE = 6 periods). From 1.5 us the OTA
* outputs step by va = 0, 0.1, 0.2, 0.3 V every two periods (p halves at vcm + va, n halves at
* vcm - va, so the signal range vcm +- 0.3 V is covered); the virtual grounds sit at vcmi.
* On-resistance: 1/gds of each switch's own device, read in the transient at mid-phase of the
* second period of each step (gds and (v(b) - v(a))/i agreed within 0.4% on one switch, tt).
* Step 0.1 ns: with method=gear a boosted node that floats between its phases loses or gains charge on
* a long step over a clock edge (one p2d edge in twelve read 0.91 vdda of boost at ff_hot with 0.5 ns,
* none with 0.1 ns), so this bench bounds the step.
* Figures (ron in ohm over the signal range, max and min; boost as (gate - channel)/vdda):
*   ron_b5_max/min (C5 bottom to vo, bootsw), ron_b3_max/min (C3 bottom to v1, bootsw),
*   ron_v5_max, ron_v3_max (bottom plates to vcm on bl1, bl2), ron_t5_max, ron_t3_max (top plates,
*   NMOS at vcmi), rc_c5_ns and rc_c3_ns (the largest series R of a path times its capacitor:
*   C5 13 units, C3 10 units of 140 fF), k_boot_min/max and k_line_min/max (boost over vdda),
*   vgs_close_max_v (largest gate to plate voltage of a boosted switch at the instant it closes),
*   g_b5_us, g_b3_us, g_v5_us, g_v3_us (conductance at va = 0, for the AC benches, R27),
*   lvl_boot_v, lvl_bl1_v, lvl_bl2_v (gate minus channel at va = 0: the AC benches' DC levels),
*   pd_boost_max_v (highest boosted node in power-down), first_k_bl1 (boost of bl1 on the first
*   p1d after clk_en, over vdda), rst_k_start, rst_k_end and rst_droop_mv (the rst line over the
*   0.75 us of reset), ron_rst_end_ohm (an output reset switch at the end of reset).
.include ../spice/integrators.spice
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
* vcm: the reference buffer's vdda/2 behind 500 ohm with 10 pF (as benches/fixture.spice)
vcms vcms 0 {vdd/2}
xrvcm vcms vcm 0 rppd w=2u l=3.6u
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
* vcmi: at vss in power-down (the bias block parks it), 0.30 V from bias_en on
vvcmi vcmi 0 pwl(0 0 5.05e-07 0 7.05e-07 0.3)
* clk: 8 MHz through a kit inverter, rising at 0, 125 ns, ...
vcki cki 0 pulse({vdd} 0 0 0.3n 0.3n 62.2n 125n)
xdrvc clk cki vdrv 0 sg13g2_inv_2
* the sequencer's outputs (0.2 ns edges) and the macro's complements of them (as spice/amaquad.spice)
ven en 0 pwl(0 0 5.05e-07 0 5.052e-07 {vdd})
vrst rst 0 pwl(0 {vdd} 1.255e-06 {vdd} 1.2552e-06 0)
xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xinvr rstb rst vdda 0 sg13g2_inv_4
xinvp pda en vdda 0 sg13g2_inv_1
* OTA outputs (ideal bench sources) at vcm +- va, and the inputs at vcm

vsig sig 0 pwl(0 0 1499.5n 0 1500.5n 0 1749.5n 0 1750.5n 0.1 1999.5n 0.1 2000.5n 0.2 2249.5n 0.2 2250.5n 0.3)
eop outp 0 vol='v(vcms) + v(sig)'
eon outn 0 vol='v(vcms) - v(sig)'
e1p v1p 0 vol='v(vcms) + v(sig)'
e1n v1n 0 vol='v(vcms) - v(sig)'
vinp inp vcm 0
vinn inn vcm 0
* virtual grounds at vcmi
vg1p g1p vcmi 0
vg1n g1n vcmi 0
vg2p g2p vcmi 0
vg2n g2n vcmi 0
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1d p1db p2 p2d p2db
+ rst rstb 0 pda vdda 0 g5p g5n g3p g3n bl1 bl2 blr scnet
.control
set num_threads=1
save v(vdda) v(vcm) v(outp) v(outn) v(v1p) v(v1n) v(g5p) v(g5n) v(g3p) v(g3n) v(bl1) v(bl2) v(blr) v(p1d) v(p2d)
save v(xnet.c5pb) v(xnet.c5nb) v(xnet.c3pb) v(xnet.c3nb)
save @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] @n.xnet.xs5pv.nsg13_lv_nmos[gds] @n.xnet.xs5nv.nsg13_lv_nmos[gds] @n.xnet.xs3pv.nsg13_lv_nmos[gds] @n.xnet.xs3nv.nsg13_lv_nmos[gds] @n.xnet.xs5pt1.nsg13_lv_nmos[gds] @n.xnet.xs5pt2.nsg13_lv_nmos[gds] @n.xnet.xs3pt1.nsg13_lv_nmos[gds] @n.xnet.xs3pt2.nsg13_lv_nmos[gds] @n.xnet.xr2op.nsg13_lv_nmos[gds]
tran 0.1n 2505n uic
meas tran vdd_v find v(vdda) at=1u
meas tran g_b3p_0 find @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] at=1656n
meas tran g_b3n_0 find @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] at=1656n
meas tran g_v5p_0 find @n.xnet.xs5pv.nsg13_lv_nmos[gds] at=1656n
meas tran g_v5n_0 find @n.xnet.xs5nv.nsg13_lv_nmos[gds] at=1656n
meas tran g_t5p2_0 find @n.xnet.xs5pt2.nsg13_lv_nmos[gds] at=1656n
meas tran g_t3p1_0 find @n.xnet.xs3pt1.nsg13_lv_nmos[gds] at=1656n
meas tran g_b5p_0 find @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] at=1719n
meas tran g_b5n_0 find @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] at=1719n
meas tran g_v3p_0 find @n.xnet.xs3pv.nsg13_lv_nmos[gds] at=1719n
meas tran g_v3n_0 find @n.xnet.xs3nv.nsg13_lv_nmos[gds] at=1719n
meas tran g_t5p1_0 find @n.xnet.xs5pt1.nsg13_lv_nmos[gds] at=1719n
meas tran g_t3p2_0 find @n.xnet.xs3pt2.nsg13_lv_nmos[gds] at=1719n
meas tran v_g3p_0 find v(g3p) at=1656n
meas tran v_g3n_0 find v(g3n) at=1656n
meas tran v_bl1_0 find v(bl1) at=1656n
meas tran v_g5p_0 find v(g5p) at=1719n
meas tran v_g5n_0 find v(g5n) at=1719n
meas tran v_bl2_0 find v(bl2) at=1719n
meas tran v_outp_0 find v(outp) at=1719n
meas tran v_outn_0 find v(outn) at=1719n
meas tran v_v1p_0 find v(v1p) at=1656n
meas tran v_v1n_0 find v(v1n) at=1656n
meas tran v_vcm_0 find v(vcm) at=1656n
meas tran g_b3p_1 find @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] at=1906n
meas tran g_b3n_1 find @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] at=1906n
meas tran g_v5p_1 find @n.xnet.xs5pv.nsg13_lv_nmos[gds] at=1906n
meas tran g_v5n_1 find @n.xnet.xs5nv.nsg13_lv_nmos[gds] at=1906n
meas tran g_t5p2_1 find @n.xnet.xs5pt2.nsg13_lv_nmos[gds] at=1906n
meas tran g_t3p1_1 find @n.xnet.xs3pt1.nsg13_lv_nmos[gds] at=1906n
meas tran g_b5p_1 find @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] at=1969n
meas tran g_b5n_1 find @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] at=1969n
meas tran g_v3p_1 find @n.xnet.xs3pv.nsg13_lv_nmos[gds] at=1969n
meas tran g_v3n_1 find @n.xnet.xs3nv.nsg13_lv_nmos[gds] at=1969n
meas tran g_t5p1_1 find @n.xnet.xs5pt1.nsg13_lv_nmos[gds] at=1969n
meas tran g_t3p2_1 find @n.xnet.xs3pt2.nsg13_lv_nmos[gds] at=1969n
meas tran v_g3p_1 find v(g3p) at=1906n
meas tran v_g3n_1 find v(g3n) at=1906n
meas tran v_bl1_1 find v(bl1) at=1906n
meas tran v_g5p_1 find v(g5p) at=1969n
meas tran v_g5n_1 find v(g5n) at=1969n
meas tran v_bl2_1 find v(bl2) at=1969n
meas tran v_outp_1 find v(outp) at=1969n
meas tran v_outn_1 find v(outn) at=1969n
meas tran v_v1p_1 find v(v1p) at=1906n
meas tran v_v1n_1 find v(v1n) at=1906n
meas tran v_vcm_1 find v(vcm) at=1906n
meas tran g_b3p_2 find @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] at=2156n
meas tran g_b3n_2 find @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] at=2156n
meas tran g_v5p_2 find @n.xnet.xs5pv.nsg13_lv_nmos[gds] at=2156n
meas tran g_v5n_2 find @n.xnet.xs5nv.nsg13_lv_nmos[gds] at=2156n
meas tran g_t5p2_2 find @n.xnet.xs5pt2.nsg13_lv_nmos[gds] at=2156n
meas tran g_t3p1_2 find @n.xnet.xs3pt1.nsg13_lv_nmos[gds] at=2156n
meas tran g_b5p_2 find @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] at=2219n
meas tran g_b5n_2 find @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] at=2219n
meas tran g_v3p_2 find @n.xnet.xs3pv.nsg13_lv_nmos[gds] at=2219n
meas tran g_v3n_2 find @n.xnet.xs3nv.nsg13_lv_nmos[gds] at=2219n
meas tran g_t5p1_2 find @n.xnet.xs5pt1.nsg13_lv_nmos[gds] at=2219n
meas tran g_t3p2_2 find @n.xnet.xs3pt2.nsg13_lv_nmos[gds] at=2219n
meas tran v_g3p_2 find v(g3p) at=2156n
meas tran v_g3n_2 find v(g3n) at=2156n
meas tran v_bl1_2 find v(bl1) at=2156n
meas tran v_g5p_2 find v(g5p) at=2219n
meas tran v_g5n_2 find v(g5n) at=2219n
meas tran v_bl2_2 find v(bl2) at=2219n
meas tran v_outp_2 find v(outp) at=2219n
meas tran v_outn_2 find v(outn) at=2219n
meas tran v_v1p_2 find v(v1p) at=2156n
meas tran v_v1n_2 find v(v1n) at=2156n
meas tran v_vcm_2 find v(vcm) at=2156n
meas tran g_b3p_3 find @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] at=2406n
meas tran g_b3n_3 find @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] at=2406n
meas tran g_v5p_3 find @n.xnet.xs5pv.nsg13_lv_nmos[gds] at=2406n
meas tran g_v5n_3 find @n.xnet.xs5nv.nsg13_lv_nmos[gds] at=2406n
meas tran g_t5p2_3 find @n.xnet.xs5pt2.nsg13_lv_nmos[gds] at=2406n
meas tran g_t3p1_3 find @n.xnet.xs3pt1.nsg13_lv_nmos[gds] at=2406n
meas tran g_b5p_3 find @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] at=2469n
meas tran g_b5n_3 find @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] at=2469n
meas tran g_v3p_3 find @n.xnet.xs3pv.nsg13_lv_nmos[gds] at=2469n
meas tran g_v3n_3 find @n.xnet.xs3nv.nsg13_lv_nmos[gds] at=2469n
meas tran g_t5p1_3 find @n.xnet.xs5pt1.nsg13_lv_nmos[gds] at=2469n
meas tran g_t3p2_3 find @n.xnet.xs3pt2.nsg13_lv_nmos[gds] at=2469n
meas tran v_g3p_3 find v(g3p) at=2406n
meas tran v_g3n_3 find v(g3n) at=2406n
meas tran v_bl1_3 find v(bl1) at=2406n
meas tran v_g5p_3 find v(g5p) at=2469n
meas tran v_g5n_3 find v(g5n) at=2469n
meas tran v_bl2_3 find v(bl2) at=2469n
meas tran v_outp_3 find v(outp) at=2469n
meas tran v_outn_3 find v(outn) at=2469n
meas tran v_v1p_3 find v(v1p) at=2406n
meas tran v_v1n_3 find v(v1n) at=2406n
meas tran v_vcm_3 find v(vcm) at=2406n
meas tran pd_bl1 max v(bl1) from=0.1u to=505n
meas tran pd_bl2 max v(bl2) from=0.1u to=505n
meas tran pd_blr max v(blr) from=0.1u to=505n
meas tran pd_g5p max v(g5p) from=0.1u to=505n
meas tran pd_g5n max v(g5n) from=0.1u to=505n
meas tran pd_g3p max v(g3p) from=0.1u to=505n
meas tran pd_g3n max v(g3n) from=0.1u to=505n
meas tran first_bl1 find v(bl1) at=656n
meas tran first_vcm find v(vcm) at=656n
meas tran rst_start find v(blr) at=565n
meas tran rst_end find v(blr) at=1253n
meas tran rst_vcm find v(vcm) at=1253n
meas tran g_rop_end find @n.xnet.xr2op.nsg13_lv_nmos[gds] at=1253n
let vdd = vdd_v
let rb5 = vector(8)
let ron_b5_max = 1/g_b5p_0
if 1/g_b5p_1 > ron_b5_max
let ron_b5_max = 1/g_b5p_1
end
if 1/g_b5p_2 > ron_b5_max
let ron_b5_max = 1/g_b5p_2
end
if 1/g_b5p_3 > ron_b5_max
let ron_b5_max = 1/g_b5p_3
end
if 1/g_b5n_0 > ron_b5_max
let ron_b5_max = 1/g_b5n_0
end
if 1/g_b5n_1 > ron_b5_max
let ron_b5_max = 1/g_b5n_1
end
if 1/g_b5n_2 > ron_b5_max
let ron_b5_max = 1/g_b5n_2
end
if 1/g_b5n_3 > ron_b5_max
let ron_b5_max = 1/g_b5n_3
end
let ron_b5_min = 1/g_b5p_0
if 1/g_b5p_1 < ron_b5_min
let ron_b5_min = 1/g_b5p_1
end
if 1/g_b5p_2 < ron_b5_min
let ron_b5_min = 1/g_b5p_2
end
if 1/g_b5p_3 < ron_b5_min
let ron_b5_min = 1/g_b5p_3
end
if 1/g_b5n_0 < ron_b5_min
let ron_b5_min = 1/g_b5n_0
end
if 1/g_b5n_1 < ron_b5_min
let ron_b5_min = 1/g_b5n_1
end
if 1/g_b5n_2 < ron_b5_min
let ron_b5_min = 1/g_b5n_2
end
if 1/g_b5n_3 < ron_b5_min
let ron_b5_min = 1/g_b5n_3
end
let ron_b3_max = 1/g_b3p_0
if 1/g_b3p_1 > ron_b3_max
let ron_b3_max = 1/g_b3p_1
end
if 1/g_b3p_2 > ron_b3_max
let ron_b3_max = 1/g_b3p_2
end
if 1/g_b3p_3 > ron_b3_max
let ron_b3_max = 1/g_b3p_3
end
if 1/g_b3n_0 > ron_b3_max
let ron_b3_max = 1/g_b3n_0
end
if 1/g_b3n_1 > ron_b3_max
let ron_b3_max = 1/g_b3n_1
end
if 1/g_b3n_2 > ron_b3_max
let ron_b3_max = 1/g_b3n_2
end
if 1/g_b3n_3 > ron_b3_max
let ron_b3_max = 1/g_b3n_3
end
let ron_b3_min = 1/g_b3p_0
if 1/g_b3p_1 < ron_b3_min
let ron_b3_min = 1/g_b3p_1
end
if 1/g_b3p_2 < ron_b3_min
let ron_b3_min = 1/g_b3p_2
end
if 1/g_b3p_3 < ron_b3_min
let ron_b3_min = 1/g_b3p_3
end
if 1/g_b3n_0 < ron_b3_min
let ron_b3_min = 1/g_b3n_0
end
if 1/g_b3n_1 < ron_b3_min
let ron_b3_min = 1/g_b3n_1
end
if 1/g_b3n_2 < ron_b3_min
let ron_b3_min = 1/g_b3n_2
end
if 1/g_b3n_3 < ron_b3_min
let ron_b3_min = 1/g_b3n_3
end
let ron_v5_max = 1/g_v5p_0
if 1/g_v5p_1 > ron_v5_max
let ron_v5_max = 1/g_v5p_1
end
if 1/g_v5p_2 > ron_v5_max
let ron_v5_max = 1/g_v5p_2
end
if 1/g_v5p_3 > ron_v5_max
let ron_v5_max = 1/g_v5p_3
end
if 1/g_v5n_0 > ron_v5_max
let ron_v5_max = 1/g_v5n_0
end
if 1/g_v5n_1 > ron_v5_max
let ron_v5_max = 1/g_v5n_1
end
if 1/g_v5n_2 > ron_v5_max
let ron_v5_max = 1/g_v5n_2
end
if 1/g_v5n_3 > ron_v5_max
let ron_v5_max = 1/g_v5n_3
end
let ron_v3_max = 1/g_v3p_0
if 1/g_v3p_1 > ron_v3_max
let ron_v3_max = 1/g_v3p_1
end
if 1/g_v3p_2 > ron_v3_max
let ron_v3_max = 1/g_v3p_2
end
if 1/g_v3p_3 > ron_v3_max
let ron_v3_max = 1/g_v3p_3
end
if 1/g_v3n_0 > ron_v3_max
let ron_v3_max = 1/g_v3n_0
end
if 1/g_v3n_1 > ron_v3_max
let ron_v3_max = 1/g_v3n_1
end
if 1/g_v3n_2 > ron_v3_max
let ron_v3_max = 1/g_v3n_2
end
if 1/g_v3n_3 > ron_v3_max
let ron_v3_max = 1/g_v3n_3
end
let ron_t5_max = 1/g_t5p1_0
if 1/g_t5p1_1 > ron_t5_max
let ron_t5_max = 1/g_t5p1_1
end
if 1/g_t5p1_2 > ron_t5_max
let ron_t5_max = 1/g_t5p1_2
end
if 1/g_t5p1_3 > ron_t5_max
let ron_t5_max = 1/g_t5p1_3
end
if 1/g_t5p2_0 > ron_t5_max
let ron_t5_max = 1/g_t5p2_0
end
if 1/g_t5p2_1 > ron_t5_max
let ron_t5_max = 1/g_t5p2_1
end
if 1/g_t5p2_2 > ron_t5_max
let ron_t5_max = 1/g_t5p2_2
end
if 1/g_t5p2_3 > ron_t5_max
let ron_t5_max = 1/g_t5p2_3
end
let ron_t3_max = 1/g_t3p1_0
if 1/g_t3p1_1 > ron_t3_max
let ron_t3_max = 1/g_t3p1_1
end
if 1/g_t3p1_2 > ron_t3_max
let ron_t3_max = 1/g_t3p1_2
end
if 1/g_t3p1_3 > ron_t3_max
let ron_t3_max = 1/g_t3p1_3
end
if 1/g_t3p2_0 > ron_t3_max
let ron_t3_max = 1/g_t3p2_0
end
if 1/g_t3p2_1 > ron_t3_max
let ron_t3_max = 1/g_t3p2_1
end
if 1/g_t3p2_2 > ron_t3_max
let ron_t3_max = 1/g_t3p2_2
end
if 1/g_t3p2_3 > ron_t3_max
let ron_t3_max = 1/g_t3p2_3
end
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5p_0 + 1/g_t5p1_0)
if 1e9*1.82e-12*(1/g_b5n_0 + 1/g_t5p1_0) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5n_0 + 1/g_t5p1_0)
end
if 1e9*1.82e-12*(1/g_b5p_1 + 1/g_t5p1_1) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5p_1 + 1/g_t5p1_1)
end
if 1e9*1.82e-12*(1/g_b5n_1 + 1/g_t5p1_1) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5n_1 + 1/g_t5p1_1)
end
if 1e9*1.82e-12*(1/g_b5p_2 + 1/g_t5p1_2) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5p_2 + 1/g_t5p1_2)
end
if 1e9*1.82e-12*(1/g_b5n_2 + 1/g_t5p1_2) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5n_2 + 1/g_t5p1_2)
end
if 1e9*1.82e-12*(1/g_b5p_3 + 1/g_t5p1_3) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5p_3 + 1/g_t5p1_3)
end
if 1e9*1.82e-12*(1/g_b5n_3 + 1/g_t5p1_3) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_b5n_3 + 1/g_t5p1_3)
end
if 1e9*1.82e-12*(1/g_v5p_0 + 1/g_t5p2_0) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5p_0 + 1/g_t5p2_0)
end
if 1e9*1.82e-12*(1/g_v5n_0 + 1/g_t5p2_0) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5n_0 + 1/g_t5p2_0)
end
if 1e9*1.82e-12*(1/g_v5p_1 + 1/g_t5p2_1) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5p_1 + 1/g_t5p2_1)
end
if 1e9*1.82e-12*(1/g_v5n_1 + 1/g_t5p2_1) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5n_1 + 1/g_t5p2_1)
end
if 1e9*1.82e-12*(1/g_v5p_2 + 1/g_t5p2_2) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5p_2 + 1/g_t5p2_2)
end
if 1e9*1.82e-12*(1/g_v5n_2 + 1/g_t5p2_2) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5n_2 + 1/g_t5p2_2)
end
if 1e9*1.82e-12*(1/g_v5p_3 + 1/g_t5p2_3) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5p_3 + 1/g_t5p2_3)
end
if 1e9*1.82e-12*(1/g_v5n_3 + 1/g_t5p2_3) > rc_c5_ns
let rc_c5_ns = 1e9*1.82e-12*(1/g_v5n_3 + 1/g_t5p2_3)
end
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3p_0 + 1/g_t3p1_0)
if 1e9*1.4e-12*(1/g_b3n_0 + 1/g_t3p1_0) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3n_0 + 1/g_t3p1_0)
end
if 1e9*1.4e-12*(1/g_b3p_1 + 1/g_t3p1_1) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3p_1 + 1/g_t3p1_1)
end
if 1e9*1.4e-12*(1/g_b3n_1 + 1/g_t3p1_1) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3n_1 + 1/g_t3p1_1)
end
if 1e9*1.4e-12*(1/g_b3p_2 + 1/g_t3p1_2) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3p_2 + 1/g_t3p1_2)
end
if 1e9*1.4e-12*(1/g_b3n_2 + 1/g_t3p1_2) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3n_2 + 1/g_t3p1_2)
end
if 1e9*1.4e-12*(1/g_b3p_3 + 1/g_t3p1_3) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3p_3 + 1/g_t3p1_3)
end
if 1e9*1.4e-12*(1/g_b3n_3 + 1/g_t3p1_3) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_b3n_3 + 1/g_t3p1_3)
end
if 1e9*1.4e-12*(1/g_v3p_0 + 1/g_t3p2_0) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3p_0 + 1/g_t3p2_0)
end
if 1e9*1.4e-12*(1/g_v3n_0 + 1/g_t3p2_0) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3n_0 + 1/g_t3p2_0)
end
if 1e9*1.4e-12*(1/g_v3p_1 + 1/g_t3p2_1) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3p_1 + 1/g_t3p2_1)
end
if 1e9*1.4e-12*(1/g_v3n_1 + 1/g_t3p2_1) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3n_1 + 1/g_t3p2_1)
end
if 1e9*1.4e-12*(1/g_v3p_2 + 1/g_t3p2_2) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3p_2 + 1/g_t3p2_2)
end
if 1e9*1.4e-12*(1/g_v3n_2 + 1/g_t3p2_2) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3n_2 + 1/g_t3p2_2)
end
if 1e9*1.4e-12*(1/g_v3p_3 + 1/g_t3p2_3) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3p_3 + 1/g_t3p2_3)
end
if 1e9*1.4e-12*(1/g_v3n_3 + 1/g_t3p2_3) > rc_c3_ns
let rc_c3_ns = 1e9*1.4e-12*(1/g_v3n_3 + 1/g_t3p2_3)
end
let k_boot_min = (v_g5p_0 - v_outp_0)/vdd
if (v_g5p_1 - v_outp_1)/vdd < k_boot_min
let k_boot_min = (v_g5p_1 - v_outp_1)/vdd
end
if (v_g5p_2 - v_outp_2)/vdd < k_boot_min
let k_boot_min = (v_g5p_2 - v_outp_2)/vdd
end
if (v_g5p_3 - v_outp_3)/vdd < k_boot_min
let k_boot_min = (v_g5p_3 - v_outp_3)/vdd
end
if (v_g5n_0 - v_outn_0)/vdd < k_boot_min
let k_boot_min = (v_g5n_0 - v_outn_0)/vdd
end
if (v_g5n_1 - v_outn_1)/vdd < k_boot_min
let k_boot_min = (v_g5n_1 - v_outn_1)/vdd
end
if (v_g5n_2 - v_outn_2)/vdd < k_boot_min
let k_boot_min = (v_g5n_2 - v_outn_2)/vdd
end
if (v_g5n_3 - v_outn_3)/vdd < k_boot_min
let k_boot_min = (v_g5n_3 - v_outn_3)/vdd
end
if (v_g3p_0 - v_v1p_0)/vdd < k_boot_min
let k_boot_min = (v_g3p_0 - v_v1p_0)/vdd
end
if (v_g3p_1 - v_v1p_1)/vdd < k_boot_min
let k_boot_min = (v_g3p_1 - v_v1p_1)/vdd
end
if (v_g3p_2 - v_v1p_2)/vdd < k_boot_min
let k_boot_min = (v_g3p_2 - v_v1p_2)/vdd
end
if (v_g3p_3 - v_v1p_3)/vdd < k_boot_min
let k_boot_min = (v_g3p_3 - v_v1p_3)/vdd
end
if (v_g3n_0 - v_v1n_0)/vdd < k_boot_min
let k_boot_min = (v_g3n_0 - v_v1n_0)/vdd
end
if (v_g3n_1 - v_v1n_1)/vdd < k_boot_min
let k_boot_min = (v_g3n_1 - v_v1n_1)/vdd
end
if (v_g3n_2 - v_v1n_2)/vdd < k_boot_min
let k_boot_min = (v_g3n_2 - v_v1n_2)/vdd
end
if (v_g3n_3 - v_v1n_3)/vdd < k_boot_min
let k_boot_min = (v_g3n_3 - v_v1n_3)/vdd
end
let k_boot_max = (v_g5p_0 - v_outp_0)/vdd
if (v_g5p_1 - v_outp_1)/vdd > k_boot_max
let k_boot_max = (v_g5p_1 - v_outp_1)/vdd
end
if (v_g5p_2 - v_outp_2)/vdd > k_boot_max
let k_boot_max = (v_g5p_2 - v_outp_2)/vdd
end
if (v_g5p_3 - v_outp_3)/vdd > k_boot_max
let k_boot_max = (v_g5p_3 - v_outp_3)/vdd
end
if (v_g5n_0 - v_outn_0)/vdd > k_boot_max
let k_boot_max = (v_g5n_0 - v_outn_0)/vdd
end
if (v_g5n_1 - v_outn_1)/vdd > k_boot_max
let k_boot_max = (v_g5n_1 - v_outn_1)/vdd
end
if (v_g5n_2 - v_outn_2)/vdd > k_boot_max
let k_boot_max = (v_g5n_2 - v_outn_2)/vdd
end
if (v_g5n_3 - v_outn_3)/vdd > k_boot_max
let k_boot_max = (v_g5n_3 - v_outn_3)/vdd
end
if (v_g3p_0 - v_v1p_0)/vdd > k_boot_max
let k_boot_max = (v_g3p_0 - v_v1p_0)/vdd
end
if (v_g3p_1 - v_v1p_1)/vdd > k_boot_max
let k_boot_max = (v_g3p_1 - v_v1p_1)/vdd
end
if (v_g3p_2 - v_v1p_2)/vdd > k_boot_max
let k_boot_max = (v_g3p_2 - v_v1p_2)/vdd
end
if (v_g3p_3 - v_v1p_3)/vdd > k_boot_max
let k_boot_max = (v_g3p_3 - v_v1p_3)/vdd
end
if (v_g3n_0 - v_v1n_0)/vdd > k_boot_max
let k_boot_max = (v_g3n_0 - v_v1n_0)/vdd
end
if (v_g3n_1 - v_v1n_1)/vdd > k_boot_max
let k_boot_max = (v_g3n_1 - v_v1n_1)/vdd
end
if (v_g3n_2 - v_v1n_2)/vdd > k_boot_max
let k_boot_max = (v_g3n_2 - v_v1n_2)/vdd
end
if (v_g3n_3 - v_v1n_3)/vdd > k_boot_max
let k_boot_max = (v_g3n_3 - v_v1n_3)/vdd
end
let k_line_min = (v_bl1_0 - v_vcm_0)/vdd
if (v_bl1_1 - v_vcm_1)/vdd < k_line_min
let k_line_min = (v_bl1_1 - v_vcm_1)/vdd
end
if (v_bl1_2 - v_vcm_2)/vdd < k_line_min
let k_line_min = (v_bl1_2 - v_vcm_2)/vdd
end
if (v_bl1_3 - v_vcm_3)/vdd < k_line_min
let k_line_min = (v_bl1_3 - v_vcm_3)/vdd
end
if (v_bl2_0 - v_vcm_0)/vdd < k_line_min
let k_line_min = (v_bl2_0 - v_vcm_0)/vdd
end
if (v_bl2_1 - v_vcm_1)/vdd < k_line_min
let k_line_min = (v_bl2_1 - v_vcm_1)/vdd
end
if (v_bl2_2 - v_vcm_2)/vdd < k_line_min
let k_line_min = (v_bl2_2 - v_vcm_2)/vdd
end
if (v_bl2_3 - v_vcm_3)/vdd < k_line_min
let k_line_min = (v_bl2_3 - v_vcm_3)/vdd
end
let k_line_max = (v_bl1_0 - v_vcm_0)/vdd
if (v_bl1_1 - v_vcm_1)/vdd > k_line_max
let k_line_max = (v_bl1_1 - v_vcm_1)/vdd
end
if (v_bl1_2 - v_vcm_2)/vdd > k_line_max
let k_line_max = (v_bl1_2 - v_vcm_2)/vdd
end
if (v_bl1_3 - v_vcm_3)/vdd > k_line_max
let k_line_max = (v_bl1_3 - v_vcm_3)/vdd
end
if (v_bl2_0 - v_vcm_0)/vdd > k_line_max
let k_line_max = (v_bl2_0 - v_vcm_0)/vdd
end
if (v_bl2_1 - v_vcm_1)/vdd > k_line_max
let k_line_max = (v_bl2_1 - v_vcm_1)/vdd
end
if (v_bl2_2 - v_vcm_2)/vdd > k_line_max
let k_line_max = (v_bl2_2 - v_vcm_2)/vdd
end
if (v_bl2_3 - v_vcm_3)/vdd > k_line_max
let k_line_max = (v_bl2_3 - v_vcm_3)/vdd
end
let vgs_close_max_v = (v_g5p_0 - v_vcm_0)
if (v_g5p_1 - v_vcm_1) > vgs_close_max_v
let vgs_close_max_v = (v_g5p_1 - v_vcm_1)
end
if (v_g5p_2 - v_vcm_2) > vgs_close_max_v
let vgs_close_max_v = (v_g5p_2 - v_vcm_2)
end
if (v_g5p_3 - v_vcm_3) > vgs_close_max_v
let vgs_close_max_v = (v_g5p_3 - v_vcm_3)
end
if (v_g5n_0 - v_vcm_0) > vgs_close_max_v
let vgs_close_max_v = (v_g5n_0 - v_vcm_0)
end
if (v_g5n_1 - v_vcm_1) > vgs_close_max_v
let vgs_close_max_v = (v_g5n_1 - v_vcm_1)
end
if (v_g5n_2 - v_vcm_2) > vgs_close_max_v
let vgs_close_max_v = (v_g5n_2 - v_vcm_2)
end
if (v_g5n_3 - v_vcm_3) > vgs_close_max_v
let vgs_close_max_v = (v_g5n_3 - v_vcm_3)
end
if (v_g3p_0 - v_vcm_0) > vgs_close_max_v
let vgs_close_max_v = (v_g3p_0 - v_vcm_0)
end
if (v_g3p_1 - v_vcm_1) > vgs_close_max_v
let vgs_close_max_v = (v_g3p_1 - v_vcm_1)
end
if (v_g3p_2 - v_vcm_2) > vgs_close_max_v
let vgs_close_max_v = (v_g3p_2 - v_vcm_2)
end
if (v_g3p_3 - v_vcm_3) > vgs_close_max_v
let vgs_close_max_v = (v_g3p_3 - v_vcm_3)
end
if (v_g3n_0 - v_vcm_0) > vgs_close_max_v
let vgs_close_max_v = (v_g3n_0 - v_vcm_0)
end
if (v_g3n_1 - v_vcm_1) > vgs_close_max_v
let vgs_close_max_v = (v_g3n_1 - v_vcm_1)
end
if (v_g3n_2 - v_vcm_2) > vgs_close_max_v
let vgs_close_max_v = (v_g3n_2 - v_vcm_2)
end
if (v_g3n_3 - v_vcm_3) > vgs_close_max_v
let vgs_close_max_v = (v_g3n_3 - v_vcm_3)
end
if (v_bl1_0 - v_outn_0) > vgs_close_max_v
let vgs_close_max_v = (v_bl1_0 - v_outn_0)
end
if (v_bl1_1 - v_outn_1) > vgs_close_max_v
let vgs_close_max_v = (v_bl1_1 - v_outn_1)
end
if (v_bl1_2 - v_outn_2) > vgs_close_max_v
let vgs_close_max_v = (v_bl1_2 - v_outn_2)
end
if (v_bl1_3 - v_outn_3) > vgs_close_max_v
let vgs_close_max_v = (v_bl1_3 - v_outn_3)
end
if (v_bl2_0 - v_v1n_0) > vgs_close_max_v
let vgs_close_max_v = (v_bl2_0 - v_v1n_0)
end
if (v_bl2_1 - v_v1n_1) > vgs_close_max_v
let vgs_close_max_v = (v_bl2_1 - v_v1n_1)
end
if (v_bl2_2 - v_v1n_2) > vgs_close_max_v
let vgs_close_max_v = (v_bl2_2 - v_v1n_2)
end
if (v_bl2_3 - v_v1n_3) > vgs_close_max_v
let vgs_close_max_v = (v_bl2_3 - v_v1n_3)
end
let g_b5_us = 1e6*g_b5p_0
let g_b3_us = 1e6*g_b3p_0
let g_v5_us = 1e6*g_v5p_0
let g_v3_us = 1e6*g_v3p_0
let lvl_boot_v = v_g5p_0 - v_outp_0
let lvl_boot3_v = v_g3p_0 - v_v1p_0
let lvl_bl1_v = v_bl1_0 - v_vcm_0
let lvl_bl2_v = v_bl2_0 - v_vcm_0
let pd_boost_max_v = pd_bl1
if pd_bl2 > pd_boost_max_v
let pd_boost_max_v = pd_bl2
end
if pd_blr > pd_boost_max_v
let pd_boost_max_v = pd_blr
end
if pd_g5p > pd_boost_max_v
let pd_boost_max_v = pd_g5p
end
if pd_g5n > pd_boost_max_v
let pd_boost_max_v = pd_g5n
end
if pd_g3p > pd_boost_max_v
let pd_boost_max_v = pd_g3p
end
if pd_g3n > pd_boost_max_v
let pd_boost_max_v = pd_g3n
end
let first_k_bl1 = (first_bl1 - first_vcm)/vdd
let rst_k_start = (rst_start - rst_vcm)/vdd
let rst_k_end = (rst_end - rst_vcm)/vdd
let rst_droop_mv = 1000*(rst_start - rst_end)
let ron_rst_end_ohm = 1/g_rop_end
print ron_b5_max
print ron_b5_min
print ron_b3_max
print ron_b3_min
print ron_v5_max
print ron_v3_max
print ron_t5_max
print ron_t3_max
print rc_c5_ns
print rc_c3_ns
print k_boot_min
print k_boot_max
print k_line_min
print k_line_max
print vgs_close_max_v
print g_b5_us
print g_b3_us
print g_v5_us
print g_v3_us
print lvl_boot_v
print lvl_boot3_v
print lvl_bl1_v
print lvl_bl2_v
print pd_boost_max_v
print first_k_bl1
print rst_k_start
print rst_k_end
print rst_droop_mv
print ron_rst_end_ohm
rusage everything
.endc
.end
