* impulse: amaquad's response to a one-period input pulse, released by its own sequencer (R1, R2, R10)
* pd falls at 0.26 us, ready rises about 1.5 us later; from ready to the pulse (1.8 us, 14 samples)
* the output rings freely from the release (R16: ring_mv). The pulse (amp differential, one clock
* period) starts at 3.53 us, mid-phase, and the output is recorded for 24 us after it. meas/impulse.py samples the
* output once a period 2 ns before clk falls (the end of phase 1), fits the ringing with a constant
* term, and takes gain and selectivity from the spectrum of the offset-free response.
* Cost (R14), tt, reltol 1e-3, method gear, 2026-12-23/24: with the sequencer as transistors (559 in
* the macro: 281 analog, 278 in the sequencer; 6 more in the bench) 725 CPU-s for 54,976 accepted
* timepoints; with the sequencer in co-simulation (301 transistors, the d_cosim of its netlist and
* five kit buffers) 352 CPU-s for 54,290 timepoints alone, 391 CPU-s in a whole `signoff run`.
* Cost with the boosted switch network (R25), `signoff sim signoff/amaquad.toml impulse --corner tt
* --samples 0`, schematic cells with the extracted array, pulse at 3.53 us, 2026-12-24, run alone on a
* shared 8-core machine: 345 transistors (325 analog: scnet 102, of which 4 bootsw of 9, 3 boostline
* of 8 and the rst line's nor2 and inverter) 609 CPU-s for 59,358 accepted timepoints (287,278
* iterations); the same bench with the first cut's tgate network (281 analog) read 449 CPU-s for
* 57,272 timepoints. A rerun with mbo 4u in the cells (59,615 timepoints, 285,891 iterations, the
* same figures) took 938 CPU-s at a load average of 4: CPU-s on the shared machine spread by half,
* timepoints and iterations do not. Over the 360 CPU-s budget: see the integrators' header.
* Where the timepoints go (R33; the same command, tt, 2026-12-24, 616 s of analysis): 59,522
* accepted and 15,856 rejected timepoints, 282,841 iterations. Every rejection is a truncation-error
* rejection in the 7 ns after a clock edge, where clk, p2, p2d, p1 and p1d switch in turn (about 36
* an edge, steps of 25-50 ps); the other 110 ns of each period run at the 1 ns limit that `tran 1n`
* sets, which the reads of the slow tail inside each phase need. A looser charge tolerance (chgtol)
* stopped the transient at some corners and a longer limit moved Q (Design failures, "Run cost").
* Against the numerics reference (`make numerics`: 0.25 ns, reltol 1e-4; R40) these numerics err by
* at most 0.0034% on f0, 0.046% on Q and 0.002 dB on gain at tt, ss_cold and ff_hot; chgtol 1e-13
* to 2e-14 and a 2 ns limit each erred more (or stopped) at some corner, so none is used (2026-12-25,
* with the single-inverter complements of that day's clock generator, since reverted: 290,836
* iterations at tt, 62,429 accepted and 15,291 rejected timepoints; two thirds of the rejections
* come with the clock generator's edges: Design failures, "Run cost (R38, R40)").
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer in co-simulation (R14)
.include ../build/seq/amaquad_seq_cosim.spice
.param tpd=0.26u amp=0.8 tpulse=3.53u
vsp vsp 0 pulse({vdd/2} {vdd/2 + amp/2} {tpulse} 1n 1n 124n 1)
vsn vsn 0 pulse({vdd/2} {vdd/2 - amp/2} {tpulse} 1n 1n 124n 1)
.include fixture.spice
* Absolute tolerances 10 uV and 10 pA (ngspice's defaults 1 uV and 1 pA; reltol 1e-3 of [spice] in
* signoff/amaquad.toml, 0.6 mV at mid-rail, is the larger bound on every node that the fit reads):
* with the defaults mismatch sample 5 at tt stopped with "timestep too small" in the clock generator
* at a phase edge 7.25 us in, whatever bench capacitance was added on the reference mirror; with
* these it runs through (f0 497.52 kHz, Q 4.830; 2026-12-24, doc/failures.md).
* rshunt 1e12 (1 pS from every node to ground; 1 s against a pF, so no figure moves: tt f0 499.283
* kHz, Q 4.97066, gain 0.340525 dB with it and without): with the level shifters and the re-centred
* array, tt mismatch sample 12 stopped with "timestep too small" at node mref 2.13 us in (clean-clone
* run of 2026-12-25 00:15 UTC); 1 pF on mref moved the stop to sample 11 at 25.1 us; with rshunt
* samples 5, 11, 12 and the nominal run ran through (run folders' decks rerun, 2026-12-25); sample 9
* then stopped in the next whole run (doc/failures.md, "Run cost"). So meas/impulsebench.py runs this
* deck (the impulse bench is a command): a transient that stops runs once more in a new ngspice with
* the next line's vntol and abstol at ngspice's own 1e-6 and 1e-12; sample 9's deck, rerun so, read
* through to 27.6 us (2026-12-25).
.option vntol=1e-5 abstol=1e-11 rshunt=1e12
.control
set num_threads=1
* the sequencer's bridges and d_cosim are XSPICE A devices, which would lower trtol from 7 to 1 for
* the whole circuit (1.7 times the timepoints); keep the transistor view's 7
set xtrtol=7
save v(clk) v(inp) v(inn) v(outp) v(outn) v(ready)
tran 1n 27.6u uic
wrdata impulse.txt v(clk) v(inp)-v(inn) v(outp)-v(outn) v(ready)
rusage everything
.endc
.end
