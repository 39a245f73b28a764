* model_ota: one OTA's DC gain, input offset, output limit and output common mode for the model
* The network of benches/ota_block.sp (one OTA with its SC CMFB and the bias block, loaded as INT1
* of amaquad; its header gives the loads, the DC paths and the loop break at the outputs). Run by
* the model bench (meas/modelbench.py), which puts the corner's header and the cells in front.
* Both integrators' OTAs are this circuit with the same bias; their DC figures do not depend on the
* capacitive load, so this one deck gives the model A1 = A2, VOS1 = VOS2 and VSW1 = VSW2.
* A DC differential offset in series with the inputs, split as +vx/2 (vdm) and -vx/2 (vdmn) so that
* the inputs' common mode stays at vcmi, moves the outputs by about 2 vx differential (DC feedback
* factor about 1/2); with vx on one input alone, as ota_block's swing sweep has it, the input common
* mode moves by vx/2 and the gain reads 3 times lower at -0.3 V than at +0.3 V per side (tt). At
* each point the deck prints
*   point VX VOUT VIN GAIN
* VOUT = v(op) - v(on) and VIN = v(ip_o) - v(in_o) of the operating point (V), GAIN the open-loop
* gain at 10 Hz (V/V, the loop broken at the outputs, as ota_block's swing sweep reads it); and
*   vocm_v = output common mode at vdm = 0 (V), vcm_v = v(vcm) (V).
* meas/modelbench.py takes A as the gain at vdm = 0, the offset as VIN where VOUT crosses 0, and
* the tanh limit from a fit of GAIN = A0 (1 - (VOUT / L)^2) over the points within 6 dB of A0.
* Cost: about 8 CPU-s (tt, 2026-12-24).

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
vsp  sp 0 dc {vdd/2}
vsn  sn 0 dc {vdd/2}
r1p  sp d1p 200
r1n  sn d1n 200
r5p  sp d5p 200
r5n  sn d5n 200

.control
set num_threads=1
op
let vocm = (v(op)+v(on))/2
let vcmx = v(vcm)
echo "vocm_v = $&vocm"
echo "vcm_v = $&vcmx"
alter @vpp[acmag]=1
alter @vpn[acmag]=-1
foreach vx 0 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 -0.025 0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  let vh = $vx/2
  alter vdm dc=$&vh
  let vh = -$vx/2
  alter vdmn dc=$&vh
  op
  let vod = v(op)-v(on)
  let vid = v(ip_o)-v(in_o)
  set vods = $&vod
  set vids = $&vid
  ac lin 1 10 10
  let gx = abs((v(oa_p)-v(oa_n))/(v(ip_o)-v(in_o)))
  echo "point $vx $vods $vids $&gx"
  destroy all
end
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
