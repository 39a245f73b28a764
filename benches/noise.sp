* noise: an estimate of the output noise of amaquad in 100 kHz centred on f0 = 500 kHz (stretch
* row noise). It is an estimate, not a simulation of the clocked filter: ngspice has no periodic
* noise analysis, so the two parts below are computed apart, each from the frozen network, and added
* in rms by meas/noise.py (the bench's post step). signoff supplies the cells (ota, cmfb, bias,
* bootsw, boostline, caparray), the models, the temperature and {vdd}.
*
* The network: two copies of the frozen filter (subckt noisenet around spice/integrators.spice's scnet
* itself, R23, as in benches/stability.sp), xa in phase 1 and xb in phase 2.
*
* (a) OTAs, in band. .noise on each OTA in its loop: xa for OTA1, xb for OTA2. A 0 V source in series
*     with the OTA's inp pin is the .noise input, so inoise is the differential noise of everything in
*     that frozen copy (OTA, bias, on switches, input and vcm resistors) referred to that OTA's input;
*     the bench's DC paths are noiseless (noisy=0). This deck integrates it over 450-550 kHz (vi1,
*     vi2); meas/noise.py takes each to the output by the filter's gain from that OTA's input at f0
*     (G1, G2: the active-RC analogue of the charge equations, from the capacitors of the array that
*     the run simulated; its header gives the equations).
* (b) Sampled noise. Across each switched capacitor (C5, C3; C1 and C4 are unswitched) the frozen
*     network holds a noise voltage: the on switches' thermal noise and the OTAs' wideband noise,
*     which the opening switches freeze on the capacitor at the end of the phase (for a lone switch,
*     kT/C: tests/cases/ktc_switch.sp). For each capacitor and phase the deck writes the spectrum
*     of the differential plate voltage, top minus bottom, p half minus n half (noiseless VCVS
*     below): the combination that moves the differential output, in which the common-mode noise of
*     vcm, vcmi and the CMFBs cancels (each half's own plate voltage carries several times more,
*     mostly common mode; those spectra are written too, for the record):
*       phase 1 (xa): C5's transfer (c5t: top at g1, bottom at vcm) and C3's sample (c3s: v1);
*       phase 2 (xb): C5's sample (c5s: vo) and C3's transfer (c3t: top at g2, bottom at vcm);
*     and, in each phase, the spectrum of the difference of the two (p1x, p2x), which gives their
*     cross density: both are frozen at the same instant from the same OTA's noise. meas/noise.py
*     folds each spectrum at fs (its aliases k fs -+ f, k >= 1, up to 100 GHz; checked against
*     1 THz, where the sweep ends) and takes the two correlated pairs through the charge equations
*     to the output; its header gives both steps. The term k = 0, the in-band noise, is part (a)'s,
*     so nothing is counted twice; meas/noise.py prints it through the charge equations as a
*     cross-check of (a). It also prints the variance frozen on each plate (1 kHz to 100 GHz) and
*     the white-sequence form of (b) for comparison; the sweep starts at 100 Hz so that the
*     variances' low end can be looked at a decade lower.
* Files in the run folder: noise.txt (temp_c, vi1_uvrms, vi2_uvrms as name = value lines) and
* noise_NAME.txt (wrdata: frequency, density in V/rtHz) for NAME in c5t c3s p1x c5s c3t p2x and each
* half's c5t_p c5t_n c3s_p c3s_n c5s_p c5s_n c3t_p c3t_n.
* Figures printed here: temp_c, g_b3_us, g_b5_us, vi1_uvrms, vi2_uvrms (input-referred rms in the
* band), en1_nv, en2_nv (their densities at 500 kHz, nV/rtHz); meas/noise.py prints the rest (its
* header lists them), vn_uvrms among them.
* KLU breaks .noise: the Sparse solver is selected below.
.option sparse
* Bench-only, as in benches/stability.sp: 1 TOhm from every node to ground gives the boost cells'
* capacitor-only nodes a DC level (the operating point failed at ss_cold without it, 2026-12-24);
* its noise current, 0.1 fA/rtHz, is negligible against every node's impedance here.
.option rshunt=1e12

.include ../spice/integrators.spice
* the boosted gates' levels over their channel at each corner (benches/switch.sp, lvl_boot_v and
* lvl_bl1_v, schematic, 2026-12-24): ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V
.param lvlb = {vdd < 1.14 ? 0.7565 : (vdd < 1.26 ? 0.8029 : 0.8409)}
.param lvll = {vdd < 1.14 ? 0.7216 : (vdd < 1.26 ? 0.7674 : 0.8010)}

.subckt noisenet g1x g1n g2x g2n v1p v1n outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdda vbench
* ---- references: iref from a kit PMOS mirror on the bench's supply, the bias cell, vcm ----
iset mref 0 10u
xmr1 mref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 iref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias iref vdda vbn vbp vbcm vcmi vdda 0 bias
vcms vcms 0 {vdd/2}
xrvcm vcms vcm 0 rppd w=2u l=3.6u
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
* inputs: 200 ohm a side from a source at vcm (AC ground)
vsi vsi 0 {vdd/2}
xrinp vsi inp 0 rppd w=2u l=1.28u
xrinn vsi inn 0 rppd w=2u l=1.28u
* output loads: the next stage, 1 pF of cap_cmim a side
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u

