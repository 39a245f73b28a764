* stress: the largest voltage across the oxide of every boosted device (R26), through the wake-up
* from a power-down state drifted to either rail and then a full-swing tone. Meant for ff_hot (the
* largest vdda and boost), drift = 0 and 1 (signoff: --at drift=0,1).
* As benches/wakeup.sp: the floating plates of C3 and C5 start at drift * vdda (.ic) and pd falls at
* 0.5 us. The sequencer runs in co-simulation (as impulse and tone; its cycles match the transistor
* view, benches/seq_cosim.sp). From 2.1 us, after ready, a tone at f0 drives the input: twice the
* full-swing amplitude for 2.2 us (the ring time constant is 3.2 us, so the output envelope reaches
* 1 - exp(-0.69) = 0.5 of twice the final amplitude), then 400 mVpp differential, which holds the
* output at about 400 mVpp differential (vcm +- 0.1 V a side) for the last 2 us.
* Devices: in each bootsw (xb5p, xb5n, xb3p, xb3n) and boostline (xbl1, xbl2, xblr) every device with
* a terminal on a boosted node (ms, mbi, mgc, mt, mp), and the NMOS on the boosted lines (xs5pv,
* xs5nv, xs3pv, xs3nv, xr1op, xr1on, xr2op, xr2on). For each: the largest |v(g) - v(s)|, |v(g) - v(d)|,
* |v(g) - v(b)| over the whole run, printed as a table; figures: vgs_max_v, vgd_max_v, vgb_max_v (the
* largest over all those devices), margin_mv = 1000 (vdda - the largest of the three), vdd_v.
* Step 0.1 ns: method=gear moves the charge of a floating boosted node on a long step over a clock
* edge (benches/switch.sp), which would read as a false overstress.
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer in co-simulation (R14)
.include ../build/seq/amaquad_seq_cosim.spice
.param pd_skew_ns=0 drift=0
.param tpd={0.5u+pd_skew_ns*1n}
.param amp=0.4 ttone=2.1u
bsp vsp 0 v = {vdd/2} + (time > {ttone} ? (time < {ttone+2.2u} ? 2 : 1) * {amp/4} * sin(2*pi*500k*(time - {ttone})) : 0)
bsn vsn 0 v = {vdd/2} - (time > {ttone} ? (time < {ttone+2.2u} ? 2 : 1) * {amp/4} * sin(2*pi*500k*(time - {ttone})) : 0)
.include fixture.spice
.ic v(xdut.xint.xnet.c5pb)={drift*vdd} v(xdut.xint.xnet.c5nb)={drift*vdd} v(xdut.xint.xnet.c3pb)={drift*vdd} v(xdut.xint.xnet.c3nb)={drift*vdd}
.ic v(xdut.xint.xnet.c5pt)={drift*vdd} v(xdut.xint.xnet.c5nt)={drift*vdd} v(xdut.xint.xnet.c3pt)={drift*vdd} v(xdut.xint.xnet.c3nt)={drift*vdd}
.control
set num_threads=1
* the sequencer's bridges and d_cosim are XSPICE A devices (see benches/impulse.sp)
set xtrtol=7
save v(outn) v(outp) v(vcm) v(vdda) v(xdut.xint.bl1) v(xdut.xint.bl2)
save v(xdut.xint.blr) v(xdut.xint.g3n) v(xdut.xint.g3p) v(xdut.xint.g5n) v(xdut.xint.g5p) v(xdut.xint.v1n)
save v(xdut.xint.v1p) v(xdut.xint.xnet.c3nb) v(xdut.xint.xnet.c3pb) v(xdut.xint.xnet.c5nb) v(xdut.xint.xnet.c5pb) v(xdut.xint.xnet.xb3n.cb)
save v(xdut.xint.xnet.xb3n.t) v(xdut.xint.xnet.xb3n.x) v(xdut.xint.xnet.xb3n.y) v(xdut.xint.xnet.xb3p.cb) v(xdut.xint.xnet.xb3p.t) v(xdut.xint.xnet.xb3p.x)
save v(xdut.xint.xnet.xb3p.y) v(xdut.xint.xnet.xb5n.cb) v(xdut.xint.xnet.xb5n.t) v(xdut.xint.xnet.xb5n.x) v(xdut.xint.xnet.xb5n.y) v(xdut.xint.xnet.xb5p.cb)
save v(xdut.xint.xnet.xb5p.t) v(xdut.xint.xnet.xb5p.x) v(xdut.xint.xnet.xb5p.y) v(xdut.xint.xnet.xbl1.cb) v(xdut.xint.xnet.xbl1.t) v(xdut.xint.xnet.xbl1.x)
save v(xdut.xint.xnet.xbl1.y) v(xdut.xint.xnet.xbl2.cb) v(xdut.xint.xnet.xbl2.t) v(xdut.xint.xnet.xbl2.x) v(xdut.xint.xnet.xbl2.y) v(xdut.xint.xnet.xblr.cb)
save v(xdut.xint.xnet.xblr.t) v(xdut.xint.xnet.xblr.x) v(xdut.xint.xnet.xblr.y)
save v(ready) v(outp) v(outn)
tran 0.1n 6.4u uic
let vgs_max_v = 0
let vgd_max_v = 0
let vgb_max_v = 0
echo "device  max|vgs|  max|vgd|  max|vgb|  (V)"
let s_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
let d_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.c5pb)))
let b_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
echo "xb5p.ms $&s_xb5p_ms $&d_xb5p_ms $&b_xb5p_ms"
if s_xb5p_ms > vgs_max_v
let vgs_max_v = s_xb5p_ms
end
if d_xb5p_ms > vgd_max_v
let vgd_max_v = d_xb5p_ms
end
if b_xb5p_ms > vgb_max_v
let vgb_max_v = b_xb5p_ms
end
let s_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
let d_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
let b_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
echo "xb5p.mbi $&s_xb5p_mbi $&d_xb5p_mbi $&b_xb5p_mbi"
if s_xb5p_mbi > vgs_max_v
let vgs_max_v = s_xb5p_mbi
end
if d_xb5p_mbi > vgd_max_v
let vgd_max_v = d_xb5p_mbi
end
if b_xb5p_mbi > vgb_max_v
let vgb_max_v = b_xb5p_mbi
end
let s_xb5p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb5p.y)))
let d_xb5p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g5p)))
let b_xb5p_mgc = vecmax(abs(v(vdda) - 0))
echo "xb5p.mgc $&s_xb5p_mgc $&d_xb5p_mgc $&b_xb5p_mgc"
if s_xb5p_mgc > vgs_max_v
let vgs_max_v = s_xb5p_mgc
end
if d_xb5p_mgc > vgd_max_v
let vgd_max_v = d_xb5p_mgc
end
if b_xb5p_mgc > vgb_max_v
let vgb_max_v = b_xb5p_mgc
end
let s_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(vdda)))
let d_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
let b_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
echo "xb5p.mt $&s_xb5p_mt $&d_xb5p_mt $&b_xb5p_mt"
if s_xb5p_mt > vgs_max_v
let vgs_max_v = s_xb5p_mt
end
if d_xb5p_mt > vgd_max_v
let vgd_max_v = d_xb5p_mt
end
if b_xb5p_mt > vgb_max_v
let vgb_max_v = b_xb5p_mt
end
let s_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
let d_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.g5p)))
let b_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
echo "xb5p.mp $&s_xb5p_mp $&d_xb5p_mp $&b_xb5p_mp"
if s_xb5p_mp > vgs_max_v
let vgs_max_v = s_xb5p_mp
end
if d_xb5p_mp > vgd_max_v
let vgd_max_v = d_xb5p_mp
end
if b_xb5p_mp > vgb_max_v
let vgb_max_v = b_xb5p_mp
end
let s_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
let d_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.c5nb)))
let b_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
echo "xb5n.ms $&s_xb5n_ms $&d_xb5n_ms $&b_xb5n_ms"
if s_xb5n_ms > vgs_max_v
let vgs_max_v = s_xb5n_ms
end
if d_xb5n_ms > vgd_max_v
let vgd_max_v = d_xb5n_ms
end
if b_xb5n_ms > vgb_max_v
let vgb_max_v = b_xb5n_ms
end
let s_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
let d_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
let b_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
echo "xb5n.mbi $&s_xb5n_mbi $&d_xb5n_mbi $&b_xb5n_mbi"
if s_xb5n_mbi > vgs_max_v
let vgs_max_v = s_xb5n_mbi
end
if d_xb5n_mbi > vgd_max_v
let vgd_max_v = d_xb5n_mbi
end
if b_xb5n_mbi > vgb_max_v
let vgb_max_v = b_xb5n_mbi
end
let s_xb5n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb5n.y)))
let d_xb5n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g5n)))
let b_xb5n_mgc = vecmax(abs(v(vdda) - 0))
echo "xb5n.mgc $&s_xb5n_mgc $&d_xb5n_mgc $&b_xb5n_mgc"
if s_xb5n_mgc > vgs_max_v
let vgs_max_v = s_xb5n_mgc
end
if d_xb5n_mgc > vgd_max_v
let vgd_max_v = d_xb5n_mgc
end
if b_xb5n_mgc > vgb_max_v
let vgb_max_v = b_xb5n_mgc
end
let s_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(vdda)))
let d_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
let b_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
echo "xb5n.mt $&s_xb5n_mt $&d_xb5n_mt $&b_xb5n_mt"
if s_xb5n_mt > vgs_max_v
let vgs_max_v = s_xb5n_mt
end
if d_xb5n_mt > vgd_max_v
let vgd_max_v = d_xb5n_mt
end
if b_xb5n_mt > vgb_max_v
let vgb_max_v = b_xb5n_mt
end
let s_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
let d_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.g5n)))
let b_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
echo "xb5n.mp $&s_xb5n_mp $&d_xb5n_mp $&b_xb5n_mp"
if s_xb5n_mp > vgs_max_v
let vgs_max_v = s_xb5n_mp
end
if d_xb5n_mp > vgd_max_v
let vgd_max_v = d_xb5n_mp
end
if b_xb5n_mp > vgb_max_v
let vgb_max_v = b_xb5n_mp
end
let s_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.v1p)))
let d_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.c3pb)))
let b_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.v1p)))
echo "xb3p.ms $&s_xb3p_ms $&d_xb3p_ms $&b_xb3p_ms"
if s_xb3p_ms > vgs_max_v
let vgs_max_v = s_xb3p_ms
end
if d_xb3p_ms > vgd_max_v
let vgd_max_v = d_xb3p_ms
end
if b_xb3p_ms > vgb_max_v
let vgb_max_v = b_xb3p_ms
end
let s_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.v1p)))
let d_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
let b_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
echo "xb3p.mbi $&s_xb3p_mbi $&d_xb3p_mbi $&b_xb3p_mbi"
if s_xb3p_mbi > vgs_max_v
let vgs_max_v = s_xb3p_mbi
end
if d_xb3p_mbi > vgd_max_v
let vgd_max_v = d_xb3p_mbi
end
if b_xb3p_mbi > vgb_max_v
let vgb_max_v = b_xb3p_mbi
end
let s_xb3p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb3p.y)))
let d_xb3p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g3p)))
let b_xb3p_mgc = vecmax(abs(v(vdda) - 0))
echo "xb3p.mgc $&s_xb3p_mgc $&d_xb3p_mgc $&b_xb3p_mgc"
if s_xb3p_mgc > vgs_max_v
let vgs_max_v = s_xb3p_mgc
end
if d_xb3p_mgc > vgd_max_v
let vgd_max_v = d_xb3p_mgc
end
if b_xb3p_mgc > vgb_max_v
let vgb_max_v = b_xb3p_mgc
end
let s_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(vdda)))
let d_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
let b_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
echo "xb3p.mt $&s_xb3p_mt $&d_xb3p_mt $&b_xb3p_mt"
if s_xb3p_mt > vgs_max_v
let vgs_max_v = s_xb3p_mt
end
if d_xb3p_mt > vgd_max_v
let vgd_max_v = d_xb3p_mt
end
if b_xb3p_mt > vgb_max_v
let vgb_max_v = b_xb3p_mt
end
let s_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
let d_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.g3p)))
let b_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
echo "xb3p.mp $&s_xb3p_mp $&d_xb3p_mp $&b_xb3p_mp"
if s_xb3p_mp > vgs_max_v
let vgs_max_v = s_xb3p_mp
end
if d_xb3p_mp > vgd_max_v
let vgd_max_v = d_xb3p_mp
end
if b_xb3p_mp > vgb_max_v
let vgb_max_v = b_xb3p_mp
end
let s_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.v1n)))
let d_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.c3nb)))
let b_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.v1n)))
echo "xb3n.ms $&s_xb3n_ms $&d_xb3n_ms $&b_xb3n_ms"
if s_xb3n_ms > vgs_max_v
let vgs_max_v = s_xb3n_ms
end
if d_xb3n_ms > vgd_max_v
let vgd_max_v = d_xb3n_ms
end
if b_xb3n_ms > vgb_max_v
let vgb_max_v = b_xb3n_ms
end
let s_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.v1n)))
let d_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
let b_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
echo "xb3n.mbi $&s_xb3n_mbi $&d_xb3n_mbi $&b_xb3n_mbi"
if s_xb3n_mbi > vgs_max_v
let vgs_max_v = s_xb3n_mbi
end
if d_xb3n_mbi > vgd_max_v
let vgd_max_v = d_xb3n_mbi
end
if b_xb3n_mbi > vgb_max_v
let vgb_max_v = b_xb3n_mbi
end
let s_xb3n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb3n.y)))
let d_xb3n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g3n)))
let b_xb3n_mgc = vecmax(abs(v(vdda) - 0))
echo "xb3n.mgc $&s_xb3n_mgc $&d_xb3n_mgc $&b_xb3n_mgc"
if s_xb3n_mgc > vgs_max_v
let vgs_max_v = s_xb3n_mgc
end
if d_xb3n_mgc > vgd_max_v
let vgd_max_v = d_xb3n_mgc
end
if b_xb3n_mgc > vgb_max_v
let vgb_max_v = b_xb3n_mgc
end
let s_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(vdda)))
let d_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
let b_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
echo "xb3n.mt $&s_xb3n_mt $&d_xb3n_mt $&b_xb3n_mt"
if s_xb3n_mt > vgs_max_v
let vgs_max_v = s_xb3n_mt
end
if d_xb3n_mt > vgd_max_v
let vgd_max_v = d_xb3n_mt
end
if b_xb3n_mt > vgb_max_v
let vgb_max_v = b_xb3n_mt
end
let s_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
let d_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.g3n)))
let b_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
echo "xb3n.mp $&s_xb3n_mp $&d_xb3n_mp $&b_xb3n_mp"
if s_xb3n_mp > vgs_max_v
let vgs_max_v = s_xb3n_mp
end
if d_xb3n_mp > vgd_max_v
let vgd_max_v = d_xb3n_mp
end
if b_xb3n_mp > vgb_max_v
let vgb_max_v = b_xb3n_mp
end
let s_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
let d_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
let b_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
echo "xbl1.mbi $&s_xbl1_mbi $&d_xbl1_mbi $&b_xbl1_mbi"
if s_xbl1_mbi > vgs_max_v
let vgs_max_v = s_xbl1_mbi
end
if d_xbl1_mbi > vgd_max_v
let vgd_max_v = d_xbl1_mbi
end
if b_xbl1_mbi > vgb_max_v
let vgb_max_v = b_xbl1_mbi
end
let s_xbl1_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xbl1.y)))
let d_xbl1_mgc = vecmax(abs(v(vdda) - v(xdut.xint.bl1)))
let b_xbl1_mgc = vecmax(abs(v(vdda) - 0))
echo "xbl1.mgc $&s_xbl1_mgc $&d_xbl1_mgc $&b_xbl1_mgc"
if s_xbl1_mgc > vgs_max_v
let vgs_max_v = s_xbl1_mgc
end
if d_xbl1_mgc > vgd_max_v
let vgd_max_v = d_xbl1_mgc
end
if b_xbl1_mgc > vgb_max_v
let vgb_max_v = b_xbl1_mgc
end
let s_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(vdda)))
let d_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
let b_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
echo "xbl1.mt $&s_xbl1_mt $&d_xbl1_mt $&b_xbl1_mt"
if s_xbl1_mt > vgs_max_v
let vgs_max_v = s_xbl1_mt
end
if d_xbl1_mt > vgd_max_v
let vgd_max_v = d_xbl1_mt
end
if b_xbl1_mt > vgb_max_v
let vgb_max_v = b_xbl1_mt
end
let s_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
let d_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.bl1)))
let b_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
echo "xbl1.mp $&s_xbl1_mp $&d_xbl1_mp $&b_xbl1_mp"
if s_xbl1_mp > vgs_max_v
let vgs_max_v = s_xbl1_mp
end
if d_xbl1_mp > vgd_max_v
let vgd_max_v = d_xbl1_mp
end
if b_xbl1_mp > vgb_max_v
let vgb_max_v = b_xbl1_mp
end
let s_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
let d_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
let b_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
echo "xbl2.mbi $&s_xbl2_mbi $&d_xbl2_mbi $&b_xbl2_mbi"
if s_xbl2_mbi > vgs_max_v
let vgs_max_v = s_xbl2_mbi
end
if d_xbl2_mbi > vgd_max_v
let vgd_max_v = d_xbl2_mbi
end
if b_xbl2_mbi > vgb_max_v
let vgb_max_v = b_xbl2_mbi
end
let s_xbl2_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xbl2.y)))
let d_xbl2_mgc = vecmax(abs(v(vdda) - v(xdut.xint.bl2)))
let b_xbl2_mgc = vecmax(abs(v(vdda) - 0))
echo "xbl2.mgc $&s_xbl2_mgc $&d_xbl2_mgc $&b_xbl2_mgc"
if s_xbl2_mgc > vgs_max_v
let vgs_max_v = s_xbl2_mgc
end
if d_xbl2_mgc > vgd_max_v
let vgd_max_v = d_xbl2_mgc
end
if b_xbl2_mgc > vgb_max_v
let vgb_max_v = b_xbl2_mgc
end
let s_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(vdda)))
let d_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
let b_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
echo "xbl2.mt $&s_xbl2_mt $&d_xbl2_mt $&b_xbl2_mt"
if s_xbl2_mt > vgs_max_v
let vgs_max_v = s_xbl2_mt
end
if d_xbl2_mt > vgd_max_v
let vgd_max_v = d_xbl2_mt
end
if b_xbl2_mt > vgb_max_v
let vgb_max_v = b_xbl2_mt
end
let s_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
let d_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.bl2)))
let b_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
echo "xbl2.mp $&s_xbl2_mp $&d_xbl2_mp $&b_xbl2_mp"
if s_xbl2_mp > vgs_max_v
let vgs_max_v = s_xbl2_mp
end
if d_xbl2_mp > vgd_max_v
let vgd_max_v = d_xbl2_mp
end
if b_xbl2_mp > vgb_max_v
let vgb_max_v = b_xbl2_mp
end
let s_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
let d_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
let b_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
echo "xblr.mbi $&s_xblr_mbi $&d_xblr_mbi $&b_xblr_mbi"
if s_xblr_mbi > vgs_max_v
let vgs_max_v = s_xblr_mbi
end
if d_xblr_mbi > vgd_max_v
let vgd_max_v = d_xblr_mbi
end
if b_xblr_mbi > vgb_max_v
let vgb_max_v = b_xblr_mbi
end
let s_xblr_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xblr.y)))
let d_xblr_mgc = vecmax(abs(v(vdda) - v(xdut.xint.blr)))
let b_xblr_mgc = vecmax(abs(v(vdda) - 0))
echo "xblr.mgc $&s_xblr_mgc $&d_xblr_mgc $&b_xblr_mgc"
if s_xblr_mgc > vgs_max_v
let vgs_max_v = s_xblr_mgc
end
if d_xblr_mgc > vgd_max_v
let vgd_max_v = d_xblr_mgc
end
if b_xblr_mgc > vgb_max_v
let vgb_max_v = b_xblr_mgc
end
let s_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(vdda)))
let d_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
let b_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
echo "xblr.mt $&s_xblr_mt $&d_xblr_mt $&b_xblr_mt"
if s_xblr_mt > vgs_max_v
let vgs_max_v = s_xblr_mt
end
if d_xblr_mt > vgd_max_v
let vgd_max_v = d_xblr_mt
end
if b_xblr_mt > vgb_max_v
let vgb_max_v = b_xblr_mt
end
let s_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
let d_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.blr)))
let b_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
echo "xblr.mp $&s_xblr_mp $&d_xblr_mp $&b_xblr_mp"
if s_xblr_mp > vgs_max_v
let vgs_max_v = s_xblr_mp
end
if d_xblr_mp > vgd_max_v
let vgd_max_v = d_xblr_mp
end
if b_xblr_mp > vgb_max_v
let vgb_max_v = b_xblr_mp
end
let s_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
let d_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5pb)))
let b_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
echo "xs5pv $&s_xs5pv $&d_xs5pv $&b_xs5pv"
if s_xs5pv > vgs_max_v
let vgs_max_v = s_xs5pv
end
if d_xs5pv > vgd_max_v
let vgd_max_v = d_xs5pv
end
if b_xs5pv > vgb_max_v
let vgb_max_v = b_xs5pv
end
let s_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
let d_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5nb)))
let b_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
echo "xs5nv $&s_xs5nv $&d_xs5nv $&b_xs5nv"
if s_xs5nv > vgs_max_v
let vgs_max_v = s_xs5nv
end
if d_xs5nv > vgd_max_v
let vgd_max_v = d_xs5nv
end
if b_xs5nv > vgb_max_v
let vgb_max_v = b_xs5nv
end
let s_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
let d_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3pb)))
let b_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
echo "xs3pv $&s_xs3pv $&d_xs3pv $&b_xs3pv"
if s_xs3pv > vgs_max_v
let vgs_max_v = s_xs3pv
end
if d_xs3pv > vgd_max_v
let vgd_max_v = d_xs3pv
end
if b_xs3pv > vgb_max_v
let vgb_max_v = b_xs3pv
end
let s_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
let d_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3nb)))
let b_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
echo "xs3nv $&s_xs3nv $&d_xs3nv $&b_xs3nv"
if s_xs3nv > vgs_max_v
let vgs_max_v = s_xs3nv
end
if d_xs3nv > vgd_max_v
let vgd_max_v = d_xs3nv
end
if b_xs3nv > vgb_max_v
let vgb_max_v = b_xs3nv
end
let s_xr1op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
let d_xr1op = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.v1p)))
let b_xr1op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
echo "xr1op $&s_xr1op $&d_xr1op $&b_xr1op"
if s_xr1op > vgs_max_v
let vgs_max_v = s_xr1op
end
if d_xr1op > vgd_max_v
let vgd_max_v = d_xr1op
end
if b_xr1op > vgb_max_v
let vgb_max_v = b_xr1op
end
let s_xr1on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
let d_xr1on = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.v1n)))
let b_xr1on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
echo "xr1on $&s_xr1on $&d_xr1on $&b_xr1on"
if s_xr1on > vgs_max_v
let vgs_max_v = s_xr1on
end
if d_xr1on > vgd_max_v
let vgd_max_v = d_xr1on
end
if b_xr1on > vgb_max_v
let vgb_max_v = b_xr1on
end
let s_xr2op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
let d_xr2op = vecmax(abs(v(xdut.xint.blr) - v(outp)))
let b_xr2op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
echo "xr2op $&s_xr2op $&d_xr2op $&b_xr2op"
if s_xr2op > vgs_max_v
let vgs_max_v = s_xr2op
end
if d_xr2op > vgd_max_v
let vgd_max_v = d_xr2op
end
if b_xr2op > vgb_max_v
let vgb_max_v = b_xr2op
end
let s_xr2on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
let d_xr2on = vecmax(abs(v(xdut.xint.blr) - v(outn)))
let b_xr2on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
echo "xr2on $&s_xr2on $&d_xr2on $&b_xr2on"
if s_xr2on > vgs_max_v
let vgs_max_v = s_xr2on
end
if d_xr2on > vgd_max_v
let vgd_max_v = d_xr2on
end
if b_xr2on > vgb_max_v
let vgb_max_v = b_xr2on
end
let vdd_v = vecmax(v(vdda))
let vmax = vgs_max_v
if vgd_max_v > vmax
let vmax = vgd_max_v
end
if vgb_max_v > vmax
let vmax = vgb_max_v
end
let margin_mv = 1000*(vdd_v - vmax)
* the output at the end: differential peak-to-peak over the last 2 us
let vod = v(outp) - v(outn)
meas tran vod_max max vod from=4.4u to=6.4u
meas tran vod_min min vod from=4.4u to=6.4u
let vod_pp_mv = 1000*(vod_max - vod_min)
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vgb_max_v = $&vgb_max_v"
echo "vdd_v = $&vdd_v"
echo "margin_mv = $&margin_mv"
echo "vod_pp_mv = $&vod_pp_mv"
rusage everything
.endc
.end
