* tgate bench: on-resistance of one unit (m=1) at vcm and vcmi and over the vcm swing, gate
* capacitances of its two gates, and the charge it injects into a 0.56 pF plate (the m=1 share of
* 1.12 pF through m=2). signoff supplies the tgate cell, models, temperature and {vdd}.
* Figures: ron_vcm_ohm (a = b = vdda/2), ron_vcmi_ohm (0.30 V), ron_swing_max_ohm (vcm +- 0.15 V),
* ron_m2_vcm_ohm (m=2), cg_en_on_ff / cg_enb_on_ff (small-signal, switch on, at vcm),
* cg_en_off_ff / cg_enb_off_ff (switch off), cg_en_eff_ff / cg_enb_eff_ff (charge over a full
* 0 -> vdda swing divided by vdda: the load one unit puts on a clock line), dv_inj_vcm_mv and
* dv_inj_vcmi_mv (step on a 0.56 pF plate when the switch opens, 0.3 ns gate edges).

.param vcmi = 0.30
vdd vdda 0 {vdd}
vss vss 0 0
von en1 0 {vdd}
voff enb1 0 0

* --- on-resistance at vcm: 1 mV across the switch, a and b at the level
vl1 l1 0 {vdd/2}
vd1 l1 b1 1m
x1 l1 b1 en1 enb1 vdda vss tgate
* --- at vcmi
vl2 l2 0 {vcmi}
vd2 l2 b2 1m
x2 l2 b2 en1 enb1 vdda vss tgate
* --- m=2 at vcm (the bottom-plate switch of the largest path)
vl3 l3 0 {vdd/2}
vd3 l3 b3 1m
x3 l3 b3 en1 enb1 vdda vss tgate m=2
* --- swing: vcm + vsw, vsw swept -0.15 .. 0.15 V
vl4 l4c 0 {vdd/2}
vsw l4 l4c 0
vd4 l4 b4 1m
x4 l4 b4 en1 enb1 vdda vss tgate

* --- gate capacitance, switch on (en at vdda, enb at 0) and off, a = b = vcm
vcm5 c5 0 {vdd/2}
ven5 g5 0 dc {vdd} ac 1
x5 c5 c5 g5 enb1 vdda vss tgate
venb6 g6 0 dc 0 ac 1
x6 c5 c5 en1 g6 vdda vss tgate
ven7 g7 0 dc 0 ac 1
x7 c5 c5 g7 vdda vdda vss tgate
venb8 g8 0 dc {vdd} ac 1
x8 c5 c5 vss g8 vdda vss tgate

* --- transient: clock-line charge of one unit, and charge injection at turn-off (t = 40 ns)
* gate edges of 0.3 ns (the clock generator's edges); plates start at the level through the switch
ven9 g9 0 pwl(0 0 1n 0 1.3n {vdd} 40n {vdd} 40.3n 0)
venb9 g9b 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 40n 0 40.3n {vdd})
x9 c5 c5 g9 g9b vdda vss tgate
* the two injection copies have their own gate sources, so ven9/venb9 see one unit only
ven10 g10 0 pwl(0 0 1n 0 1.3n {vdd} 40n {vdd} 40.3n 0)
venb10 g10b 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 40n 0 40.3n {vdd})
vl10 l10 0 {vdd/2}
x10 l10 p10 g10 g10b vdda vss tgate
cp10 p10 0 0.56p
vl11 l11 0 {vcmi}
x11 l11 p11 g10 g10b vdda vss tgate
cp11 p11 0 0.56p
* plates start at their level (ss_cold: R C of the unit into 0.56 pF is about 7 ns)
.ic v(p10)={vdd/2} v(p11)={vcmi}

.control
set num_threads=1
op
let ron_vcm_ohm = 1e-3/abs(i(vd1))
let ron_vcmi_ohm = 1e-3/abs(i(vd2))
let ron_m2_vcm_ohm = 1e-3/abs(i(vd3))
print ron_vcm_ohm ron_vcmi_ohm ron_m2_vcm_ohm
dc vsw -0.15 0.15 0.01
let r4 = 1e-3/abs(i(vd4))
let ron_swing_max_ohm = vecmax(r4)
let ron_swing_min_ohm = vecmin(r4)
print ron_swing_max_ohm ron_swing_min_ohm
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cg_en_on_ff = 1e15*abs(imag(i(ven5)))/w
let cg_enb_on_ff = 1e15*abs(imag(i(venb6)))/w
let cg_en_off_ff = 1e15*abs(imag(i(ven7)))/w
let cg_enb_off_ff = 1e15*abs(imag(i(venb8)))/w
print cg_en_on_ff cg_enb_on_ff cg_en_off_ff cg_enb_off_ff
tran 5p 44n uic
meas tran qen integ i(ven9) from=0.5n to=5n
meas tran qenb integ i(venb9) from=0.5n to=5n
meas tran vp10a find v(p10) at=39.5n
meas tran vp10b find v(p10) at=43.5n
meas tran vp11a find v(p11) at=39.5n
meas tran vp11b find v(p11) at=43.5n
let vddv = v(vdda)
let cg_en_eff_ff = 1e15*abs(qen)/vddv[0]
let cg_enb_eff_ff = 1e15*abs(qenb)/vddv[0]
let dv_inj_vcm_mv = 1e3*(vp10b - vp10a)
let dv_inj_vcmi_mv = 1e3*(vp11b - vp11a)
print cg_en_eff_ff cg_enb_eff_ff dv_inj_vcm_mv dv_inj_vcmi_mv
.endc
.end
