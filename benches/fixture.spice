* fixture: what every whole-macro bench puts around amaquad, as the receiver would (architecture,
* "Top level"). .included by the decks after they set tpd (pd's fall), amp and the input sources.
* Supplies: vdda, vddd (the corner's vddd), the bench's own supply vbench for the iref mirror and
* vdrv for the clk and pd drivers, so that the macro's pin currents exclude the bench's own.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vddd}
* clk: 8 MHz through a kit inverter on the vddd level, 0.3 ns source edges; clk rises at t = 0, 125 ns, ...
vcki cki 0 pulse({vddd} 0 0 0.3n 0.3n 62.2n 125n)
xdrvc clk cki vdrv 0 sg13g2_inv_2
* pd: through a kit inverter; high (power-down) until tpd
vpdi pdi 0 pwl(0 0 {tpd} 0 {tpd + 0.3n} {vddd})
xdrvp pd pdi vdrv 0 sg13g2_inv_2
* iref: 10 uA from a kit PMOS mirror (1:1, L = 2 um for output resistance) on the bench's supply;
* the pin current is measured by viref.
iset mref 0 10u
xmr1 mref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 irefm mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref irefm iref 0
* vcm: the reference buffer's vdda/2 behind 500 ohm (rppd, 2 um x 3.6 um) with 10 pF of cap_cmim
vcms vcms 0 {vdd/2}
xrvcm vcms vcm 0 rppd w=2u l=3.6u
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
* inputs: 200 ohm a side (rppd, 2 um x 1.28 um) from the bench's sources vsp, vsn
xrinp vsp inp 0 rppd w=2u l=1.28u
xrinn vsn inn 0 rppd w=2u l=1.28u
* loads: the next stage, 1 pF of cap_cmim a side
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u
xdut inp inn outp outn vcm iref clk pd ready vdda vddd 0 amaquad
