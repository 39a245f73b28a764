* stability: AC loop gain of each OTA's differential and common-mode loops in the integrators,
* each OTA loaded by its switched capacitors in its heavier phase (rows pm_ota1, pm_ota2, pm_cm1,
* pm_cm2). signoff supplies the cells (ota, cmfb, bias, bootsw, boostline, caparray), the models, the
* temperature and {vdd}.
*
* Two independent copies of the integrators (subckt loopnet below: the OTAs, CMFBs and references
* around the network of spice/integrators.spice itself, its subckt scnet, with the loops broken at the
* OTA outputs, outside the network; R23):
*   xa frozen in phase 1 (p1, p1d high): C5 dumps into OTA1's virtual grounds, C3 samples v1.
*      OTA1's loops are broken at its outputs.
*   xb frozen in phase 2 (p2, p2d high): C3 dumps into OTA2's virtual grounds, C5 samples vo.
*      OTA2's loops are broken at its outputs.
* Each copy holds both OTAs, both CMFBs, its own bias cell with iref from a kit PMOS mirror, vcm
* behind 500 Ohm with 10 pF and the inputs behind 200 Ohm (as benches/fixture.spice), and the 1 pF
* cap_cmim loads on the output. Every switch is the network's own (bootsw, NMOS on a boosted line,
* NMOS at vcmi) with its clock inputs tied to the phase's levels and its boosted gate held by a DC path
* (below, R27); plates of the other phase sit where the on switches put them.
* Parameter fast (R42): 0 (default) CF is out, its free plate where the off switches' leakage puts it;
* 1 the fast-settling mode of the wake-up (release to ready): fast high, CF (30 units, 4.2 pF a side)
* joins C4 from v1 to OTA2's virtual grounds through its own switch, a heavier load on OTA1's outputs
* (xa) and a smaller feedback factor for OTA2 (xb). The rows of the project's own read fast = 1.
* The CMFB switches are held in phase 2 (refresh caps across the outputs: the heavier CM load), as
* in benches/ota_block.sp; with the integrators in phase 1 that combination does not occur in the
* circuit: it puts both loads on at once.
*
* Bench-only DC paths (no part of the IP; corners far below every crossing):
* - each virtual ground: 100 MOhm to vcmi, and 100 MOhm across CA (CB) from a level-shifted copy
*   of the output on its other plate (VCVS), so the virtual grounds sit at vcmi as after reset (corner
*   below 1 kHz);
* - each cmfb node: 10 MOhm from output CM + vbcm - vcm (VCVS), standing in at DC for the refresh
*   (corner near 10 kHz with the 1.7 pF on that node);
* Loop gain: Middlebrook's general method (voltage and current injection at the same break, as in
* benches/ota_block.sp): T = (Tv Ti - 1)/(Tv + Ti + 2), Ti = Ia/(2 - Ia) for unit injection
* on both outputs, antisymmetric for the DM loop and symmetric for the CM loop. Both copies are
* excited in the same AC runs (they share only ideal supplies and grounds).
* Figures: pm_ota1_deg, ugf1_mhz, pm_ota2_deg, ugf2_mhz (DM loops); pm_cm1_deg, ugf_cm1_mhz,
* pm_cm2_deg, ugf_cm2_mhz (CM loops); t1_dc_db, t2_dc_db, tcm1_dc_db, tcm2_dc_db (loop gain at
* 10 Hz, where the bench's DC paths above set the feedback: about 1/2 on the DM loops, the VCVS
* reference on the CM loops); t1_f0_db, t2_f0_db (DM loop gain at 500 kHz, the filter's f0);
* vocm1_v, vocm2_v, vg1_v, vg2_v, vod1_mv, vod2_mv (operating point of each broken loop).

.include ../spice/integrators.spice
* Bench-only: 1 TOhm from every node to ground gives the boost cells' nodes that only capacitors reach
* a DC level for .op; without it the operating point failed at ss_cold (gmin and source stepping, the
* outputs left at vdda; 2026-12-24). Its corner lies far below 1 Hz on every node.
.option rshunt=1e12
* the boosted gates' levels over their channel at each corner (benches/switch.sp, lvl_boot_v and
* lvl_bl1_v, schematic, 2026-12-24): ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V
.param lvlb = {vdd < 1.14 ? 0.7565 : (vdd < 1.26 ? 0.8029 : 0.8409)}
.param lvll = {vdd < 1.14 ? 0.7216 : (vdd < 1.26 ? 0.7674 : 0.8010)}
* the integrators' mode: 0 normal, 1 fast settling (CF in; signoff's at = {fast = 1})
.param fast=0

