* bias: reference mirrors and the vcmi driver for amaquad (IHP SG13G2, sg13_lv only)
*
* .subckt bias iref bias_en vbn vbp vbcm vcmi vdda vss
*   iref     10 uA sunk by the macro (pin about 0.37 V at tt: NMOS diode behind a series switch)
*   bias_en  1 = on; 0 = iref path open, vbn and vbcm to vss, vbp to vdda, vcmi parked at vss
*   vbn      NMOS mirror gate, 10 uA per 5u/2u (shared by both OTAs)
*   vbp      PMOS mirror gate, 10 uA per 8u/0.5u (shared by both OTAs)
*   vbcm     CMFB reference: gate level of an NMOS at 2 uA/um (L=2u), equal to the density of
*            the OTA's cmfb device at its balance point, so the output CM lands on vcm
*   vcmi     virtual-ground reference about 0.30 V = I*R, buffered by a source follower from
*            vdda that only sources (R15); 8 pF decoupling here, about 12 pF more outside
* No self-biased loop: every current is a mirror of iref. Quiescent from vdda at tt:
* vbp branch 10 + vbcm branch 5 + vcmi reference 10 + follower 25 = 50 uA.
* Junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u).

.subckt bias iref bias_en vbn vbp vbcm vcmi vdda vss

* ---- enable complement ----
xip enb bias_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin enb bias_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- reference: series switch (opens iref's path when disabled) and NMOS diode ----
xsw  iref bias_en vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn0 vbn  vbn     vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xpd1 vbn  enb     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- vbp: 10 uA (1 x unit) into a PMOS diode of unit density; the line (about 3 pF of
* OTA gates) settles in about 0.15 us from vdda ----
xmn1 vbp  vbn vss  vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmp0 vbp  vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpu1 vbp  bias_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- vbcm: 5 uA into a 2.5u/2u diode (2 uA/um), decoupled with 1 pF against the CMFB
* refresh charge ----
xmp1 vbcm vbp  vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 vbcm vbcm vss  vss  sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcbc vbcm vss cap_cmim w=25.8u l=25.8u
xpd2 vbcm enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- vcmi = I*R: 10 uA through a diode (source at node s) and rppd R = 30 kOhm to vss;
* the follower xmf (2 x the diode at 2 x the current) sits at the same source voltage and
* density, so vcmi = v(s) with matched Vgs and body effect ----
xmp2 g    vbp  vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmr  g    g    s    vss  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr   s    vss  vss  rppd w=0.5u l=48u
* follower at 25 uA (2.5 x the diode's W and current): its gm (about 0.6 mS) sets the final
* approach into 20 pF (tau about 35 ns); 15 uA left vcmi 0.36 us from 1 mV
xmf  fd   g    vcmi vss  sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* head switch (R21): off when disabled, so the parked follower (gate and source at vss, drain
* at vdda: 0.26 uA at ff_hot alone) leaks through a stack of two off devices; 4u/0.13u on at
* 25 uA drops under 10 mV, and the follower needs only vcmi + Vgs + 0.1 V on its drain
xmfs fd   enb  vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower sink: 25 uA (5 x 2.5u/2u at the vbn density)
xmn3 vcmi vbn  vss  vss  sg13_lv_nmos w=12.5u l=2u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u
* decoupling 8 pF (w=l=73u), bottom plate on vss
xcmi vcmi vss cap_cmim w=73u l=73u
* disabled: follower gate and vcmi to vss (vcmi parked by an NMOS, so the driver only sources)
xpd3 g    enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd4 vcmi enb  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
