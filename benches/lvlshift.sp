* lvlshift: the macro's five level shifters while vddd is absent (R34)
* vddd stays at 0 V, and so do the clk and pd pins (their drivers sit on vddd); vdda ramps from 0 V
* to the corner's vdd in 100 ns from t = 0 (uic: every node starts at 0 V). The shifters sit in the
* whole macro, so each shifted line carries the load that spice/amaquad.spice gives it.
* meas/lvlshift.py prints, from t = 0, the time after which each shifted line stays within 0.1 vdd of
* its power-down rail (bias_en_us, clk_en_us, fast_us and clk_us low, rst_us high), the latest as
* lvl_settle_us (row lvl_settle), and idda_ua, the mean current into the vdda pin over the last
* 0.5 us (the whole macro with vddd absent).
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer at transistor level, unpowered here (R14)
.include ../build/seq/amaquad_seq.spice
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 0
vclk clk 0 0
vpd pd 0 0
* the receiver's side, on a supply that ramps with vdda: the iref mirror (as benches/fixture.spice),
* vcm at half that supply behind 500 ohm and 10 pF, the inputs at it behind 200 ohm, 1 pF loads
vbench vbench 0 pwl(0 0 100n {vdd})
iset mref 0 10u
xmr1 mref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 iref mref vbench vbench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vcms vcms 0 pwl(0 0 100n {vdd/2})
xrvcm vcms vcm 0 rppd w=2u l=3.6u
xcvcm vcm 0 cap_cmim w=81.6u l=81.6u
xrinp vcms inp 0 rppd w=2u l=1.28u
xrinn vcms inn 0 rppd w=2u l=1.28u
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u
xdut inp inn outp outn vcm iref clk pd ready vdda vddd 0 amaquad
.control
set num_threads=1
save v(vdda) v(xdut.bias_en_a) v(xdut.clk_en_a) v(xdut.fast_a) v(xdut.rst_a) v(xdut.clk_a) i(vdda)
tran 1n 2u uic
wrdata lvlshift.txt v(vdda) v(xdut.bias_en_a) v(xdut.clk_en_a) v(xdut.fast_a) v(xdut.rst_a) v(xdut.clk_a) i(vdda)
rusage everything
.endc
.end