.subckt loopnet o1p o1n v1p v1n o2p o2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db fast vdda vbench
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

* ---- OTAs (pd = rst = 0) and CMFBs (held in phase 2, rst = 0) ----
xota1 g1n g1p o1p o1n cm1 vbn vbp 0 0 vdda 0 ota
xcmfb1 v1p v1n cm1 vcm vbcm 0 vdda vdda 0 0 vdda vdda 0 cmfb
xota2 g2n g2p o2p o2n cm2 vbn vbp 0 0 vdda 0 ota
xcmfb2 outp outn cm2 vcm vbcm 0 vdda vdda 0 0 vdda vdda 0 cmfb

* ---- the switched-capacitor network itself (spice/integrators.spice, subckt scnet; R23): phases
* and fast as the bench's pins give them, reset low ----
xnet g1p g1n g2p g2n v1p v1n outp outn inp inn vcm vcmi p1 p1d p1db p2 p2d p2db
+ 0 vdda fast 0 vdda 0 g5p g5n g3p g3n bl1 bl2 blr scnet

* ---- bench-only DC paths (see the header) ----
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
.ends loopnet

vdd vdda 0 {vdd}
vbench vbench 0 {vdd}
vfast fast 0 {fast*vdd}

* xa: phase 1, OTA1 broken at its outputs (a_o1 OTA side, a_v1 network side)
xa a_o1p a_o1n a_v1p a_v1n a_vop a_von a_vop a_von
+ vdda 0 vdda 0 0 vdda 0 vdda fast vdda vbench loopnet
* xb: phase 2, OTA2 broken at its outputs (b_o2 OTA side, b_vo network side)
xb b_v1p b_v1n b_v1p b_v1n b_o2p b_o2n b_vop b_von
+ 0 vdda 0 vdda vdda 0 vdda 0 fast vdda vbench loopnet

* ---- loop probes (measurement elements of this bench): 0 V in series, 0 A into the network side
vpa1 a_v1p a_o1p dc 0 ac 0
vpa2 a_v1n a_o1n dc 0 ac 0
ipa1 0 a_v1p dc 0 ac 0
ipa2 0 a_v1n dc 0 ac 0
vpb1 b_vop b_o2p dc 0 ac 0
vpb2 b_von b_o2n dc 0 ac 0
ipb1 0 b_vop dc 0 ac 0
ipb2 0 b_von dc 0 ac 0

