* clkgen: two-phase non-overlapping clock generator of amaquad, with delayed phases for bottom-plate
* sampling and exact complements for the transmission gates (IHP SG13G2, sg13_lv devices only).
* Ports: clk (8 MHz CMOS clock, 0.2-0.5 ns edges), clk_en (1 = run, 0 = park), p1 p1b p1d p1db
* p2 p2b p2d p2db (phases and complements), vdda vss.
*   p1 is high while clk is high, p2 while clk is low, less the non-overlap; p1d/p2d rise and fall
*   about 0.9 ns after p1/p2; pXb/pXdb are the complements with the same edge times.
*   clk_en = 0 holds every phase low and every complement high; nothing but the first gate's clk
*   input toggles then, so the block draws leakage only.
* Topology: g0 = nand(clk, clk_en), gi = not g0; cross-coupled NANDs x1 = nand(gi, fb2) and
* x2 = nand(g0, clk_en, fb1), each phase's NAND output feeding (a) the early output pair, (b) a
* long-channel delay and the delayed output pair; fbX is pXdb (the last line of phase X to close)
* through a long-channel non-overlap delay, so a phase opens only after the whole other family is
* closed. Every output pair is y -> {inverter z, pass gate w} -> two equal drivers, z and w held
* together by a weak cross-coupled pair.
* Figures (benches/clkgen.sp, 0.3 pF of switch load per line): see the bench header.
* Diffusions: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (one finger, contact on each side).
.subckt clkgen clk clk_en p1 p1b p1d p1db p2 p2b p2d p2db vdda vss
* --- clock gate: g0 = nand(clk, clk_en) is clkb while enabled and 1 when parked, so with
* clk_en = 0 nothing behind it toggles (only this gate's input follows clk).
xmg0na g0 clk g0s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmg0nb g0s clk_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmg0pa g0 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmg0pb g0 clk_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* gi = clk while enabled, 0 when parked
xmgin gi g0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u m=1
xmgip gi g0 vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1
* --- cross-coupled NANDs. x1 = nand(gi, fb2): low (phase 1 on) when clk is high and the whole
* p2 family is off (fb2 is p2db through the non-overlap delay). x2 = nand(g0, clk_en, fb1).
xmx1na x1 gi x1s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1
xmx1nb x1s fb2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1
xmx1pa x1 gi vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmx1pb x1 fb2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmx2na x2 g0 x2s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmx2nb x2s clk_en x2t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmx2nc x2t fb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmx2pa x2 g0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmx2pb x2 clk_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmx2pc x2 fb1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* ===== phase 1
* output pair p1/p1b from x1 (low = phase on). y: 0.5/1u, light load on the NAND.
* z (inverter 1/2u) and w (always-on pass gate 1/2u, the delay of an inverter without the
* inversion) are complements that reach the drivers together; the weak cross-coupled pair
* 0.3/0.6u pulls their crossings together (complement skew about 40 ps).
xmp1yn yp1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmp1yp yp1 x1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1zn zp1 yp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1zp zp1 yp1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp1tn yp1 vdda wp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1tp yp1 vss wp1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp1kzn wp1 zp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp1kzp wp1 zp1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp1kwn zp1 wp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp1kwp zp1 wp1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
* drivers: n 4u, p 9.5u at L 0.15u for 0.3 pF with <= 0.5 ns edges at ss_cold; L 0.15u halves the
* PMOS off-current (2.2 against 4.3 nA/um at ff_hot) for 14% less drive
xmp1dn p1 zp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp1dp p1 zp1 vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
xmp1bdn p1b wp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp1bdp p1b wp1 vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
* delay x1 -> x1d: four inverters 0.3/0.6u at L 0.65u (self-loaded). Long channels are
* nearly free of velocity saturation, so the delay moves little over corners (0.82 ns ff_hot,
* 0.87 tt, 0.97 ss_cold) against 2.3:1 for minimum-length gates; 0.5-1.5 ns is asked.
xmd10n d10 x1 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd10p d10 x1 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd11n d11 d10 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd11p d11 d10 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd12n d12 d11 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd12p d12 d11 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd13n x1d d12 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd13p x1d d12 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
* output pair p1d/p1db from x1d (low = phase on), sized as p1/p1b
xmp1dyn yp1d x1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmp1dyp yp1d x1d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1dzn zp1d yp1d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1dzp zp1d yp1d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp1dtn yp1d vdda wp1d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp1dtp yp1d vss wp1d vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp1dkzn wp1d zp1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp1dkzp wp1d zp1d vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp1dkwn zp1d wp1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp1dkwp zp1d wp1d vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp1ddn p1d zp1d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp1ddp p1d zp1d vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
xmp1dbdn p1db wp1d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp1dbdp p1db wp1d vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
* non-overlap delay p1db -> fb1: four inverters 0.3/0.6u at L 0.8u. The other phase opens
* only after this phase's last line (p1d) has fallen and this delay has passed: >= 1 ns at ff_hot.
xmf10n f10 p1db vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf10p f10 p1db vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf11n f11 f10 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf11p f11 f10 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf12n f12 f11 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf12p f12 f11 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf13n fb1 f12 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf13p fb1 f12 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
* ===== phase 2
* output pair p2/p2b from x2 (low = phase on), sized as p1/p1b
xmp2yn yp2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmp2yp yp2 x2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2zn zp2 yp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2zp zp2 yp2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp2tn yp2 vdda wp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2tp yp2 vss wp2 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp2kzn wp2 zp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp2kzp wp2 zp2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp2kwn zp2 wp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp2kwp zp2 wp2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp2dn p2 zp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp2dp p2 zp2 vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
xmp2bdn p2b wp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp2bdp p2b wp2 vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
* delay x2 -> x2d: four inverters 0.3/0.6u at L 0.65u, as phase 1
xmd20n d20 x2 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd20p d20 x2 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd21n d21 d20 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd21p d21 d20 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd22n d22 d21 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd22p d22 d21 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmd23n x2d d22 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmd23p x2d d22 vdda vdda sg13_lv_pmos w=0.6u l=0.65u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
* output pair p2d/p2db from x2d (low = phase on), sized as p1/p1b
xmp2dyn yp2d x2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmp2dyp yp2d x2d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2dzn zp2d yp2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2dzp zp2d yp2d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp2dtn yp2d vdda wp2d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xmp2dtp yp2d vss wp2d vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmp2dkzn wp2d zp2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp2dkzp wp2d zp2d vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp2dkwn zp2d wp2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmp2dkwp zp2d wp2d vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmp2ddn p2d zp2d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp2ddp p2d zp2d vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
xmp2dbdn p2db wp2d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xmp2dbdp p2db wp2d vdda vdda sg13_lv_pmos w=9.5u l=0.15u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u m=1
* non-overlap delay p2db -> fb2: four inverters 0.3/0.6u at L 0.8u, as phase 1
xmf20n f20 p2db vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf20p f20 p2db vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf21n f21 f20 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf21p f21 f20 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf22n f22 f21 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf22p f22 f21 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xmf23n fb2 f22 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmf23p fb2 f22 vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
* estimated wire capacitance of each output inside the block: about 30 um of Metal2 at
* 0.15 fF/um plus the driver's drain wiring, 5 fF (the line across the integrators is in its load)
cwp1 p1 vss 5f
cwp1b p1b vss 5f
cwp1d p1d vss 5f
cwp1db p1db vss 5f
cwp2 p2 vss 5f
cwp2b p2b vss 5f
cwp2d p2d vss 5f
cwp2db p2db vss 5f
.ends clkgen
