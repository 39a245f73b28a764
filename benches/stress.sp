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
* |v(g) - v(b)| from 0.2 us, printed as a table; figures: vgs_max_v, vgd_max_v, vgb_max_v (the
* largest over all those devices), margin_mv = 1000 (vdda - the largest of the three), vdd_v,
* vall_max_v (the largest over the whole run, start included), vod_pp_mv (the output's swing at the end).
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
save v(outn) v(outp) v(vcm) v(vdda) v(xdut.v1n) v(xdut.v1p)
save v(xdut.xint.bl1) v(xdut.xint.bl2) v(xdut.xint.blr) v(xdut.xint.g3n) v(xdut.xint.g3p) v(xdut.xint.g5n)
save v(xdut.xint.g5p) v(xdut.xint.xnet.c3nb) v(xdut.xint.xnet.c3pb) v(xdut.xint.xnet.c5nb) v(xdut.xint.xnet.c5pb) v(xdut.xint.xnet.xb3n.cb)
save v(xdut.xint.xnet.xb3n.t) v(xdut.xint.xnet.xb3n.x) v(xdut.xint.xnet.xb3n.y) v(xdut.xint.xnet.xb3p.cb) v(xdut.xint.xnet.xb3p.t) v(xdut.xint.xnet.xb3p.x)
save v(xdut.xint.xnet.xb3p.y) v(xdut.xint.xnet.xb5n.cb) v(xdut.xint.xnet.xb5n.t) v(xdut.xint.xnet.xb5n.x) v(xdut.xint.xnet.xb5n.y) v(xdut.xint.xnet.xb5p.cb)
save v(xdut.xint.xnet.xb5p.t) v(xdut.xint.xnet.xb5p.x) v(xdut.xint.xnet.xb5p.y) v(xdut.xint.xnet.xbl1.cb) v(xdut.xint.xnet.xbl1.t) v(xdut.xint.xnet.xbl1.x)
save v(xdut.xint.xnet.xbl1.y) v(xdut.xint.xnet.xbl2.cb) v(xdut.xint.xnet.xbl2.t) v(xdut.xint.xnet.xbl2.x) v(xdut.xint.xnet.xbl2.y) v(xdut.xint.xnet.xblr.cb)
save v(xdut.xint.xnet.xblr.t) v(xdut.xint.xnet.xblr.x) v(xdut.xint.xnet.xblr.y)
save v(ready) v(outp) v(outn) v(xdut.xint.xnet.c5pt) v(xdut.xint.xnet.c3pt) v(xdut.rst_int) v(xdut.p1d) v(xdut.p2d)
tran 0.1n 6.4u uic
* from 0.2 us: the bench starts (uic) with vdda up and every node but the .ic ones at 0 while the
* sequencer's bridges initialise, which is no state of the macro; the whole run is printed too (_all)
let win = time gt 2e-7
let vgs_max_v = 0
let vall_max_v = 0
let vgd_max_v = 0
let vgb_max_v = 0
echo "device  max|vgs|  max|vgd|  max|vgb| (from 0.2 us)  largest of the three over the whole run (V)"
let s_xb5p_ms = vecmax(win*abs(v(xdut.xint.g5p) - v(outp)))
let d_xb5p_ms = vecmax(win*abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.c5pb)))
let b_xb5p_ms = vecmax(win*abs(v(xdut.xint.g5p) - v(outp)))
let a_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
if vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.c5pb))) > a_xb5p_ms
let a_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.c5pb)))
end
if vecmax(abs(v(xdut.xint.g5p) - v(outp))) > a_xb5p_ms
let a_xb5p_ms = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
end
if a_xb5p_ms > vall_max_v
let vall_max_v = a_xb5p_ms
end
echo "xb5p.ms $&s_xb5p_ms $&d_xb5p_ms $&b_xb5p_ms $&a_xb5p_ms"
if s_xb5p_ms > vgs_max_v
let vgs_max_v = s_xb5p_ms
end
if d_xb5p_ms > vgd_max_v
let vgd_max_v = d_xb5p_ms
end
if b_xb5p_ms > vgb_max_v
let vgb_max_v = b_xb5p_ms
end
let s_xb5p_mbi = vecmax(win*abs(v(xdut.xint.g5p) - v(outp)))
let d_xb5p_mbi = vecmax(win*abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
let b_xb5p_mbi = vecmax(win*abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
let a_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(outp)))
if vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb))) > a_xb5p_mbi
let a_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
end
if vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb))) > a_xb5p_mbi
let a_xb5p_mbi = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.cb)))
end
if a_xb5p_mbi > vall_max_v
let vall_max_v = a_xb5p_mbi
end
echo "xb5p.mbi $&s_xb5p_mbi $&d_xb5p_mbi $&b_xb5p_mbi $&a_xb5p_mbi"
if s_xb5p_mbi > vgs_max_v
let vgs_max_v = s_xb5p_mbi
end
if d_xb5p_mbi > vgd_max_v
let vgd_max_v = d_xb5p_mbi
end
if b_xb5p_mbi > vgb_max_v
let vgb_max_v = b_xb5p_mbi
end
let s_xb5p_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xb5p.y)))
let d_xb5p_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.g5p)))
let b_xb5p_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xb5p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb5p.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.g5p))) > a_xb5p_mgc
let a_xb5p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g5p)))
end
if vecmax(abs(v(vdda) - 0)) > a_xb5p_mgc
let a_xb5p_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xb5p_mgc > vall_max_v
let vall_max_v = a_xb5p_mgc
end
echo "xb5p.mgc $&s_xb5p_mgc $&d_xb5p_mgc $&b_xb5p_mgc $&a_xb5p_mgc"
if s_xb5p_mgc > vgs_max_v
let vgs_max_v = s_xb5p_mgc
end
if d_xb5p_mgc > vgd_max_v
let vgd_max_v = d_xb5p_mgc
end
if b_xb5p_mgc > vgb_max_v
let vgb_max_v = b_xb5p_mgc
end
let s_xb5p_mt = vecmax(win*abs(v(xdut.xint.g5p) - v(vdda)))
let d_xb5p_mt = vecmax(win*abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
let b_xb5p_mt = vecmax(win*abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
let a_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(vdda)))
if vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t))) > a_xb5p_mt
let a_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
end
if vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t))) > a_xb5p_mt
let a_xb5p_mt = vecmax(abs(v(xdut.xint.g5p) - v(xdut.xint.xnet.xb5p.t)))
end
if a_xb5p_mt > vall_max_v
let vall_max_v = a_xb5p_mt
end
echo "xb5p.mt $&s_xb5p_mt $&d_xb5p_mt $&b_xb5p_mt $&a_xb5p_mt"
if s_xb5p_mt > vgs_max_v
let vgs_max_v = s_xb5p_mt
end
if d_xb5p_mt > vgd_max_v
let vgd_max_v = d_xb5p_mt
end
if b_xb5p_mt > vgb_max_v
let vgb_max_v = b_xb5p_mt
end
let s_xb5p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
let d_xb5p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.g5p)))
let b_xb5p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
let a_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
if vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.g5p))) > a_xb5p_mp
let a_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.g5p)))
end
if vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t))) > a_xb5p_mp
let a_xb5p_mp = vecmax(abs(v(xdut.xint.xnet.xb5p.x) - v(xdut.xint.xnet.xb5p.t)))
end
if a_xb5p_mp > vall_max_v
let vall_max_v = a_xb5p_mp
end
echo "xb5p.mp $&s_xb5p_mp $&d_xb5p_mp $&b_xb5p_mp $&a_xb5p_mp"
if s_xb5p_mp > vgs_max_v
let vgs_max_v = s_xb5p_mp
end
if d_xb5p_mp > vgd_max_v
let vgd_max_v = d_xb5p_mp
end
if b_xb5p_mp > vgb_max_v
let vgb_max_v = b_xb5p_mp
end
let s_xb5n_ms = vecmax(win*abs(v(xdut.xint.g5n) - v(outn)))
let d_xb5n_ms = vecmax(win*abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.c5nb)))
let b_xb5n_ms = vecmax(win*abs(v(xdut.xint.g5n) - v(outn)))
let a_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
if vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.c5nb))) > a_xb5n_ms
let a_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.c5nb)))
end
if vecmax(abs(v(xdut.xint.g5n) - v(outn))) > a_xb5n_ms
let a_xb5n_ms = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
end
if a_xb5n_ms > vall_max_v
let vall_max_v = a_xb5n_ms
end
echo "xb5n.ms $&s_xb5n_ms $&d_xb5n_ms $&b_xb5n_ms $&a_xb5n_ms"
if s_xb5n_ms > vgs_max_v
let vgs_max_v = s_xb5n_ms
end
if d_xb5n_ms > vgd_max_v
let vgd_max_v = d_xb5n_ms
end
if b_xb5n_ms > vgb_max_v
let vgb_max_v = b_xb5n_ms
end
let s_xb5n_mbi = vecmax(win*abs(v(xdut.xint.g5n) - v(outn)))
let d_xb5n_mbi = vecmax(win*abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
let b_xb5n_mbi = vecmax(win*abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
let a_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(outn)))
if vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb))) > a_xb5n_mbi
let a_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
end
if vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb))) > a_xb5n_mbi
let a_xb5n_mbi = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.cb)))
end
if a_xb5n_mbi > vall_max_v
let vall_max_v = a_xb5n_mbi
end
echo "xb5n.mbi $&s_xb5n_mbi $&d_xb5n_mbi $&b_xb5n_mbi $&a_xb5n_mbi"
if s_xb5n_mbi > vgs_max_v
let vgs_max_v = s_xb5n_mbi
end
if d_xb5n_mbi > vgd_max_v
let vgd_max_v = d_xb5n_mbi
end
if b_xb5n_mbi > vgb_max_v
let vgb_max_v = b_xb5n_mbi
end
let s_xb5n_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xb5n.y)))
let d_xb5n_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.g5n)))
let b_xb5n_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xb5n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb5n.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.g5n))) > a_xb5n_mgc
let a_xb5n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g5n)))
end
if vecmax(abs(v(vdda) - 0)) > a_xb5n_mgc
let a_xb5n_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xb5n_mgc > vall_max_v
let vall_max_v = a_xb5n_mgc
end
echo "xb5n.mgc $&s_xb5n_mgc $&d_xb5n_mgc $&b_xb5n_mgc $&a_xb5n_mgc"
if s_xb5n_mgc > vgs_max_v
let vgs_max_v = s_xb5n_mgc
end
if d_xb5n_mgc > vgd_max_v
let vgd_max_v = d_xb5n_mgc
end
if b_xb5n_mgc > vgb_max_v
let vgb_max_v = b_xb5n_mgc
end
let s_xb5n_mt = vecmax(win*abs(v(xdut.xint.g5n) - v(vdda)))
let d_xb5n_mt = vecmax(win*abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
let b_xb5n_mt = vecmax(win*abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
let a_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(vdda)))
if vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t))) > a_xb5n_mt
let a_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
end
if vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t))) > a_xb5n_mt
let a_xb5n_mt = vecmax(abs(v(xdut.xint.g5n) - v(xdut.xint.xnet.xb5n.t)))
end
if a_xb5n_mt > vall_max_v
let vall_max_v = a_xb5n_mt
end
echo "xb5n.mt $&s_xb5n_mt $&d_xb5n_mt $&b_xb5n_mt $&a_xb5n_mt"
if s_xb5n_mt > vgs_max_v
let vgs_max_v = s_xb5n_mt
end
if d_xb5n_mt > vgd_max_v
let vgd_max_v = d_xb5n_mt
end
if b_xb5n_mt > vgb_max_v
let vgb_max_v = b_xb5n_mt
end
let s_xb5n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
let d_xb5n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.g5n)))
let b_xb5n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
let a_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
if vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.g5n))) > a_xb5n_mp
let a_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.g5n)))
end
if vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t))) > a_xb5n_mp
let a_xb5n_mp = vecmax(abs(v(xdut.xint.xnet.xb5n.x) - v(xdut.xint.xnet.xb5n.t)))
end
if a_xb5n_mp > vall_max_v
let vall_max_v = a_xb5n_mp
end
echo "xb5n.mp $&s_xb5n_mp $&d_xb5n_mp $&b_xb5n_mp $&a_xb5n_mp"
if s_xb5n_mp > vgs_max_v
let vgs_max_v = s_xb5n_mp
end
if d_xb5n_mp > vgd_max_v
let vgd_max_v = d_xb5n_mp
end
if b_xb5n_mp > vgb_max_v
let vgb_max_v = b_xb5n_mp
end
let s_xb3p_ms = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.v1p)))
let d_xb3p_ms = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.c3pb)))
let b_xb3p_ms = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.v1p)))
let a_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.v1p)))
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.c3pb))) > a_xb3p_ms
let a_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.c3pb)))
end
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.v1p))) > a_xb3p_ms
let a_xb3p_ms = vecmax(abs(v(xdut.xint.g3p) - v(xdut.v1p)))
end
if a_xb3p_ms > vall_max_v
let vall_max_v = a_xb3p_ms
end
echo "xb3p.ms $&s_xb3p_ms $&d_xb3p_ms $&b_xb3p_ms $&a_xb3p_ms"
if s_xb3p_ms > vgs_max_v
let vgs_max_v = s_xb3p_ms
end
if d_xb3p_ms > vgd_max_v
let vgd_max_v = d_xb3p_ms
end
if b_xb3p_ms > vgb_max_v
let vgb_max_v = b_xb3p_ms
end
let s_xb3p_mbi = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.v1p)))
let d_xb3p_mbi = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
let b_xb3p_mbi = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
let a_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.v1p)))
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb))) > a_xb3p_mbi
let a_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
end
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb))) > a_xb3p_mbi
let a_xb3p_mbi = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.cb)))
end
if a_xb3p_mbi > vall_max_v
let vall_max_v = a_xb3p_mbi
end
echo "xb3p.mbi $&s_xb3p_mbi $&d_xb3p_mbi $&b_xb3p_mbi $&a_xb3p_mbi"
if s_xb3p_mbi > vgs_max_v
let vgs_max_v = s_xb3p_mbi
end
if d_xb3p_mbi > vgd_max_v
let vgd_max_v = d_xb3p_mbi
end
if b_xb3p_mbi > vgb_max_v
let vgb_max_v = b_xb3p_mbi
end
let s_xb3p_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xb3p.y)))
let d_xb3p_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.g3p)))
let b_xb3p_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xb3p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb3p.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.g3p))) > a_xb3p_mgc
let a_xb3p_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g3p)))
end
if vecmax(abs(v(vdda) - 0)) > a_xb3p_mgc
let a_xb3p_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xb3p_mgc > vall_max_v
let vall_max_v = a_xb3p_mgc
end
echo "xb3p.mgc $&s_xb3p_mgc $&d_xb3p_mgc $&b_xb3p_mgc $&a_xb3p_mgc"
if s_xb3p_mgc > vgs_max_v
let vgs_max_v = s_xb3p_mgc
end
if d_xb3p_mgc > vgd_max_v
let vgd_max_v = d_xb3p_mgc
end
if b_xb3p_mgc > vgb_max_v
let vgb_max_v = b_xb3p_mgc
end
let s_xb3p_mt = vecmax(win*abs(v(xdut.xint.g3p) - v(vdda)))
let d_xb3p_mt = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
let b_xb3p_mt = vecmax(win*abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
let a_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(vdda)))
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t))) > a_xb3p_mt
let a_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
end
if vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t))) > a_xb3p_mt
let a_xb3p_mt = vecmax(abs(v(xdut.xint.g3p) - v(xdut.xint.xnet.xb3p.t)))
end
if a_xb3p_mt > vall_max_v
let vall_max_v = a_xb3p_mt
end
echo "xb3p.mt $&s_xb3p_mt $&d_xb3p_mt $&b_xb3p_mt $&a_xb3p_mt"
if s_xb3p_mt > vgs_max_v
let vgs_max_v = s_xb3p_mt
end
if d_xb3p_mt > vgd_max_v
let vgd_max_v = d_xb3p_mt
end
if b_xb3p_mt > vgb_max_v
let vgb_max_v = b_xb3p_mt
end
let s_xb3p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
let d_xb3p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.g3p)))
let b_xb3p_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
let a_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
if vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.g3p))) > a_xb3p_mp
let a_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.g3p)))
end
if vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t))) > a_xb3p_mp
let a_xb3p_mp = vecmax(abs(v(xdut.xint.xnet.xb3p.x) - v(xdut.xint.xnet.xb3p.t)))
end
if a_xb3p_mp > vall_max_v
let vall_max_v = a_xb3p_mp
end
echo "xb3p.mp $&s_xb3p_mp $&d_xb3p_mp $&b_xb3p_mp $&a_xb3p_mp"
if s_xb3p_mp > vgs_max_v
let vgs_max_v = s_xb3p_mp
end
if d_xb3p_mp > vgd_max_v
let vgd_max_v = d_xb3p_mp
end
if b_xb3p_mp > vgb_max_v
let vgb_max_v = b_xb3p_mp
end
let s_xb3n_ms = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.v1n)))
let d_xb3n_ms = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.c3nb)))
let b_xb3n_ms = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.v1n)))
let a_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.v1n)))
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.c3nb))) > a_xb3n_ms
let a_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.c3nb)))
end
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.v1n))) > a_xb3n_ms
let a_xb3n_ms = vecmax(abs(v(xdut.xint.g3n) - v(xdut.v1n)))
end
if a_xb3n_ms > vall_max_v
let vall_max_v = a_xb3n_ms
end
echo "xb3n.ms $&s_xb3n_ms $&d_xb3n_ms $&b_xb3n_ms $&a_xb3n_ms"
if s_xb3n_ms > vgs_max_v
let vgs_max_v = s_xb3n_ms
end
if d_xb3n_ms > vgd_max_v
let vgd_max_v = d_xb3n_ms
end
if b_xb3n_ms > vgb_max_v
let vgb_max_v = b_xb3n_ms
end
let s_xb3n_mbi = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.v1n)))
let d_xb3n_mbi = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
let b_xb3n_mbi = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
let a_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.v1n)))
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb))) > a_xb3n_mbi
let a_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
end
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb))) > a_xb3n_mbi
let a_xb3n_mbi = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.cb)))
end
if a_xb3n_mbi > vall_max_v
let vall_max_v = a_xb3n_mbi
end
echo "xb3n.mbi $&s_xb3n_mbi $&d_xb3n_mbi $&b_xb3n_mbi $&a_xb3n_mbi"
if s_xb3n_mbi > vgs_max_v
let vgs_max_v = s_xb3n_mbi
end
if d_xb3n_mbi > vgd_max_v
let vgd_max_v = d_xb3n_mbi
end
if b_xb3n_mbi > vgb_max_v
let vgb_max_v = b_xb3n_mbi
end
let s_xb3n_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xb3n.y)))
let d_xb3n_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.g3n)))
let b_xb3n_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xb3n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xb3n.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.g3n))) > a_xb3n_mgc
let a_xb3n_mgc = vecmax(abs(v(vdda) - v(xdut.xint.g3n)))
end
if vecmax(abs(v(vdda) - 0)) > a_xb3n_mgc
let a_xb3n_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xb3n_mgc > vall_max_v
let vall_max_v = a_xb3n_mgc
end
echo "xb3n.mgc $&s_xb3n_mgc $&d_xb3n_mgc $&b_xb3n_mgc $&a_xb3n_mgc"
if s_xb3n_mgc > vgs_max_v
let vgs_max_v = s_xb3n_mgc
end
if d_xb3n_mgc > vgd_max_v
let vgd_max_v = d_xb3n_mgc
end
if b_xb3n_mgc > vgb_max_v
let vgb_max_v = b_xb3n_mgc
end
let s_xb3n_mt = vecmax(win*abs(v(xdut.xint.g3n) - v(vdda)))
let d_xb3n_mt = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
let b_xb3n_mt = vecmax(win*abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
let a_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(vdda)))
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t))) > a_xb3n_mt
let a_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
end
if vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t))) > a_xb3n_mt
let a_xb3n_mt = vecmax(abs(v(xdut.xint.g3n) - v(xdut.xint.xnet.xb3n.t)))
end
if a_xb3n_mt > vall_max_v
let vall_max_v = a_xb3n_mt
end
echo "xb3n.mt $&s_xb3n_mt $&d_xb3n_mt $&b_xb3n_mt $&a_xb3n_mt"
if s_xb3n_mt > vgs_max_v
let vgs_max_v = s_xb3n_mt
end
if d_xb3n_mt > vgd_max_v
let vgd_max_v = d_xb3n_mt
end
if b_xb3n_mt > vgb_max_v
let vgb_max_v = b_xb3n_mt
end
let s_xb3n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
let d_xb3n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.g3n)))
let b_xb3n_mp = vecmax(win*abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
let a_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
if vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.g3n))) > a_xb3n_mp
let a_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.g3n)))
end
if vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t))) > a_xb3n_mp
let a_xb3n_mp = vecmax(abs(v(xdut.xint.xnet.xb3n.x) - v(xdut.xint.xnet.xb3n.t)))
end
if a_xb3n_mp > vall_max_v
let vall_max_v = a_xb3n_mp
end
echo "xb3n.mp $&s_xb3n_mp $&d_xb3n_mp $&b_xb3n_mp $&a_xb3n_mp"
if s_xb3n_mp > vgs_max_v
let vgs_max_v = s_xb3n_mp
end
if d_xb3n_mp > vgd_max_v
let vgd_max_v = d_xb3n_mp
end
if b_xb3n_mp > vgb_max_v
let vgb_max_v = b_xb3n_mp
end
let s_xbl1_mbi = vecmax(win*abs(v(xdut.xint.bl1) - v(vcm)))
let d_xbl1_mbi = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
let b_xbl1_mbi = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
let a_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb))) > a_xbl1_mbi
let a_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
end
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb))) > a_xbl1_mbi
let a_xbl1_mbi = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.cb)))
end
if a_xbl1_mbi > vall_max_v
let vall_max_v = a_xbl1_mbi
end
echo "xbl1.mbi $&s_xbl1_mbi $&d_xbl1_mbi $&b_xbl1_mbi $&a_xbl1_mbi"
if s_xbl1_mbi > vgs_max_v
let vgs_max_v = s_xbl1_mbi
end
if d_xbl1_mbi > vgd_max_v
let vgd_max_v = d_xbl1_mbi
end
if b_xbl1_mbi > vgb_max_v
let vgb_max_v = b_xbl1_mbi
end
let s_xbl1_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xbl1.y)))
let d_xbl1_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.bl1)))
let b_xbl1_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xbl1_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xbl1.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.bl1))) > a_xbl1_mgc
let a_xbl1_mgc = vecmax(abs(v(vdda) - v(xdut.xint.bl1)))
end
if vecmax(abs(v(vdda) - 0)) > a_xbl1_mgc
let a_xbl1_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xbl1_mgc > vall_max_v
let vall_max_v = a_xbl1_mgc
end
echo "xbl1.mgc $&s_xbl1_mgc $&d_xbl1_mgc $&b_xbl1_mgc $&a_xbl1_mgc"
if s_xbl1_mgc > vgs_max_v
let vgs_max_v = s_xbl1_mgc
end
if d_xbl1_mgc > vgd_max_v
let vgd_max_v = d_xbl1_mgc
end
if b_xbl1_mgc > vgb_max_v
let vgb_max_v = b_xbl1_mgc
end
let s_xbl1_mt = vecmax(win*abs(v(xdut.xint.bl1) - v(vdda)))
let d_xbl1_mt = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
let b_xbl1_mt = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
let a_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(vdda)))
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t))) > a_xbl1_mt
let a_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
end
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t))) > a_xbl1_mt
let a_xbl1_mt = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.xbl1.t)))
end
if a_xbl1_mt > vall_max_v
let vall_max_v = a_xbl1_mt
end
echo "xbl1.mt $&s_xbl1_mt $&d_xbl1_mt $&b_xbl1_mt $&a_xbl1_mt"
if s_xbl1_mt > vgs_max_v
let vgs_max_v = s_xbl1_mt
end
if d_xbl1_mt > vgd_max_v
let vgd_max_v = d_xbl1_mt
end
if b_xbl1_mt > vgb_max_v
let vgb_max_v = b_xbl1_mt
end
let s_xbl1_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
let d_xbl1_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.bl1)))
let b_xbl1_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
let a_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
if vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.bl1))) > a_xbl1_mp
let a_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.bl1)))
end
if vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t))) > a_xbl1_mp
let a_xbl1_mp = vecmax(abs(v(xdut.xint.xnet.xbl1.x) - v(xdut.xint.xnet.xbl1.t)))
end
if a_xbl1_mp > vall_max_v
let vall_max_v = a_xbl1_mp
end
echo "xbl1.mp $&s_xbl1_mp $&d_xbl1_mp $&b_xbl1_mp $&a_xbl1_mp"
if s_xbl1_mp > vgs_max_v
let vgs_max_v = s_xbl1_mp
end
if d_xbl1_mp > vgd_max_v
let vgd_max_v = d_xbl1_mp
end
if b_xbl1_mp > vgb_max_v
let vgb_max_v = b_xbl1_mp
end
let s_xbl2_mbi = vecmax(win*abs(v(xdut.xint.bl2) - v(vcm)))
let d_xbl2_mbi = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
let b_xbl2_mbi = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
let a_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb))) > a_xbl2_mbi
let a_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
end
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb))) > a_xbl2_mbi
let a_xbl2_mbi = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.cb)))
end
if a_xbl2_mbi > vall_max_v
let vall_max_v = a_xbl2_mbi
end
echo "xbl2.mbi $&s_xbl2_mbi $&d_xbl2_mbi $&b_xbl2_mbi $&a_xbl2_mbi"
if s_xbl2_mbi > vgs_max_v
let vgs_max_v = s_xbl2_mbi
end
if d_xbl2_mbi > vgd_max_v
let vgd_max_v = d_xbl2_mbi
end
if b_xbl2_mbi > vgb_max_v
let vgb_max_v = b_xbl2_mbi
end
let s_xbl2_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xbl2.y)))
let d_xbl2_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.bl2)))
let b_xbl2_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xbl2_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xbl2.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.bl2))) > a_xbl2_mgc
let a_xbl2_mgc = vecmax(abs(v(vdda) - v(xdut.xint.bl2)))
end
if vecmax(abs(v(vdda) - 0)) > a_xbl2_mgc
let a_xbl2_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xbl2_mgc > vall_max_v
let vall_max_v = a_xbl2_mgc
end
echo "xbl2.mgc $&s_xbl2_mgc $&d_xbl2_mgc $&b_xbl2_mgc $&a_xbl2_mgc"
if s_xbl2_mgc > vgs_max_v
let vgs_max_v = s_xbl2_mgc
end
if d_xbl2_mgc > vgd_max_v
let vgd_max_v = d_xbl2_mgc
end
if b_xbl2_mgc > vgb_max_v
let vgb_max_v = b_xbl2_mgc
end
let s_xbl2_mt = vecmax(win*abs(v(xdut.xint.bl2) - v(vdda)))
let d_xbl2_mt = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
let b_xbl2_mt = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
let a_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(vdda)))
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t))) > a_xbl2_mt
let a_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
end
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t))) > a_xbl2_mt
let a_xbl2_mt = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.xbl2.t)))
end
if a_xbl2_mt > vall_max_v
let vall_max_v = a_xbl2_mt
end
echo "xbl2.mt $&s_xbl2_mt $&d_xbl2_mt $&b_xbl2_mt $&a_xbl2_mt"
if s_xbl2_mt > vgs_max_v
let vgs_max_v = s_xbl2_mt
end
if d_xbl2_mt > vgd_max_v
let vgd_max_v = d_xbl2_mt
end
if b_xbl2_mt > vgb_max_v
let vgb_max_v = b_xbl2_mt
end
let s_xbl2_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
let d_xbl2_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.bl2)))
let b_xbl2_mp = vecmax(win*abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
let a_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
if vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.bl2))) > a_xbl2_mp
let a_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.bl2)))
end
if vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t))) > a_xbl2_mp
let a_xbl2_mp = vecmax(abs(v(xdut.xint.xnet.xbl2.x) - v(xdut.xint.xnet.xbl2.t)))
end
if a_xbl2_mp > vall_max_v
let vall_max_v = a_xbl2_mp
end
echo "xbl2.mp $&s_xbl2_mp $&d_xbl2_mp $&b_xbl2_mp $&a_xbl2_mp"
if s_xbl2_mp > vgs_max_v
let vgs_max_v = s_xbl2_mp
end
if d_xbl2_mp > vgd_max_v
let vgd_max_v = d_xbl2_mp
end
if b_xbl2_mp > vgb_max_v
let vgb_max_v = b_xbl2_mp
end
let s_xblr_mbi = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let d_xblr_mbi = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
let b_xblr_mbi = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
let a_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
if vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb))) > a_xblr_mbi
let a_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
end
if vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb))) > a_xblr_mbi
let a_xblr_mbi = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.cb)))
end
if a_xblr_mbi > vall_max_v
let vall_max_v = a_xblr_mbi
end
echo "xblr.mbi $&s_xblr_mbi $&d_xblr_mbi $&b_xblr_mbi $&a_xblr_mbi"
if s_xblr_mbi > vgs_max_v
let vgs_max_v = s_xblr_mbi
end
if d_xblr_mbi > vgd_max_v
let vgd_max_v = d_xblr_mbi
end
if b_xblr_mbi > vgb_max_v
let vgb_max_v = b_xblr_mbi
end
let s_xblr_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.xnet.xblr.y)))
let d_xblr_mgc = vecmax(win*abs(v(vdda) - v(xdut.xint.blr)))
let b_xblr_mgc = vecmax(win*abs(v(vdda) - 0))
let a_xblr_mgc = vecmax(abs(v(vdda) - v(xdut.xint.xnet.xblr.y)))
if vecmax(abs(v(vdda) - v(xdut.xint.blr))) > a_xblr_mgc
let a_xblr_mgc = vecmax(abs(v(vdda) - v(xdut.xint.blr)))
end
if vecmax(abs(v(vdda) - 0)) > a_xblr_mgc
let a_xblr_mgc = vecmax(abs(v(vdda) - 0))
end
if a_xblr_mgc > vall_max_v
let vall_max_v = a_xblr_mgc
end
echo "xblr.mgc $&s_xblr_mgc $&d_xblr_mgc $&b_xblr_mgc $&a_xblr_mgc"
if s_xblr_mgc > vgs_max_v
let vgs_max_v = s_xblr_mgc
end
if d_xblr_mgc > vgd_max_v
let vgd_max_v = d_xblr_mgc
end
if b_xblr_mgc > vgb_max_v
let vgb_max_v = b_xblr_mgc
end
let s_xblr_mt = vecmax(win*abs(v(xdut.xint.blr) - v(vdda)))
let d_xblr_mt = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
let b_xblr_mt = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
let a_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(vdda)))
if vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t))) > a_xblr_mt
let a_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
end
if vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t))) > a_xblr_mt
let a_xblr_mt = vecmax(abs(v(xdut.xint.blr) - v(xdut.xint.xnet.xblr.t)))
end
if a_xblr_mt > vall_max_v
let vall_max_v = a_xblr_mt
end
echo "xblr.mt $&s_xblr_mt $&d_xblr_mt $&b_xblr_mt $&a_xblr_mt"
if s_xblr_mt > vgs_max_v
let vgs_max_v = s_xblr_mt
end
if d_xblr_mt > vgd_max_v
let vgd_max_v = d_xblr_mt
end
if b_xblr_mt > vgb_max_v
let vgb_max_v = b_xblr_mt
end
let s_xblr_mp = vecmax(win*abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
let d_xblr_mp = vecmax(win*abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.blr)))
let b_xblr_mp = vecmax(win*abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
let a_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
if vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.blr))) > a_xblr_mp
let a_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.blr)))
end
if vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t))) > a_xblr_mp
let a_xblr_mp = vecmax(abs(v(xdut.xint.xnet.xblr.x) - v(xdut.xint.xnet.xblr.t)))
end
if a_xblr_mp > vall_max_v
let vall_max_v = a_xblr_mp
end
echo "xblr.mp $&s_xblr_mp $&d_xblr_mp $&b_xblr_mp $&a_xblr_mp"
if s_xblr_mp > vgs_max_v
let vgs_max_v = s_xblr_mp
end
if d_xblr_mp > vgd_max_v
let vgd_max_v = d_xblr_mp
end
if b_xblr_mp > vgb_max_v
let vgb_max_v = b_xblr_mp
end
let s_xs5pv = vecmax(win*abs(v(xdut.xint.bl1) - v(vcm)))
let d_xs5pv = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5pb)))
let b_xs5pv = vecmax(win*abs(v(xdut.xint.bl1) - v(vcm)))
let a_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5pb))) > a_xs5pv
let a_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5pb)))
end
if vecmax(abs(v(xdut.xint.bl1) - v(vcm))) > a_xs5pv
let a_xs5pv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
end
if a_xs5pv > vall_max_v
let vall_max_v = a_xs5pv
end
echo "xs5pv $&s_xs5pv $&d_xs5pv $&b_xs5pv $&a_xs5pv"
if s_xs5pv > vgs_max_v
let vgs_max_v = s_xs5pv
end
if d_xs5pv > vgd_max_v
let vgd_max_v = d_xs5pv
end
if b_xs5pv > vgb_max_v
let vgb_max_v = b_xs5pv
end
let s_xs5nv = vecmax(win*abs(v(xdut.xint.bl1) - v(vcm)))
let d_xs5nv = vecmax(win*abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5nb)))
let b_xs5nv = vecmax(win*abs(v(xdut.xint.bl1) - v(vcm)))
let a_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5nb))) > a_xs5nv
let a_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(xdut.xint.xnet.c5nb)))
end
if vecmax(abs(v(xdut.xint.bl1) - v(vcm))) > a_xs5nv
let a_xs5nv = vecmax(abs(v(xdut.xint.bl1) - v(vcm)))
end
if a_xs5nv > vall_max_v
let vall_max_v = a_xs5nv
end
echo "xs5nv $&s_xs5nv $&d_xs5nv $&b_xs5nv $&a_xs5nv"
if s_xs5nv > vgs_max_v
let vgs_max_v = s_xs5nv
end
if d_xs5nv > vgd_max_v
let vgd_max_v = d_xs5nv
end
if b_xs5nv > vgb_max_v
let vgb_max_v = b_xs5nv
end
let s_xs3pv = vecmax(win*abs(v(xdut.xint.bl2) - v(vcm)))
let d_xs3pv = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3pb)))
let b_xs3pv = vecmax(win*abs(v(xdut.xint.bl2) - v(vcm)))
let a_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3pb))) > a_xs3pv
let a_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3pb)))
end
if vecmax(abs(v(xdut.xint.bl2) - v(vcm))) > a_xs3pv
let a_xs3pv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
end
if a_xs3pv > vall_max_v
let vall_max_v = a_xs3pv
end
echo "xs3pv $&s_xs3pv $&d_xs3pv $&b_xs3pv $&a_xs3pv"
if s_xs3pv > vgs_max_v
let vgs_max_v = s_xs3pv
end
if d_xs3pv > vgd_max_v
let vgd_max_v = d_xs3pv
end
if b_xs3pv > vgb_max_v
let vgb_max_v = b_xs3pv
end
let s_xs3nv = vecmax(win*abs(v(xdut.xint.bl2) - v(vcm)))
let d_xs3nv = vecmax(win*abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3nb)))
let b_xs3nv = vecmax(win*abs(v(xdut.xint.bl2) - v(vcm)))
let a_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
if vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3nb))) > a_xs3nv
let a_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(xdut.xint.xnet.c3nb)))
end
if vecmax(abs(v(xdut.xint.bl2) - v(vcm))) > a_xs3nv
let a_xs3nv = vecmax(abs(v(xdut.xint.bl2) - v(vcm)))
end
if a_xs3nv > vall_max_v
let vall_max_v = a_xs3nv
end
echo "xs3nv $&s_xs3nv $&d_xs3nv $&b_xs3nv $&a_xs3nv"
if s_xs3nv > vgs_max_v
let vgs_max_v = s_xs3nv
end
if d_xs3nv > vgd_max_v
let vgd_max_v = d_xs3nv
end
if b_xs3nv > vgb_max_v
let vgb_max_v = b_xs3nv
end
let s_xr1op = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let d_xr1op = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.v1p)))
let b_xr1op = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let a_xr1op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
if vecmax(abs(v(xdut.xint.blr) - v(xdut.v1p))) > a_xr1op
let a_xr1op = vecmax(abs(v(xdut.xint.blr) - v(xdut.v1p)))
end
if vecmax(abs(v(xdut.xint.blr) - v(vcm))) > a_xr1op
let a_xr1op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
end
if a_xr1op > vall_max_v
let vall_max_v = a_xr1op
end
echo "xr1op $&s_xr1op $&d_xr1op $&b_xr1op $&a_xr1op"
if s_xr1op > vgs_max_v
let vgs_max_v = s_xr1op
end
if d_xr1op > vgd_max_v
let vgd_max_v = d_xr1op
end
if b_xr1op > vgb_max_v
let vgb_max_v = b_xr1op
end
let s_xr1on = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let d_xr1on = vecmax(win*abs(v(xdut.xint.blr) - v(xdut.v1n)))
let b_xr1on = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let a_xr1on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
if vecmax(abs(v(xdut.xint.blr) - v(xdut.v1n))) > a_xr1on
let a_xr1on = vecmax(abs(v(xdut.xint.blr) - v(xdut.v1n)))
end
if vecmax(abs(v(xdut.xint.blr) - v(vcm))) > a_xr1on
let a_xr1on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
end
if a_xr1on > vall_max_v
let vall_max_v = a_xr1on
end
echo "xr1on $&s_xr1on $&d_xr1on $&b_xr1on $&a_xr1on"
if s_xr1on > vgs_max_v
let vgs_max_v = s_xr1on
end
if d_xr1on > vgd_max_v
let vgd_max_v = d_xr1on
end
if b_xr1on > vgb_max_v
let vgb_max_v = b_xr1on
end
let s_xr2op = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let d_xr2op = vecmax(win*abs(v(xdut.xint.blr) - v(outp)))
let b_xr2op = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let a_xr2op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
if vecmax(abs(v(xdut.xint.blr) - v(outp))) > a_xr2op
let a_xr2op = vecmax(abs(v(xdut.xint.blr) - v(outp)))
end
if vecmax(abs(v(xdut.xint.blr) - v(vcm))) > a_xr2op
let a_xr2op = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
end
if a_xr2op > vall_max_v
let vall_max_v = a_xr2op
end
echo "xr2op $&s_xr2op $&d_xr2op $&b_xr2op $&a_xr2op"
if s_xr2op > vgs_max_v
let vgs_max_v = s_xr2op
end
if d_xr2op > vgd_max_v
let vgd_max_v = d_xr2op
end
if b_xr2op > vgb_max_v
let vgb_max_v = b_xr2op
end
let s_xr2on = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let d_xr2on = vecmax(win*abs(v(xdut.xint.blr) - v(outn)))
let b_xr2on = vecmax(win*abs(v(xdut.xint.blr) - v(vcm)))
let a_xr2on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
if vecmax(abs(v(xdut.xint.blr) - v(outn))) > a_xr2on
let a_xr2on = vecmax(abs(v(xdut.xint.blr) - v(outn)))
end
if vecmax(abs(v(xdut.xint.blr) - v(vcm))) > a_xr2on
let a_xr2on = vecmax(abs(v(xdut.xint.blr) - v(vcm)))
end
if a_xr2on > vall_max_v
let vall_max_v = a_xr2on
end
echo "xr2on $&s_xr2on $&d_xr2on $&b_xr2on $&a_xr2on"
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
echo "vall_max_v = $&vall_max_v"
echo "vdd_v = $&vdd_v"
echo "margin_mv = $&margin_mv"
echo "vod_pp_mv = $&vod_pp_mv"
* a few nodes for reading the worst instants (build/ only)
wrdata stress.txt v(xdut.xint.xnet.c5pb) v(xdut.xint.xnet.c3pb) v(xdut.xint.bl1) v(xdut.xint.bl2) v(xdut.xint.xnet.c5pt) v(xdut.xint.xnet.c3pt) v(vcm) v(xdut.p1d) v(xdut.p2d) v(xdut.rst_int)
rusage everything
.endc
.end
