* lvlshift: level shifter for one logic line of amaquad, from the vddd domain to vdda, with a set
* output while vddd is absent (IHP SG13G2, sg13_lv devices only).
* Ports: in (vddd CMOS), out (vdda CMOS, follows in), vddd vdda vss.
*   vddd and vdda may each sit anywhere in 1.08-1.32 V; with vddd at 0 V and vdda up, out is low
*   whatever the latch held. One output only: a line that needs the complement inverts out with a
*   kit inverter on vdda in the parent (the second driver pair stood unused on four of the five
*   shifters, four devices a shifter in every whole-macro run).
* Topology: inb = not in on vddd. NMOS xn1 (gate in) pulls node a low, xn2 (gate inb) node b;
*   the cross-coupled PMOS xp1 (a, gate b) and xp2 (b, gate a) pull the other node up: in high ->
*   a low, b high. In either settled state each node has one path, to one rail: no static current.
*   out = not a (driver on vdda).
* Supply-off default: xf1 (gate vddd) and xf2 (gate in) in series from vdda to a. With vddd at 0 V
*   both gates sit at 0 V, so they pull a to vdda, and nothing pulls it down (xn1's gate is at 0 V):
*   out goes low whatever the latch held, and with no race against the latch (a wrong latch only
*   delays the pull-up; it has no pull-down to hold). With vddd present the pair is idle when in is
*   low (a is already at vdda) and with in high both gates sit at vddd, at most 0.24 V below vdda,
*   so the pair leaks (two long devices in series) against xn1. The parent feeds each line so that
*   its power-down state is in = 0: power-down leaves no pair in its leaking state.
* Why the default holds at every corner: with vddd at 0 V the pair's gates sit 1.08-1.32 V under its
*   source, fully on at every corner, and a's only way down is xn1's off-current with its gate at
*   0 V (the whole cell draws 9.8 nA at ff_hot), so a reaches vdda whether the latch powered up
*   right or wrong; nothing depends on a ratio that a corner could tip. xp1 and xp2 only hold what
*   the input pair writes. The lvlshift bench reads every low line settled 0.03-0.07 us after the
*   ramp's start at the three corners.
* Figures (schematic cells, `signoff sim signoff/amaquad.toml BENCH --corner C --samples 0`,
*   2026-12-24; lvlshift_cell alone, lvlshift and pd with the extracted array):
*   lvlshift_cell, 30 fF a side: in to out 0.15 / 0.26 ns (rising / falling) at tt, 0.23 / 0.43 at
*     ss_cold, 0.11 / 0.17 at ff_hot, 0.19 / 0.31 at ss_cold with vdda 1.32 V and vddd 1.08 V (--at
*     vdd=1.32 --at vddd=1.08); vdda current 0.16 nA at tt, 0.007 at ss_cold, 9.8 nA at ff_hot in
*     either state, and at ff_hot with vddd 1.08 V (--at vddd=1.08) 9.8 nA with in low against
*     19.1 nA with in high (the pair's leak). out with vddd at 0 V under 5 uV; vddd falling to 0 V in
*     100 ns with in high: out under 0.1 vdda 23, 27 and 29 ns after vddd passes half (tt, ss_cold,
*     ff_hot).
*   lvlshift (the five in the macro, vdda ramped from 0 V in 100 ns, vddd at 0 V): lvl_settle 0.090 us
*     at tt, ss_cold and ff_hot (rst, which follows vdda to 0.9 of its level at 90 ns; the low lines
*     settle in 0.03-0.07 us); the macro's vdda current then 0.020 uA at tt, -0.005 uA at ss_cold
*     (out of the pin, 5 nA; its cause not traced), 0.645 uA at ff_hot.
*   Before and after the five shifters (the parent as it stood, commit 78d8d20, against this one):
*     pd at ff_hot, vddd 1.08 V (--at vddd=1.08, row powerdown_split): 3.682 -> 0.935 uA.
*     pd at ff_hot, vddd 1.32 V (row powerdown_current): 0.958 uA (clean-clone CI run, commit
*       30904b5) -> 1.023 uA (vdda pin 0.585 -> 0.647 uA, of which the five shifters' own about
*       49 nA at 9.8 nA each in lvlshift_cell; vddd pin 0.327 -> 0.330 uA).
*     wakeup at ss_cold, vddd 1.32 V (--at vddd=1.32 --at pd_skew_ns=0 --at drift=0): ready
*       1.500 us, cm_settle 1.561 us (CI run at vddd 1.08 V: 1.501 and 1.436 us; one held read of the
*       common mode sits at 10.0 mV, on the 10 mV band's edge, and falls either side).
*     wakeup at tt (--at pd_skew_ns=0 --at drift=0): ready 1.500 us, cm_settle 1.436 us, virtual
*       grounds 13.7 and 16.1 mV at ready (CI run: 1.500, 1.436, 13.6, 16.2).
*     impulse at tt: f0 497.448 -> 497.454 kHz, Q 4.8310 -> 4.8316, gain 0.0553 -> 0.0553 dB,
*       settling residue 0.025 -> 0.027%; 60,869 accepted timepoints against 59,522. The clock's
*       edges now pass the and2 and the shifter, whose falling edge lags its rising one by 0.11 ns
*       at tt (lvlshift_cell): phase 1 shorter by about that, the likely cause of the residue's rise.
*     impulse at ss_cold: f0 497.146 -> 497.138 kHz, Q 4.7913 -> 4.7905, gain 0.0732 -> 0.0731 dB,
*       settling residue 0.225 -> 0.240%.
*     tone at tt: gain -0.3222 -> -0.3215 dB, THD -112.5 -> -112.7 dBc, supply current 0.921 ->
*       0.921 mA; 129,606 accepted timepoints against 126,207.
*     stress at ff_hot (row stress_margin, both drifts): -27.3 -> -22.8 mV (the largest gate-to-drain
*       1.3473 -> 1.3428 V); still short of 0.
.subckt lvlshift in out vddd vdda vss
* complement on vddd: drives only xn2's gate
xinp inb in vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input pair: gate at vddd (1.08 V at worst) must overpower a fully-on latch PMOS at vdda (1.32 V)
xn1 a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 b inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch PMOS: weak against xn1/xn2 (under a third of their width, about half the mobility), strong
* enough to bring a or b up well within a nanosecond (slowest delay 0.43 ns, ss_cold, lvlshift_cell)
xp1 a b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 b a vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* supply-off pull-up of a: long and narrow, so that it adds little against xn1 while vddd rises and
* leaks little (two in series) when in is high and vddd sits below vdda
xf1 f vddd vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xf2 a in f vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* driver on vdda, as a kit inv_1 (the sequencer's outputs are inv_1, buf_1, nor2_1 and flops)
xon out a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xop out a vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends lvlshift
