* pd: power-down current with the clock running (R7), from a transient
* pd stays high; after 1 us of settling, meas/powerdown.py averages over 16 clock periods the
* currents into vdda, vddd, the iref pin and the vcm pin, prints each (vdda_ua, vddd_ua, iref_ua,
* vcm_ua: positive into the macro) and their sum of magnitudes ipd_ua (row powerdown_current).
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer at transistor level (R14)
.include ../build/seq/amaquad_seq.spice
.param tpd=10u
vsp vsp 0 {vdd/2}
vsn vsn 0 {vdd/2}
.include fixture.spice
.control
set num_threads=1
save v(clk) i(vdda) i(vddd) i(viref) i(vcms)
tran 1n 3.1u uic
wrdata pd.txt v(clk) i(vdda) i(vddd) i(viref) i(vcms)
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