* ---- OTAs (pd = rst = 0; inp on its own pin, g1x or g2x, for the series noise source) and
* CMFBs (held in phase 2, rst = 0) ----
xota1 g1x g1p v1p v1n cm1 vbn vbp 0 0 vdda 0 ota
xcmfb1 v1p v1n cm1 vcm vbcm 0 vdda vdda 0 0 vdda vdda 0 cmfb
xota2 g2x g2p outp outn cm2 vbn vbp 0 0 vdda 0 ota
xcmfb2 outp outn cm2 vcm vbcm 0 vdda vdda 0 0 vdda vdda 0 cmfb

* ---- the switched-capacitor network itself (spice/integrators.spice, subckt scnet; R23): phases
* as the bench's pins give them, reset and fast low ----
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1d p1db p2 p2d p2db
+ 0 vdda 0 0 vdda 0 g5p g5n g3p g3n bl1 bl2 blr scnet

* ---- bench-only DC paths (described in benches/stability.sp), noiseless ----
rg1p g1p vcmi 100meg noisy=0
rg1n g1n vcmi 100meg noisy=0
rg2p g2p vcmi 100meg noisy=0
rg2n g2n vcmi 100meg noisy=0
* CA: g1p to v1p, g1n to v1n; CB: g2p to outp, g2n to outn
el1p l1p 0 vol='v(v1p) - v(vcm) + v(vcmi)'
el1n l1n 0 vol='v(v1n) - v(vcm) + v(vcmi)'
el2p l2p 0 vol='v(outp) - v(vcm) + v(vcmi)'
el2n l2n 0 vol='v(outn) - v(vcm) + v(vcmi)'
rf1p g1p l1p 100meg noisy=0
rf1n g1n l1n 100meg noisy=0
rf2p g2p l2p 100meg noisy=0
rf2n g2n l2n 100meg noisy=0
ecr1 cr1 0 vol='(v(v1p)+v(v1n))/2 + v(vbcm) - v(vcm)'
ecr2 cr2 0 vol='(v(outp)+v(outn))/2 + v(vbcm) - v(vcm)'
rcr1 cr1 cm1 10meg noisy=0
rcr2 cr2 cm2 10meg noisy=0
* boosted gates (R27): .op sees the boost capacitors open, so each boosted gate gets a bench-only
* DC path to the level that benches/switch.sp measures at its corner (gate minus channel at va = 0:
* lvlb for a bootsw, lvll for a vcm line), through 1 MOhm; the source follows the switch's channel
* (the OTA output, or vcm), as the bootstrap does, and sits at 0 while the gate's phase is low. With
* about 0.1 pF on each gate node the corner is near 1.6 MHz, below every crossing; leakage of the
* off devices on the node moves it by a few mV at ff_hot. Noiseless.
eg5p lg5p 0 vol='v(p2d) > v(vdda)/2 ? v(outp) + lvlb : 0'
eg5n lg5n 0 vol='v(p2d) > v(vdda)/2 ? v(outn) + lvlb : 0'
eg3p lg3p 0 vol='v(p1d) > v(vdda)/2 ? v(v1p) + lvlb : 0'
eg3n lg3n 0 vol='v(p1d) > v(vdda)/2 ? v(v1n) + lvlb : 0'
ebl1 lbl1 0 vol='v(p1d) > v(vdda)/2 ? v(vcm) + lvll : 0'
ebl2 lbl2 0 vol='v(p2d) > v(vdda)/2 ? v(vcm) + lvll : 0'
rg5p g5p lg5p 1meg noisy=0
rg5n g5n lg5n 1meg noisy=0
rg3p g3p lg3p 1meg noisy=0
rg3n g3n lg3n 1meg noisy=0
rbl1 bl1 lbl1 1meg noisy=0
rbl2 bl2 lbl2 1meg noisy=0
.ends noisenet

vdd vdda 0 {vdd}
vbench vbench 0 {vdd}
* the corner's temperature, for kT/C (a measurement node only)
btk tk 0 v=temper

* xa: phase 1, noise source vna in series with OTA1's inp pin
xa a_g1x a_g1n a_g2 a_g2 a_v1p a_v1n a_vop a_von
+ vdda 0 vdda 0 0 vdda 0 vdda vdda vbench noisenet
vna a_g1x a_g1n dc 0 ac 0
* xb: phase 2, noise source vnb in series with OTA2's inp pin
xb b_g1 b_g1 b_g2x b_g2n b_v1p b_v1n b_vop b_von
+ 0 vdda 0 vdda vdda 0 vdda 0 vdda vbench noisenet
vnb b_g2x b_g2n dc 0 ac 0

