* tone: 400 mVpp differential at f0 (typical corner), whole macro woken by its sequencer (R5)
* The tone starts at 2 us, after ready, with a kick (R38): near f0 the output's envelope follows a
* first-order lag of tau = 2 Q / w0 = 3.18 us, so the kick drives kick x the amplitude for one cycle
* (tkick, ending on a zero crossing of the tone) with a phase lead, then the tone's own: the output
* reaches its steady state at the kick's end, the start's ring 47 dB under it (twice the amplitude for
* tau ln 2 leaves 21-24 dB, from the quadrature part of the response, 1 / (2 Q) of it). kick and lead
* null that ring in the charge equations (meas/capacitors.py, charge_steps) with CA and CB scaled to
* tt's f0 (499.68 kHz), C4 to its Q (5.004) and C1 to its gain: 0.05% of f0 off leaves -49 dB, 1% of
* Q -44 dB, so a circuit change that moves f0 or Q needs them solved again. The ring then falls
* 2.7 dB a microsecond, to 106 dB under the tone at 26 us, where the window opens (24 us after the
* start): a decaying ring leaks into the harmonic bins about 33 dB under itself, here 25 dB under
* the -114 dBc that they read, so it moves THD by less than 0.5 dB in any phase (the plain start
* needed the window at 42 us for that).
* The window is the next 16 us (128 clock periods, 8 cycles of 500 kHz): meas/tone.py samples input
* and output once a period 2 ns before clk falls, takes harmonics 2 to 7 and the gain, and averages the
* vdda plus vddd current over the window's whole clock periods.
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer in co-simulation (R14)
.include ../build/seq/amaquad_seq_cosim.spice
.param tpd=0.26u amp=0.4 ttone=2u tkick=2u kick=2.14 lead=-0.04
bsp vsp 0 v = {vdd/2} + {amp/4} * (time > {ttone} ? (time < {ttone+tkick} ? {kick} * sin(2*pi*500k*(time - {ttone}) + {lead}) : sin(2*pi*500k*(time - {ttone}))) : 0)
bsn vsn 0 v = {vdd/2} - {amp/4} * (time > {ttone} ? (time < {ttone+tkick} ? {kick} * sin(2*pi*500k*(time - {ttone}) + {lead}) : sin(2*pi*500k*(time - {ttone}))) : 0)
.include fixture.spice
.control
set num_threads=1
* the sequencer's bridges and d_cosim are XSPICE A devices, which would lower trtol from 7 to 1 for
* the whole circuit (1.7 times the timepoints); keep the transistor view's 7
set xtrtol=7
save v(clk) v(inp) v(inn) v(outp) v(outn) i(vdda) i(vddd)
tran 1n 42.1u uic
wrdata tone.txt v(clk) v(inp)-v(inn) v(outp)-v(outn) i(vdda) i(vddd)
rusage everything
.endc
.end
