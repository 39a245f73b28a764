Design review table
===================

One line for each finding of the design review of the architecture (R1-R17), of the review of the
first cut (R18-R30), of the review of the release candidate (R31-R36 and its note) and for each case of the second review of the plan, with the test or run that
shows it and its result. Lines R1-R17 give the first cut's figures (schematic, ``signoff run
signoff/amaquad.toml``, 2026-12-24) unless they say otherwise; lines R18-R30 and the updated R8, R16
give figures of schematic cells with the extracted capacitor array, from ``signoff run
signoff/amaquad.toml`` of 2026-12-24 05:29 UTC (the whole run) or from the ``signoff sim`` run they
name; the clean-clone CI run of 2026-12-24 17:37 UTC read the same figures to the digits given. "pending" means the row stands in ``signoff/pending``. Lines R31-R36 are findings on the plan's
section "After the first release": all six are built, with their runs; R31 and R35 with the drawn
OTA (``layout/ota.tcl``, ``signoff/ota.toml``), from the clean-clone run of 2026-12-25 05:40 UTC (commit 23eafee).
Lines R37-R43 are findings of the review of the drawn OTA, on the plan's section "After the drawn
OTA": R38, R40, R42 and R43 are built, with the runs they name (2026-12-25, schematic cells with the
extracted array and OTAs); R37, R39 and R41 say "not yet built" and stand in ``signoff/pending``.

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
       499.56-500.11 kHz (correlation -0.28). The model bench fits its own transistor impulse and the
       model's with the same fit (row model_f0): +0.379 / +0.432 / +0.366 % at tt / ss_cold / ff_hot
       (``signoff sim signoff/amaquad.toml model --corner C``, 2026-12-24, model against schematic
       cells with the extracted array): met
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
       ``benches/seq.sp``); wakeup bench prints the output CM error at the ready edge; the logic
       bench ``benches/seq_tb.sv`` around the model checks every output's edge count and time in two
       full wake-ups, 55 aborted ones and 26 clock stops (row logic_bench), with the planted fault
       ``tests/faults/seq_ready_early.patch`` (ready one code early)
     - cycle counts 6 and 4 at all three corners; CM error at ready 0.5-2.2 mV; logic bench 0
       failures in 51,764 checks (``signoff sim signoff/amaquad.toml logic``, 2026-12-24 09:13 UTC);
       the fault gives 1,410 failures: caught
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
     - first cut: phase margins 62.4-82.9 deg (differential), 68.6-71.6 deg (CM). With the OTA of
       R28 and the extracted array: 68.0-85.1 deg (differential), 70.3-72.8 deg (CM): met. At ff,
       1.08 V, 85 C the stability bench reads 70.3 / 73.0 deg (``doc/crossings.md``); the impulse at
       that crossing reads f0 497.38 kHz, Q 4.862, gain -0.020 dB, settle_pct 0.014% (``signoff sim
       crossings/amaquad.toml impulse --corner x_ff_hot_low --samples 0``, 2026-12-24, schematic cells,
       extracted array): met. The model's settling parameter: EPS1,
       EPS2 (the residue of a phase's step) from ``benches/model_settle.sp`` at each corner, read by
       the model bench (``meas/modelbench.py``); EPS2 1.3e-5 at tt, EPS1 below the deck's resolution
       (``model/amaquad_tt.params``)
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
     - CF (30 units a half) in parallel with C4 while fast is high: Q 0.63, ring time constant 0.35 us
       (``meas/capacitors.py``); the impulse bench reads the ring between ready and its pulse
       (``meas.ringfit.ring_at``, fitted with the impulse's own pole pair; tests with a known ring and
       an offset of each sign, ``tests/test_ringfit.py``, ``tests/test_benches.py``); row
       ring_after_ready (project row, mean + 3 sigma over the 20 samples at tt, at most 10 mV)
     - ring at the first read after ready, 18 of the 20 samples at tt (two stopped; see the README,
       "Results"): 0.08 to 1.20 mV, mean + 3 sigma 1.23 mV; pending, as one sample stops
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
   * - R18
     - m= on a subcircuit of the project's own
     - the netlists: the tgate cell is gone, no project instance carries m= (``benches/clkgen.sp``
       loads each line with single kit devices)
     - none left
   * - R19
     - mid-rail switches do not settle at ss_cold (row q)
     - ``spice/bootsw.spice`` (bootstrapped NMOS on each OTA-output switch), ``spice/boostline.spice``
       (a boosted line a phase for the vcm-side switches), both in isolated p-wells tied to their fixed
       side; ``benches/switch.sp`` at every corner (``signoff sim signoff/amaquad.toml switch --corner
       C``); impulse q and f0 at every corner (whole run)
     - R C of C5's path 0.81 / 0.46 / 0.37 ns and C3's 0.63 / 0.35 / 0.28 ns at ss_cold / tt / ff_hot
       (limit 1 ns); boosted nodes in power-down within 8 uV of vss; rst line droop 2-79 mV over reset;
       q 4.79 / 4.83 / 4.84 and f0 497.1 / 497.4 / 497.3 kHz at ss_cold / tt / ff_hot: met (was 6.33 at
       ss_cold)
   * - R20
     - the tone's gain at f0 was not predicted
     - ``meas/capacitors.py`` with a continuous input (``tests/test_capacitors.py``: stepping a tone
       phase by phase against the transfer, and the first cut's set at -0.324 dB); capacitor set
       chosen for a tone gain of +0.035 dB
     - the first cut's tone read -0.438 dB against -0.324 predicted (0.11 dB apart); now gain_tt reads
       -0.322 dB (-0.330 with the tone's first window, R36) against +0.035 predicted: the 0.1 dB and
       the +-0.25 dB aims are missed, because Q at tt sits 3.4% low (R22 line); the row (+-0.5 dB)
       is met. Since the re-centring (R32) gain_tt reads -0.019 dB: both aims met. The model takes the same continuous
       input: C1 passes any change of the input whenever it comes (``model/amaquad_model.sv``
       header); ``tests/test_model.py::test_tone_gain_is_the_continuous_transfer`` passes
   * - R21
     - power-down current over its limit (row powerdown_current)
     - foot switches under the parked second stage, a head switch on the vcmi follower; outputs held
       at vcm in power-down; pd bench prints each pin's current
     - 0.958 uA at ff_hot (vdda 0.585, vddd 0.327, iref 0.004, vcm pin -0.041 uA): met, under the
       1 uA aim
   * - R22
     - Q 5% high at tt, half its window used
     - C4 of 4 units and a 1.16-unit rectangle, C1 / C5 = 7 / 13 (``meas/capacitors.py``, integers and
       residues in the integrators' header); impulse q at tt
     - Q from the capacitors 4.999 (-0.03%): met; Q at tt on the extracted array 4.831 (-3.4%):
       the 3% aim is missed. The same bench on the schematic array reads 4.944 (``signoff sim
       signoff/amaquad.toml impulse --corner tt --samples 0 --schematic``, 2026-12-24), so the drawn
       array's coupling costs about 2.3% (``doc/failures.md``). Since the re-centring (R32): C4 4
       units and a 1.14-unit rectangle, C3 9 units and a 1.04-unit rectangle, Q at tt 4.971 (-0.6%):
       met
   * - R23
     - the stability and noise benches kept a hand copy of the network
     - ``spice/integrators.spice`` split into ``integrators`` and the network ``scnet``; both benches
       instantiate ``scnet`` itself; ``tests/test_benches.py::test_loop_benches_use_the_network_itself``
       fails on any copy of its switches or array in those decks
     - passes; phase margins from the one source in the README's table
   * - R24
     - a committed plot could not be remade
     - matplotlib 3.10.8 pinned with numpy and pytest in the Makefile; ``make plots`` remakes
       ``doc/impulse_tt.png`` (running the impulse first if no run left its records) and
       ``doc/caparray.png``
     - ``make plots`` run in the working tree on 2026-12-24 remade both PNGs from the whole run's
       records and the built GDS; not yet run on a clean clone
   * - R25
     - the switch change pushes the impulse past its CPU budget
     - device count (scnet 102 transistors, 345 in the macro) and the impulse's CPU-s in its header
     - 609 CPU-s alone at tt (59,358 timepoints), 449 with the first cut's switches on the extracted
       array: the 360 CPU-s budget is missed; CI wall time in the README
   * - R26
     - a boosted switch can put more than the supply across an oxide
     - outputs and switched plates held at vcm (vcmi) in power-down; ``benches/stress.sp`` at ff_hot
       from both drifted starts and a full-swing tone; row stress_margin (project row)
     - worst 1.347 V on 1.32 V: a spike of tens of ps on one PMOS's gate-to-drain at a clock edge;
       static levels within vdda: pending
   * - R27
     - AC and noise benches could not see a boosted gate
     - bench-only DC paths to the levels that ``benches/switch.sp`` measures; both benches print the
       switch conductance (g_*_us)
     - within 1.1% of the transient bench at tt; at ff_hot the vcm-line switch reads 5% low (8096
       against 8501-8536 uS), the bootstrapped ones within 1.2%
   * - R28
     - settling booked with the wrong sign; tt missed 0.05%
     - OTA Cc 1.49 pF with a retuned nulling resistor (``benches/ota_block.sp`` ts_ns); impulse
       settle_pct at every corner
     - settle_pct 0.026% at tt, 0.015% at ff_hot: met; 0.23% at ss_cold: the 0.05% aim is missed there
   * - R29
     - a fractional unit smaller than a unit cannot keep the ratio
     - the rectangle held 1.16 units, 15.26 x 7.01 um (ratio within 0.1% of the unit's); since the
       re-centring (R32) C4's holds 1.14 units (14.66 x 7.14 um) and C3's 1.04 (11.90 x 8.05 um);
       ``tests/test_capacitors.py::test_rectangle_keeps_the_units_ratio``; LVS sizes
     - passes; signoff/caparray.toml: lvs match
   * - R30
     - output common mode 10.5 mV below vcm at tt
     - cmfb device 2.25u; the wakeup bench prints out_cm_offset_mv at every corner
     - -0.7 mV at tt, +6.4 mV at ss_cold, -7.2 mV at ff_hot (whole run)
   * - R31
     - both OTA circuit faults stop being caught once the OTA is drawn
     - the OTA drawn (``layout/ota.tcl``) with its layout key in ``signoff/amaquad.toml`` (every bench
       simulates its merged extraction); both OTA faults (``tests/faults/ota_miller_halved.patch``,
       ``tests/faults/ota_second_stage_short.patch``) remade against the schematic without xcb1/xcb2,
       each patching ``layout/ota.tcl`` and ``spice/ota.spice`` alike, with ``build = "make -B
       layout"``
     - clean-clone run of 2026-12-25 05:40 UTC (commit 23eafee): both caught with the layout key in place: the halved Miller capacitors fail
       pm_ota1 (45.5 deg at ff_hot; 45.5 to 61.4 deg over the corners, two of three under 55), the short second-stage loads fail model_q_gain
       (-3.57 % at ff_hot, -1.11 % at the corner nearest the limit); faults 4 of 4
   * - R32
     - re-centring the capacitors on the macro fails the array's own rows
     - the array bench reads every pin's coupling and steps the parent's network with them
       (``benches/caparray.sp``, ``meas/caparray.py``, ``meas/capacitors.py`` network_figures;
       ``tests/test_capacitors.py``, ``tests/test_caparray_figures.py``); checked against the impulse
       before any capacitor moved, then the coupling cut in ``layout/caparray.tcl`` (CF's columns
       beside CA's), then C4's rectangle and a rectangle for C3 chosen on the network; the model takes
       the couplings (eight parameters, ``tests/test_model.py::test_coupled_impulse_sample_by_sample``)
     - prediction: network Q 4.877, f0 498.45 kHz against the impulse's 4.831, 497.45 (the 1.1% and
       0.2% left are the OTAs' and switches', as on the schematic array); after the cut 4.985 /
       499.38 against 4.938 / 498.38; re-centred: network 5.018 / 500.28, impulse Q 4.970 and f0
       499.28 kHz, gain_tt -0.02 dB at tt (aims 1%, 0.3%, 0.15 dB: met); the array's rows met (plate
       to plate 5.033 and 500.72 kHz, mismatch 3 sigma to 5.041 and 501.06); model q_err +0.50%,
       f0_err +0.14% at tt (was +3.0%, +0.38%). Runs of 2026-12-24 (``signoff sim`` impulse, tone,
       model at tt; ``signoff run signoff/caparray.toml``); the corners in the README from the last
       whole run. With the drawn OTA (clean-clone run of 2026-12-25 05:40 UTC): Q 5.004, f0 499.68
       kHz, gain_tt -0.012 dB at tt (aims met); Q 4.936 / 5.045 and f0 499.20 / 499.83 kHz at ss_cold
       / ff_hot; the model's Q -0.09 / +1.29 / -1.14 % against the transistors' (the 1% aim missed at
       ss_cold and ff_hot), model_f0 +0.070 / +0.171 / -0.006 %
   * - R33
     - the run-cost budget does not add up
     - model_q_gain on the qgain bench (``meas/qgainbench.py``, no transistor impulse) with the
       second-stage fault aimed at it; each wake-up case once (9 runs for 12); ``scripts/cost_table.py``
       (``tests/test_cost_table.py``) makes the README's cost table from a whole run; the impulse's
       rejected timepoints located (truncation-error rejections in the 7 ns after each clock edge,
       ``benches/impulse.sp`` header)
     - clean-clone run of 2026-12-25 05:40 UTC (commit 23eafee): 3,095 s on 8 cores (spec 2,892 s, faults 144 s; 3,455 s in the run of 02:03
       UTC, 78 minutes at the review): the 45-minute budget and the 30-minute aim are missed
       (pending key ci_budget, with three recorded attempts: a looser charge tolerance, a longer step
       limit, a 12 us record, ``doc/failures.md``, "Run cost"); impulse 734 CPU-s at tt (426
       transistors with the drawn OTA's merged extraction, whose 92 fingers an OTA would have added
       116 unmerged), over 6 minutes; the cost table in the README, 22,110 CPU-s logged. A stopped
       mismatch transient runs a second, tighter attempt (``meas/impulsebench.py``,
       ``tests/test_impulsebench.py``): sample 9 of the 02:03 UTC run ran through so (f0 499.29 kHz);
       in the 05:40 UTC run no sample needed it
   * - R34
     - a supply rule would shrink the operating range instead of mending a crossing
     - level shifters (``spice/lvlshift.spice``) on bias_en, clk_en, rst_int, fast and the clock
       (gated by clk_en on vddd); rows of the project's own: lvl_settle (``benches/lvlshift.sp``,
       vddd at 0 V), powerdown_split (pd at ff_hot, vddd 1.08 V), wakeup_ready_split and
       wakeup_cm_split (ss_cold, vddd 1.32 V); fault ``tests/faults/lvlshift_no_default.patch``
     - met: power-down at ff_hot with vdda 1.32 V and vddd 1.08 V 0.935 uA (3.68 uA without the
       shifters; powerdown_current with both at 1.32 V 1.023 uA, 0.958 before), wake-up at ss_cold
       with vdda 1.08 V and vddd 1.32 V ready 1.500 us and output common mode 1.561 us, lvl_settle
       0.090 us at every corner (clean-clone run of 2026-12-25 00:15 UTC); the planted fault fails
       lvl_end (lines left 551 mV from their rail at tt), aimed there after that run showed that
       lvl_settle, which then has no value, does not count as a fail (``signoff sim`` with the patch
       applied to a copy, 2026-12-25)
   * - R35
     - a planted swap of input fingers passes LVS, and nothing checks the common centroid
     - the pair drawn as dummy ABBA|ABBA dummy (four 30 um fingers a side) in one well;
       ``scripts/ota_centroid.py`` (run by ``make layout``) traces each gate to its port in the GDS
       and prints the centroid offset, ``tests/test_ota_centroid.py`` (a centred pair, one finger
       moved, a missing or garbled GDS); the planted rewiring ``tests/faults/ota_pair_rewired.patch``
       (one A finger's gate to inn, drain to x2) in ``signoff/ota.toml`` with ``build = "make -B
       layout"``
     - centroid offset dx = 0.0000 um, dy = 0.0000 um; tests pass; the fault is caught by lvs (xm1 90
       um, xm2 150 um against 120) in the clean-clone run of 2026-12-25 05:40 UTC (commit 23eafee); ``signoff/ota.toml`` SIGNOFF PASS (DRC, LVS,
       ota_settle 31.8 / 31.2 / 37.5 ns against 56)
   * - R36
     - the tone's THD does not move with amplitude
     - ``make thd-floor`` (``scripts/thd_floor.sh``): the tone bench at tt at 400 and 800 mVpp, at
       reltol 1e-3 and 1e-4; the linear model with the tone bench's timing;
       ``tests/test_benches.py::test_tone_window_starts_after_the_start_ring``
     - with the old window all four cases read -77.6 to -77.8 dBc and the linear model -74 dBc: the
       figure was the tone's start ring, 16 us (e^-5) before the window, not the solver's floor nor
       the circuit. The window now begins 40 us after the tone: THD -112.5 dBc at 400 mVpp, tt
       (``signoff sim signoff/amaquad.toml tone --corner tt --samples 0``, 2026-12-24, schematic
       cells, extracted array); the test passes. ``make thd-floor`` with the new window (2026-12-24):
       -112.5 / -113.9 dBc at 400 mVpp and -100.7 / -101.5 dBc at 800 mVpp (reltol 1e-3 / 1e-4):
       12 dB for 6 dB of amplitude, a third-order nonlinearity of the circuit, moved by at most 1.4
       dB by the tolerance: met. Rerun with the drawn OTA (``make thd-floor``, 2026-12-25): -114.0 /
       -114.7 dBc at 400 mVpp and -101.9 / -102.3 dBc at 800 mVpp
   * - review note (after R36)
     - the stress and switch benches unroll a measurement per device in ngspice's control language
     - rewritten: short decks that write their nodes (``benches/stress.sp`` 58 lines,
       ``benches/switch.sp`` 63), ``meas/stress.py`` and ``meas/switch.py`` with the device tables;
       ``tests/test_stress.py``, ``tests/test_switch.py`` (known answers, worst in both orders,
       missing and garbled records)
     - the same figures as the old decks before the level shifters (switch at tt; stress at ff_hot,
       drift 0 and 1: margin -27.3 mV both; ``signoff sim``, 2026-12-24, schematic cells with the
       extracted array); rst_droop_mv 2.68287 against 2.683, which the old deck formed from measures
       rounded to 7 digits
   * - R37
     - drawing the switches voids the stability rows (benches read switch conductances by instance
       name)
     - not yet built: the switches are not drawn yet (the switched-capacitor core is the next block);
       the benches still read ``@n.xa.xnet...[gds]`` by instance name
     - open until the switches' layout key lands; listed in ``signoff/pending`` (key switch_probes)
   * - R38
     - the cost plan does not reach 12,000 CPU-s, and a smooth tone ramp saves nothing
     - the tone kicked (``benches/tone.sp``: 2.14 times its amplitude, 0.04 rad ahead, for one cycle,
       solved on the charge equations at tt's f0 and Q; a kick of twice the amplitude for tau ln 2
       left the ring only 21-24 dB under the tone) and windowed from 26 us, its record 42.1 us
       against 58.1; the stress record to 5.6 us; the model bench's own transistor impulse 12 us
       after the pulse (``meas/modelbench.py``, ``tests/test_modelbench.py``,
       ``tests/test_benches.py::test_impulse_ring_figures_over_12_us``); 8 devices fewer a run (one
       output a level shifter); the clock generator's complements as single inverters (24 fewer),
       tried in the clean-clone run of 2026-12-25 14:31 UTC and reverted;
       ``scripts/cost_table.py`` gives iterations and transistor-iterations
       (``tests/test_cost_table.py``)
     - the tone against the 58 us run at tt: thd -114.093 against -114.033 dBc, gain_tt -0.01219
       against -0.01222 dB, idd 0.917776 against 0.917775 mA (bands 0.5 dB, 0.005 dB, 0.5%: met),
       470,360 iterations against 647,464; stress at ff_hot every figure the same, 147,250 iterations
       against 169,042; the model bench at tt model_f0 +0.0701 % as with 24 us, its impulse 164,250
       iterations against 290,836 (``signoff sim``, 2026-12-25); the wake-up's record stays 4.5 us
       (a shorter one reads the pending rows wakeup_vg1_cm, wakeup_vg2_cm lower with the circuit
       unchanged); the single-inverter complements overstressed the boosted switches (stress_margin
       -65.2 mV at ff_hot against -22.7; -24.7 with the pass gates back, ``signoff sim``). The whole
       run's cost (14:31 UTC run: 39,822 CPU-s on a machine about 1.8 times slower, 3,662 million
       transistor-iterations, about 0.89 of the 05:40 UTC run's, 0.97 with the generator's devices
       back) against 12,000 CPU-s and 0.55: README, "Cost of a run" (missed: pending key ci_budget,
       with the lever for what is left)
   * - R39
     - LVS of the drawn switch and CMFB cells fails; the isolated wells have no extracted device
     - not yet built: neither the switches nor the CMFB is drawn yet
     - open with the switched-capacitor core; listed in ``signoff/pending`` (key switch_core_lvs)
   * - R40
     - a numerics change judged on the impulse alone can void other rows
     - ``make numerics`` (``numerics/reference.toml``: the impulse at a 0.25 ns step limit and reltol
       1e-4 at tt, ss_cold, ff_hot; ``meas/numerics.py`` with ``tests/test_numerics.py``); the
       impulse's retry restores the runs' own options with tighter vntol and abstol whatever the
       first attempt loosens (``tests/test_impulsebench.py``); candidates chgtol 1e-13, 5e-14,
       3e-14, 2e-14 and a 2 ns step limit, each at the three corners
     - the reference (2026-12-25, on the circuit of that day's device cut, single-inverter
       complements included, which were reverted after; the verdicts below are that circuit's and
       were not rerun on the final one): f0 499.661 / 499.187 / 499.809 kHz, Q
       4.99887 / 4.93401 / 5.04075, gain 0.3490 / 0.3859 / 0.3126 dB at tt / ss_cold / ff_hot; CI's
       numerics err by at most +0.0034 % on f0, +0.046 % on Q, 0.002 dB on gain. No candidate is
       within the tolerances: chgtol 1e-13 Q +0.147 % at ff_hot and gain +0.047 dB at ss_cold;
       5e-14 Q +0.114 % at ff_hot; 3e-14 stopped at ff_hot (node mref); 2e-14 gain +0.0105 dB at
       ss_cold; 2 ns Q +0.40 % at ff_hot (``doc/failures.md``, "Run cost (R38, R40)"). CI's
       numerics stay, so no whole run was needed to admit a change
   * - R41
     - a clock-range mode breaks the wake-up at the bottom and settling at the top
     - not yet built: the macro has no clock-range mode; N_WAKE and N_SETTLE stay fixed for the 8 MHz
       clock
     - open; listed in ``signoff/pending`` (key clock_range_mode)
   * - R42
     - the OTA's fast-mode phase margin read 54.7 deg at x_ff_hot_low and no row read it
     - the stability bench's parameter ``fast``; rows of the project's own pm_ota1_fast to
       pm_cm2_fast (at least 60 deg, three corners) and pm_*_fast_low (ff_hot at vdda 1.08 V, the
       crossing x_ff_hot_low); ``tests/test_stability_rows.py``; the stability bench by ``signoff
       sim`` at the three corners and the four crossings (2026-12-25)
     - met with no circuit change: fast-mode margins 61.8 deg or more (least: OTA1's CM loop at
       x_ss_bcs; DM 67.1 or more), the normal mode as before. The 54.7 deg was the OTA block bench's
       bound with CF on an ideal ground through an ideal switch; in the circuit CF reaches OTA2's
       virtual ground through its switch, and that case is now named pm_fast_gnd_deg
       (``doc/crossings.md``, ``doc/failures.md``, "Fast mode (R42)")
   * - R43
     - from a checkout whose path holds capitals the co-simulation did not load and the impulse ran
       with no sequencer
     - ``meas/spicerun.py`` copies a file that a .model line names through $ROOT into the run folder
       under a lower-case name; a log with "Unable to open input file" or "mismatched
       XSPICE/co-simulator ... counts" fails its run, naming the cause (the command benches, and
       ``meas/cosim.py`` for the plain decks' posts); a run whose co-simulation did not load is
       ended at once (its ngspice was seen to hang); ``tests/test_cosim.py`` runs the sequencer's
       deck from tmp/CapsA/Amaquad, ``tests/test_spicerun.py``
     - tests pass (the sequencer wakes from the path with capitals; the old absolute path fails
       naming the lowercased .vvp); the clean-clone CI run of 2026-12-25 14:31 UTC ran from
       /tmp/CapsCI/Amaquad (README)
   * - review note (after R43)
     - meas/impulsebench.py and meas/modelbench.py import each other
     - the ngspice runner in a module of its own, ``meas/spicerun.py`` (``tests/test_spicerun.py``)
     - no import between the two benches but modelbench's use of the impulse bench's run
