# Design failures

A short note for each design failure met, with its cause and its fix (or why it stays open).

## Switches
- **Mid-rail transmission gate at ss_cold.** A gate of n 4 um / p 8 um passing 0.54 V at ss, 1.08 V,
  -40 C measured 16.5 kOhm (1.06 kOhm at tt, 0.59 kOhm at 0.3 V): with body effect both devices sit
  at or under threshold at mid-rail. Cause: 1.08 V gate drive against thresholds of 0.44 V (n) and
  0.49 V (p) plus body effect. Fix at tt and ff_hot: unit tgate n 5 um / p 10 um, m = 2 on the
  bottom-plate paths. ss_cold stays open (the settling and f0 rows at ss_cold are pending): it needs
  a gate drive that keeps Vgs at vdda, such as a bootstrapped switch.

## Capacitors
- **Whole-unit quantisation left Q at +3.2% (R22).** With the largest capacitor at most 24 units, no
  set put the pole within 2.5% of Q = 5 with f0 within 0.35%; the first cut's set (CA 23, CB 19, C1 4,
  C3 8, C4 4, C5 8) read Q = 5.161, and settling raised it further (the review's "finite gain and
  settling both lower Q" was wrong: incomplete settling raises it here, R28). Whole units up to 40
  did not help either: C4 moves Q by about 20% a unit and C1 the gain by 2 dB a unit, so no whole set
  held Q within 1% with the gain within 0.15 dB and the peaks within 30%. Fix: C4 takes one non-unit
  rectangle of 1.16 units with the unit's perimeter-to-area ratio (R29), and C1 / C5 = 7 / 13 sets
  the gain: CA 37, CB 24, C1 7, C3 10, C4 5.16, C5 13 reads Q = 4.999 and f0 = 499.97 kHz.
- **The tone's gain sat 0.44 dB low with nothing predicting it (R20).** The charge equations took
  the input as held for a cycle, but C1 and C4 are unswitched: a moving input changes v1 during
  phase 2, and C4 carries that into vo before C5 samples it. The equations with a continuous input
  give -0.324 dB for the first cut's set (the tone bench read -0.438 dB on transistors); the new set
  is chosen for +0.035 dB on a tone (+0.369 dB for the impulse's held pulse).
- **The rectangle was on a grid the generator cannot draw.** 15.255 x 7.005 um came out of Magic as
  15.26 x 7.01 um (the generator centres a plate on the 5 nm grid, so its sides are whole 10 nm).
  Fix: the capacitor script rounds to 10 nm and the schematic's rectangle is 15.26 x 7.01 um.

## Drawn array
- **Every unit drawn as the rectangle** in the first layout: the script took the generated cells in
  the order Magic lists them, which is not the order they were made (DRC flagged M5.a and TM1.b
  near the one real unit). Fix: each cell's name is taken from its own instance.
- **Substrate node left untied in the extracted netlist.** Fix: a substrate tie on the dummies' net
  inside the array's outline; the net is the port dum, which the parent ties to vss.
- **The array's own wiring loads the switched plates.** With the extracted array in place of the
  schematic's estimates the tt impulse read settle_pct 0.49% (0.21% with the estimates, first-cut
  switches and OTA) and f0 501.2 kHz: the columns' tracks run about 220 um, so C3's bottom plate
  carries about 250 fF of wiring (67 fF to the substrate, the rest to the v1 and vo plates beside
  it) and the top plates couple by up to 53 fF to the virtual grounds. Kept as drawn; the switch
  drive and the OTA are sized against the extracted array.
- **The macro's Q 3.4% and f0 0.5% low on the drawn array, while the array's own rows read Q 4.999
  (R32).** The array bench measured each capacitor plate to plate; the macro read Q 4.831 and f0
  497.45 kHz at tt. Cause, found by stepping the array's whole coupling matrix joined as the parent
  joins the pins (meas/capacitors.py, network_figures; the bench's network read Q 4.877, f0 498.45
  kHz): CF's top plate floats while fast is low, so it follows v1, and its columns stood beside CB's,
  whose top plates are integrator 2's virtual ground: 18 fF a side from v1 into integrator 2 beside
  C4's 721 fF took 2.4% of Q. C3's bottom-plate tracks under the v1 and vo plates (the plan's first
  suspect) move no charge into a virtual ground: that plate is driven in both phases. Fix: CF's
  columns moved beside CA's (CF's top to integrator 2's virtual ground 0.7 fF a side): network Q
  4.985, impulse Q 4.938, f0 498.38 kHz with the same capacitors; then C4's rectangle (1.1607 ->
  1.1358 units) and a rectangle for C3's last unit (1.0394 units), chosen on the network for f0
  500.3 kHz and Q 5.02: impulse f0 499.28 kHz and Q 4.970 at tt, the array's rows met (plate to plate
  f0 500.72 kHz, Q 5.033; mismatch 3 sigma up to 501.06 kHz and 5.041). All 2026-12-24, `signoff
  sim signoff/amaquad.toml impulse --corner tt --samples 0` and `signoff run signoff/caparray.toml`.

## Sequencer
- **Kit Verilog as Yosys input.** Yosys's reader fails on the kit's specify blocks; the cells are read
  as Liberty black boxes, and the SPICE view is then built by pin name (write_spice's order matched
  neither kit view: nand2b came out B Y A_N), with a check against the kit's subcircuits.
- **One inverter on pd per flip-flop** from dfflibmap: an opt step before abc merges them.
- **First R17 design too slow:** the enable flip-flop set at one ring code only (up to 16 edges to the
  end state); it now sets on any code off 000, which bounds the walk at 12 edges.
- **Johnson ring lock-up:** codes 010 and 101 looped on each other; a feedback term breaks the loop.