* (b) differential plate voltages of the switched capacitors: (top - bottom) of the p half minus
* (top - bottom) of the n half, as two linear VCVS in series (noiseless, no load on the network)
ea5p a5h 0 xa.xnet.c5pt xa.xnet.c5pb 1
ea5n a5d a5h xa.xnet.c5nb xa.xnet.c5nt 1
ea3p a3h 0 xa.xnet.c3pt xa.xnet.c3pb 1
ea3n a3d a3h xa.xnet.c3nb xa.xnet.c3nt 1
eb5p b5h 0 xb.xnet.c5pt xb.xnet.c5pb 1
eb5n b5d b5h xb.xnet.c5nb xb.xnet.c5nt 1
eb3p b3h 0 xb.xnet.c3pt xb.xnet.c3pb 1
eb3n b3d b3h xb.xnet.c3nb xb.xnet.c3nt 1

.control
set num_threads=1
op
let temp_c = v(tk)
echo "temp_c = $&temp_c"
echo "temp_c = $&temp_c" > noise.txt
* switch conductance at the operating point (R27, as benches/stability.sp)
let g_b3_us = 1e6*@n.xa.xnet.xb3p.xms.nsg13_lv_nmos[gds]
let g_b5_us = 1e6*@n.xb.xnet.xb5p.xms.nsg13_lv_nmos[gds]
echo "g_b3_us = $&g_b3_us"
echo "g_b5_us = $&g_b5_us"
* (a) OTA1 in phase 1, OTA2 in phase 2: input-referred noise over 450-550 kHz (21 points)
noise v(a_v1p,a_v1n) vna lin 21 450k 550k
noise v(b_vop,b_von) vnb lin 21 450k 550k
* the lines below all work in the last noise plot
let vi1 = noise2.inoise_total
let vi2 = noise4.inoise_total
let en1 = noise1.inoise_spectrum[10]
let en2 = noise3.inoise_spectrum[10]
let f1c = noise1.frequency[10]
let f2c = noise3.frequency[10]
if (abs(f1c - 500e3) > 1) or (abs(f2c - 500e3) > 1)
  echo "ERROR: the density is not read at 500 kHz"
  quit 1
end
let vi1_uvrms = 1e6*vi1
let vi2_uvrms = 1e6*vi2
let en1_nv = 1e9*en1
let en2_nv = 1e9*en2
echo "vi1_uvrms = $&vi1_uvrms"
echo "vi2_uvrms = $&vi2_uvrms"
echo "en1_nv = $&en1_nv"
echo "en2_nv = $&en2_nv"
echo "vi1_uvrms = $&vi1_uvrms" >> noise.txt
echo "vi2_uvrms = $&vi2_uvrms" >> noise.txt
* (b) each spectrum from 100 Hz to 1 THz, 50 points a decade, written from its own plot
* (after .noise the current plot is the integrated one; the spectrum is the one before it)
noise v(a5d) vna dec 50 100 1t
setplot previous
wrdata noise_c5t.txt onoise_spectrum
noise v(a3d) vna dec 50 100 1t
setplot previous
wrdata noise_c3s.txt onoise_spectrum
noise v(a5d,a3d) vna dec 50 100 1t
setplot previous
wrdata noise_p1x.txt onoise_spectrum
noise v(b5d) vnb dec 50 100 1t
setplot previous
wrdata noise_c5s.txt onoise_spectrum
noise v(b3d) vnb dec 50 100 1t
setplot previous
wrdata noise_c3t.txt onoise_spectrum
noise v(b5d,b3d) vnb dec 50 100 1t
setplot previous
wrdata noise_p2x.txt onoise_spectrum
* each half's own plate voltage (for the record; not used in vn_uvrms)
noise v(xa.xnet.c5pt,xa.xnet.c5pb) vna dec 50 100 1t
setplot previous
wrdata noise_c5t_p.txt onoise_spectrum
noise v(xa.xnet.c5nt,xa.xnet.c5nb) vna dec 50 100 1t
setplot previous
wrdata noise_c5t_n.txt onoise_spectrum
noise v(xa.xnet.c3pt,xa.xnet.c3pb) vna dec 50 100 1t
setplot previous
wrdata noise_c3s_p.txt onoise_spectrum
noise v(xa.xnet.c3nt,xa.xnet.c3nb) vna dec 50 100 1t
setplot previous
wrdata noise_c3s_n.txt onoise_spectrum
noise v(xb.xnet.c5pt,xb.xnet.c5pb) vnb dec 50 100 1t
setplot previous
wrdata noise_c5s_p.txt onoise_spectrum
noise v(xb.xnet.c5nt,xb.xnet.c5nb) vnb dec 50 100 1t
setplot previous
wrdata noise_c5s_n.txt onoise_spectrum
noise v(xb.xnet.c3pt,xb.xnet.c3pb) vnb dec 50 100 1t
setplot previous
wrdata noise_c3t_p.txt onoise_spectrum
noise v(xb.xnet.c3nt,xb.xnet.c3nb) vnb dec 50 100 1t
setplot previous
wrdata noise_c3t_n.txt onoise_spectrum
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