.control
set num_threads=1
op
let vocm1_v = (v(a_v1p)+v(a_v1n))/2
let vocm2_v = (v(b_vop)+v(b_von))/2
let vg1_v = v(xa.g1p)
let vg2_v = v(xb.g2p)
let vod1_mv = 1000*(v(a_v1p)-v(a_v1n))
let vod2_mv = 1000*(v(b_vop)-v(b_von))
echo "vocm1_v = $&vocm1_v"
echo "vocm2_v = $&vocm2_v"
echo "vg1_v = $&vg1_v"
echo "vg2_v = $&vg2_v"
echo "vod1_mv = $&vod1_mv"
echo "vod2_mv = $&vod2_mv"
* switch conductance at the operating point (R27: against benches/switch.sp's g_*_us at va = 0):
* C3's bootsw and C5's vcm switch in xa (phase 1), C5's bootsw and C3's vcm switch in xb (phase 2)
let g_b3_us = 1e6*@n.xa.xnet.xb3p.xms.nsg13_lv_nmos[gds]
let g_v5_us = 1e6*@n.xa.xnet.xs5pv.nsg13_lv_nmos[gds]
let g_b5_us = 1e6*@n.xb.xnet.xb5p.xms.nsg13_lv_nmos[gds]
let g_v3_us = 1e6*@n.xb.xnet.xs3pv.nsg13_lv_nmos[gds]
echo "g_b3_us = $&g_b3_us"
echo "g_v5_us = $&g_v5_us"
echo "g_b5_us = $&g_b5_us"
echo "g_v3_us = $&g_v3_us"

* ---- DM loops: voltage injection, then current injection (antisymmetric) ----
alter @vpa1[acmag]=1
alter @vpa2[acmag]=-1
alter @vpb1[acmag]=1
alter @vpb2[acmag]=-1
ac dec 20 10 10g
let tv1 = -(v(a_o1p)-v(a_o1n))/(v(a_v1p)-v(a_v1n))
let tv2 = -(v(b_o2p)-v(b_o2n))/(v(b_vop)-v(b_von))
alter @vpa1[acmag]=0
alter @vpa2[acmag]=0
alter @vpb1[acmag]=0
alter @vpb2[acmag]=0
alter @ipa1[acmag]=1
alter @ipa2[acmag]=-1
alter @ipb1[acmag]=1
alter @ipb2[acmag]=-1
ac dec 20 10 10g
let ia1 = i(vpa1)-i(vpa2)
let ti1 = ia1/(2-ia1)
let ia2 = i(vpb1)-i(vpb2)
let ti2 = ia2/(2-ia2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1_db = db(t1)
let t1_ph = 180/pi*cph(t1)
let t2_db = db(t2)
let t2_ph = 180/pi*cph(t2)
meas ac f1_hz when t1_db=0 fall=1
meas ac ph1_fc find t1_ph when t1_db=0 fall=1
meas ac t1_f0_db find t1_db at=500k
meas ac f2_hz when t2_db=0 fall=1
meas ac ph2_fc find t2_ph when t2_db=0 fall=1
meas ac t2_f0_db find t2_db at=500k
* phase margin against the phase at 10 Hz (unwrapped in whole turns)
let ph10 = t1_ph[0]
let pm_ota1_deg = 180 + ph1_fc - 360*floor((ph10+180)/360)
let ph20 = t2_ph[0]
let pm_ota2_deg = 180 + ph2_fc - 360*floor((ph20+180)/360)
let ugf1_mhz = f1_hz/1e6
let ugf2_mhz = f2_hz/1e6
let t1_dc_db = t1_db[0]
let t2_dc_db = t2_db[0]
echo "pm_ota1_deg = $&pm_ota1_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "t1_dc_db = $&t1_dc_db"
echo "pm_ota2_deg = $&pm_ota2_deg"
echo "ugf2_mhz = $&ugf2_mhz"
echo "t2_dc_db = $&t2_dc_db"
alter @ipa1[acmag]=0
alter @ipa2[acmag]=0
alter @ipb1[acmag]=0
alter @ipb2[acmag]=0

* ---- CM loops: the same break, symmetric injection ----
alter @vpa1[acmag]=1
alter @vpa2[acmag]=1
alter @vpb1[acmag]=1
alter @vpb2[acmag]=1
ac dec 20 10 10g
let tvc1 = -(v(a_o1p)+v(a_o1n))/(v(a_v1p)+v(a_v1n))
let tvc2 = -(v(b_o2p)+v(b_o2n))/(v(b_vop)+v(b_von))
alter @vpa1[acmag]=0
alter @vpa2[acmag]=0
alter @vpb1[acmag]=0
alter @vpb2[acmag]=0
alter @ipa1[acmag]=1
alter @ipa2[acmag]=1
alter @ipb1[acmag]=1
alter @ipb2[acmag]=1
ac dec 20 10 10g
let ic1 = i(vpa1)+i(vpa2)
let tic1 = ic1/(2-ic1)
let ic2 = i(vpb1)+i(vpb2)
let tic2 = ic2/(2-ic2)
let tc1 = (ac3.tvc1*tic1 - 1)/(ac3.tvc1 + tic1 + 2)
let tc2 = (ac3.tvc2*tic2 - 1)/(ac3.tvc2 + tic2 + 2)
let tc1_db = db(tc1)
let tc1_ph = 180/pi*cph(tc1)
let tc2_db = db(tc2)
let tc2_ph = 180/pi*cph(tc2)
meas ac fc1_hz when tc1_db=0 fall=1
meas ac phc1_fc find tc1_ph when tc1_db=0 fall=1
meas ac fc2_hz when tc2_db=0 fall=1
meas ac phc2_fc find tc2_ph when tc2_db=0 fall=1
let phc10 = tc1_ph[0]
let pm_cm1_deg = 180 + phc1_fc - 360*floor((phc10+180)/360)
let phc20 = tc2_ph[0]
let pm_cm2_deg = 180 + phc2_fc - 360*floor((phc20+180)/360)
let ugf_cm1_mhz = fc1_hz/1e6
let ugf_cm2_mhz = fc2_hz/1e6
let tcm1_dc_db = tc1_db[0]
let tcm2_dc_db = tc2_db[0]
echo "pm_cm1_deg = $&pm_cm1_deg"
echo "ugf_cm1_mhz = $&ugf_cm1_mhz"
echo "tcm1_dc_db = $&tcm1_dc_db"
echo "pm_cm2_deg = $&pm_cm2_deg"
echo "ugf_cm2_mhz = $&ugf_cm2_mhz"
echo "tcm2_dc_db = $&tcm2_dc_db"
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