## OTA, CMFB and bias
- **Loop-gain sign in the bench:** Tian's formula was used with Ti = -Ia/Ib; the margin read 102 deg
  with a false notch. Ti = +Ia/Ib, from a two-port model, gives 66 deg.
- **Open-loop gain read through the injection probe** was wrong above a few MHz; now A = T / beta,
  with beta from the current-injection run.
- **Bench virtual grounds at 0.51 V:** a 1 GOhm DC feedback across CA let gate leakage move them; a
  level-shifted DC feedback with 100 MOhm holds them at vcmi.
- **CM loop broken at the wrong place:** broken at the cmfb wire it missed the path through CA and
  the tail's output conductance; it now breaks at both outputs with symmetric injection.
- **Output CM error of 50 mV** when the CMFB-controlled share of the first-stage load was cut to 25%
  for margin; restored to 50%, with a trim capacitor on the cmfb node for the margin (68 deg).
- **Slow vcmi:** a 15 uA follower left vcmi 0.36 us from final; 25 uA settles it in 0.28 us.
- **DC gain 65.6 dB at tt (62.1 dB at ff_hot) against 66 dB:** the kit's NMOS intrinsic gain at
  0.3-0.6 V is 20-30, so the second stage gives about 20. Open; options are a longer second-stage
  load or gain enhancement in the first stage.

## Whole macro
- **Operating point of the whole macro failed** (gmin and source stepping, then the transient
  fallback, gave NaN everywhere after 2.5 minutes). Cause not isolated; the block benches all
  converge. Fix: the whole-macro benches start with `uic`: the supplies are at full value from t = 0
  with pd held high (as the pin table asks while the supplies ramp), and the macro settles into
  power-down before pd falls.
- **A whole-macro transient cost 21 ms of CPU a timepoint at reltol 1e-4** (about 3,700 timepoints a
  microsecond): 26 us of impulse would take about 30 CPU-minutes. reltol 1e-3 (with gear) halves the
  timepoints; f0, Q and gain at tt then read 499.80 kHz, 5.248 and -0.06 dB, close to the charge
  equations' 499.75 kHz and 5.16. Still 12 CPU-minutes an impulse against 6 (R14): the sequencer runs
  in d_cosim in the impulse, tone and noise benches (352 CPU-s an impulse at tt, same figures to four
  digits); any XSPICE device lowers trtol from 7 to 1 unless the deck sets xtrtol=7.
- **The release from reset dragged the virtual grounds (R13).** At release the second stage's PMOS
  loads came on at once (their gate line was switched onto the shared vbp line) while the NMOS
  drivers' gates were still rising from their parked level: the output common mode jumped to 0.95 V
  and, through CA, the virtual grounds to 0.51 and 0.63 V; the switched capacitors then restore them
  only slowly, so at ready they were 24 and 45 mV off (tt). Attempts: (1) as built: 24.4 / 44.8 mV;
  (2) a long-channel gate (L = 2 um) from vbp to the loads' gate line, ramping the loads up: 15.5 /
  29.7 mV; (3) L = 8 um: 15.9 / 23.2 mV, output excursion down from 0.35 V to 0.07 V. What remains is
  the CMFB's equilibrium 11 mV under vcm (reset holds the outputs at vcm) and the slow restoring of
  the virtual-ground common mode by C3 and C5; the rows wakeup_vg1_cm and wakeup_vg2_cm stay pending.
- **Power-down current at ff_hot 2.5 uA against 2 uA.** The macro's vcm pin carried 1.24 uA: in
  power-down the reset switches tie the OTA outputs to vcm, and the parked output NMOS devices
  (4 x 24 um, L = 0.8 um) leak to ground at 85 C (this kit's NMOS leaks more at longer L). The bench's
  clk and pd drivers also sat on vddd (0.3 uA of their own); they now have their own supply. Open.
- **Bench measure broken by a power-up twitch:** under uic, ready crossed mid-rail for 40 ps at t = 0
  before the reset took hold; the wake-up script now counts ready's rises after pd falls only.
- **signoff could not see a corner parameter** in `.param tpd={0.5u + pd_skew_ns * 1n}`: it reads
  `=\S+`, so the spaces hid the name; written without spaces.

## Supplies apart (R34)
- **The vdda gates saw vddd levels unshifted.** The sequencer (on vddd) drove bias_en, clk_en,
  rst_int and fast, and the clk pin drove xclk, straight into gates on vdda: with vddd 1.08 V under
  vdda 1.32 V the PMOS behind rst_int and clk saw -0.24 V on a 0.22 V threshold, and power-down at
  ff_hot read 3.682 uA against powerdown_current's 2 uA (vdda pin 3.297 uA; the pd bench on the
  parent as it stood, `--corner ff_hot --at vddd=1.08`, 2026-12-24, schematic cells, extracted
  array). Fix: a level shifter (spice/lvlshift.spice) on each of the five lines, with a supply-off
  pull-up that sets each line's power-down state while vddd is absent.
- **The clock's shifter toggled in power-down.** With the clk pin shifted as it came, pd at ff_hot
  (`signoff sim signoff/amaquad.toml pd --corner ff_hot --samples 0`, 2026-12-24, schematic cells,
  extracted array) read 1.336 uA (vdda pin 0.918 uA) against 0.958 uA (vdda pin 0.585 uA) in the
  clean-clone CI run of commit 30904b5 before the shifters: the shifter, its two drivers and xclk's
  first gate switched at 8 MHz while the clock generator was parked. Fix: the clock enters its
  shifter gated by clk_en on vddd (a kit and2_1), so nothing on vdda toggles in power-down; the
  same run then read 1.023 uA (vdda pin 0.647 uA), and with `--at vddd=1.08` 0.935 uA (1.206 uA
  ungated).
