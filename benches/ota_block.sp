* ota_block: one OTA with its SC CMFB and the bias block, loaded as INT1 of amaquad
*
* Load per side (OTA1 in phase 1, capacitor set CA 37, C1 7, C3 10, C4 5.16, C5 13, CF 30 units
* of 140 fF): CA = 5.18 pF from each output back to the opposite input; input node C1 0.98 pF
* (driven plate behind 200 Ohm) + C5 1.82 pF (to the step source behind 200 Ohm) + 0.2 pF
* wiring (feedback factor about 0.62); output C3 + C4 = 2.12 pF to an AC ground at 0.3 V + 0.6 pF
* bottom-plate and wiring + the CMFB (sense caps, phase-2 refresh caps and their parasitics).
* Fast-settling mode, a bound and not the circuit: CF 4.2 pF more per output, its far plate on the
* ideal AC ground vg2 through an ideal switch (rfk*). In the circuit CF reaches OTA2's virtual ground
* through its 5u switch (0.31 kOhm at ff, 1.08 V, 85 C), and that ground moves at OTA1's crossing,
* where OTA2's own loop gain is near 1: the stability bench reads the fast mode with the network
* itself (rows pm_ota1_fast to pm_cm2_fast; R42). Here it read 54.7 deg at that crossing where the
* stability bench reads 67.4 (doc/failures.md, "Fast mode").
* The CMFB clocks are held in phase 2 (refresh caps on the outputs, the heavier CM load); a
* 10 MOhm path from a bench-only reference (output CM + vbcm - vcm) stands in for the
* refresh at DC only (its corner is near 20 kHz, far below every crossing measured).
* DC of the virtual grounds: 100 MOhm to vcmi and 100 MOhm (level-shifted) across each CA
* (corner about 500 Hz; gain is read as T/beta, so the DC path does not enter it), so they
* sit at vcmi as after the integrators' reset (the pair's gate leakage moves them by mV).
* Loop gains by Middlebrook's general method (voltage and current injection, exact for a
* bilateral break): both loops are broken at the two outputs, the DM loop with antisymmetric
* and the CM loop with symmetric injection. The CM loop must be broken there, not at the cmfb
* wire: the output CM also reaches the pair's sources through CA and the virtual grounds (a
* positive inner path through the tail's output conductance), and only the outputs carry both.
* Figures: gain_db, ugf_mhz (open-loop A), fc_mhz, pm_deg (DM loop), fc_fast_gnd_mhz,
* pm_fast_gnd_deg (the fast-mode bound above), fc_cm_mhz, pm_cm_deg, tau_ns (small step: time to e^-5 over 5),
* ts_ns (time from the step until the error stays within 0.05% of it, R28), swing_mv (per side,
* largest output offset in 50 mV steps with the gain within 6 dB of gain_db), gain_sw_db (at +-300 mV per side), idd_ua (OTA), idd_bias_ua,
* levels of vbn vbp vbcm vcmi cmfb and the output CM.

.param vstep=0.04

* ---- supplies: the OTA has its own source so that its current reads alone ----
vdd  vdda 0 {vdd}
vdo  vddo 0 {vdd}
* vcm: receiver reference behind 500 Ohm with 10 pF of cap_cmim
vcms vcms 0 {vdd/2}
rvcm vcms vcm 500
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
* AC ground of the next stage's virtual ground (ideal bench source at the vcmi level)
vg2  vg2 0 0.3

* ---- iref: kit PMOS mirror on the bench's own 1.2 V supply, 10 uA into the pin ----
vref vref 0 1.2
iref0 irg 0 10u
xpr1 irg irg vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xpr2 ir  irg vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
viref ir iref 0

* ---- blocks ----
ven  en 0 {vdd}
xb   iref en vbn vbp vbcm vcmi vdda 0 bias
* OTA: inputs ip_o/in_o (vdm in series for the DC swing sweep), outputs oa_p/oa_n
vdm  ip_o vgp 0
vdmn in_o vgn 0
vpd  pdn 0 0
vrst rstn 0 0
xota ip_o in_o oa_p oa_n cf_o vbn vbp pdn rstn vddo 0 ota
* CMFB in phase 2
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0
vcr  crst 0 0
vcrb crstb 0 {vdd}
xcm  op on cf_c vcm vbcm p1 p1b p2 p2b crst crstb vdda 0 cmfb
ecmr cref 0 vol='(v(op)+v(on))/2 + v(vbcm) - v(vcm)'
rcmr cref cf_c 10meg

* ---- loop probes (0 V DC) ----
vpp op oa_p dc 0 ac 0
vpn on oa_n dc 0 ac 0
ipp 0 op dc 0 ac 0
ipn 0 on dc 0 ac 0
vpc cf_o cf_c dc 0

