* bootsw: bootstrapped NMOS switch of amaquad for a bottom plate to an OTA output (IHP SG13G2, sg13_lv
* devices only). One cell a switch, its own boost capacitor (R19, R25).
* Ports: a (the OTA output: the channel's reference and the switch's well), b (the capacitor's
* bottom plate), ck (the delayed phase, high = on), ckb (its exact complement), g (the switch's gate,
* a port only so that AC benches can give it a DC path, R27), vdda, vss.
*
* Operation. Off (ck low): mbo pulls the capacitor's bottom cb to vss and mt charges its top t to
* vdda (mt's gate is g, held at vss by mg through the cascode mgc); my holds x, the gate of mp, at
* vdda, so mp is off and t is kept apart from g. On (ck high): mz pulls x to cb, mp turns on and
* shares t with g, mbi (gate g) connects cb to a, and cb rises to v(a): g settles at v(a) + k vdda,
* k = cboot / (cboot + load on t and g), and x follows cb, so mp holds vdda*k across its oxide.
*
* Device limits (R26): no terminal pair of an oxide sees more than vdda.
* - The switch ms and mbi have their gates boosted above v(a) by k vdda. Their bulks are isolated
*   p-wells (nBuLay under an NWell ring, LVS layer iso_pwell; the kit models one as isolbox
*   with isosub = the p-well, NWell = vdda, bn = vss; here each is its junction capacitance, below):
*   ms's well is tied to a, so its gate-to-bulk is k vdda when on and -v(a) when off; mbi's well is
*   tied to cb, its source when on and vss (with its gate) when off. A bulk at vss would put
*   v(a) + k vdda, up to 1.96 V at ff_hot, across the gate oxide to the bulk.
*   Model: both wells are modelled by their junction capacitance to the NWell ring (vdda) alone, as
*   cap_cmim, leaving out the isolbox's reverse leakage, pA at these sizes. With the kit's isolbox
*   the whole-macro impulse stopped with 'timestep too small' in its diodes: on mbi's well (which
*   swings between vss and v(a) every half period) at ss_cold 13.9 us in, and on ms's well (12 x
*   4.5 um, at a) in two of the 20 mismatch samples at tt, 21.3 us in (whole run, 2026-12-24).
*   ms's well: area (12 - 2.1) x (4.5 - 2.1) um at 0.97 fF/um2 and 24.6 um of edge at 0.44 fF/um,
*   about 34 fF at 1 V reverse; mbi's 4.5 x 4.5 um well about 7 fF.
* - k is sized so that the gate stays within vdda of b when ms closes across the largest step it
*   sees, 0.3 V (the OTA's swing a side): k vdda + 0.3 <= vdda needs k <= 0.72 at 1.08 V. k falls
*   as v(a) rises (the gate's charge grows with its overdrive); benches/switch.sp reads k over
*   v(a) = vcm +- 0.3 V: 0.664-0.723 at ss_cold, 0.640-0.698 at tt, 0.608-0.670 at ff_hot, and the
*   largest gate-to-plate voltage at a closing 1.020 V (ss_cold, vdda 1.08), 1.072 (tt, 1.2),
*   1.110 (ff_hot, 1.32); k above 0.72 comes only with v(a) below vcm, where the plate (at vcm) is
*   above v(a) and the gate-to-plate voltage is k vdda - |va|.
* - mgc (gate vdda) takes g's high level off mg: gate-to-drain of mgc is vdda - v(g) >= -(v(a) - 0.3).
* - mt and mp sit in one n-well tied to t (the highest node when on).
* - mz and my only see cb (<= v(a)), x and the phases.
* - Shown (`signoff sim signoff/amaquad.toml stress --corner ff_hot --at drift=D`, D = 0 and 1,
*   2026-12-24, schematic cells, extracted array): through the wake-up and a tone at 423 mVpp
*   differential out, the largest |vgs|, |vgd|, |vgb| of any boosted device from 0.2 us on is
*   1.347 V at vdda 1.32 V, for either drift: mp's gate-to-drain (x at vdda against g at vss)
*   when the phase edges' feedthrough takes x above vdda and g below vss for tens of ps (the
*   clock lines themselves overshoot by 10 mV); static levels stay within vdda. Before 0.2 us the
*   bench's uic start (plates at drift * vdda, vcm still at 0) reads 1.585 V: no state of the macro.
* Sizing (`signoff sim signoff/amaquad.toml switch --corner C --samples 0`, schematic cells with the
* extracted array, 2026-12-24):
* - ms 10u/0.13u: with k vdda of gate drive and no body effect it is 169-242 Ohm at ss_cold over
*   v(a) = vcm +- 0.3 V (114-142 at tt, 100-117 at ff_hot); with the 10u NMOS top-plate switch at
*   vcmi (205 Ohm at ss_cold) the C5 path (1.82 pF) is 0.81 ns and the C3 path (1.40 pF) 0.63 ns at
*   ss_cold, against 1 ns (0.46 and 0.35 ns at tt).
* - cboot 6.8 x 6.8 um cap_cmim (70 fF) against about 30 fF on t and g (ms 14 fF, junctions, the
*   n-well): k as above. Top plate on t (the lighter plate), bottom plate on cb (driven).
* - mbi 1u: cb follows a within the first nanosecond; mbo 4u returns it to vss in the off phase as
*   fast as mg takes g down, so t falls with g: with mbo 1u, mt saw 1.336 V from g to t at ff_hot
*   (switch bench, t against g at turn-off), 1.327 V with 4u.
* - mg, mgc 2u: g falls in about 0.3 ns, well inside the 1 ns non-overlap, so the switch opens
*   before the other phase's switch on the same plate closes.
* - mp 2u: g rises in about 0.5 ns; mt 1u recharges t in the off phase.
* - mz, my 0.5u: they only move x (mp's gate).
* Diffusions: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (one finger, contact on each side).
.subckt bootsw a b ck ckb g vdda vss
* the switch, in an isolated p-well tied to a
xms  b   g    a    a    sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xwms a vdda cap_cmim w=4.7u l=4.7u
* cb to a while on, in an isolated p-well tied to cb
xmbi cb  g    a    cb   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* its well's junction to the NWell ring and nBuLay (at vdda): about 7 fF (isolbox of 4.5 x 4.5 um:
* 5.8 um2 at 0.97 fF/um2 and 9.6 um at 0.44 fF/um, at about 1 V reverse), as a cap_cmim (see header)
xwbi cb vdda cap_cmim w=2.2u l=2.2u
* cb to vss while off
xmbo cb  ckb  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* g to vss while off, through a cascode with its gate at vdda
xmgc g   vdda y    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg  y   ckb  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* t to vdda while off (gate g); t to g while on (gate x); n-well tied to t
xmt  t   g    vdda t    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp  g   x    t    t    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* x: to cb while on, to vdda while off
xmz  x   ck   cb   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmy  x   ck   vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the boost capacitor, top plate on t
xcb  t   cb   cap_cmim w=6.8u l=6.8u
.ends bootsw