- **The planted fault was not caught on its first whole run.** The level shifters without their
  supply-off pull-up (tests/faults/lvlshift_no_default.patch) leave the shifted lines between the
  rails (0.55 V at tt), and meas/lvlshift.py then printed no settling time: the row lvl_settle had
  no value, which signoff's faults check does not count as a fail (clean-clone run of 2026-12-25
  00:15 UTC: "no item of spec:lvl_settle went from pass to fail"). Fix: the script prints lvl_end_mv
  always (the largest distance of a line from its power-down rail at the record's end) and leaves
  out only the settling times of lines that never settle; the row lvl_end (at most 100 mV) reads
  551 mV under the fault at tt and 0.002 mV without it, and the fault aims at it (`signoff sim
  signoff/amaquad.toml lvlshift --corner tt --samples 0`, with and without the patch, 2026-12-25).

## Switch drive
- **Mid-rail switches at ss_cold (R19), closed.** The bootstrapped NMOS (spice/bootsw.spice) for the
  switches that pass an OTA output and the boosted lines (spice/boostline.spice) for those whose
  fixed side is vcm bring every switch path to R C <= 0.81 ns at ss_cold; Q there went from 6.33 to
  4.79 (impulse, extracted array, 2026-12-24).
- **The kit's isolbox diodes stopped impulses with "timestep too small".** First on the well that
  swings every half period (the device joining the boost capacitor to the output), at ss_cold 13.9 us
  in; then on the switch's well at the OTA output in mismatch samples 8 and 12 (whole run 05:29), and
  on a well at vcm in sample 12 (clean-clone run 06:21). Fix: every isolated well is modelled by its
  junction capacitance to the NWell ring (cap_cmim to vdda), leaving out the diodes' pA of reverse
  leakage.
- **A mismatch impulse still stopped with "timestep too small" once the wells were capacitances**
  (sample 5 at tt, 7.25 us in; ngspice named the bench's reference-mirror node mref). The same run
  stopped at the same instant with 2 pF on mref, with 1 pF on the iref pin and with `rshunt`, so
  that node was not the cause: the nodes that jumped in the last accepted steps (read from a raw file
  of 7.20-7.25 us) were the clock generator's non-overlap delay chain at a phase edge. 1 fF of wire
  estimate on each delay-chain node let the impulse through, but then the clock generator's own
  bench lost its operating point at ss_cold, so that change was dropped. Fix: the impulse bench sets
  ngspice's absolute tolerances to 10 uV and 10 pA (`.option vntol=1e-5 abstol=1e-11`; reltol 1e-3
  already bounds every node it reads at 0.6 mV); sample 5 then ran through (f0 497.52 kHz, Q 4.830,
  offset -0.22 mV).
- **Charge lost on a floating boosted node** with gear on a 0.5 ns step: one clock edge in twelve
  read 0.91 vdda of boost at ff_hot. Fix: a 0.1 ns step in the switch and stress benches; the
  whole-macro benches keep `tran 1n`, so a cycle there can read a wrong boost.
- **1.353 V on the boost capacitor's charging PMOS** at turn-off (the capacitor's top node stayed
  high while the gate fell). Fix: the capacitor-bottom pull-down 1u -> 4u (about 1.33 V). What
  remains, a 27 mV spike of tens of ps on that PMOS's gate-to-drain at ff_hot, is the row
  stress_margin, pending.
- **stress_margin, second attempt: a capacitor on the PMOS's gate (x).** The switch bench at ff_hot
  (`signoff sim signoff/amaquad.toml switch --corner ff_hot --samples 0`, schematic cells, extracted
  array, 2026-12-24, with the largest gate-to-drain of that PMOS read from 0.7 us) shows the two
  halves of the spike at the turn-on edge: the phase's rise feeds through the small x-node inverter
  and lifts x 10-17 mV above vdda before it falls, while the falling complement, through the pull-
  down's gate-to-drain and the cascode, takes the line 6-13 mV below vss: 1.342 V on 1.32 V. A
  cap_cmim of 2.2 x 2.2 um or 3.5 x 3.5 um from x to vss cut the x-to-line peak to 1.329-1.335 V,
  but x then fell later, so the boost capacitor's top rose before the line followed and the charging
  PMOS saw 1.37-1.44 V from top to line. Rejected; the cells are unchanged.
- **stress_margin, third attempt: a compensating device on x.** An NMOS of 0.3u or 0.6u with its
  source and drain on x and its gate on the falling complement, to cancel the phase's feedthrough
  (same bench and corner, 2026-12-24): the x-to-line peak stayed at 1.334-1.342 V (x still 7-10 mV
  above vdda, the line 10-15 mV below vss). Rejected. With the three attempts above the row stays
  pending with its best figure, -27 mV in the stress bench (1.342 V in the switch bench); the spike
  lasts tens of ps at the phase edge and every static level holds within vdda.
- **Operating point of the stability and noise benches failed at ss_cold** once the boost cells
  were in the network (nodes reached only through capacitors; the outputs went to vdda). Fix: 1 TOhm
  shunts on every node of those two benches (`.option rshunt`), bench-only.
- **Output common mode crossed 10 mV for about 1 ns after each rising clock edge** (16 mV at tt,
  wakeup bench): the bootstrapped switches' charge at turn-off. The wake-up figure read the
  continuous waveform and so gave cm_settle_us 3.88 us (limit 2). The output is defined at the read
  instant (end of phase 1); the figure now reads the held output there (1.44 us at tt) and prints the
  between-read excursion as cm_glitch_mv, which no row judges.

## OTA (R21, R28)
- **Power-down current 2.30 uA at ff_hot (R21), closed:** foot switches under the parked second
  stage and a head switch on the vcmi follower: 0.96 uA (pd bench, ff_hot, 2026-12-24).
- **Settling 0.21% at tt with the new capacitors (R28):** Cc 2 -> 1.49 pF with an 11-square
  nulling rppd; the OTA block's 0.05% settling time went from 58 to 27 ns at tt. A nulling resistor
  of 12-13 squares left a slow doublet, under 9 squares ff_hot rang.
