* integrators: the two integrators of the high-Q SC biquad, their switch network and reset switches.
* Parent cell: the decks .include it, and signoff supplies its leaf cells (ota, cmfb, bootsw, boostline, caparray).
*
* Capacitors (140 fF cap_cmim units, one half; from python3 -m meas.capacitors, which reads them
* from spice/caparray.spice and derives f0, Q and gain from the charge equations of this phasing):
*   CA 37, CB 24, C1 7, C3 10.0394 (9 units and one 1.0394-unit rectangle), C4 5.1358 (4 units and
*   one 1.1358-unit rectangle), each rectangle with the unit's perimeter-to-area ratio within 0.1%
*   (R22/R29), C5 13; CF 30 (fast mode only). Plate to plate: f0 = 500.92 kHz, Q = 5.033, gain at
*   500 kHz +0.444 dB held and +0.111 dB for a continuous input (the tone, R20), residual zero at
*   z = -0.955, |v1| / |vo| at f0 = 0.951. Prototype Q 4.874 reads Q = 5.00 after the bilinear map.
*   The set is centred on the macro, not on the plates (R32): the drawn array's couplings (its
*   bench's network, every coupling joined as xarr joins the pins: f0 500.28 kHz, Q 5.018) and the
*   OTAs take the impulse to f0 499.28 kHz and Q 4.970 at tt (`signoff sim signoff/amaquad.toml
*   impulse --corner tt --samples 0`, schematic cells with the extracted array, 2026-12-24).
*   Fast mode (CF in parallel with C4): Q = 0.63, ring time constant 0.35 us.
*   Noise that follows (architecture: about 10 kT/C_int of each integrator in the 100 kHz band):
*   CA 5.17 pF and CB 3.36 pF per half give about 143 uVrms at 27 C (168 before, with 3.22 and 2.66 pF).

