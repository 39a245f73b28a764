* ktc_switch: the .noise integral across a capacitor behind a lone on switch is kT/C
* (tests/test_noise.py runs it and integrates its spectra from 1 kHz to 100 GHz with meas/noise.py's
* integral, the one that gives the noise bench's variances on the plates).
* Two cases, each 1.82 pF (C5 of one half, 13 units) to ground at 27 C:
*   r:  a plain 600 Ohm resistor from a 0.6 V source: kT/C = 2277 uV^2 (47.72 uVrms);
*   sw: a kit switch, sg13_lv_nmos 10u/0.13u, gate at 1.2 V, channel at 0.6 V (as the vcmi and vcm
*       switches of spice/integrators.spice), no junction on the capacitor's side.
* Run on 2026-12-24 (ngspice-45, mos_tt; `ngspice -b` as the test does):
*   r:  2274.6 uV^2 from 1 kHz to 100 GHz, 0.999 kT/C (ngspice's onoise_total, 100 Hz to 1 THz:
*       47.71 uVrms, 1.000 kT/C);
*   sw: gds 1.702 mS, 3.18 nV/rtHz below 10 MHz, whose square is 4 kT / gds times 1.039 (the kit's
*       channel noise at Vds = 0 stands 3.9% over a resistor's of the same conductance), so the integral is
*       2344.3 uV^2, 1.030 kT/C (48.47 uVrms from 100 Hz to 1 THz); the drain's overlap and
*       diffusion (about 4 fF) are 0.2% of the capacitance.
.lib cornerMOSlv.lib mos_tt
.temp 27
vs s 0 0.6
rr s cr 600
c1 cr 0 1.82p
vg g 0 1.2
xm csw g s 0 sg13_lv_nmos w=10u l=0.13u ng=1 ad=0 pd=0 as=3.4p ps=20.68u
c2 csw 0 1.82p
* the .noise input: a source that reaches nothing (noiseless)
vin in 0 dc 0 ac 0
rin in 0 1 noisy=0
.control
set num_threads=1
op
let gds_ms = 1e3*@n.xm.nsg13_lv_nmos[gds]
echo "gds_ms = $&gds_ms"
noise v(cr) vin dec 50 100 1t
echo "r_vrms = $&onoise_total"
setplot previous
wrdata ktc_r.txt onoise_spectrum
noise v(csw) vin dec 50 100 1t
echo "sw_vrms = $&onoise_total"
setplot previous
wrdata ktc_sw.txt onoise_spectrum
.endc
.end
