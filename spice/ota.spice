* ota: two-stage fully differential Miller OTA for the amaquad integrators (IHP SG13G2, sg13_lv only)
*
* .subckt ota inp inn outp outn cmfb vbn vbp pd rst vdda vss
*   inp, inn   inputs, common mode vcmi (about 0.30 V): PMOS pair
*   outp, outn outputs, common mode vcm = vdda/2 set by the external SC CMFB through cmfb
*              sign: v(outp) - v(outn) = +A (v(inp) - v(inn))
*   cmfb       CM control input (nominal vbcm, an NMOS gate level); a rise of cmfb lowers the
*              first-stage load current, raises the first-stage outputs and so pulls the output
*              CM down (one inversion in the second stage, one in the load mirror: loop negative)
*   vbn, vbp   mirror gate lines from bias (NMOS 10 uA per 5u/2u; PMOS 10 uA per 8u/0.5u)
*   pd         1 = power-down (all internal gates to their off rail; bias parks vbn/vbp itself)
*   rst        1 = second stage parked (both output devices and their foot switches off,
*              outputs high-impedance), first stage, cascode bias and CM branch keep running;
*              in power-down (pd and rst both high) the output reset switches hold the outputs
*              at vcm and each parked NMOS leaks only through its off foot switch (R21)
*
* Topology: PMOS pair (bulk at its own source well) into cascoded NMOS loads; each load is
* half a fixed mirror of vbn and half a mirror of node y, whose diode current the cmfb device
* steers. Second stage NMOS common source with PMOS current-source loads, Miller capacitor with
* a series rppd nulling resistor from each first-stage output to its own output.
* Currents at tt: tail 80 uA, y branch 10 uA, cascode bias 5 uA, second stage 2 x 140 uA
* (nominal 375 uA; ota_block reads 431 uA at tt, the L=0.5u PMOS mirrors at more Vsd than
* their reference diode).
* Junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (upper estimate for multi-finger devices).
* Drawn in layout/ota.tcl (signoff/ota.toml): every bench with the OTA's layout key simulates the
* extraction, which carries the wiring and the Miller capacitors' bottom-plate capacitance, so this
* file holds no wire-load estimates (LVS matches it device for device).

.subckt ota inp inn outp outn cmfb vbn vbp pd rst vdda vss

* ---- park logic: park = rst OR pd (NOR + inverter, minimum devices, static CMOS) ----
xlp1 nor1  pd    vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2 parkb rst   nor1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln1 parkb pd    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2 parkb rst   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp3 park  parkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln3 park  parkb vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- first stage ----
* tail: 8 x the bias unit (8u/0.5u per 10 uA) = 80 uA; L=0.5u keeps the vbp line light
xm0  tail vbp  vdda vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=21.8p ad=21.8p ps=128.7u pd=128.7u
* input pair: weak inversion (gm/Id about 17) for gm per uA; L=1u for ro (first-stage gain
* about 100 with cascoded loads) and 120 um2 each for offset; four fingers of 30 um each, as drawn
* (layout/ota.tcl: dummy ABBA|ABBA dummy in one well); twelve of 10 um read 1.7 dB less gain
xm1  x1 inp  tail tail sg13_lv_pmos w=120u l=1u ng=4 as=40.8p ad=40.8p ps=240.7u pd=240.7u
xm2  x2 inn  tail tail sg13_lv_pmos w=120u l=1u ng=4 as=40.8p ad=40.8p ps=240.7u pd=240.7u
* NMOS cascodes: 40 uA in 10u/0.5u, moderate inversion, lift the load ro by gm*ro (about 20)
xm3c x1 vcas c1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xm4c x2 vcas c2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* loads: 20 uA fixed from vbn (2 x bias unit 5u/2u) + 20 uA from node y (4 x 2.5u/2u diode):
* a large y share keeps the cmfb excursion (= output CM error) small for a given mismatch
* between the PMOS tail and the NMOS mirrors (a 10 uA share left 50 mV of CM error at tt);
* L=2u for ro and for low offset contribution (gm/Id about 9, half the pair's)
xm3a c1 vbn vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xm3b c1 y   vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xm4a c2 vbn vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xm4b c2 y   vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ---- CM control branch: 10 uA into y; diode xm8 and cmfb device xm9 share it about 5/5 when
* cmfb = vbcm (bias makes vbcm with a diode of 2 uA/um at L=2u) ----
xm7  y    vbp  vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xm8  y    y    vss  vss  sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* xm9 2.25u, not the 2.5u of vbcm's density (R30): the loads (L=2u at only 0.14-0.23 V of
* drain) carry a few % less than their references, so the balance leaves xm9 about 4.5 uA; at
* 2.5u the output CM sat 3 to 19 mV below vcm, at 2.25u it sits from -5.8 mV (ff_hot) to
* +7.2 mV (ss_cold) of it (ota_block vocm_v, schematic, 2026-12-24)
xm9  y    cmfb vss  vss  sg13_lv_nmos w=2.25u l=2u ng=1 as=0.77p ad=0.77p ps=5.18u pd=5.18u