- **The OTA block bench's 100 MOhm DC path drifted the step** by 0.02% per 100 ns, so ts_ns read
  about 60 ns whatever the OTA did. Fix: the path split with 100 pF at its middle.
- **cmfb device at 2.3u stopped the ff_hot impulse** ("timestep too small" at 10.8 us); 2.25u runs.

## Model and its bench
- **The model's flip-flops stayed unknown** with pd held at 1 from time 0 (no reset edge). Fix: the
  model bench holds pd unknown for 1 ns, then raises it.
- **The OTA deck read a lopsided gain curve** (three times lower at -0.3 V than at +0.3 V a side, tt)
  with the sweep's offset on one input, which moved the input common mode. Fix: the offset split
  +-vx/2 over both inputs. benches/ota_block.sp's swing sweep still has the one-sided offset, so its
  swing_mv understates the swing (open).
- **The settling deck cost 259 CPU-s** at reltol 1e-5. Fix: reltol 1e-4 and a 1.5 us record (the
  median residues were the same).
- **ff_hot's settling gave no value:** tails flat to a few uV defeat the exponential extrapolation.
  Fix: a tail that moves less than 1e-4 of its phase's step counts as settled.
- **The model's tone missed 400 mVpp at low OTA gain** (its input was set from the capacitor
  equations). Fix: the amplitude is set again from the model's own first run.
- **A shortened second-stage NMOS is no fault that a row catches:** it halves the OTA gain, which
  the model follows (model_f0 holds) and Q moves 0.9%. The planted fault shortens the PMOS loads
  instead and fails model_q_gain (tt -2.36%, ss_cold -1.36%, ff_hot -22.95%: the faults check of the clean-clone CI run, 2026-12-24 19:19 UTC).
- **The OTA's DC gain is under the architecture's 66 dB:** 65.45 / 64.87 / 62.34 dB at tt / ss_cold /
  ff_hot (model bench's OTA deck, 2026-12-24); the f0 share it takes is -0.112% at ff_hot against
  0.1% budgeted (printed, no row). Not mended. Drawn, the input pair has four fingers of 30 um a side
  where the schematic had twelve of 10 um (the schematic now follows the drawing), and the OTA reads
  67.2 / 66.9 / 63.5 dB on its merged extraction (`signoff run signoff/ota.toml` in the clean-clone
  run of 2026-12-25 05:40 UTC; stretch row ota_gain): met at tt and ss_cold, still missed at ff_hot.

## Noise
- **The sampled noise was a rule of thumb** (10 kT/C_int a integrator, 142.7 of the 149.5 uVrms at
  tt), so the stretch row noise read only against the plan's own guess. It is now computed: the
  spectrum of each switched capacitor's differential plate voltage in the frozen network of each
  phase, folded at the clock (aliases k >= 1) and taken to the output by the charge equations, with
  the correlation of the two capacitors frozen at the same instant (meas/noise.py). It reads 189.0 /
  159.3 / 212.9 uVrms at tt / ss_cold / ff_hot (`signoff sim signoff/amaquad.toml noise --corner C
  --samples 0`, 2026-12-24, schematic cells, extracted array): the OTAs' wideband noise (about 19
  nV/rtHz out to tens of MHz) that C3 and C5 sample is 5-7 times their 2kT/C, so larger integrating
  capacitors alone would not meet the row. Open. Analysis (not a simulation): the noise that a
  capacitor samples from an OTA settling onto it goes as kT over the OTA's compensation and load
  capacitance, whatever its gm (a larger gm lowers the density and widens the band alike), so the
  lever is capacitance. Meeting 150 uVrms at ff_hot halves the variance (212.9^2 / 150^2 = 2.0):
  twice every capacitor, and twice each OTA's current to settle as now. The OTAs take about 0.8 of
  the 0.92 mA at tt (ota_block bench: 390-460 uA an OTA at the crossings, doc/crossings.md), so the
  macro would draw about 1.7 mA against supply_current's 1.6 mA, with twice the array's 56,351 um2.
  No circuit attempt has been made.
  Summing each half's own plate noise instead of the differential one read about 17 times the
  variance (common-mode noise of vcm, vcmi and the CMFBs, which the differential output rejects).

