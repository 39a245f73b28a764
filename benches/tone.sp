* tone: 400 mVpp differential at f0 (typical corner), whole macro woken by its sequencer (R5)
* The tone starts at 2 us, after ready; 40 us settle it (12.6 ring time constants of 3.18 us) and
* the next 16 us (128 clock periods, 8 cycles of 500 kHz) are the window: meas/tone.py samples input
* and output once a period 2 ns before clk falls, takes harmonics 2 to 7 and the gain, and averages the
* vdda plus vddd current over the window's whole clock periods.
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer in co-simulation (R14)
.include ../build/seq/amaquad_seq_cosim.spice
.param tpd=0.26u amp=0.4 ttone=2u
vsp vsp 0 sin({vdd/2} {amp/4} 500k {ttone})
vsn vsn 0 sin({vdd/2} {-amp/4} 500k {ttone})
.include fixture.spice
.control
set num_threads=1
* the sequencer's bridges and d_cosim are XSPICE A devices, which would lower trtol from 7 to 1 for
* the whole circuit (1.7 times the timepoints); keep the transistor view's 7
set xtrtol=7
save v(clk) v(inp) v(inn) v(outp) v(outn) i(vdda) i(vddd)
tran 1n 58.1u uic
wrdata tone.txt v(clk) v(inp)-v(inn) v(outp)-v(outn) i(vdda) i(vddd)
rusage everything
.endc
.end