* ---- cascode gate: 5 uA into a long diode, vcas about Vgs(cascode) + 0.2 V ----
xm13 vcas vbp  vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm12 vcas vcas vss  vss  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- second stage: 140 uA per side ----
* NMOS common source: 24u/0.8u, gm/Id about 11 (gm about 1.5 mS for the non-dominant pole);
* L=0.8u rather than 0.5u buys 1.7 dB of gain for 1.4 deg of margin
xm5  outp x1 f5 vss sg13_lv_nmos w=24u l=0.8u ng=4 as=8.16p ad=8.16p ps=48.7u pd=48.7u
xm6  outn x2 f6 vss sg13_lv_nmos w=24u l=0.8u ng=4 as=8.16p ad=8.16p ps=48.7u pd=48.7u
* foot switches (R21): off while parked, so that in power-down the parked NMOS, with vcm on
* their drains through the output reset switches, leak through a stack of two off devices
* (0.33 uA each alone at ff_hot); 20u/0.13u drops about 5 mV at 170 uA with its gate at vdda
xm5f f5 parkb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u
xm6f f6 parkb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u
* PMOS loads: 14 x the bias unit = 140 uA; Vsd(sat) about 0.15 V leaves vcm + 0.3 V at 1.08 V
xm10 outp vbp2 vdda vdda sg13_lv_pmos w=112u l=0.5u ng=14 as=38.1p ad=38.1p ps=224.7u pd=224.7u
xm11 outn vbp2 vdda vdda sg13_lv_pmos w=112u l=0.5u ng=14 as=38.1p ad=38.1p ps=224.7u pd=224.7u

* ---- Miller compensation (R28): Cc 1.49 pF, bottom plate on the output side (z), top plate on
* the high-impedance first-stage output, with a series rppd of about 2.9 kOhm (11 squares), some
* 4/gm2: its left-half-plane zero sits near the output pole under the integrators' load (CA,
* C3 + C4 or C5, the CMFB, 1 pF out), which buys about 15 deg of margin; that margin is spent on a
* smaller Cc (2 pF before), so the closed-loop crossing is 35-51 MHz over the corners and the
* ff 1.08 V 85 C crossing (26 MHz before: a closed-loop time constant of 6.0-6.6 ns at ff_hot)
* with no more current. A larger rppd (12-13 squares) leaves a slow doublet at ss_cold, a
* smaller one rings at ff_hot (ota_block ts_ns, schematic, 2026-12-24) ----
xcc1 x1 z1 cap_cmim w=31.5u l=31.5u
xcc2 x2 z2 cap_cmim w=31.5u l=31.5u
xrz1 z1 outp vss rppd w=1u l=11u
xrz2 z2 outn vss rppd w=1u l=11u

* ---- park switches ----
* first-stage outputs to vss: second-stage NMOS off (tail current then flows in the switch)
xs1  x1 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2  x2 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second-stage PMOS gates: local line vbp2, passed from vbp by a long-channel transmission gate
* and pulled to vdda while parked. At release the gate (about 70 kOhm at tt) and the loads' 1 pF
* of gate capacitance ramp the second stage up over about 0.2 us, after the first stage and its
* CM branch are back, so the outputs do not jump towards vdda and drag the virtual grounds (R13);
* a fast gate dumped vbp2's charge onto the shared vbp line and starved every tail for a moment
xs3n vbp  parkb vbp2 vss  sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3p vbp  park  vbp2 vdda sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4  vbp2 parkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down only: y and vcas to vss (their PMOS feeds are off when bias parks vbp)
xs5  y    pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6  vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota
