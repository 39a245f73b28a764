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
* The deck writes switch.txt (the nodes and each measured device's gds, one row a time point);
* meas/switch.py reads each device at mid-phase of the second period of each step from its table
* of switches and prints the figures (ron_*, rc_*, k_*, g_*, lvl_*, pd_boost_max_v, first_k_bl1,
* rst_*, ron_rst_end_ohm; their meanings are in its header).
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
* the column order is meas/switch.py's NODES and DEVICES
wrdata switch.txt v(vdda) v(vcm) v(outp) v(outn) v(v1p) v(v1n) v(g5p) v(g5n) v(g3p) v(g3n) v(bl1) v(bl2) v(blr) v(p1d) v(p2d)
+ @n.xnet.xb3p.xms.nsg13_lv_nmos[gds] @n.xnet.xb3n.xms.nsg13_lv_nmos[gds] @n.xnet.xs5pv.nsg13_lv_nmos[gds] @n.xnet.xs5nv.nsg13_lv_nmos[gds] @n.xnet.xs5pt2.nsg13_lv_nmos[gds] @n.xnet.xs3pt1.nsg13_lv_nmos[gds] @n.xnet.xb5p.xms.nsg13_lv_nmos[gds] @n.xnet.xb5n.xms.nsg13_lv_nmos[gds] @n.xnet.xs3pv.nsg13_lv_nmos[gds] @n.xnet.xs3nv.nsg13_lv_nmos[gds] @n.xnet.xs5pt1.nsg13_lv_nmos[gds] @n.xnet.xs3pt2.nsg13_lv_nmos[gds] @n.xnet.xr2op.nsg13_lv_nmos[gds]
rusage everything
.endc
.end