* Phasing (p1 high while clk is high; p1d, p2d the delayed phases for bottom-plate sampling):
*   C5 samples vo in phase 2 (bottom to vo on p2d, top to vcmi on p2) and dumps into integrator 1
*      in phase 1 (bottom to vcm on p1d, top to the virtual ground on p1): non-inverting, same side.
*   C3 samples v1 in phase 1 and dumps into integrator 2 in phase 2: inverting, crossed halves.
*   C1 (vin to integrator 1, crossed: non-inverting) and C4 (v1 to integrator 2, same side:
*      inverting) are unswitched. CF joins C4 through a switch while fast is high.
*   The output is read at the end of phase 1 (clk falling).
* Virtual grounds: g1p is OTA1's inn, whose feedback CA comes from v1p (likewise g1n, g2p, g2n).
*
* Reset (rst high; R13): every virtual-ground plate goes to vcmi and every output plate to vcm, so
* CA and CB start with vcm - vcmi across them and no differential charge, and both OTAs start at
* their designed input common mode. CA and CB are not shorted. The OTAs, open-loop with both inputs
* at vcmi, park their second stage while rst is high (ota's rst pin), so the reset switches on the
* outputs carry no current. CF's free plate goes to vcmi too, so reset clears it with the rest.
* Of the two ways the architecture allows, this is the parked second stage: with it the outputs stay
* within 3.5 mV of vdda/2 in reset (wakeup bench, tt, 2026-12-24, schematic). At release the OTA's load
* gate line ramps up through a long-channel switch (spice/ota.spice), so the output common mode moves
* by 0.07 V, not 0.35 V; the virtual grounds are still 16 and 23 mV off at ready (doc/failures.md).
*
* Parasitics: the drawn array's come from its extracted netlist; the estimated route outside it
* (cap_cmim to vss, as the kit has no plain capacitor) is at the end of scnet.
.subckt integrators inp inn outp outn v1p v1n vcm vcmi vbn vbp vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fast pd vdda vss

* ---- OTAs and their common-mode feedback ---------------------------------------------------
xota1 g1n g1p v1p v1n cm1 vbn vbp pd rst vdda vss ota
xcmfb1 v1p v1n cm1 vcm vbcm p1 p1b p2 p2b rst rstb vdda vss cmfb
xota2 g2n g2p outp outn cm2 vbn vbp pd rst vdda vss ota
xcmfb2 outp outn cm2 vcm vbcm p1 p1b p2 p2b rst rstb vdda vss cmfb

* ---- the switched-capacitor network: array, switches, reset, estimated route -------------
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1d p1db p2 p2d p2db
+ rst rstb fast pd vdda vss g5p g5n g3p g3n bl1 bl2 blr scnet
.ends integrators

* scnet: the switched-capacitor network of both integrators: the unit array, its switches, the reset
* switches and the estimated route. A subcircuit of its own so that the stability and noise
* benches use this network itself, with the OTAs' loops broken outside it (R23).
*   g1p g1n g2p g2n  virtual grounds (OTA inputs)     v1p v1n outp outn  OTA outputs
*   rst (rst_int), rstb, pd (1 = power-down: bias_en inverted), fast
*   g5p g5n g3p g3n bl1 bl2 blr  boosted gate nodes, ports only so that the AC benches can give each
*                    a bench-only DC path (R27); nothing outside connects to them in the macro
*
* Switches (R19, R25; spice/bootsw.spice, spice/boostline.spice; figures from benches/switch.sp):
* - every switch that passes an OTA output (C5 bottom to vo on p2d, C3 bottom to v1 on p1d) is a
*   bootsw: a 10u NMOS whose gate its own capacitor holds 0.61-0.72 vdda above that output;
* - every switch whose fixed side is vcm (C5 bottom on p1d, C3 bottom on p2d, the four output reset
*   switches) is an NMOS on a boosted line shared per phase (bl1 on p1d, bl2 on p2d, blr while
*   rst_int and bias_en are high), at vcm + 0.61-0.67 vdda, in an isolated p-well tied to vcm
*   (the kit's isolbox device: isosub = the p-well, NWell = vdda, bn = vss), so no gate is more
*   than k vdda over its bulk; a bulk at vss would see vcm + k vdda. Each well is modelled by its
*   junction capacitance to the NWell ring (vdda), as cap_cmim, leaving out the isolbox's reverse
*   leakage (pA): with the kit's isolbox diodes one of the 20 mismatch impulses stopped with
*   'timestep too small' in the dinner diode of xw5v, 11.3 us in (clean-clone run, 2026-12-24), as
*   bootsw's wells had before. Area (w - 2.1) (l - 2.1) um at 0.97 fF/um2 and 2 (w + l) - 8.4 um
*   of edge at 0.44 fF/um: 60 fF for a 12 x 7 um well, 74 fF for 10 x 10 um;
* - the switches at vcmi (0.3 V: top plates, virtual-ground reset, CF) are NMOS only: gate vdda,
*   0.48 V or more over the channel, body 0.3 V;
* - R C of each path (the larger of its two phases, over vcm +- 0.3 V; `signoff sim
*   signoff/amaquad.toml switch --corner C --samples 0`, extracted array, 2026-12-24): C5 (1.82 pF)
*   0.81 ns at ss_cold, 0.46 at tt, 0.37 at ff_hot; C3 (1.40 pF) 0.63, 0.35, 0.28 ns. The first cut
*   had 6.3 kOhm (m=2 tgate) on the bottom plate alone at ss_cold, about 11 ns.
* - R18: no instance of a project subcircuit carries m=; tgate is no longer used.
* - R25, cost: 102 transistors here against the first cut's 56 (28 tgates): 16 NMOS-only vcmi
*   switches, 8 NMOS on boosted lines, 4 bootsw (36), 3 boostline (24), 12 holders and the rst
*   line's nor2 and inverter (6); fast lost its complement. The tt impulse took 609 CPU-s alone
*   (59,358 timepoints) against 449 with the tgates on the same bench (benches/impulse.sp header):
*   over the 360 CPU-s budget, as the tgate network already was with the extracted array. Not tried
*   yet: the clock generator's complement paths (p1db, p2db now only drive the cells' pull-downs,
*   p1b, p2b only the CMFBs' PMOS) as single inverters (about 24 devices less).
* Power-down and reset (R26, R21): plain 1u NMOS with their gate on rst (high in power-down and
* reset, where no clock runs before bias_en) hold the C3 and C5 bottom plates at vcm, their top
* plates at vcmi (parked at vss in power-down) and the four outputs at vcm. So no boosted switch
* closes across more than the signal swing when the clock starts, whatever the plates held before,
* and the boosted rst line (which needs bias_en: it is boosted once, when bias_en rises with
* rst_int high) only has to hold the outputs over the 0.75 us of reset.
.subckt scnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1d p1db p2 p2d p2db
+ rst rstb fast pd vdda vss g5p g5n g3p g3n bl1 bl2 blr

* ---- the unit array (top plate first on each pair) -----------------------------------------
xarr g1p v1p g1n v1n  g2p outp g2n outn  g1n inp g1p inn
+ c3pt c3pb c3nt c3nb  g2p v1p g2n v1n  c5pt c5pb c5nt c5nb  cfpt v1p cfnt v1n vss caparray

* ---- boosted lines: C5's vcm side on p1d, C3's on p2d, the output reset on rst and bias_en ----
xbl1 vcm bl1 p1d p1db vdda vss boostline
xbl2 vcm bl2 p2d p2db vdda vss boostline
* rck = rst_int and bias_en = nor(rstb, pd); rckb its complement (kit cells on vdda)
xrck rck rstb pd vdda vss sg13g2_nor2_1
xrckb rckb rck vdda vss sg13g2_inv_1
xblr vcm blr rck rckb vdda vss boostline

* ---- C5: vo into integrator 1 -------------------------------------------------------------
* bottom plate to vo on p2d: bootstrapped
xb5p outp c5pb p2d p2db g5p vdda vss bootsw
xb5n outn c5nb p2d p2db g5n vdda vss bootsw
* bottom plate to vcm on p1d: 10u NMOS on bl1, in an isolated p-well tied to vcm (both halves)
xs5pv c5pb bl1 vcm vcm sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs5nv c5nb bl1 vcm vcm sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xw5v vcm vdda cap_cmim w=6.3u l=6.3u
* top plate to vcmi on p2 and to the virtual ground on p1: 10u NMOS, gate vdda over 0.3 V
xs5pt1 c5pt p2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs5pt2 c5pt p1 g1p vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs5nt1 c5nt p2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs5nt2 c5nt p1 g1n vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- C3: v1 into integrator 2 (crossed) ---------------------------------------------------
xb3p v1p c3pb p1d p1db g3p vdda vss bootsw
xb3n v1n c3nb p1d p1db g3n vdda vss bootsw
xs3pv c3pb bl2 vcm vcm sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs3nv c3nb bl2 vcm vcm sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xw3v vcm vdda cap_cmim w=6.3u l=6.3u
xs3pt1 c3pt p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs3pt2 c3pt p2 g2n vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs3nt1 c3nt p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs3nt2 c3nt p2 g2p vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- CF: fast settling (R16), in parallel with C4 while fast is high ----------------------
* The switch sits on the virtual-ground side, at vcmi (NMOS only, 5u); CF's free plate then only
* follows v1 through CF and injects nothing. Its charge at the opening is common mode.
xsfp cfpt fast g2p vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsfn cfnt fast g2n vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrfp cfpt rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrfn cfnt rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- reset: virtual grounds to vcmi (NMOS only, 5u), outputs to vcm (R13) ------------------
xr1gp g1p rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1gn g1n rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2gp g2p rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2gn g2n rst vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* outputs: 4u NMOS on the boosted rst line (about 0.5 kOhm at ss_cold), one isolated p-well at vcm
xr1op v1p blr vcm vcm sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1on v1n blr vcm vcm sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2op outp blr vcm vcm sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2on outn blr vcm vcm sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwrv vcm vdda cap_cmim w=7.0u l=7.0u

* ---- power-down and reset holders (R26): plain 1u NMOS, gate rst ---------------------------
xh5pb c5pb rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh5nb c5nb rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3pb c3pb rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3nb c3nb rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh5pt c5pt rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh5nt c5nt rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3pt c3pt rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3nt c3nt rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the outputs in power-down, where the boosted rst line is off (no bias_en, no clock)
xh1op v1p rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1on v1n rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2op outp rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2on outn rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- estimated route outside the array -----------------------------------------------------
* The array's own plate and wiring capacitance comes from its extracted netlist (signoff/amaquad.toml
* gives caparray's layout); what stays is route between the array's ports and the OTAs and switches.
* v1 and vo: 20 fF of route from each OTA to the array; vo 10 fF more to the pin
xpv1p v1p vss cap_cmim w=3.6u l=3.6u
xpv1n v1n vss cap_cmim w=3.6u l=3.6u
xpvop outp vss cap_cmim w=4.4u l=4.4u
xpvon outn vss cap_cmim w=4.4u l=4.4u
* virtual grounds: 10 fF of route each
xpg1p g1p vss cap_cmim w=2.5u l=2.5u
xpg1n g1n vss cap_cmim w=2.5u l=2.5u
xpg2p g2p vss cap_cmim w=2.5u l=2.5u
xpg2n g2n vss cap_cmim w=2.5u l=2.5u
* switched plates and CF's free plate: 8 fF of switch wiring each
xpc5pb c5pb vss cap_cmim w=2.3u l=2.3u
xpc5nb c5nb vss cap_cmim w=2.3u l=2.3u
xpc3pb c3pb vss cap_cmim w=2.3u l=2.3u
xpc3nb c3nb vss cap_cmim w=2.3u l=2.3u
xpc5pt c5pt vss cap_cmim w=2.3u l=2.3u
xpc5nt c5nt vss cap_cmim w=2.3u l=2.3u
xpc3pt c3pt vss cap_cmim w=2.3u l=2.3u
xpc3nt c3nt vss cap_cmim w=2.3u l=2.3u
xpcfpt cfpt vss cap_cmim w=2.3u l=2.3u
xpcfnt cfnt vss cap_cmim w=2.3u l=2.3u
.ends scnet