## Measurements
- **The tone's THD was the start transient, not the circuit (R36).** The tone starts at 2 us and
  leaves a ring at f0 (time constant 2 Q / w0 = 3.18 us); the window began 16 us later (e^-5), and
  that decaying ring alone, spread into the harmonic bins, read -74 dBc on the linear model
  (`model/amaquad_model.sv` with the tone bench's timing, 2026-12-24) and -77.8 dBc on the
  transistors at 400 and at 800 mVpp (-77.6), at reltol 1e-3 and 1e-4 alike (`make thd-floor` with
  the old window, 2026-12-24). Fix: the window begins 40 us after the tone (12.6 time constants),
  the deck runs to 58.1 us (1,281 CPU-s at tt against about 750); a test with a ring as large as
  the tone fails the old window (-75.6 dBc) and passes the new one (below -100 dBc). With it the
  tone reads THD -112.5 dBc and gain -0.322 dB at tt (`signoff sim signoff/amaquad.toml tone
  --corner tt --samples 0`, inside `make thd-floor`, 2026-12-24, schematic cells, extracted array).
- **A kick of twice the amplitude for tau ln 2 does not start the tone in its steady state (R38).**
  The plan (architecture, "After the drawn OTA") took the output's envelope near f0 as a first-order
  lag, so that twice the amplitude for tau ln 2 (2.2 us) would bring it to the tone's own at once and
  the window could open some 17 us after the start. The charge equations (meas/capacitors.py,
  charge_steps, with CA and CB scaled to tt's f0 of 499.68 kHz, C4 to its Q of 5.004 and C1 to its
  gain) leave the ring at the kick's end 21-24 dB under the tone for any kick length from 2.0 to 2.2
  us and 34 dB at best for any kick size: the lag is only the response's in-phase part, and its
  quadrature part, 1 / (2 Q) of it, takes no share of a kick in phase with the tone. Fix: a kick
  of 2.14 times the amplitude with a phase lead of -0.04 rad for one cycle (2 us, ending on a zero
  crossing), which nulls that ring in the equations; 0.05% of f0 off leaves -49 dB, 1% of Q -44 dB.
  On the transistors the ring then reads 47 dB under the tone at 4 us and falls 2.7 dB a microsecond
  (a copy of benches/tone.sp kicked so, run to 58.1 us, against today's plain start at the same
  instants, read from both records: `signoff sim signoff/amaquad.toml tone --corner tt --samples 0`,
  2026-12-25, schematic cells with the extracted array and OTAs). A window opening 17 us after the
  start (19 us) still read THD 1.3 dB over the plain start's (-112.69 against -114.03 dBc), 18 us
  after it 0.6 dB (-113.40); from 20 us after the start on, every window read within 0.4 dB of it
  (-113.98 to -114.42 dBc, the same 0.4 dB spread as windows of one run from 25 to 42 us, which the
  ring no longer reaches), gain within 0.0001 dB and idd within 0.01%. The window opens at 26 us (24
  us after the start), where the ring's leak into the harmonic bins (about 33 dB under the ring, on a
  synthetic record) lies 25 dB under the harmonics, so that it moves THD by less than 0.5 dB in any
  phase; the record is 42.1 us against 58.1. A circuit change that moves f0 or Q at tt needs kick
  and lead solved again (benches/tone.sp).

## Run cost (R33)
Where an impulse's timepoints go, from a copy of benches/impulse.sp at tt that stopped every 0.25 us
and every 2.5 ns over 10.0-10.25 us and printed ngspice's counters at each stop (2026-12-24,
schematic cells with the extracted array): every rejected timepoint falls in the 7 ns after a clock
edge, about 36 an edge, where clk, p2, p2d, p1 and p1d switch in turn (steps of 25-50 ps there);
the other 110 ns of each period run at the 1 ns step limit that `tran 1n` sets (110 of the 266
accepted points of a period). The edges take about four fifths of the 282,841 iterations. No
rejection is a Newton failure: itl4 = 40 left every count of a 2 us run the same. They are
truncation-error rejections on small charges: a charge tolerance chgtol of 1e-13 C (ngspice's
1e-14), a floor far under the array's and the OTAs' charges of about a pC, removed three quarters
of them, so charges under 0.1 pC set them (the clock generator's, the switches' and the kit cells'
devices).
- **A looser charge tolerance stopped the transient.** chgtol 1e-13 in the deck cut the impulse at tt
  from 59,522 accepted and 15,856 rejected timepoints (282,841 iterations, 616 s) to 37,047 and 4,038
  (173,168 iterations, 380 s) with f0 497.447 kHz, Q 4.8308 and gain 0.0554 dB against 497.448,
  4.8310 and 0.0553; chgtol 5e-14 read 41,307 and 5,518 (185,757 iterations, 400 s), 497.444 kHz,
  4.8308, 0.0552 dB, and at ss_cold 497.14 kHz, 4.7905, 0.0736 dB against 497.146, 4.7913, 0.0732
  (188,442 iterations against 254,942). But the transient then stopped with "timestep too small" at
  a phase edge: chgtol 1e-13 at ss_cold (2.81 us), chgtol 5e-14 at ff_hot (3.63 us, node mref),
  chgtol 2e-13 at tt (22.2 us), and chgtol 1e-13 with a 5 or 10 ns step limit at tt (2.44 and 5.25
  us, node mref). gmin 1e-10, itl4 100 and rshunt 1e12 left each stop at the same instant; tighter
  vntol (1e-6) or 1 pF on mref moved the steps so that the one stop looked at passed, which proves
  nothing. The co-simulation is not the cause: with the sequencer's five outputs played back by
  sources at the edges that it made, the ss_cold stop stays at 2.8136 us (trouble at node clk;
  2026-12-25).
  Cause not isolated; the deck keeps ngspice's chgtol (runs: copies of the signoff run's
  deck in build/, and `signoff sim signoff/amaquad.toml impulse --corner C --samples 0` with the
  option in the deck, 2026-12-24, schematic cells with the extracted array, tt / ss_cold / ff_hot).
- **A mismatch sample stopped again after the level shifters.** In the clean-clone run of
  2026-12-25 00:15 UTC tt mismatch sample 12 of the impulse stopped with "timestep too small" at the
  bench's reference mirror (node mref) on a phase edge 2.13 us in, so f0_mismatch, offset and
  ring_after_ready had no value. 1 pF on mref let sample 12 through, and sample 11 then stopped at
  25.1 us (`signoff sim signoff/amaquad.toml impulse --corner tt --samples 20`, 2026-12-25): the cap
  moved the steps, as the stops above showed before. rshunt 1e12 in the deck (1 pS a node) let
  samples 5 and 11 and the nominal run through with the nominal figures the same to six digits
  (f0 499.283 kHz, Q 4.97066; the run folders' decks rerun by hand, 2026-12-25); the deck keeps it.
  The cause is not isolated. In the next clean-clone run (2026-12-25 02:03 UTC) sample 12 ran and
  sample 9 stopped at 24.1 us (node irefm, the bench's mirror output): the third stop in three
  attempts, each a different sample. The three mismatch rows stood in signoff/pending with the other
  19 samples' figures.
  Fix: a second attempt instead of a cause. The stops are deterministic (sample 9's deck stopped at
  the same 24.128 us in the whole run and in a copy rerun alone) and move to another sample with any
  change of the numerics. A `tran` repeated inside the deck is no retry: the co-simulated sequencer
  runs once a process ("This VVP simulation has already run and can not be reused"), and signoff
  voids a run whose log holds an ngspice error. So the impulse bench is a command
  (meas/impulsebench.py): a transient that stops runs once more in a new ngspice with vntol 1 uV and
  abstol 1 pA (ngspice's own; the deck's are 10 uV and 10 pA), the same header and seed; a second
  stop fails the run, and tran_attempts prints which ran. Sample 9 so ran through: f0 499.29 kHz, Q
  4.9686, offset -0.157 mV, ring 0.358 mV, tran_attempts 2, 1,249 CPU-s for both attempts; its output
  before the stop agreed with the retry's within 4 uV, the same mismatch (the command with sample 9's
  header, 2026-12-25). The nominal tt run as a command read the deck's figures to six digits (f0
  499.283 kHz, Q 4.97066, 610 CPU-s; `signoff sim signoff/amaquad.toml impulse --corner tt --samples 2
  --seed 9`, 2026-12-25).
