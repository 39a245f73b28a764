* amaquad: switched-capacitor band-pass biquad, 500 kHz, Q 5, 8 MHz clock (the macro).
* Parent cell: the decks .include it with spice/integrators.spice; signoff supplies the leaf cells
* (bias, clkgen, ota, cmfb, bootsw, boostline, caparray, the sequencer amaquad_seq and the kit's stdcells).
*
*   inp inn    differential input, common mode vcm      outp outn  differential output, 1 pF load a side
*   vcm        output and signal-side common mode       iref       10 uA reference current, sunk
*   clk        8 MHz clock (vddd CMOS)                  pd         1 = power-down; its fall starts the wake-up
*   ready      1 = output valid and settled             vdda vddd vss  analog supply, sequencer supply, ground
*
* The sequencer stays powered in power-down; it enables the bias and the clock generator, holds the
* integrators in reset for N_WAKE cycles, spoils Q (fast) for N_SETTLE cycles, then raises ready.
* Complements for the switches come from kit inverters on vdda (sized for the gate load they drive).
.subckt amaquad inp inn outp outn vcm iref clk pd ready vdda vddd vss
xseq clk pd bias_en clk_en rst_int fast ready vddd vss amaquad_seq
xbias iref bias_en vbn vbp vbcm vcmi vdda vss bias
xclk clk clk_en p1 p1b p1d p1db p2 p2b p2d p2db vdda vss clkgen
* rstb drives both CMFBs' reset gates and the rst line's nor gate; pda drives both OTAs' pd, the
* rst line's nor gate and nothing else (the switches at vcmi are NMOS only, so fast needs no complement)
xinvr rstb rst_int vdda vss sg13g2_inv_4
xinvp pda bias_en vdda vss sg13g2_inv_1
xint inp inn outp outn v1p v1n vcm vcmi vbn vbp vbcm p1 p1b p1d p1db p2 p2b p2d p2db
+ rst_int rstb fast pda vdda vss integrators
.ends amaquad
