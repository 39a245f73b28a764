* cmfb: switched-capacitor common-mode feedback for the amaquad OTAs (IHP SG13G2)
*
* .subckt cmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b rst rstb vdda vss
*   outp, outn  OTA outputs (sensed)
*   cmfb        control node to the OTA's cmfb pin: v(cmfb) = vbcm + (output CM - vcm) in
*               steady state; the OTA lowers its output CM when cmfb rises
*   vcm, vbcm   references: output CM target and the control level at balance
*   p1, p1b     phase 1: refresh caps to (vcm, vbcm)
*   p2, p2b     phase 2: refresh caps to (out, cmfb)
*   rst, rstb   rst = 1: cmfb tied to vbcm; with the outputs held at vcm by the integrator
*               switches the sense caps then hold vcm - vbcm, whatever the power-down before
* No static current (capacitors and switches only).
*
* Sense caps Cs = 2 units (280 fF) per side: CM sense gain 2(Cs+Cr)/(2(Cs+Cr) + Cg + OTA gate + parasitics)
* about 0.5 with the trim cap Cg; DM load per output Cs (+ Cr in phase 2). Refresh caps Cr = 1 unit (140 fF) per
* side: Cr/(Cs+Cr) = 1/3 of a CM error corrected per clock period.
* Bottom plates (MINUS) face the driven side (outputs, vcm); top plates (PLUS) the cmfb side.
* Bottom-plate parasitics: 10% of each capacitor to vss, drawn as cap_cmim of 1/10 the area.
* Switches: transmission gates 0.5u/1u at minimum length: they pass vcm (0.54-0.66 V), the
* outputs (vcm +- 0.3 V) and vbcm (about 0.4 V); R about 10 kOhm against 140-420 fF, well
* inside a 56 ns phase. Junction areas as=ad=W*0.34u, ps=pd=2*(W+0.34u).

.subckt cmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b rst rstb vdda vss

* ---- sense caps (2 units each), outputs to cmfb ----
xcs1a cmfb outp cap_cmim w=9.6u l=9.6u
xcs1b cmfb outp cap_cmim w=9.6u l=9.6u
xcs2a cmfb outn cap_cmim w=9.6u l=9.6u
xcs2b cmfb outn cap_cmim w=9.6u l=9.6u
* their bottom-plate parasitics (28 fF each side) load the outputs
xcp1  outp vss cap_cmim w=4.3u l=4.3u
xcp2  outn vss cap_cmim w=4.3u l=4.3u

* ---- refresh caps (1 unit each): bottom plate a, top plate b ----
xcr1  b1 a1 cap_cmim w=9.6u l=9.6u
xcr2  b2 a2 cap_cmim w=9.6u l=9.6u
xcq1  a1 vss cap_cmim w=3u l=3u
xcq2  a2 vss cap_cmim w=3u l=3u

* phase 1: a to vcm, b to vbcm
xn11 a1 p1 vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp11 a1 p1b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn12 b1 p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp12 b1 p1b vbcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn21 a2 p1 vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp21 a2 p1b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn22 b2 p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp22 b2 p1b vbcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2: a to its output, b to cmfb
xn13 a1 p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp13 a1 p2b outp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn14 b1 p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp14 b1 p2b cmfb vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn23 a2 p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp23 a2 p2b outn vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn24 b2 p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp24 b2 p2b cmfb vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- CM loop-gain trim: 6 units (840 fF) from cmfb to vss halve the CM sense gain (about
* 0.95 -> 0.5) and so the CM crossing; the DC balance (set by the refresh charge) is unchanged
* and the cmfb node is a DM null, so the DM load does not see it. Bottom plate on vss. ----
xcg   cmfb vss cap_cmim w=23.6u l=23.6u

* ---- reset: cmfb tied to vbcm ----
xnr  cmfb rst  vbcm vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr  cmfb rstb vbcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cmfb
