* integrators: the two integrators of the high-Q SC biquad, their switch network and reset switches.
* Parent cell: the decks .include it, and signoff supplies its leaf cells (ota, cmfb, tgate, caparray).
*
* Capacitors (140 fF cap_cmim units, one half; from python3 -m meas.capacitors, which reads them
* from spice/caparray.spice and derives f0, Q and gain from the charge equations of this phasing):
*   CA 37, CB 24, C1 7, C3 10, C4 5.1607 (4 units and one 1.1607-unit rectangle with the unit's
*   perimeter-to-area ratio within 0.1%, R22/R29), C5 13; CF 30 (fast mode only).
*   f0 = 499.97 kHz (-0.006%), Q = 4.999 (-0.03%), gain at 500 kHz +0.369 dB for a held input and
*   +0.035 dB for a continuous one (the tone, R20), residual zero at z = -0.938,
*   |v1| / |vo| at f0 = 0.955. Prototype Q 4.874 reads Q = 5.00 after the bilinear map.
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
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fast fastb pd vdda vss

* ---- OTAs and their common-mode feedback ---------------------------------------------------
xota1 g1n g1p v1p v1n cm1 vbn vbp pd rst vdda vss ota
xcmfb1 v1p v1n cm1 vcm vbcm p1 p1b p2 p2b rst rstb vdda vss cmfb
xota2 g2n g2p outp outn cm2 vbn vbp pd rst vdda vss ota
xcmfb2 outp outn cm2 vcm vbcm p1 p1b p2 p2b rst rstb vdda vss cmfb

* ---- the switched-capacitor network: array, switches, reset, estimated route -------------
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb fast fastb vdda vss scnet
.ends integrators

* scnet: the switched-capacitor network of both integrators: the unit array, its switches, the reset
* switches and the estimated route. A subcircuit of its own so that the stability and noise
* benches use this network itself, with the OTAs' loops broken outside it (R23).
*   g1p g1n g2p g2n  virtual grounds (OTA inputs)     v1p v1n outp outn  OTA outputs
.subckt scnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb fast fastb vdda vss

* ---- the unit array (top plate first on each pair) -----------------------------------------
xarr g1p v1p g1n v1n  g2p outp g2n outn  g1n inp g1p inn
+ c3pt c3pb c3nt c3nb  g2p v1p g2n v1n  c5pt c5pb c5nt c5nb  cfpt v1p cfnt v1n vss caparray

* ---- C5: vo into integrator 1 -------------------------------------------------------------
* bottom-plate switches pass vo or vcm (mid-rail): two units, for R C <= 1 ns with 1.12 pF at tt
xs5pb1 c5pb outp p2d p2db vdda vss tgate m=2
xs5pb2 c5pb vcm p1d p1db vdda vss tgate m=2
xs5nb1 c5nb outn p2d p2db vdda vss tgate m=2
xs5nb2 c5nb vcm p1d p1db vdda vss tgate m=2
* top-plate switches pass vcmi (0.3 V), where the NMOS has 0.3 V or more of overdrive: one unit
xs5pt1 c5pt vcmi p2 p2b vdda vss tgate m=1
xs5pt2 c5pt g1p p1 p1b vdda vss tgate m=1
xs5nt1 c5nt vcmi p2 p2b vdda vss tgate m=1
xs5nt2 c5nt g1n p1 p1b vdda vss tgate m=1

* ---- C3: v1 into integrator 2 (crossed) ---------------------------------------------------
xs3pb1 c3pb v1p p1d p1db vdda vss tgate m=2
xs3pb2 c3pb vcm p2d p2db vdda vss tgate m=2
xs3nb1 c3nb v1n p1d p1db vdda vss tgate m=2
xs3nb2 c3nb vcm p2d p2db vdda vss tgate m=2
xs3pt1 c3pt vcmi p1 p1b vdda vss tgate m=1
xs3pt2 c3pt g2n p2 p2b vdda vss tgate m=1
xs3nt1 c3nt vcmi p1 p1b vdda vss tgate m=1
xs3nt2 c3nt g2p p2 p2b vdda vss tgate m=1

* ---- CF: fast settling (R16), in parallel with C4 while fast is high ----------------------
* The switch sits on the virtual-ground side, at vcmi, where it is strong; CF's free plate then
* only follows v1 through CF and injects nothing. Its charge at the opening is common mode.
xsfp cfpt g2p fast fastb vdda vss tgate m=1
xsfn cfnt g2n fast fastb vdda vss tgate m=1
xrfp cfpt vcmi rst rstb vdda vss tgate m=1
xrfn cfnt vcmi rst rstb vdda vss tgate m=1

* ---- reset: virtual grounds to vcmi, outputs to vcm (R13) ---------------------------------
xr1gp g1p vcmi rst rstb vdda vss tgate m=1
xr1gn g1n vcmi rst rstb vdda vss tgate m=1
xr2gp g2p vcmi rst rstb vdda vss tgate m=1
xr2gn g2n vcmi rst rstb vdda vss tgate m=1
xr1op v1p vcm rst rstb vdda vss tgate m=1
xr1on v1n vcm rst rstb vdda vss tgate m=1
xr2op outp vcm rst rstb vdda vss tgate m=1
xr2on outn vcm rst rstb vdda vss tgate m=1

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
