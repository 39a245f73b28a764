* lvlshift: level shifter for one logic line of amaquad, from the vddd domain to vdda, with a set
* output while vddd is absent (IHP SG13G2, sg13_lv devices only).
* Ports: in (vddd CMOS), out (vdda CMOS, follows in), outb (vdda CMOS, its complement), vddd vdda vss.
*   vddd and vdda may each sit anywhere in 1.08-1.32 V; with vddd at 0 V and vdda up, out is low
*   and outb high whatever the latch held.
* Topology: inb = not in on vddd. NMOS xn1 (gate in) pulls node a low, xn2 (gate inb) node b;
*   the cross-coupled PMOS xp1 (a, gate b) and xp2 (b, gate a) pull the other node up: in high ->
*   a low, b high. In either settled state each node has one path, to one rail: no static current.
*   out = not a, outb = not out (drivers on vdda).
* Supply-off default: xf1 (gate vddd) and xf2 (gate in) in series from vdda to a. With vddd at 0 V
*   both gates sit at 0 V, so they pull a to vdda, and nothing pulls it down (xn1's gate is at 0 V):
*   out goes low whatever the latch held, and with no race against the latch (a wrong latch only
*   delays the pull-up; it has no pull-down to hold). With vddd present the pair is idle when in is
*   low (a is already at vdda) and with in high both gates sit at vddd, at most 0.24 V below vdda,
*   so the pair leaks (two long devices in series) against xn1. The parent feeds each line so that
*   its power-down state is in = 0: power-down leaves no pair in its leaking state.
.subckt lvlshift in out outb vddd vdda vss
* complement on vddd: drives only xn2's gate
xinp inb in vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input pair: gate at vddd (1.08 V at worst) must overpower a fully-on latch PMOS at vdda (1.32 V)
xn1 a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 b inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch PMOS: weak against xn1/xn2 (3 times shorter width, half the mobility), strong enough to
* bring a or b up within a nanosecond
xp1 a b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 b a vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* supply-off pull-up of a: long and narrow, so that it adds little against xn1 while vddd rises and
* leaks little (two in series) when in is high and vddd sits below vdda
xf1 f vddd vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xf2 a in f vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drivers on vdda, each as a kit inv_1 (the sequencer's outputs are inv_1, buf_1, nor2_1 and flops)
xon out a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xop out a vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xobn outb out vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xobp outb out vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends lvlshift