- **A shorter record is not the specification's.** An impulse's CPU grows with its record (27.6 us:
  3.53 us to the pulse, then 24 us), so 12 us after the pulse would take about 0.57 of it. Read
  from the whole run's own records cut short (the clean-clone run of 2026-12-25 02:03 UTC, tt,
  ss_cold, ff_hot and samples 1 to 3; the fit of meas/impulse.py, the ring continued past the cut by
  its fitted recurrence for the spectrum, the offset from the fit's equilibrium), 12 us read f0 within
  0.011 kHz, Q within 0.0009 and gain within 0.005 dB of the 24 us figures. But the specification
  fits f0 and Q "from the ringing of an impulse response over 24 us" (amaquad specification,
  Requirements), so the record stays; the analysis is not in the bench.
- **The tone ran into signoff's time-out.** The clean-clone run of 2026-12-25 06:39 UTC (commit
  4b34902; documents only against the green run of 05:40 UTC) ran beside `make thd-floor` (three
  tones at reltol 1e-4) and `make crossings`, and its tone, 1,409 CPU-s at tt when the machine was
  free, had not finished after signoff's default 30 minutes: thd, gain_tt and supply_current had no
  value and signoff/amaquad.toml ended SIGNOFF FAIL (3,805 s; every other item as in the run
  before). Fix: the tone bench's time-out is 60 minutes, as the impulse's; the time-out bounds a
  hung run, the record's length and tolerances are unchanged.
- **A longer step limit moved Q.** With the step limit at 10 ns (`tran 1n 27.6u 0 10n`), the quiet
  part of each period took 10 ns steps: 38,712 accepted timepoints and 245,484 iterations, but f0
  497.716 kHz, Q 4.858 (+0.56%), gain 0.045 dB and settle_pct 3.8% against 0.025%. Breakpoints at
  the read instants (2 ns before each clock edge) kept the reads off interpolated stretches and still
  read f0 497.486 kHz, Q 4.833, gain 0.043 dB and settle_pct 4.2%: the slow tail inside each phase
  needs the 1 ns steps. The deck keeps them (same runs, tt).
  Neither the co-simulation's breakpoints nor the clock's source edges are levers: over 1-2 us at tt
  the played-back sequencer read 10,416 iterations and 570 rejections against 10,595 and 590, and
  1 ns source edges on the clock (0.3 ns in benches/fixture.spice) 10,833 and 597 (copies of the
  impulse deck, 2026-12-25).