* ---- feedback and input network (cap_cmim, w=l sized for the value) ----
* CA 5.18 pF: top plate on the virtual ground, bottom plate on the output
xcap vgp on cap_cmim w=58.7u l=58.7u
xcan vgn op cap_cmim w=58.7u l=58.7u
* C1 0.98 pF and C5 1.82 pF from the virtual ground to their driven plates
xc1p vgp d1p cap_cmim w=25.5u l=25.5u
xc1n vgn d1n cap_cmim w=25.5u l=25.5u
xc5p vgp d5p cap_cmim w=34.8u l=34.8u
xc5n vgn d5n cap_cmim w=34.8u l=34.8u
* virtual-ground wiring 0.2 pF
xwgp vgp 0 cap_cmim w=11.5u l=11.5u
xwgn vgn 0 cap_cmim w=11.5u l=11.5u
* output: C3 + C4 = 2.12 pF to the next virtual ground, 0.6 pF bottom plate and wiring
xc34p op vg2 cap_cmim w=37.6u l=37.6u
xc34n on vg2 cap_cmim w=37.6u l=37.6u
xwop op 0 cap_cmim w=20u l=20u
xwon on 0 cap_cmim w=20u l=20u
* fast-settling mode: CF 4.2 pF more per output, in while rfast is small
xcfp op fkp cap_cmim w=52.9u l=52.9u
xcfn on fkn cap_cmim w=52.9u l=52.9u
rfkp fkp vg2 1e12
rfkn fkn vg2 1e12
* DC paths of the virtual grounds
rbgp vgp vcmi 100meg
rbgn vgn vcmi 100meg
* DC feedback across CA, level-shifted by vcm - vcmi (bench-only VCVS), so that the virtual
* grounds sit at vcmi as after the integrators' reset
elsp lsp 0 vol='v(on) - v(vcm) + v(vcmi)'
elsn lsn 0 vol='v(op) - v(vcm) + v(vcmi)'
* each split in two 50 MOhm halves with 100 pF at the middle (corner about 60 Hz, far below every
* crossing, transparent at 10 Hz): the path then holds its current over the 300 ns step, where the
* output's 10 mV would drive 0.2 nA into CA and drift the output by 0.02% per 100 ns (R28's 0.05%)
rfbp lsp mfbp 50meg
rfbp2 mfbp vgp 50meg
cfbp mfbp 0 100p
rfbn lsn mfbn 50meg
rfbn2 mfbn vgn 50meg
cfbn mfbn 0 100p
* driven plates: input step source (differential, about vcm) behind 200 Ohm per side
vsp  sp 0 dc {vdd/2} pulse({vdd/2} {vdd/2+vstep/2} 50n 0.1n 0.1n 1u 2u)
vsn  sn 0 dc {vdd/2} pulse({vdd/2} {vdd/2-vstep/2} 50n 0.1n 0.1n 1u 2u)
r1p  sp d1p 200
r1n  sn d1n 200
r5p  sp d5p 200
r5n  sn d5n 200

.control
set num_threads=1
save all
op
let vcm_out = (v(op)+v(on))/2
let lv_vbn = v(vbn)
let lv_vbp = v(vbp)
let lv_vbcm = v(vbcm)
let lv_vcmi = v(vcmi)
let lv_cmfb = v(cf_o)
let lv_x1 = v(xota.x1)
let lv_c1 = v(xota.c1)
let lv_tail = v(xota.tail)
let lv_vcas = v(xota.vcas)
let lv_iref = v(iref)
echo "vbn_v = $&lv_vbn"
echo "vbp_v = $&lv_vbp"
echo "vbcm_v = $&lv_vbcm"
echo "vcmi_v = $&lv_vcmi"
echo "cmfb_v = $&lv_cmfb"
echo "vocm_v = $&vcm_out"
echo "x1_v = $&lv_x1"
let lv_vg = v(vgp)
echo "vg_v = $&lv_vg"
echo "c1_v = $&lv_c1"
echo "tail_v = $&lv_tail"
echo "vcas_v = $&lv_vcas"
echo "iref_pin_v = $&lv_iref"

* ---- DM loop, voltage injection ----
alter @vpp[acmag]=1
alter @vpn[acmag]=-1
ac dec 20 10 10g
let vbd = v(op)-v(on)
let vad = v(oa_p)-v(oa_n)
let tv = -vad/vbd
* ---- DM loop, current injection ----
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 10g
let ia = i(vpp)-i(vpn)
let ti = ia/(2-ia)
let beta = -(v(ip_o)-v(in_o))/(v(oa_p)-v(oa_n))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let aol_db = db(tdm/beta)
meas ac gain_db find aol_db at=10
meas ac ugf_hz when aol_db=0 fall=1
meas ac fc_hz when tdm_db=0 fall=1
meas ac ph_fc find tdm_ph when tdm_db=0 fall=1
let ph0 = tdm_ph[0]
let pm_deg = 180 + ph_fc - 360*floor((ph0+180)/360)
let ugf_mhz = ugf_hz/1e6
let fc_mhz = fc_hz/1e6
let tdc_db = tdm_db[0]
echo "gain_db = $&gain_db"
let glim_v = gain_db - 6
set glim = $&glim_v
echo "ugf_mhz = $&ugf_mhz"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
echo "loop_dc_db = $&tdc_db"
alter @ipp[acmag]=0
alter @ipn[acmag]=0

