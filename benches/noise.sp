* noise: an estimate of the output noise of amaquad in 100 kHz centred on f0 = 500 kHz (stretch
* row noise). It is an estimate, not a simulation of the clocked filter: ngspice has no periodic
* noise analysis, so the two parts below are computed apart and added in rms. signoff supplies the
* cells (ota, cmfb, bias, tgate, caparray), the models, the temperature and {vdd}.
*
* (a) OTAs. .noise on each OTA in its loop, frozen in one phase as in benches/stability.sp (same
*     network, subckt noisenet around spice/integrators.spice's scnet itself, R23): xa in phase 1
*     for OTA1, xb in phase 2 for OTA2. A 0 V source in series with the OTA's inp pin is the
*     .noise input, so inoise is the differential noise of everything in that frozen copy (OTA,
*     bias, on switches, input and vcm resistors) referred to that OTA's input; the bench's DC paths
*     are noiseless (noisy=0). inoise_total over 450-550 kHz is then taken to the output by the
*     filter's gain from that OTA's input at f0, from the capacitor ratios of the integrators'
*     header (CA 37, CB 24, C1 7, C3 10, C4 5.1607, C5 13 units). With f << fs the charge equations read as
*     an active-RC analogue (T = 1/fs, a = C5/(CA T), b = C3/(CB T), k1 = C1/CA, k4 = C4/CB):
*       v1 = (a/s) vo + (1 + k1 + a/s) vn1          (OTA1's input noise vn1 on its virtual ground)
*       vo = -(k4 + b/s) v1 + (1 + k4 + b/s) vn2    (OTA2's vn2 likewise)
*     so with D = s^2 + a k4 s + a b (w0^2 = a b, w0/Q = a k4), at s = j w0:
*       G1 = |vo/vn1| = |k4 s + b| |(1 + k1) s + a| / (a k4 w0)   (8.7)
*       G2 = |vo/vn2| = |(1 + k4) s^2 + b s| / (a k4 w0)          (8.5)
*     The same analogue gives 1.02 from the input (header: 0 dB) and w0 2.6% below 500 kHz (the
*     bilinear warping it leaves out). Taking the peak gain over the whole band overstates it: for
*     a resonance of this Q the band average of |H|^2 is about 0.8 of the peak. Not counted: the OTAs'
*     wideband noise that C3 and C5 sample and fold into the band.
* (b) kT/C: the sampled noise of the switched capacitors, about 10 kT/C_int in the band for each
*     integrator (architecture: 100 kHz of the 4 MHz Nyquist band, both phases, both halves),
*     with C_int = CA and CB at their nominal 139.8 fF a unit (not the corner's capacitance) and T
*     the corner's temperature (read from a B-source on temper).
* Figures: vn_uvrms = sqrt(vn_ota^2 + vn_ktc^2); vn_ota_uvrms = sqrt((G1 vi1)^2 + (G2 vi2)^2),
* vn_ktc_uvrms; vi1_uvrms, vi2_uvrms (input-referred rms in the band), en1_nv, en2_nv (their
* densities at 500 kHz, nV/rtHz), g1_ota, g2_ota, temp_c.
* KLU breaks .noise: the Sparse solver is selected below.
.option sparse

.include ../spice/integrators.spice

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
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ 0 vdda 0 vdda vdda 0 scnet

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

.control
set num_threads=1
op
let temp_c = v(tk)
echo "temp_c = $&temp_c"
* (a) OTA1 in phase 1, OTA2 in phase 2: input-referred noise over 450-550 kHz (21 points)
noise v(a_v1p,a_v1n) vna lin 21 450k 550k
noise v(b_vop,b_von) vnb lin 21 450k 550k
* the lines below all work in the last noise plot
let tempk = op1.temp_c + 273.15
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
* filter gains from each OTA's input at f0 (per period T: the a, b, k1, k4 of the header)
let ka = 37
let kb = 24
let k1 = 7/ka
let k4 = 5.1607/kb
let a = 13/ka
let b = 10/kb
let w0 = sqrt(a*b)
let g1_ota = sqrt((k4*w0)^2 + b^2) * sqrt(((1+k1)*w0)^2 + a^2) / (a*k4*w0)
let g2_ota = sqrt(((1+k4)*w0)^2 + b^2) / (a*k4)
let vno = sqrt((g1_ota*vi1)^2 + (g2_ota*vi2)^2)
* (b) kT/C: 10 kT/CA + 10 kT/CB
let cunit = 139.78e-15
let vnk = sqrt(10*1.380649e-23*tempk*(1/(ka*cunit) + 1/(kb*cunit)))
let vn = sqrt(vno^2 + vnk^2)
let vi1_uvrms = 1e6*vi1
let vi2_uvrms = 1e6*vi2
let en1_nv = 1e9*en1
let en2_nv = 1e9*en2
let vn_ota_uvrms = 1e6*vno
let vn_ktc_uvrms = 1e6*vnk
let vn_uvrms = 1e6*vn
echo "vi1_uvrms = $&vi1_uvrms"
echo "vi2_uvrms = $&vi2_uvrms"
echo "en1_nv = $&en1_nv"
echo "en2_nv = $&en2_nv"
echo "g1_ota = $&g1_ota"
echo "g2_ota = $&g2_ota"
echo "vn_ota_uvrms = $&vn_ota_uvrms"
echo "vn_ktc_uvrms = $&vn_ktc_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