- **The wake-up's record cannot be cut: its virtual grounds are still settling at its end (R13,
  R38).** The wake-up bench reads each virtual ground's common mode at the ready edge against its
  final value, the mean of the held reads over the record's last 4 clock periods. At tt, pd_skew_ns
  0, integrator 1's common mode still rises 0.13 mV in the last 0.25 us of the 4.5 us record (302.55,
  303.11, 303.48, 303.67, 303.81 mV at 3.44 to 4.44 us: a time constant of about 0.56 us), so the
  settled value lies about 0.2 mV over the final one and vg1_cm_err_mv (13.41 mV) about 0.2 mV under
  the error against it. The same record cut at 4.0 / 3.5 / 3.0 us reads vg1_cm_err_mv 12.90 / 11.55
  / 8.30 mV and vg2_cm_err_mv 13.27 / 12.13 / 8.88 against 13.65 (out_cm_offset_mv 3.32 / 3.43 / 3.85
  against 3.29; ready_us, cm_settle_us and vout_diff_mv the same to their printed digits down to
  2.75 us): a shorter record would read the pending rows wakeup_vg1_cm and wakeup_vg2_cm lower with
  the circuit unchanged, which eases them. The record stays 4.5 us (`signoff sim
  signoff/amaquad.toml wakeup --corner tt --samples 0`, 2026-12-25, schematic cells with the
  extracted array and OTAs; the records cut after the run, which gives the same points as a shorter
  run since the step limit is tran's 1 ns either way). Open: a record long enough for the final
  value to settle within 0.05 mV (about 5.3 us) would read the rows about 0.2 mV higher.

## Drawn OTA (R31, R33, R35)
- **Wide mirror fingers starved the OTA.** The first cut drew the tail xm0 as 2 fingers of 32 um and
  the second-stage loads xm10/xm11 as 4 of 28 um (the schematic: 8 and 14 fingers of 8 um, the bias
  unit's 8u/0.5u). On the extraction the block bench settled in a second operating point: outputs at
  vdda, the virtual grounds lifted to 0.61 V by the bench's DC path, the pair off, the OTA at 25 uA
  (`signoff sim signoff/ota.toml ota_block --corner tt --samples 0`, 2026-12-25). In the same run's
  deck by hand, the schematic OTA read 431 uA; the extraction with the schematic's tail read 431 uA
  too, and the schematic with only the drawn 28 um loads read 158 uA. Cause: the kit's model depends on the finger's width, so
  a mirror drawn in wider fingers than its reference copies a different current. Fix: every mirror
  in fingers of its reference's width (8 um PMOS, 5 um NMOS), xm5/xm6 and the foot switches in the
  schematic's fingers; the extraction then reads 429 uA at tt. The pair stays in 4 + 4 fingers of
  30 um (the schematic 12 + 12 of 10 um): ota_block reads 67.5 dB of DC gain on the extraction and
  65.5 dB on the schematic at tt, and the schematic with xm1/xm2 at ng=4 reads 67.2 dB (the same deck
  by hand, 2026-12-25): the schematic's ng should follow the drawing.
- **The generators' MOS broke DRC as first called.** With the generator's Metal2 over sources, drains
  and gates, its gate bar came 0.15 um from the drain strips (M2.b, M2.c1), and with no lower gate
  contact (botc 0) its guard ring's implant came within 0.3 um of the gate (pSD.i, pSD.j). Fix: both
  gate contacts, Metal1 only from the generator; the script draws the vias, with a Metal1 pad on each
  gate bar (M1.d on the 0.13 um devices) and one n-well under the whole PMOS row (NW.b).
- **The nulling resistors were no devices.** Magic writes rppd without EXTBlock (111/0), and the
  extraction then found no resistor. Fix: scripts/extblock.py adds EXTBlock over each rppd's body
  and heads, grown 0.18 um (Rppd.d), after Magic in `make layout`.
- **The qgain bench read no residue at ff_hot on the drawn OTA.** With the OTA's layout key (and its
  merged extraction) added to a copy of signoff/amaquad.toml, `signoff sim signoff/amaquad.toml
  stability qgain --corner tt,ss_cold,ff_hot --samples 0` (2026-12-25) read pm_ota1 76.1 / 85.0 /
  68.1 deg and model_q_gain -0.389 / -0.404 % at tt / ss_cold, but at ff_hot the settle step
  stopped: "only 2 phases give a residue; 3 are needed". Of v1's six phases after the step, the last
  four turn back in their last 6 ns (d2 against d1: -0.4 against +19 uV on a 54 mV step): the end
  of an overshoot, which meas/modelbench.py left out as a ringing tail since it does not fall
  monotonically. Fix: a tail whose last change turns back by no more than the resolution (1e-4 of
  the step) counts as settled, residue 0, as a tail that has stopped moving already did
  (`residues`; tests/test_modelbench.py, both signs of the step, and a turn of 40 uV still left
  out). The qgain bench then read -0.595 % at ff_hot (EPS1 from 6 phases; `signoff sim`, same
  command, 2026-12-25), and the clean-clone run of 2026-12-25 05:40 UTC read -0.389 / -0.404 /
  -0.595 %.

## Fast mode (R42)
- **The fast mode's margin was read on a load that the circuit does not have, and no row read it.**
  The OTA block bench's fast case put CF (4.2 pF a side) on OTA1's outputs with its far plate on an
  ideal AC ground through an ideal switch, and read 54.7 deg at x_ff_hot_low and 55.3 at ff_hot,
  under the stability rows' 55 and the architecture's 60 deg. Cause: in the circuit CF reaches OTA2's
  virtual ground through its 5u switch (0.31 kOhm at x_ff_hot_low), and that virtual ground moves at
  OTA1's crossing (24 MHz), where OTA2's own loop gain is near 1 (OTA2 crosses at 16 MHz in this
  mode). With the network itself (the stability bench with fast high) OTA1's DM loop reads 67.4 deg
  at x_ff_hot_low; 65.4 with CF's switch made an ideal 1 mOhm; the block bench with 0.31 kOhm for its
  ideal switch reads 58.8 at ff_hot (copies of the decks by hand, 2026-12-25, the drawn OTA
  extracted). Phase 2 (C5 off OTA1's virtual grounds) gives OTA1 more margin in this mode, not less
  (73.6 DM, 66.0 CM at x_ff_hot_low), and OTA2 in phase 1 more still (93.1, 66.9): the bench's
  phases stay the worst ones. Fix, no circuit change (the normal mode's devices and values as they
  were): the stability bench takes a parameter fast and the project's rows pm_ota1_fast to
  pm_cm2_fast ask 60 deg at every corner, pm_*_fast_low at the crossing (ff_hot at vdda 1.08 V); all
  hold, the least OTA1's CM loop at 61.8 deg at x_ss_bcs (63.7 in the normal mode) and 63.0 at
  x_ff_hot_low (doc/crossings.md). The block bench's case stays as the bound that it is, renamed
  pm_fast_gnd_deg. Left open: 1.8 deg of headroom on that CM loop before the switch core is drawn.

## Run cost (R38, R40)
- **The clock generator's bench lost its operating point at ss_cold.** With the complements as
  single inverters (the pass gates and keepers out, 24 devices fewer), `signoff sim
  signoff/amaquad.toml clkgen --corner ss_cold` stopped in the operating point ("Transient op failed,
  timestep too small", gmin and source stepping failed, NaN on every node, trouble at node clk) at
  reltol 1e-5 and 1e-4; at 1e-3 it converged by source stepping, and the old generator converged at
  1e-5. Cause: no node floats (the operating point at 1e-3 holds every node at a rail); the two
  cross-coupled NANDs close a loop of 22 gates, which clk_en = 0 breaks, and Newton from gmin's
  ramp does not find it at tight tolerance. Fix: the bench's gmin is 1e-15 (ngspice's 1e-12), a
  smaller artificial conductance, not a looser tolerance; tt and ff_hot moved under 1 ps and 0.1 nA
  (clkgen bench, schematic, 2026-12-25). Nothing in the macro's benches computes the generator's
  operating point at reltol under 1e-3: the whole-macro transients start from uic. The generator and
  its bench then went back to their pass-gated complements (next note), and the bench to
  ngspice's gmin, with which the old generator's operating point converges.
- **Single-inverter complements overstressed the boosted switches.** In the clean-clone run of
  2026-12-25 14:31 UTC (commit d95631f, the generator's complements as single inverters, 394
  transistors a whole-macro run) stress_margin read -65.2 mV at ff_hot, drift 0 and 1, against -22.7
  before: the boosted switches' and boosted lines' top devices (bootsw and boostline mt) reached
  1.385 V gate-to-bulk at vdda 1.32 V, where xblr.mp's 1.343 V had been the largest; and
  wakeup_vg1_cm and wakeup_vg2_cm read 14.05 and 14.79 mV at tt against 13.4 and 13.7. Cause: each
  complement now leads its phase by an inverter's delay (52-120 ps over the corners against 29-57),
  so the boost cells' pull-downs (p1db, p2db) move before their phases and the boosted gates
  overshoot. Fix: the pass gates and keepers back (the generator of 2026-12-24); with them and every
  other change of the run in place, stress_margin reads -24.7 mV at ff_hot (`signoff sim
  signoff/amaquad.toml stress --corner ff_hot --samples 0`, 2026-12-25). 24 devices a run stay
  (418 transistors with the level shifters' cut). A designer does not trade 42 mV of overstress for
  6% of a run's cost.
- **Where the rejections come from, with the complements as single inverters.** Copies of the tt
  impulse deck (schematic cells with the extracted array and OTAs, ngspice's chgtol), run to 2.5 and
  to 4 us and differenced, so that the 12 steady periods between read what a period costs
  (2026-12-25): 16,208 iterations, 3,444 accepted and 856 rejected timepoints, 71 rejections a
  period. With the clock generator replaced by eight ideal pulse sources of its phases' timing at tt
  (0.34 ns linear edges): 11,612 iterations, 3,213 accepted, 312 rejected, 26 a period. With the
  generator's four delay chains as two inverters each of longer channel (same kind of delay): 14,816
  iterations, 3,233 accepted, 844 rejected. So about two thirds of the rejections come with the
  generator's edges, not its delay chains: the eight output drivers' curved edges (0.27-0.46 ns) and
  the gates that follow them, where an ideal ramp with a corner at each end, which ngspice takes as
  breakpoints, costs little; the remaining 26 a period are the switches, the OTAs' and the level
  shifters' own. The shorter chains were not kept: they cut the non-overlap to 1.26 ns at tt and
  1.12 at ff_hot and the ss_cold operating point of the clkgen bench failed again.
- **A looser charge tolerance stopped at the bench's reference mirror again.** chgtol 1e-13 with the
  device cut (`signoff sim signoff/amaquad.toml impulse --corner tt,ss_cold,ff_hot --samples 0` from
  a copy with the option in the deck and in meas/impulsebench.py, 2026-12-25) stopped at tt with
  "timestep too small" at node mref, 1.504 us in (4 ns after a clock edge; mref itself steady at
  0.5085 V); ss_cold and ff_hot ran through. mref is the gate of the bench's PMOS mirror, driven by
  an ideal 10 uA source: its only conductance is the diode's. Copies of the deck run to 3 us with 10
  Mohm from mref to vbench, or with 1 pF there, each ran through. Tried in the bench (a reference as
  a receiver's bias distribution gives it: 10 Mohm of source resistance and 1 pF of cap_cmim on the
  mirror's gate): chgtol 1e-13 then ran through at all three corners (the same figures as without it
  at ss_cold and ff_hot, to every digit), but chgtol 3e-14 with it stopped at ff_hot 8.50 us in, again
  at node mref. So a held mref does not remove the stop; the node that ngspice names is where Newton
  gave up at a step of 1e-21 s, not a node left floating. Cause not isolated; the bench keeps its
  ideal source (the numerics reference ran with it) and CI keeps ngspice's chgtol.
- **Neither the looser charge tolerance nor a longer step limit is within the numerics reference.**
  Against the reference (`make numerics`: 0.25 ns step limit, reltol 1e-4, 2026-12-25, the circuit
  after the device cut, single-inverter complements included; not rerun after their revert), CI's
  numerics err by at most +0.0034% on f0, +0.046% on Q and 0.002 dB on gain. chgtol 1e-13 with the bench's mend: 154,428 iterations at tt against 290,836 (0.53 of them),
  but Q +0.147% and f0 +0.013% at ff_hot and gain +0.047 dB at ss_cold, over the 0.1%, 0.01% and
  0.01 dB allowed (with or without the bench's mend: the same figures). A 2 ns step limit: 263,798 iterations at tt (0.91), Q +0.23 / +0.20 / +0.40% at
  tt / ss_cold / ff_hot. chgtol 5e-14 (with the bench's mend): 182,506 iterations at tt (0.63), Q
  +0.114% at ff_hot. chgtol 3e-14: stopped at ff_hot (above). chgtol 2e-14: 241,709 iterations at
  tt (0.83), gain +0.0105 dB at ss_cold. The ss_cold gain does not move monotonically with chgtol
  (+0.047, +0.007, +0.015, +0.011 dB at 1e-13, 5e-14, 3e-14, 2e-14): it is the figure most sensitive
  to the steps after each edge. None is taken: CI keeps ngspice's chgtol and the 1 ns step limit.
  (The reference itself: 735,127 iterations and 4,618 s at tt, beside other runs.) Runs: `signoff
  sim signoff/amaquad.toml impulse --corner tt,ss_cold,ff_hot --samples 0` from copies with each
  option, judged by `python3 -m meas.numerics` against build/numerics, 2026-12-25, schematic cells
  with the extracted array and OTAs.
