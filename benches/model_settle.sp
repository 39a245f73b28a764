* model_settle: the switch-plus-OTA settling residue of each integrator, for the model
* The integrators (spice/integrators.spice: both OTAs with their CMFBs, the switch network scnet and
* the array) with real phases from the clock generator and the bias block, fed as in
* benches/fixture.spice (iref from a kit PMOS mirror, vcm behind 500 Ohm with 10 pF, inputs behind
* 200 Ohm, 1 pF of cap_cmim on each output), with the sequencer's three lines as bench sources with
* its edges: bias_en and clk_en rise 5 ns after the rising clock edge at 125 ns, rst_int falls 5 ns
* after the one at 500 ns (3 periods, not the sequencer's 6: the bias lines and vcmi settle within
* 0.3 us, and the phases' settling is all this deck reads), fast stays low. A differential input
* step of amp (V) 1 ns after the rising edge at 625 ns starts a ring at f0, so that each phase
* after it steps; 7 periods are recorded after it (6 whole phase 1s for v1, 12 phases for vo).
* Run by the model bench (meas/modelbench.py), which puts the corner's header, the cells and the
* kit's stdcell netlist in front. It writes settle.txt: clk, v1 = v(v1p) - v(v1n), vo = v(outp) -
* v(outn). meas/modelbench.py reads each phase's residue from the last 14 ns before its read instant
* (2 ns before the edge that ends it) by a three-point exponential extrapolation.
* reltol 1e-4 for this deck alone: at tt the residues read within +-1e-4 of a 50 to 150 mV step
* (a few uV), which the sign-off options' 1e-3 would not resolve; with 1e-5 the median residues read
* 0.7 ppm (v1) and 12 ppm (vo) at tt, and the deck then took 259 CPU-s for 2.6 us (2026-12-24).
.include ../spice/integrators.spice
.option reltol=1e-4
.param amp=0.8
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vdd}
* clk: 8 MHz through a kit inverter, rising at 0, 125 ns, ...
vcki cki 0 pulse({vdd} 0 0 0.3n 0.3n 62.2n 125n)
xdrvc clk cki vdrv 0 sg13g2_inv_2
* the sequencer's lines (0.2 ns edges), and the macro's complements of them (as spice/amaquad.spice)
ven en 0 pwl(0 0 130n 0 130.2n {vdd})
vrst rst 0 pwl(0 {vdd} 505n {vdd} 505.2n 0)
vfast fast 0 0
xinvr rstb rst vdda 0 sg13g2_inv_4
xinvp pda en vdda 0 sg13g2_inv_1
* iref: 10 uA from a kit PMOS mirror on the bench's supply
iset mref 0 10u
xmr1 mref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 iref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vcm: vdda/2 behind 500 ohm (rppd) with 10 pF of cap_cmim
vcms vcms 0 {vdd/2}
xrvcm vcms vcm 0 rppd w=2u l=3.6u
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
* inputs: 200 ohm a side from the step sources
vsp vsp 0 pwl(0 {vdd/2} 626n {vdd/2} 627n {vdd/2 + amp/2})
vsn vsn 0 pwl(0 {vdd/2} 626n {vdd/2} 627n {vdd/2 - amp/2})
xrinp vsp inp 0 rppd w=2u l=1.28u
xrinn vsn inn 0 rppd w=2u l=1.28u
* loads: the next stage, 1 pF of cap_cmim a side
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u
xb iref en vbn vbp vbcm vcmi vdda 0 bias
xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xint inp inn outp outn v1p v1n vcm vcmi vbn vbp vbcm p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb fast pda vdda 0 integrators
.control
set num_threads=1
save v(clk) v(v1p) v(v1n) v(outp) v(outn)
tran 0.2n 1.5u uic
wrdata settle.txt v(clk) v(v1p)-v(v1n) v(outp)-v(outn)
rusage everything
.endc
.end
