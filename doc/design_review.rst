Design review table
===================

One line for each finding of the design review of the architecture (R1-R17) and for each case of
the second review of the plan, with the test or run that shows it and its result. Figures are from
the schematic, from ``signoff run signoff/amaquad.toml`` on 2026-12-24 unless the line names another
run; "pending" means the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 35 35

   * - id
     - finding
     - test or run
     - result
   * - R1
     - impulse fit had no constant term
     - ``tests/test_ringfit.py::test_known_poles_with_offset`` (known poles with +5 mV, -5 mV and 0
       offset); the impulse bench's f0 against vos over the 20 mismatch samples at tt
     - passes within 0.05%; over the samples vos runs from -1.03 to +1.59 mV while f0 stays within
       499.56-500.11 kHz (correlation -0.28)
   * - R2
     - the output was a low-pass
     - C1 unswitched (``spice/integrators.spice``); row selectivity and row gain from the impulse
       spectrum at every corner; ``meas/capacitors.py`` derives the numerator from the charge equations
     - selectivity 17.66-18.18 dB (at least 16), gain -0.10 to +0.73 dB: met
   * - R3
     - CMFB state undefined at wake-up
     - cmfb's rst/rstb; wakeup bench from switched plates drifted to either rail (.ic), every corner
     - output CM within 10 mV after 1.17-1.27 us (row wakeup_cm, at most 2 us): met
   * - R4
     - ready rose with the reset release
     - sequencer: ready N_SETTLE = 4 cycles after the release (``tests/test_seq_reset.sh``,
       ``benches/seq.sp``); wakeup bench prints the output CM error at the ready edge
     - cycle counts 6 and 4 at all three corners; CM error at ready 0.5-2.2 mV
   * - R5
     - THD read from the continuous staircase
     - ``tests/test_spectrum.py`` (known harmonics; a staircase sampled once a period); tone bench
       samples the held output 2 ns before clk falls
     - tests pass; thd -77.1 dBc at tt: met
   * - R6
     - sequencer clock stopped in power-down
     - kit clock gate sg13g2_lgcp_1 ahead of the flip-flops; wakeup rows at pd_skew_ns 0 and 20; pd
       bench with the clock running
     - ready 1.48-1.50 us at both skews and every corner: met; power-down current see R7
   * - R7
     - power-down current through iref and vcm not counted; internal gates floating
     - pd bench sums vdda, vddd, iref and vcm pin currents from a transient at ff_hot
     - 2.30 uA (limit 2): pending; 1.24 uA enters the vcm pin (parked output NMOS leakage
       through the reset switches), iref 0.004 uA
   * - R8
     - OTA speed budgeted at the wrong corner
     - stability bench at every corner; the impulse at ff, 1.08 V, 85 C (crossing run)
     - phase margins 62.4-82.9 deg (differential), 68.6-71.6 deg (CM): met; the crossing run is not
       done yet (pending key crossings)
   * - R9
     - switches and OTA inputs at vcm lack headroom at ss_cold
     - vcmi from bias (0.313 V at tt, 0.290 V at ss_cold, ``benches/bias.sp``); ``benches/tgate.sp``
       on-resistance of one unit at ss_cold
     - at vcmi 468 ohm, at vcm 12.6 kohm at ss_cold (823 ohm at tt): the mid-rail switch is open;
       q at ss_cold 6.33: pending
   * - R10
     - half-period settling did not close
     - impulse bench prints settle_pct (change in the last 10% of a phase against the phase's step)
     - 0.07% at tt, 0.28% at ff_hot, 1.49% at ss_cold (mid-rail switches, see R9)
   * - R11
     - CI run time
     - ``.ci/run`` prints its wall time and core count; the README records them
     - ``signoff run`` 25 min 50 s on 8 cores, 195 CPU-minutes
   * - R12
     - whole-unit quantisation missing from the f0 budget
     - ``meas/capacitors.py`` with ``tests/test_capacitors.py``; integers and residues in the
       integrators header
     - CA 23, CB 19, C1 4, C3 8, C4 4, C5 8: f0 499.75 kHz (-0.05%), Q 5.161 (+3.2%), gain 0.000 dB
   * - R13
     - reset left the OTA inputs at vcm
     - reset ties virtual-ground plates to vcmi and output plates to vcm, the OTAs park their second
       stage; project rows wakeup_vg1_cm, wakeup_vg2_cm, wakeup_vout_diff at every corner from both
       drifted states
     - virtual grounds start at vcmi, but the release moves the output CM and through CA the
       virtual grounds: at ready 15.9 / 23.2 mV at tt, up to 19.2 / 24.3 mV at ss_cold: pending after
       three attempts (doc/failures.md); differential output at ready below 0.001 mV: met
   * - R14
     - a whole-circuit transient costs more than CI can hold
     - impulse bench header records CPU time, timepoints and transistors; the sequencer runs in
       d_cosim in the impulse, tone and noise benches
     - 725 CPU-s with the sequencer as transistors, 352 CPU-s in co-simulation alone, 391 CPU-s in
       the whole run (the 6-minute aim is missed by 9% under load)
   * - R15
     - vcmi undefined in power-down and too weak
     - bias parks vcmi at vss, follower driver; ``benches/bias.sp`` with 12 pF more on vcmi, from 0 V
     - vcmi within 1 mV 0.284 us after bias_en at tt, 0.267 us at ss_cold, 0.292 us at ff_hot
       (``signoff sim signoff/amaquad.toml bias --corner C``, 2026-12-24)
   * - R16
     - OTA offsets leave a free ring at f0 after ready
     - CF (24 units a half) in parallel with C4 while fast is high: Q 0.64, ring time constant 0.35 us
       (``meas/capacitors.py``); ``meas.ringfit.ring_amplitude`` with its test (known ring with an
       offset of each sign)
     - the row of the ring left after ready over the mismatch run is not built yet (pending key
       ring_after_ready)
   * - R17
     - a supply ramp with pd low can lock the sequencer
     - ``tests/test_seq_reset.sh``: every one of the 64 flip-flop states loaded with pd = 0 and the
       clock running
     - ready only in the legal end state; end state within 12 edges (limit 12): passes
   * - second review, case 1
     - reset leaves the OTA inputs at vcm instead of vcmi, and ready rises before they recover
     - as R13: the design already ties the virtual grounds to vcmi in reset; the case's own check,
       each virtual ground's CM error at the ready edge, is the project rows wakeup_vg1_cm and
       wakeup_vg2_cm
     - held for the plan; with the fix built the error at ready is still 15.9 / 23.2 mV at tt (the
       release transient, not the reset level): still open, listed
