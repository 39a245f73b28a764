# amaquad

amaquad is a fully differential switched-capacitor band-pass biquad hard macro on IHP SG13G2
(sg13_lv devices): centre frequency 500 kHz, Q 5, clocked at 8 MHz, 1.08-1.32 V, -40 to 85 C. It is
the channel-select filter of a low-IF 2.4 GHz receiver. It has a power-down pin and a defined
wake-up: a sequencer on sg13g2_stdcell, powered in power-down, enables the bias, holds the
integrators in reset, spoils Q for a few cycles so that the release transient dies fast, then raises
`ready`. The technique is the high-Q SC biquad: the damping capacitor C4 sits in front of the second
integrator, so the capacitor spread stays low at Q = 5 (General SC biquad (lecture notes), "High-Q
biquad").

Every analog block is transistors and the capacitor array is drawn: every row below runs on the
schematic cells with the array's extracted netlist, at the specification's three corners and over a
20-sample mismatch run. The capacitors are centred on the macro with the drawn array's couplings
(the array bench steps the parent's network with every coupling it reads), the two supplies may sit
apart (level shifters from vddd to vdda on every line that crosses), the real-number model
(`model/amaquad_model.sv`, with the array's couplings) with its command benches `model` and
`qgain`, the sequencer's self-checking bench around it, five planted faults and the datasheet
(`doc/datasheet.md`, made by `make figures` from the last whole runs) are built. The last whole run
(2026-12-25 02:03 UTC) ended SIGNOFF FAIL for `signoff/amaquad.toml` only on rows that now stand in
`signoff/pending` (three project rows, in five row names, unmet after three recorded attempts each,
and the three mismatch rows, which one mismatch sample's numerical stop left without a value), so
the configuration's verdict is SIGNOFF OPEN; SIGNOFF PASS for `signoff/caparray.toml`. Only SIGNOFF
PASS is signed off.

## Block diagram

```
               vdda                                        vddd
                |                                            |
  iref --->[ bias ]-- vbn vbp vbcm vcmi                clk -+->[ seq: clock gate, sync, count ]--> ready
                ^ bias_en_a                  |              |   pd ->[   (sg13g2_stdcell)    ]
                |                            |              |          | bias_en clk_en rst_int fast
                |                            |              +-[ and clk_en ]   |
                |                            |                     v           v
                +----------------------------|-------------[ lvlshift x5: vddd -> vdda ]
                                             v   clk_a, clk_en_a   | rst_a, fast_a (INT1, INT2)
                                        [ clkgen ] <---------------+
                                             |  p1 p1d p2 p2d and complements
  inp,inn -->[ C1 ]-->( INT1: ota + cmfb, CA )--v1-->[ C3 switched | C4 (+CF while fast) ]-->( INT2: ota + cmfb, CB )--> outp,outn
                          ^                                                                        |
                          +-------------------------------[ C5 switched ]<-------------------------+
  vcm -> output common mode and signal-side plates;   vcmi (0.3 V, from bias) -> virtual-ground plates
```

Blocks, one file each under `spice/`: `ota` (two-stage Miller, PMOS input at vcmi, foot switches
under its parked output stage), `cmfb` (switched-capacitor CMFB with reset), `bias` (mirrors of the
10 uA reference, vcmi follower, power-down parking), `clkgen` (non-overlapping phases with delayed
phases), `bootsw` (a bootstrapped NMOS for each switch that passes an OTA output), `boostline` (a
boosted gate line a phase for the switches whose fixed side is vcm), `caparray` (the cap_cmim unit
array: CA 37, CB 24, C1 7, C3 10.04, C4 5.14, C5 13, CF 30 units of 140 fF a half, C3 and C4 each
with one rectangle that centres f0 and Q on the macro; drawn by `layout/caparray.tcl`), `lvlshift`
(vddd to vdda, with a supply-off default that holds each line in its power-down state while vddd is
absent); parents `integrators` (with the network `scnet`) and `amaquad`. The sequencer is
`rtl/amaquad_seq.sv`.

## Results

Every figure below is from ngspice 45 with the kit's models, on the schematic cells with the drawn
array's extracted netlist (signoff's extraction of `build/layout/caparray.gds`), unless the row says
model or RTL. The run: `.ci/run` on a clean clone of the project (HOME empty, CI=true), started
2026-12-25 02:03 UTC on this machine (8 cores, nothing else running), which ran `signoff run` on both
configurations; the table is typed in from its `build/signoff/amaquad/spec/values.csv` and
`table.md`. 19 of the 20 mismatch samples ran: sample 9 stopped with "timestep too small" at a
phase edge 24.1 us in, so the three mismatch rows have no value and stand in `signoff/pending` with
the other 19 samples' figures (a numerical stop whose cause is not isolated; three attempts, each
moving the stop to another sample, in `doc/failures.md`). "pending" rows stand in `signoff/pending`
with their reasons.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0 (impulse.f0_khz) | 492.5 to 507.5 kHz | 499.28 | 498.91 | 499.23 | met |
| f0_mismatch (20 samples at tt) | 492.5 to 507.5 kHz | 19 of 20 ran: 499.08 to 499.50 (sample 9 stopped) | | | pending |
| q (impulse.q) | 4.5 to 5.5 | 4.971 | 4.921 | 4.990 | met |
| offset (20 samples at tt, mean +- 3 sigma) | -20 to 20 mV | 19 of 20: -3.09 to 3.03 | | | pending |
| thd (tone.thd_dbc; 400 mVpp out, window 40 us after the tone starts) | at most -55 dBc | -105.9 | | | met |
| gain_tt (tone.gain_db) | -0.5 to 0.5 dB | -0.019 | | | met |
| gain (impulse.gain_db) | -1 to 1 dB | 0.341 | 0.340 | 0.307 | met |
| selectivity (impulse.rej_db) | at least 16 dB | 17.47 | 17.48 | 17.44 | met |
| supply_current (tone.idd_ma) | at most 1.6 mA | 0.921 | | | met |
| powerdown_current (pd.ipd_ua) | at most 2 uA | | | 1.023 | met |
| wakeup_ready, pd_skew_ns 0 / 20 | at most 2 us | 1.500 / 1.480 | 1.501 / 1.481 | 1.500 / 1.480 | met |
| wakeup_cm, pd_skew_ns 0 / 20 | at most 2 us | 1.436 / 1.416 | 1.561 / 1.541 | 1.561 / 1.541 | met |
| pm_ota1 (stability) | at least 55 deg | 75.3 | 81.7 | 68.2 | met |
| pm_ota2 | at least 55 deg | 77.8 | 84.9 | 70.8 | met |
| pm_cm1 | at least 55 deg | 72.8 | 72.7 | 70.4 | met |
| pm_cm2 | at least 55 deg | 72.8 | 72.7 | 70.4 | met |
| model_f0 (model against schematic cells, extracted array) | -1 to 1 % | +0.134 | +0.208 | +0.099 | met |
| sfdr (stretch, model only: OTA compression is its one nonlinearity) | at least 55 dB | 119.1 | 117.1 | 117.1 | met (stretch) |
| noise (stretch; estimate: .noise of each OTA in band plus the sampled noise folded from the frozen network's spectra) | at most 150 uVrms | 190.6 | 160.7 | 214.8 | missed (stretch, pending) |
| logic_bench (RTL sequencer around the model, Icarus) | 0 failures | 0 | | | met |
| logic_reset (Icarus, RTL) | 0 unknown bits | 0 | | | met |
| route (stock OpenROAD flow) | 0 violations | 0 | | | met |
| setup_slow / hold_slow (slow Liberty, 5% derate) | at least 0 ns | 123.77 / 0.352 | | | met |
| setup_fast / hold_fast (fast Liberty, 5% derate) | at least 0 ns | 124.46 / 0.147 | | | met |
| model_q_gain (project row, qgain bench: the Q share of the OTAs' gain, model) | at least -1 % | -0.477 | -0.509 | -0.682 | met |
| ring_after_ready (project row, R16; 20 samples, mean +- 3 sigma) | -10 to 10 mV | 19 of 20: -0.37 to 1.31 | | | pending |
| stress_margin (project row, R26), drift 0 / 1 | at least 0 mV | | | -22.8 / -22.8 | pending |
| wakeup_vg1_cm (project row, R13), pd_skew_ns 0 / 20; _drift (drift 1) | at most 10 mV | 13.9 / 13.9; 13.9 | 12.6 / 12.6; 12.6 | 1.1 / 1.1; 1.1 | pending |
| wakeup_vg2_cm (project row, R13), pd_skew_ns 0 / 20; _drift (drift 1) | at most 10 mV | 15.9 / 15.9; 16.0 | 9.98 / 9.98; 9.99 | 2.1 / 2.1; 2.1 | pending |
| wakeup_vout_diff (project row, R13), both skews and drift 1 | at most 10 mV | < 0.01 | < 0.01 | < 0.01 | met |
| lvl_settle (project row, R34: vddd at 0 V, vdda ramped) | at most 1 us | 0.090 | 0.090 | 0.090 | met |
| lvl_end (project row, R34: the lines' distance from their rails at the end) | at most 100 mV | 0.002 | 0.0002 | 0.019 | met |
| powerdown_split (project row, R34: vdda 1.32 V, vddd 1.08 V) | at most 2 uA | | | 0.935 | met |
| wakeup_ready_split / wakeup_cm_split (project rows, R34: vdda 1.08 V, vddd 1.32 V) | at most 2 us | | 1.500 / 1.561 | | met |

Centring on the drawn array (design review R32): the array bench now reads every pin's coupling and
steps the parent's network with them (`meas/capacitors.py`, network_figures). Before anything moved
it read Q 4.877 and f0 498.45 kHz against the impulse's 4.831 and 497.45 at tt: CF's floating top
plate coupled v1 into integrator 2. With CF's columns moved beside CA's and C3's and C4's rectangles
chosen on that network, the impulse reads the figures above: at tt Q 0.6% and f0 0.14% under 5.0 and
500 kHz, gain_tt -0.02 dB (aims 1%, 0.3% and 0.15 dB); at ss_cold Q 1.6% and f0 0.22% low, at ff_hot
0.2% and 0.15%. The model takes the same couplings: its Q reads +0.49 / +1.49 / -0.14% above the transistors' at tt
/ ss_cold / ff_hot (3.0% at tt before), model_f0 as in the table.

The drawn array alone (`signoff run signoff/caparray.toml` in the same CI run, extracted): DRC 0
errors (the kit's KLayout decks, main and maximal), LVS match (254 devices, 28 ports; the dummies
with shorted plates dropped), area 56,351 um2 (218.5 x 257.9 um), its f0 and Q from the extracted
capacitor ratios plate to plate 500.70 kHz and 5.033 at tt (500.72 / 5.033 at ss_cold, 500.68 / 5.033 at ff_hot), over 20 mismatch samples f0 500.31 to 501.06 kHz and Q 5.026 to 5.041 (mean +- 3 sigma); the same
bench's network with every coupling reads f0 500.28 kHz and Q 5.018 at tt. signoff's drc runs the
kit's decks, which hold the latch-up rule LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to
M5.e, TM2.bR); the project writes no own script for those rules, since the sign-off command already
runs them.

![the capacitor array](doc/caparray.png)

Planted faults (`[[fault]]` entries; each patch says in its first lines that it is a deliberate test
bug), all caught in the same CI run: the OTA's Miller capacitor halved (fails pm_ota1), the OTA's
second-stage PMOS loads at minimum length (fails model_q_gain on the qgain bench: the model's gain
parameter falls), the sequencer's ready decoded one code early (fails logic_bench), the level
shifters without their supply-off pull-up (fails lvl_end), and one array unit wired to the wrong
capacitor (fails lvs of `signoff/caparray.toml`).

The model (`model/amaquad_model.sv`, Icarus) takes its parameters from block decks that the model
and qgain benches run at each corner (`benches/model_ota.sp`: OTA gain 65.5 dB at tt;
`benches/model_settle.sp`; the extracted array's capacitors and couplings) and fits its impulse as
the transistors' is fitted. Its SFDR (117-119 dB) is not a product figure: the model's only
nonlinearity is the OTAs' compression.

Aims of this work that are missed (no locked row reads them; each is recorded in the review table):
settle_pct at ss_cold (aim 0.05%), the OTA's DC gain of 62-65 dB (architecture aim 66 dB), one
impulse over 6 CPU-minutes and CI over 45 minutes (cost table below).

THD against amplitude and tolerance at tt (`make thd-floor`, 2026-12-24, schematic cells, extracted
array, before the re-centring): -112.5 / -113.9 dBc at 400 mVpp and -100.7 / -101.5 dBc at 800 mVpp
out (reltol 1e-3 / 1e-4), so the figure is the circuit's third-order distortion, not the solver's
floor (design review R36). The CI figure above (-105.9 dBc) is at reltol 1e-3.

The specification's crossings (slow and cold at 1.08 V with typical and best-case passives, fast and
hot at 1.08 V, fast and hot at 1.32 V with worst-case passives) ran outside CI with `make
crossings` before the re-centring and the level shifters: every block bench works at every crossing
and the impulse at ff, 1.08 V, 85 C read f0 497.38 kHz, Q 4.862 (`doc/crossings.md`, 2026-12-24).
The supplies' own crossings are rows above (powerdown_split, wakeup_*_split, lvl_settle).

The corners are the specification's: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs),
ff_hot (ff, 1.32 V, 85 C, passives bcs); vddd equals vdda there, and the split rows set it apart.

### Cost of a run

`python3 scripts/cost_table.py build/signoff/amaquad build/signoff/caparray` on the same run's
folders (CPU-s: ngspice's analysis time of each run, 8 runs side by side; devices of the flattened
circuit of one run):

| bench | devices (transistors / others) | accepted | rejected | CPU-s of one run | runs in the folder | total CPU-s |
|---|---:|---:|---:|---:|---|---:|
| amaquad: flow | - | - | - | not in its log | 1 (1 plain) | not in its log |
| amaquad: impulse | 424 / 649 | 60,892 | 15,598 | 712 | 23 (3 plain, 20 mismatch samples) | 16,461 |
| amaquad: logic | - | - | - | not in its log | 2 (1 plain, 1 fault reruns) | not in its log |
| amaquad: lvlshift | 678 / 642 | 2,022 | 8 | 16 | 6 (3 plain, 3 fault reruns) | 122 |
| amaquad: model | 424 / 649 | 72,481 | 17,566 | 921 | 3 (3 plain) | 2,668 |
| amaquad: noise | 448 / 1329 | 0 | 0 | 33 | 3 (3 plain) | 103 |
| amaquad: pd | 682 / 646 | 3,744 | 160 | 34 | 2 (2 plain) | 80 |
| amaquad: qgain | 334 / 646 | 11,589 | 1,968 | 90 | 6 (3 plain, 3 fault reruns) | 540 |
| amaquad: stability | 448 / 1326 | 0 | 0 | 8 | 6 (3 plain, 3 fault reruns) | 44 |
| amaquad: stress | 424 / 649 | 67,726 | 2,717 | 464 | 2 (2 plain) | 937 |
| amaquad: tone | 424 / 649 | 129,616 | 33,242 | 1,745 | 1 (1 plain) | 1,745 |
| amaquad: wakeup | 682 / 646 | 9,337 | 2,334 | 201 | 10 (10 plain) | 2,135 |
| caparray: ratios | 0 / 570 | 0 | 0 | 0 | 23 (3 plain, 20 mismatch samples) | 2 |
| all | | | | | | 24,837 |

No CPU-s in the logs of: amaquad: flow, amaquad: logic (not in the total).

Levers, for the large rows: the impulse (23 runs for the f0, offset and ring rows, about 70% of the
CPU) has no safe numerics lever left: its rejected timepoints are truncation-error rejections in the
7 ns after each clock edge, and a looser charge tolerance or a longer step limit stopped transients
or moved Q (`doc/failures.md`, "Run cost"); what is left is fewer devices a run (the level shifters
added 68 transistors, 19%: their unused output drivers are 8 of them; the clock generator's
complement paths as single inverters about 24) and a cheaper sequencer view. The model bench runs a
transistor impulse of its own at each corner that repeats the impulse bench's (a lever: read the
impulse bench's record of the same run). The tone is one run, the longest single one (it sets the
run's tail). The wake-up runs each distinct case once (9 runs, 12 before).

![impulse response at tt](doc/impulse_tt.png)

The plots are made by `make plots` (`doc/plots.py`) from the same run's records (schematic cells,
extracted array), which also renders `doc/caparray.png` from the built GDS; the datasheet
(`doc/datasheet.md`) holds the rest of them.

## Commands

Each of these two commands sets up a fresh machine of this kind as it goes (the pinned Python
packages in `build/venv`, the sequencer's synthesis in `build/seq`, the array's layout in
`build/layout`). Run the main bench, the impulse response at the typical corner (f0, Q, gain,
offset):

    make sim

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

More targets: `make layout` (draw the array), `make plots` (remake every committed PNG from the last
whole run), `make figures` (remake `doc/datasheet.md` from the last whole runs), `make caps` (the
capacitor set's f0, Q and gains from the charge equations), `make crossings` (block benches and the
impulse at the specification's crossings, outside CI; `doc/crossings.md`), `make thd-floor` (the
tone at two amplitudes and two tolerances, outside CI; design review R36).

CI runs `.ci/run`, which checks that the tools are present, installs Python's venv module from
Debian's packages if it is missing, calls `make test` and prints its wall time and the core count.
The clean-clone run above took 3,455 s: unit tests 283 passed, `signoff/amaquad.toml` faults 4 of
4 caught and spec failing only on the pending rows and the three mismatch rows of sample 9's stop
(it ended SIGNOFF FAIL; the mismatch rows were then added to `signoff/pending`, which turns that
verdict into SIGNOFF OPEN; that last commit had no whole run of its own), `signoff/caparray.toml`
SIGNOFF PASS. That misses the plan's 45 minutes and the
specification's 30-minute aim (`signoff/pending`, ci_budget). An earlier clean-clone run of the same
design (2026-12-25 00:15 UTC, 3,585 s) had one mismatch sample stop at a phase edge and the
level-shifter fault aimed at a row that then has no value; both are mended (`doc/failures.md`).

## What is not done, and why

- Three rows of the project's own configuration stay unmet after three recorded attempts each
  (`doc/failures.md`), with their best figures in `signoff/pending`: the virtual grounds' common mode
  at the ready edge (wakeup_vg1_cm and wakeup_vg2_cm, each now also as a _drift row: 13.9 and 15.9
  mV at tt against 10; R13: the release from reset moves the output common mode and the virtual
  grounds recover slowly), and stress_margin (-22.8 mV at ff_hot: a clock-edge spike of tens of ps
  on one PMOS's gate-to-drain; R26).
- The stretch row noise misses at every corner (190.6 / 160.7 / 214.8 uVrms at tt / ss_cold /
  ff_hot against 150). It is an estimate, as the specification allows, and gates nothing: .noise of
  each OTA in band plus the noise that the switched capacitors sample, folded from the frozen
  network's spectra (`benches/noise.sp`, `meas/noise.py`). Most of it is the OTAs' wideband noise
  that C3 and C5 sample, 5-7 times their 2kT/C. No circuit change has been tried for it yet.
- The OTA is not drawn (the plan's "After the first release", "The OTA drawn": pending key
  ota_layout; design review R31 and R35 wait for it). Only the capacitor array is drawn.
- CI takes about an hour against the plan's 45 minutes and the specification's 30, and one impulse
  about 13 CPU-minutes (8 side by side) against the plan's 6 (pending key ci_budget; levers above).
- The crossings of `make crossings` and `make thd-floor` were not rerun after the re-centring and the
  level shifters.

## Tools the project needs

- `signoff`, the sign-off command of this machine: it runs the benches at every corner and mismatch
  sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, stdcells), Yosys with
  read_slang, Icarus Verilog, and the kit's stock OpenROAD flow under `$FLOW_HOME`.
- Magic with the kit's Magic setup (draws the array: `make layout`), and KLayout's Python module in
  `$PYTHON_EXE` for the layout plot (`make plots`).
- Python 3 with numpy, pytest and matplotlib, pinned and installed into `build/venv` by the Makefile.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks (leaf cells listed in `signoff/amaquad.toml`) and the parents |
| `rtl/`, `mk/`, `scripts/` | the sequencer, its synthesis and its SPICE and co-simulation views; `scripts/cost_table.py` (the README's cost table from a whole run) |
| `benches/` | ngspice decks: block benches and the whole-macro benches (`fixture.spice` is their common surroundings) |
| `meas/` | the measurements (ring fit, spectra, settling, averages, capacitor charge equations and the coupled network, per-device stress and switch reads), product code |
| `tests/` | their tests, the sequencer's tests, and the planted faults (`tests/faults/`) |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer |
| `layout/` | the Magic Tcl script that draws the capacitor array (`make layout`, GDS in `build/layout/`) |
| `crossings/` | the specification's crossing corners for `make crossings` (outside CI) |
| `doc/` | the design review table, the failure log, the crossings record, the datasheet and its plots |
| `signoff/` | the sign-off configurations (`amaquad.toml`, kind models; `caparray.toml`, the drawn array, kind analog), the locked limits and the pending list |
