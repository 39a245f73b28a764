* bias: the bias block alone, with its real loads, from power-down to enabled
*
* iref: 10 uA from a kit PMOS mirror on the bench's own 1.2 V supply into the pin.
* bias_en: driven by a kit inverter (sg13g2_inv_2) on its own supply; rises at 20 ns.
* Loads: vcmi 12 pF of cap_cmim (the virtual-ground plates that reset ties to it); each gate line
* loaded by kit transistors of the sizes it drives in two OTAs (per OTA: vbp 300u/0.5u PMOS
* gate = tail 64u + cm branch 8u + cascode feed 4u + second-stage loads 2 x 112u; vbn 20u/2u
* NMOS gate = fixed load halves; vbcm 2.5u/2u = cmfb device) and, on vbcm, 0.3 pF of cap_cmim
* per CMFB for the refresh caps switched to it in phase 1.
* vcmi starts at 0 V (.ic). Figures: vcmi_v, vcmi_settle_us (to within 1 mV, from bias_en),
* vbn/vbp/vbcm settle times (1 mV), levels, idd_ua (vdda, from the transient after settling),
* ipd_na (vdda in power-down), iref_pin_v.


vdd  vdda 0 {vdd}
vdi  vddi 0 {vdd}
* half-supply reference for the enable edge measurement
vhf  vhf 0 {vdd/2}
* bias_en through a kit inverter: its input falls at 20 ns
vin  enin 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)
xinv en enin vddi 0 sg13g2_inv_2

* iref: kit PMOS mirror on the bench's supply, the pin current measured by viref
vref vref 0 1.2
iref0 irg 0 10u
xpr1 irg irg vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xpr2 ir  irg vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
viref ir iref 0

xb iref en vbn vbp vbcm vcmi vdda 0 bias

* ---- loads ----
xcl  vcmi 0 cap_cmim w=89.4u l=89.4u
xlp1 vdda vbp vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30 as=102p ad=102p ps=601u pd=601u
xlp2 vdda vbp vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30 as=102p ad=102p ps=601u pd=601u
xln1 0 vbn 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u
xln2 0 vbn 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u
xlc1 0 vbcm 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlc2 0 vbcm 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcc1 vbcm 0 cap_cmim w=14.1u l=14.1u
xcc2 vbcm 0 cap_cmim w=14.1u l=14.1u

.ic v(vcmi)=0

.control
set num_threads=1
save v(vhf) v(vcmi) v(vbn) v(vbp) v(vbcm) v(en) v(iref) i(vdd) i(viref)
tran 0.1n 1.2u
meas tran ten when v(en)=v(vhf) rise=1
meas tran ipd avg i(vdd) from=5n to=18n
meas tran vcmi_f avg v(vcmi) from=1.0u to=1.2u
meas tran vbn_f avg v(vbn) from=1.0u to=1.2u
meas tran vbp_f avg v(vbp) from=1.0u to=1.2u
meas tran vbcm_f avg v(vbcm) from=1.0u to=1.2u
meas tran iddq avg i(vdd) from=1.0u to=1.2u
meas tran irf avg i(viref) from=1.0u to=1.2u
meas tran vir avg v(iref) from=1.0u to=1.2u
let evcmi = abs(v(vcmi)-vcmi_f)
let evbn = abs(v(vbn)-vbn_f)
let evbp = abs(v(vbp)-vbp_f)
let evbcm = abs(v(vbcm)-vbcm_f)
meas tran tsc when evcmi=1m fall=last
meas tran tsn when evbn=1m fall=last
meas tran tsp when evbp=1m fall=last
meas tran tsb when evbcm=1m fall=last
let vcmi_v = vcmi_f
let vcmi_settle_us = (tsc-ten)*1e6
let vbn_settle_us = (tsn-ten)*1e6
let vbp_settle_us = (tsp-ten)*1e6
let vbcm_settle_us = (tsb-ten)*1e6
let idd_ua = -iddq*1e6
let ipd_na = -ipd*1e9
let iref_ua = irf*1e6
let iref_pin_v = vir
echo "vcmi_v = $&vcmi_v"
echo "vcmi_settle_us = $&vcmi_settle_us"
echo "vbn_v = $&vbn_f"
echo "vbp_v = $&vbp_f"
echo "vbcm_v = $&vbcm_f"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbcm_settle_us = $&vbcm_settle_us"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "iref_ua = $&iref_ua"
echo "iref_pin_v = $&iref_pin_v"
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