* ---- CM loop, broken at both outputs (symmetric injection) ----
alter @vpp[acmag]=1
alter @vpn[acmag]=1
ac dec 20 10 10g
let tvc = -(v(oa_p)+v(oa_n))/(v(op)+v(on))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 20 10 10g
let iac = i(vpp)+i(vpn)
let tic = iac/(2-iac)
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcc_hz when tcm_db=0 fall=1
meas ac phc_fc find tcm_ph when tcm_db=0 fall=1
let phc0 = tcm_ph[0]
let pm_cm_deg = 180 + phc_fc - 360*floor((phc0+180)/360)
let fc_cm_mhz = fcc_hz/1e6
let tcm_dc_db = tcm_db[0]
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
echo "cm_loop_dc_db = $&tcm_dc_db"
alter @ipp[acmag]=0
alter @ipn[acmag]=0

* ---- fast-settling mode, the bound: CF 4.2 pF more per output, on the ideal ground vg2 ----
alter rfkp=1e-3
alter rfkn=1e-3
alter @vpp[acmag]=1
alter @vpn[acmag]=-1
ac dec 20 10 10g
let tvf = -(v(oa_p)-v(oa_n))/(v(op)-v(on))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 10g
let iaf = i(vpp)-i(vpn)
let tif = iaf/(2-iaf)
let tf = (ac5.tvf*tif - 1)/(ac5.tvf + tif + 2)
let tf_db = db(tf)
let tf_ph = 180/pi*cph(tf)
meas ac fcf_hz when tf_db=0 fall=1
meas ac phf_fc find tf_ph when tf_db=0 fall=1
let phf0 = tf_ph[0]
let pm_fast_gnd_deg = 180 + phf_fc - 360*floor((phf0+180)/360)
let fc_fast_gnd_mhz = fcf_hz/1e6
echo "fc_fast_gnd_mhz = $&fc_fast_gnd_mhz"
echo "pm_fast_gnd_deg = $&pm_fast_gnd_deg"
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter rfkp=1e12
alter rfkn=1e12

* ---- output swing: a DC differential offset vdm in series with the inputs moves each output
* by about vdm (DC feedback factor 1/2); at each point the open-loop gain is read at 10 Hz ----
alter @vpp[acmag]=1
alter @vpn[acmag]=-1
set ok = 1
set swing = 0
set gsw_p = 0
set gsw_n = 0
foreach vx 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  foreach sg 1 -1
    let vv = $vx*$sg
    alter vdm dc=$&vv
    ac lin 1 10 10
    let gx = db((v(oa_p)-v(oa_n))/(v(ip_o)-v(in_o)))
    if gx < $glim
      set ok = 0
    end
    if $vx = 0.3
      if $sg = 1
        set gsw_p = $&gx
      else
        set gsw_n = $&gx
      end
    end
  end
  if $ok = 1
    set swing = $vx
  end
end
alter vdm dc=0
alter @vpp[acmag]=0
alter @vpn[acmag]=0
let swing_mv = 1000*$swing
let gain_sw_db = min($gsw_p, $gsw_n)
echo "swing_mv = $&swing_mv"
echo "gain_sw_db = $&gain_sw_db"

* ---- closed-loop step and supply current ----
tran 0.05n 300n
let vod = v(op)-v(on)
meas tran v0 avg vod from=30n to=49n
meas tran v1 avg vod from=250n to=300n
let errv = abs(vod - v1)/abs(v1 - v0)
meas tran t2 when errv=0.1353 cross=last
meas tran t5 when errv=0.006738 cross=last
meas tran t05 when errv=5e-4 cross=last
let tau_ns = (t5-50n)/5*1e9
let tau2_ns = (t2-50n)/2*1e9
let ts_ns = (t05-50n)*1e9
meas tran iddo avg i(vdo) from=250n to=300n
meas tran iddb avg i(vdd) from=250n to=300n
let idd_ua = -iddo*1e6
let idd_bias_ua = -iddb*1e6
let clgain = (v1-v0)/0.04
echo "tau_ns = $&tau_ns"
echo "tau2_ns = $&tau2_ns"
echo "ts_ns = $&ts_ns"
echo "step_gain = $&clgain"
echo "idd_ua = $&idd_ua"
echo "idd_bias_ua = $&idd_bias_ua"
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
