* boostline: boosted gate line of amaquad for the switches whose fixed side is vcm (IHP SG13G2,
* sg13_lv devices only). One cell a phase, shared by every switch of that phase with a side at vcm
* (R19, R25): C5's bottom plates to vcm on p1d, C3's on p2d, the four output reset switches on
* rst_int and bias_en.
* Ports: lvl (the switches' fixed side, vcm), line (the boosted gate line), ck (high = on), ckb (its
* exact complement), vdda, vss.
*
* Operation (as spice/bootsw.spice, with the fixed side lvl in place of the OTA output): off, cb at
* vss, t charged to vdda, line at vss; on, line = v(lvl) + k vdda, k = cboot / (cboot + load).
* The switches on the line are NMOS in one isolated p-well tied to lvl (in spice/integrators.spice),
* so their gate-to-bulk is k vdda when on and -v(lvl) when off.
*
* Device limits (R26): as bootsw. mbi sits in an isolated p-well tied to cb, modelled by its junction
* capacitance to vdda as in bootsw (an isolbox there stalled the ss_cold impulse); mgc takes the
* line's high level off mg; mt and mp share an n-well tied to t. k <= 0.72 keeps every switch's gate
* within vdda of a plate 0.3 V below vcm.
* Sizing (`signoff sim signoff/amaquad.toml switch --corner C --samples 0`, schematic cells with the
* extracted array, 2026-12-24):
* - cboot 9.6 x 9.6 um cap_cmim (one unit, 141 fF) against about 70 fF on t and line for two 10u
*   switches (2 x 14 fF), the line's wiring (an estimated 10 fF, below) and the cell's junctions:
*   k = 0.666 at ss_cold, 0.643 at tt, 0.613 at ff_hot; a 10u switch on bl1 or bl2 is 238, 140 and
*   116 Ohm. For the rst line (four 4u switches) k is 0.694, 0.667 and 0.630 as reset starts.
* - mp 3u, mg and mgc 3u: the line rises and falls within about 0.5 ns. mbo 4u takes cb (and so t)
*   down with the line: with 1u, mt saw 1.353 V from line to t at ff_hot, 1.332 V with 4u.
* - over the 0.75 us of reset the rst line droops by the off-currents of mg, mgc and mt: 2.0 mV at
*   ss_cold, 2.8 mV at tt, 80 mV at ff_hot (k 0.630 to 0.570), where an output reset switch still
*   reads 363 Ohm at the end of reset (599 at ss_cold); mg and mgc are 0.2 um long for that leakage.
* - the first p1d after clk_en boosts bl1 as fully as later ones (k 0.666, 0.644, 0.615), and in
*   power-down every boosted node stays within 8 uV of vss.
* Diffusions: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (one finger, contact on each side).
.subckt boostline lvl line ck ckb vdda vss
* cb to lvl while on, in an isolated p-well tied to cb
xmbi cb   line lvl  cb   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* its well's junction to the NWell ring and nBuLay (at vdda): about 7 fF (isolbox of 4.5 x 4.5 um:
* 5.8 um2 at 0.97 fF/um2 and 9.6 um at 0.44 fF/um, at about 1 V reverse), as a cap_cmim (see header)
xwbi cb vdda cap_cmim w=2.2u l=2.2u
* cb to vss while off
xmbo cb   ckb  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* line to vss while off, through a cascode with its gate at vdda
xmgc line vdda y    vss  sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmg  y    ckb  vss  vss  sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* t to vdda while off (gate line); t to line while on (gate x); n-well tied to t
xmt  t    line vdda t    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp  line x    t    t    sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* x: to cb while on, to vdda while off
xmz  x    ck   cb   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmy  x    ck   vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the boost capacitor, top plate on t
xcb  t    cb   cap_cmim w=9.6u l=9.6u
* the line's wiring across the array: about 60 um of Metal2, 10 fF (cap_cmim to vss, as the
* integrators' estimates)
xpl  line vss  cap_cmim w=2.5u l=2.5u
.ends boostline
