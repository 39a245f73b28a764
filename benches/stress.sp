* stress: the largest voltage across the oxide of every boosted device (R26), through the wake-up
* from a power-down state drifted to either rail and then a full-swing tone. Meant for ff_hot (the
* largest vdda and boost), drift = 0 and 1 (signoff: --at drift=0,1).
* As benches/wakeup.sp: the floating plates of C3 and C5 start at drift * vdda (.ic) and pd falls at
* 0.5 us. The sequencer runs in co-simulation (as impulse and tone; its cycles match the transistor
* view, benches/seq_cosim.sp). From 2.1 us, after ready, a tone at f0 drives the input: twice the
* full-swing amplitude for 2.2 us (the ring time constant is 3.2 us, so the output envelope reaches
* 1 - exp(-0.69) = 0.5 of twice the final amplitude), then 400 mVpp differential, which holds the
* output at about 400 mVpp differential (vcm +- 0.1 V a side) from 4.3 us: its trough at 4.45 us
* and its peak at 5.45 us, where the record ends 0.15 us later (5.6 us; 6.4 us before, whose last
* 0.8 us decided no figure: at ff_hot from either drift the largest voltage came at 2.0 us, in the
* wake-up, and the output's trough and peak at 4.45 and 5.45 us; 2026-12-25).
* Devices: in each bootsw (xb5p, xb5n, xb3p, xb3n) and boostline (xbl1, xbl2, xblr) every device with
* a terminal on a boosted node (ms, mbi, mgc, mt, mp), and the NMOS on the boosted lines (xs5pv,
* xs5nv, xs3pv, xs3nv, xr1op, xr1on, xr2op, xr2on). The deck writes stress.txt (their terminals' nodes
* and a few more for reading the worst instants); meas/stress.py holds the table of devices and
* prints, for each, the largest |v(g) - v(s)|, |v(g) - v(d)|, |v(g) - v(b)| from 0.2 us, and the
* figures vgs_max_v, vgd_max_v, vgb_max_v (the largest over all those devices), margin_mv = 1000
* (vdda - the largest of the three), vdd_v, vall_max_v (the largest over the whole run, start
* included), vod_max, vod_min and vod_pp_mv (the output's swing over 4.4 to 5.6 us).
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
tran 0.1n 5.6u uic
* the column order is meas/stress.py's NODES
wrdata stress.txt v(vdda) v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xint.g5p) v(xdut.xint.g5n) v(xdut.xint.g3p) v(xdut.xint.g3n) v(xdut.xint.bl1) v(xdut.xint.bl2)
+ v(xdut.xint.blr) v(xdut.xint.xnet.c5pb) v(xdut.xint.xnet.c5nb) v(xdut.xint.xnet.c3pb) v(xdut.xint.xnet.c3nb) v(xdut.xint.xnet.xb5p.cb)
+ v(xdut.xint.xnet.xb5p.t) v(xdut.xint.xnet.xb5p.x) v(xdut.xint.xnet.xb5p.y) v(xdut.xint.xnet.xb5n.cb) v(xdut.xint.xnet.xb5n.t) v(xdut.xint.xnet.xb5n.x)
+ v(xdut.xint.xnet.xb5n.y) v(xdut.xint.xnet.xb3p.cb) v(xdut.xint.xnet.xb3p.t) v(xdut.xint.xnet.xb3p.x) v(xdut.xint.xnet.xb3p.y) v(xdut.xint.xnet.xb3n.cb)
+ v(xdut.xint.xnet.xb3n.t) v(xdut.xint.xnet.xb3n.x) v(xdut.xint.xnet.xb3n.y) v(xdut.xint.xnet.xbl1.cb) v(xdut.xint.xnet.xbl1.t) v(xdut.xint.xnet.xbl1.x)
+ v(xdut.xint.xnet.xbl1.y) v(xdut.xint.xnet.xbl2.cb) v(xdut.xint.xnet.xbl2.t) v(xdut.xint.xnet.xbl2.x) v(xdut.xint.xnet.xbl2.y) v(xdut.xint.xnet.xblr.cb)
+ v(xdut.xint.xnet.xblr.t) v(xdut.xint.xnet.xblr.x) v(xdut.xint.xnet.xblr.y) v(xdut.xint.xnet.c5pt) v(xdut.xint.xnet.c3pt) v(xdut.p1d)
+ v(xdut.p2d) v(xdut.rst_int)
rusage everything
.endc
.end
