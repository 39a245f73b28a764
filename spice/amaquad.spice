* amaquad: switched-capacitor band-pass biquad, 500 kHz, Q 5, 8 MHz clock (the macro).
* Parent cell: the decks .include it with spice/integrators.spice; signoff supplies the leaf cells
* (bias, clkgen, ota, cmfb, bootsw, boostline, caparray, lvlshift, the sequencer amaquad_seq and the kit's stdcells).
*
*   inp inn    differential input, common mode vcm      outp outn  differential output, 1 pF load a side
*   vcm        output and signal-side common mode       iref       10 uA reference current, sunk
*   clk        8 MHz clock (vddd CMOS)                  pd         1 = power-down; its fall starts the wake-up
*   ready      1 = output valid and settled             vdda vddd vss  analog supply, sequencer supply, ground
*
* The sequencer stays powered in power-down; it enables the bias and the clock generator, holds the
* integrators in reset for N_WAKE cycles, spoils Q (fast) for N_SETTLE cycles, then raises ready.
* Complements for the switches come from kit inverters on vdda (sized for the gate load they drive).
* The two supplies are apart (both anywhere in 1.08-1.32 V): every line from the vddd side to a vdda
* gate (bias_en, clk_en, rst_int, fast and the clock into xclk) passes a level shifter (lvlshift),
* whose output goes to the line's power-down state while vddd is absent: bias_en, clk_en, fast and
* clk low, rst_int high (R34).
.subckt amaquad inp inn outp outn vcm iref clk pd ready vdda vddd vss
xseq clk pd bias_en clk_en rst_int fast ready vddd vss amaquad_seq
* level shifters, vddd to vdda (the _a lines). Each shifter's out is low while vddd is absent, and
* every line enters it so that its power-down state is in = 0: then no shifter sits in the state in
* which its supply-off pull-up leaks (in high, vddd below vdda) during power-down. rst_int, high in
* power-down, is inverted on vddd (kit inv_1, as the sequencer's own output gate), shifted, and
* inverted again on vdda (kit inv_1, xinva; with vddd absent rstn_a is low and rst_a high). The
* clock: the sequencer keeps the clk pin; xclk gets clk_a, low while vddd is absent. The clock
* enters its shifter gated by clk_en on vddd (kit and2_1; xclk's first gate forms the same product
* again on vdda): parked, neither the shifter nor xclk's first gate toggles
* (ungated, power-down at ff_hot read 1.336 uA against 0.958 before the shifters and 1.023 gated;
* pd bench, schematic cells, extracted array, 2026-12-24: doc/failures.md).
xlbe bias_en bias_en_a vddd vdda vss lvlshift
xlce clk_en clk_en_a vddd vdda vss lvlshift
xlfa fast fast_a vddd vdda vss lvlshift
xgck clk_g clk clk_en vddd vss sg13g2_and2_1
xlck clk_g clk_a vddd vdda vss lvlshift
xinvd rstn_d rst_int vddd vss sg13g2_inv_1
xlrs rstn_d rstn_a vddd vdda vss lvlshift
xinva rst_a rstn_a vdda vss sg13g2_inv_1
xbias iref bias_en_a vbn vbp vbcm vcmi vdda vss bias
xclk clk_a clk_en_a p1 p1b p1d p1db p2 p2b p2d p2db vdda vss clkgen
* rstb drives both CMFBs' reset gates and the rst line's nor gate; pda drives both OTAs' pd, the
* rst line's nor gate and nothing else (the switches at vcmi are NMOS only, so fast needs no complement)
xinvr rstb rst_a vdda vss sg13g2_inv_4
xinvp pda bias_en_a vdda vss sg13g2_inv_1
xint inp inn outp outn v1p v1n vcm vcmi vbn vbp vbcm p1 p1b p1d p1db p2 p2b p2d p2db
+ rst_a rstb fast_a pda vdda vss integrators
.ends amaquad
