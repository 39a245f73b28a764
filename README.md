# amaquad

amaquad is a fully differential switched-capacitor band-pass biquad hard macro on IHP SG13G2
(sg13_lv devices): centre frequency 500 kHz, Q 5, clocked at 8 MHz, 1.08-1.32 V, -40 to 85 C. It is
the channel-select filter of a low-IF 2.4 GHz receiver. It has a power-down pin and a defined
wake-up: a sequencer on sg13g2_stdcell, powered in power-down, enables the bias, holds the
integrators in reset, spoils Q for a few cycles so that the release transient dies fast, then raises
`ready`. The technique is the high-Q SC biquad: the damping capacitor C4 sits in front of the second
integrator, so the capacitor spread stays low at Q = 5 (General SC biquad (lecture notes), "High-Q
biquad").

Every analog block is transistors, and two blocks are drawn: the capacitor array and the OTA. Every
row below runs on the schematic cells with the array's extracted netlist and both OTAs extracted (the
drawn OTA's extraction with each device's fingers merged), at the specification's three corners and
over a 20-sample mismatch run. The capacitors are centred on the macro with the drawn array's
couplings (the array bench steps the parent's network with every coupling it reads), the two
supplies may sit apart (level shifters from vddd to vdda on every line that crosses), the real-number
model (`model/amaquad_model.sv`, with the array's couplings) with its command benches `model` and
`qgain`, the sequencer's self-checking bench around it, six planted faults and the datasheet
(`doc/datasheet.md`, made by `make figures` from the whole run of 2026-12-25 05:40 UTC) are built.
The last whole run (a clean clone under a path with capitals, 2026-12-25 14:31 UTC, 5,480 s) ended
SIGNOFF OPEN for `signoff/amaquad.toml`: all that fails there stands in `signoff/pending` (three
project rows, in five row names, unmet after three recorded attempts each); SIGNOFF PASS for
`signoff/caparray.toml` and `signoff/ota.toml`. Only SIGNOFF PASS is signed off.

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
under its parked output stage; drawn by `layout/ota.tcl`), `cmfb` (switched-capacitor CMFB with reset), `bias` (mirrors of the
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
array's and the drawn OTA's extracted netlists (signoff's extraction of `build/layout/caparray.gds`;
the OTA's Magic extraction with its fingers merged, `build/extracted/merged/ota.spice`, in both
integrators), unless the row says model or RTL. The run: `.ci/run` on a clean clone of the project
in /tmp/CapsCI/Amaquad (a path with capitals, R43; HOME empty), commit d95631f, started 2026-12-25
14:31 UTC on this machine (8 cores, nothing else running), which ran `signoff run` on the three
configurations; the table is typed in from its `build/signoff/amaquad/spec/values.csv` and
`table.md`. 19 of the 20 mismatch samples ran through on the first attempt; sample 19 stopped at
11.8 us (node clk) and ran through on its second, tighter attempt (`meas/impulsebench.py`; printed
as tran_attempts). That run had the clock generator's complements as single inverters; they went
back to their pass gates after it (they overstressed the boosted switches: stress_margin -65.2 mV
against -22.7, `doc/failures.md`, "Run cost (R38, R40)"), and the rows that moved were rerun on the
final circuit with `signoff sim` (2026-12-25): the last lines under the table. "pending" rows stand
in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0 (impulse.f0_khz) | 492.5 to 507.5 kHz | 499.68 | 499.20 | 499.83 | met |
| f0_mismatch (20 samples at tt) | 492.5 to 507.5 kHz | 499.55 to 499.82 | | | met |
| q (impulse.q) | 4.5 to 5.5 | 5.001 | 4.936 | 5.042 | met |
| offset (20 samples at tt, mean +- 3 sigma) | -20 to 20 mV | -1.80 to 2.28 | | | met |
| thd (tone.thd_dbc; 400 mVpp out, window 24 us after the kicked tone starts) | at most -55 dBc | -117.1 | | | met |
| gain_tt (tone.gain_db) | -0.5 to 0.5 dB | -0.015 | | | met |
| gain (impulse.gain_db) | -1 to 1 dB | 0.349 | 0.388 | 0.311 | met |
| selectivity (impulse.rej_db) | at least 16 dB | 17.48 | 17.48 | 17.44 | met |
| supply_current (tone.idd_ma) | at most 1.6 mA | 0.916 | | | met |
| powerdown_current (pd.ipd_ua) | at most 2 uA | | | 1.000 | met |
| wakeup_ready, pd_skew_ns 0 / 20 | at most 2 us | 1.500 / 1.480 | 1.501 / 1.481 | 1.500 / 1.480 | met |
| wakeup_cm, pd_skew_ns 0 / 20 | at most 2 us | 1.436 / 1.416 | 1.561 / 1.541 | 1.561 / 1.541 | met |
| pm_ota1 (stability) | at least 55 deg | 76.1 | 85.0 | 68.1 | met |
| pm_ota2 | at least 55 deg | 77.9 | 86.5 | 70.4 | met |
| pm_cm1 | at least 55 deg | 69.2 | 68.3 | 67.0 | met |
| pm_cm2 | at least 55 deg | 69.2 | 68.4 | 67.1 | met |
| model_f0 (model against the transistors; the model bench's own impulse, 12 us) | -1 to 1 % | +0.070 | +0.173 | -0.007 | met |
| sfdr (stretch, model only: OTA compression is its one nonlinearity) | at least 55 dB | 121.1 | 119.1 | 118.4 | met (stretch) |
| noise (stretch; estimate: .noise of each OTA in band plus the sampled noise folded from the frozen network's spectra) | at most 150 uVrms | 189.7 | 159.2 | 215.2 | missed (stretch, pending) |
| logic_bench (RTL sequencer around the model, Icarus) | 0 failures | 0 | | | met |
| logic_reset (Icarus, RTL) | 0 unknown bits | 0 | | | met |
| route (stock OpenROAD flow) | 0 violations | 0 | | | met |
| setup_slow / hold_slow (slow Liberty, 5% derate) | at least 0 ns | 123.77 / 0.352 | | | met |
| setup_fast / hold_fast (fast Liberty, 5% derate) | at least 0 ns | 124.46 / 0.147 | | | met |
| model_q_gain (project row, qgain bench: the Q share of the OTAs' gain, model) | at least -1 % | -0.389 | -0.404 | -0.595 | met |
| ring_after_ready (project row, R16; 20 samples, mean +- 3 sigma) | -10 to 10 mV | -0.24 to 0.91 | | | met |
| stress_margin (project row, R26), drift 0 / 1 | at least 0 mV | | | -65.2 / -65.2 | pending |
| wakeup_vg1_cm (project row, R13), pd_skew_ns 0 / 20; _drift (drift 1) | at most 10 mV | 14.05 / 14.05; 14.05 | 10.34 / 10.34; 10.34 | 1.99 / 1.99; 1.99 | pending |
| wakeup_vg2_cm (project row, R13), pd_skew_ns 0 / 20; _drift (drift 1) | at most 10 mV | 14.79 / 14.79; 14.78 | 2.98 / 2.98; 2.98 | 2.33 / 2.33; 2.33 | pending |
| wakeup_vout_diff (project row, R13), both skews and drift 1 | at most 10 mV | 0.020 | 1.83 | 0.006 | met |
| lvl_settle (project row, R34: vddd at 0 V, vdda ramped) | at most 1 us | 0.090 | 0.090 | 0.090 | met |
| lvl_end (project row, R34: the lines' distance from their rails at the end) | at most 100 mV | 0.002 | 0.0002 | 0.019 | met |
| powerdown_split (project row, R34: vdda 1.32 V, vddd 1.08 V) | at most 2 uA | | | 0.913 | met |
| wakeup_ready_split / wakeup_cm_split (project rows, R34: vdda 1.08 V, vddd 1.32 V) | at most 2 us | | 1.500 / 1.561 | | met |
| pm_ota1_fast / pm_ota2_fast / pm_cm1_fast / pm_cm2_fast (project rows, R42: the fast mode) | at least 60 deg | 74.0 / 85.2 / 66.8 / 67.6 | 83.7 / 95.0 / 66.4 / 67.4 | 67.1 / 78.9 / 64.7 / 65.6 | met |
| pm_*_fast_low (project rows, R42: ff_hot at vdda 1.08 V, the crossing x_ff_hot_low) | at least 60 deg | | | 67.4 / 79.5 / 63.0 / 63.8 | met |

On the final circuit (pass-gated complements back; `signoff sim signoff/amaquad.toml BENCH --corner C
--samples 0`, 2026-12-25, schematic cells with the extracted array and OTAs): stress_margin -24.7 mV
at ff_hot, drift 0 and 1 (pending); at tt wakeup_vg1_cm 13.49 mV, wakeup_vg2_cm 13.53 mV (pending),
their drift rows 13.47 and 13.52 mV, wakeup_ready 1.500 / 1.480 us, wakeup_cm 1.436 / 1.416 us,
wakeup_vout_diff 0.023 mV, wakeup_ready_split 1.500 us and wakeup_cm_split 1.436 us at tt with vddd
1.32 V; the clkgen bench non-overlap 1.78 / 2.23 / 1.55 ns, complement skew 41 / 57 / 29 ps and edges
0.33 / 0.44 / 0.26 ns at tt / ss_cold / ff_hot. The impulse at tt: f0 499.677 kHz, Q 5.0035, gain 0.352 dB,
settle_pct 0.026%, on its first attempt, 307,827 iterations (61,401 accepted and 16,880 rejected
timepoints).

The drawn OTA (design review R31, R35; "Drawn blocks" below) moved the filter's figures from those
of the schematic OTA (clean-clone run of 2026-12-25 02:03 UTC, schematic OTA, extracted array): f0
499.28 / 498.91 / 499.23 kHz became 499.68 / 499.20 / 499.83, Q 4.971 / 4.921 / 4.990 became 5.004
/ 4.936 / 5.045, gain_tt -0.019 became -0.012 dB, the mismatch offset -3.09 to 3.03 mV (19 samples)
became -1.80 to 1.88 mV (20), model_q_gain -0.477 / -0.509 / -0.682 % became -0.389 / -0.404 /
-0.595 %. The input pair is drawn as four fingers of 30 um a side where the schematic had twelve of
10 um (the schematic now has the drawing's four): 67.2 against 65.5 dB of OTA gain at tt (the OTA
block bench). The Q share of the gain (model_q_gain) moved by only 0.09 %, so most of Q's 0.7 % rise
at tt comes with the extraction's wiring in place of the estimates it replaced (xcb1, xcb2); the two
were not run apart.

Centring on the drawn array (design review R32): the array bench now reads every pin's coupling and
steps the parent's network with them (`meas/capacitors.py`, network_figures). Before anything moved
it read Q 4.877 and f0 498.45 kHz against the impulse's 4.831 and 497.45 at tt: CF's floating top
plate coupled v1 into integrator 2. With CF's columns moved beside CA's and C3's and C4's rectangles
chosen on that network, the impulse read at tt Q 0.6% and f0 0.14% under 5.0 and 500 kHz, gain_tt
-0.02 dB (aims 1%, 0.3% and 0.15 dB; schematic OTA, 02:03 UTC run). With the drawn OTA it reads the
figures above: at tt Q 0.07% over and f0 0.06% under, gain_tt -0.012 dB; at ss_cold Q 1.3% and f0
0.16% low, at ff_hot Q 0.9% high and f0 0.03% low. The model takes the same couplings: its Q reads
-0.09 / +1.29 / -1.14% against the transistors' at tt / ss_cold / ff_hot (+0.49 / +1.49 / -0.14%
with the schematic OTA; 3.0% at tt before the couplings), so the aim of 1% on Q is missed at ss_cold
and ff_hot; model_f0 as in the table.

### Drawn blocks

| block | script | area | DRC / LVS | simulated as |
|---|---|---:|---|---|
| caparray | `layout/caparray.tcl` | 56,351 um2 (218.5 x 257.9 um) | 0 errors / match | signoff's extraction (2,750 fF of wiring) |
| ota | `layout/ota.tcl` | 24,301 um2 (171 x 142 um) | 0 errors / match | Magic's extraction, 92 MOS fingers merged into 34 devices (`scripts/merge_fingers.py`), 720 fF of wiring |

The drawn array alone (`signoff run signoff/caparray.toml` in the same CI run, extracted): DRC 0
errors (the kit's KLayout decks, main and maximal), LVS match (254 devices, 28 ports; the dummies
with shorted plates dropped), area 56,351 um2 (218.5 x 257.9 um), its f0 and Q from the extracted
capacitor ratios plate to plate 500.70 kHz and 5.033 at tt (500.72 / 5.033 at ss_cold, 500.68 / 5.033 at ff_hot), over 20 mismatch samples f0 500.31 to 501.06 kHz and Q 5.026 to 5.041 (mean +- 3 sigma); the same
bench's network with every coupling reads f0 500.28 kHz and Q 5.018 at tt. signoff's drc runs the
kit's decks, which hold the latch-up rule LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to
M5.e, TM2.bR); the project writes no own script for those rules, since the sign-off command already
runs them.

![the capacitor array](doc/caparray.png)

The drawn OTA alone (`signoff run signoff/ota.toml` in the same CI run: the OTA's merged extraction
with the CMFB and bias from their schematics, in the OTA block bench's integrator load): DRC 0
errors, LVS match, 0.05% settling time (row ota_settle, at most 56 ns: the architecture's "0.05% in
the 56 ns left of each half-period") 31.8 / 31.2 / 37.5 ns and DC gain (stretch row ota_gain, the
architecture's 66 dB) 67.2 / 66.9 / 63.5 dB at tt / ss_cold / ff_hot; the gain misses at ff_hot
(pending key ota_gain_stretch). The script draws four rows mirrored about the cell's axis with the
kit's generators: the PMOS loads and tail; the input pair as dummy ABBA|ABBA dummy (four fingers of
30 um a side) in one n-well of its own tied to the tail; the NMOS loads (both halves of each mirror)
interdigitated beside their cascodes, the second stage and its foot switches mirrored; the two
Miller capacitors and nulling resistors mirrored; each signal pair on tracks at mirrored places.
Each mirror is drawn in its reference's finger width (the kit's model depends on it: tail and
second-stage loads in wider fingers put the OTA block bench into a second operating point at 25 uA;
`doc/failures.md`). The offset between the input pair's two centroids, read from the GDS by
`scripts/ota_centroid.py` in `make layout` (it traces each gate to its port: LVS merges fingers and
cannot see a broken centroid, R35), is dx = 0.0000 um, dy = 0.0000 um; its tests move one finger and
read the shift's share. Magic extracts each finger as its own device (92 MOS against the schematic's
33 instances); merged back into multi-finger devices (34 with the dummies, 188 wiring capacitors)
the OTA block bench reads the same DC gain (67.2133 against 67.2135 dB at tt) in 4.1 s of
transient analysis against 7.1 s, and that merged netlist is the OTA's `extracted` in both
configurations (signoff's lvs matches it against the schematic). The whole macro's impulse then
counts 426 transistors (424 with the schematic OTA: the pair's two dummies) and 1,025 other
elements (649): 734 CPU-s at tt in the CI run, against 712 with the schematic OTA (cost table).

![the drawn OTA](doc/ota.png)

Planted faults (`[[fault]]` entries; each patch says in its first lines that it is a deliberate test
bug), all caught in the same CI run: the OTA's Miller capacitors halved (fails pm_ota1), the OTA's
second-stage PMOS loads at minimum length (fails model_q_gain on the qgain bench: the model's gain
parameter falls) - both patch the layout script and the schematic alike and rebuild the layout, so
the extracted OTA carries them (R31) -, the sequencer's ready decoded one code early (fails
logic_bench), the level shifters without their supply-off pull-up (fails lvl_end), one array unit
wired to the wrong capacitor (fails lvs of `signoff/caparray.toml`), and one finger of the OTA's
input pair wired to the other side, its gate to inn and its drain to x2 (fails lvs of
`signoff/ota.toml`: 90 against 150 um; R35).

The model (`model/amaquad_model.sv`, Icarus) takes its parameters from block decks that the model
and qgain benches run at each corner (`benches/model_ota.sp`: OTA gain 67.2 dB at tt on the drawn OTA;
`benches/model_settle.sp`; the extracted array's capacitors and couplings) and fits its impulse as
the transistors' is fitted. Its SFDR (118-121 dB) is not a product figure: the model's only
nonlinearity is the OTAs' compression.

Aims of this work that are missed (no locked row reads them; each is recorded in the review table):
settle_pct at ss_cold (0.149% against the aim of 0.05%; 0.026% at tt, 0.041% at ff_hot), the drawn
OTA's DC gain at ff_hot (63.5 dB against the architecture's 66), the model's Q within 1% at ss_cold
and ff_hot, one impulse over 6 CPU-minutes and CI over 45 minutes (cost table below).

THD against amplitude and tolerance at tt (`make thd-floor`, started 2026-12-25 06:39 UTC beside
other runs, schematic cells with the extracted array and OTAs): -114.0 / -114.7 dBc at 400 mVpp and
-101.9 / -102.3 dBc at 800 mVpp out (reltol 1e-3 / 1e-4): 12 dB for 6 dB of amplitude, so the
figure is the circuit's third-order distortion, not the solver's floor (design review R36). The CI
figure above (-117.1 dBc, the kicked tone, with the single-inverter complements of that run) is at
reltol 1e-3; the kicked tone on the circuit with the pass-gated complements read -114.09 dBc against
the plain start's -114.03 (`signoff sim signoff/amaquad.toml tone --corner tt --samples 0`,
2026-12-25).

The specification's crossings (slow and cold at 1.08 V with typical and best-case passives, fast and
hot at 1.08 V, fast and hot at 1.32 V with worst-case passives) ran outside CI with `make
crossings`, last on 2026-12-25 with the drawn OTA (`doc/crossings.md`): every block bench works at
every crossing, the stability rows hold (63.7 deg or more), and the impulse at ff, 1.08 V, 85 C
reads f0 500.23 kHz, Q 5.102, gain 0.306 dB; its settle_pct there (0.111%) misses the architecture's
0.05% (no row reads it). The OTA block bench's fast-mode figure (54.7 deg at ff, 1.08 V, 85 C) puts CF
on an ideal ground through an ideal switch; the stability bench reads the fast mode on the network
itself, now as rows of the project's own at 60 deg at every corner and at that crossing
(pm_*_fast, pm_*_fast_low), 61.8 deg or more at every corner and crossing (`signoff sim`,
2026-12-25; `doc/crossings.md`, design review R42).
The supplies' own crossings are rows above (powerdown_split, wakeup_*_split, lvl_settle).

The corners are the specification's: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs),
ff_hot (ff, 1.32 V, 85 C, passives bcs); vddd equals vdda there, and the split rows set it apart.

### Cost of a run

`python3 scripts/cost_table.py build/signoff/amaquad build/signoff/caparray build/signoff/ota` on
the same run's folders (CPU-s: ngspice's analysis time of each run, or a command bench's own cpu_s,
8 runs side by side; devices of the flattened circuit of one run; iterations: ngspice's Newton
iterations, which do not vary with the machine's load as CPU-s do):

| bench | devices (transistors / others) | accepted | rejected | iterations | CPU-s of one run | runs in the folder | total CPU-s | transistor-iterations (millions) |
|---|---:|---:|---:|---:|---:|---|---:|---:|
| amaquad: flow | - | - | - | - | not in its log | 1 (1 plain) | not in its log | - |
| amaquad: impulse | 394 / 1025 | 62,429 | 15,291 | 290,836 | 1,298 | 23 (3 plain, 20 mismatch samples) | 29,925 | 2,699.7 |
| amaquad: logic | - | - | - | - | not in its log | 2 (1 plain, 1 fault reruns) | not in its log | - |
| amaquad: lvlshift | 648 / 1018 | 2,020 | 8 | 4,314 | 28 | 6 (3 plain, 3 fault reruns) | 169 | 17.6 |
| amaquad: model | 394 / 1025 | 46,984 | 10,724 | 222,922 | 809 | 3 (3 plain) | 2,379 | 235.9 |
| amaquad: noise | 452 / 2081 | 0 | 0 | 13,192 | 65 | 3 (3 plain) | 199 | 17.2 |
| amaquad: pd | 652 / 1022 | 3,742 | 158 | 9,668 | 62 | 2 (2 plain) | 114 | 12.2 |
| amaquad: qgain | 312 / 1022 | 11,784 | 2,141 | 58,672 | 146 | 6 (3 plain, 3 fault reruns) | 802 | 85.8 |
| amaquad: stability | 452 / 2079 | 0 | 0 | 3,775 | 19 | 10 (7 plain, 3 fault reruns) | 136 | 14.2 |
| amaquad: stress | 394 / 1025 | 59,241 | 2,178 | 146,307 | 593 | 2 (2 plain) | 1,187 | 115.3 |
| amaquad: tone | 394 / 1025 | 95,209 | 24,028 | 454,921 | 1,926 | 1 (1 plain) | 1,926 | 179.2 |
| amaquad: wakeup | 652 / 1022 | 9,392 | 2,190 | 43,084 | 291 | 10 (10 plain) | 2,949 | 279.3 |
| caparray: ratios | 0 / 570 | 0 | 0 | 126 | 0 | 23 (3 plain, 20 mismatch samples) | 3 | 0.0 |
| ota: ota_block | 72 / 267 | 6,014 | 0 | 23,024 | 11 | 3 (3 plain) | 33 | 5.1 |
| all | | | | | | | 39,822 | 3,661.6 |

No CPU-s in the logs of: amaquad: flow, amaquad: logic (not in the total).

Stages of the same run: `signoff/amaquad.toml` spec 5,159 s and faults 227 s; unit tests 36 s; the
rest (the layouts, `signoff/caparray.toml` and `signoff/ota.toml`) under a minute; 5,480 s in all
on 8 cores. This machine ran the same work about 1.8 times slower than the one of the 05:40 UTC run
(an impulse at tt 1,298 CPU-s for 290,836 iterations, against 734 CPU-s for about 287,000), which
is why the issue asks for the transistor-iterations beside the CPU-s.

Budgets (the plan's "After the drawn OTA", design review R38): the cost table's total at most 12,000
CPU-s and at most 0.55 of the transistor-iterations of the run of 2026-12-25 05:40 UTC, one impulse
at most 360 CPU-s at tt, CI at most 30 minutes on 8 cores. All are missed (pending key ci_budget):
39,822 CPU-s logged; 3,662 million transistor-iterations, about 0.89 of the 05:40 UTC run's (about
4,130 million, estimated bench by bench from that run's timepoints and this run's iterations per
timepoint, since that run logged no iterations) against 0.55; one impulse 1,298 CPU-s at tt; CI 91
minutes. After the run the clock generator's 24 devices came back (418 transistors an impulse
against 394; the impulse at tt then 307,827 iterations against 290,836): about 0.97 of the 05:40
run's transistor-iterations, estimated so.

The numerics reference (`make numerics`, design review R40; 2026-12-25, beside other runs, on the
circuit of this run, single-inverter complements included; not rerun after their revert): the impulse at a 0.25 ns step limit and reltol 1e-4, against CI's numerics (1 ns,
reltol 1e-3) and the candidates tried. A numerics change is accepted where each figure's error is no
larger than CI's, or within 0.01% on f0, 0.1% on Q, 0.01 dB on gain and 0.05 mV on vos, whichever is
larger, with every transient through on its first attempt (`meas/numerics.py`):

| corner | reference f0 / Q / gain | CI's numerics: errors | chgtol 1e-13 | chgtol 5e-14 | chgtol 3e-14 | chgtol 2e-14 | step limit 2 ns |
|---|---|---|---|---|---|---|---|
| tt | 499.661 kHz / 4.99887 / 0.3490 dB | +0.0034% / +0.046% / -0.000 dB | +0.008% / +0.096% / +0.001 dB | +0.004% / +0.080% / +0.001 dB | +0.005% / +0.077% / +0.001 dB | +0.004% / +0.064% / +0.000 dB | **+0.019%** / **+0.233%** / -0.001 dB |
| ss_cold | 499.187 kHz / 4.93401 / 0.3859 dB | +0.0032% / +0.041% / +0.002 dB | +0.006% / +0.032% / **+0.047 dB** | +0.005% / +0.034% / +0.007 dB | +0.003% / +0.039% / **+0.015 dB** | +0.003% / +0.039% / **+0.0105 dB** | **+0.016%** / **+0.204%** / -0.001 dB |
| ff_hot | 499.809 kHz / 5.04075 / 0.3126 dB | +0.0032% / +0.032% / -0.002 dB | **+0.013%** / **+0.147%** / -0.000 dB | +0.009% / **+0.114%** / -0.001 dB | stopped at 8.50 us (node mref) | +0.008% / +0.098% / -0.002 dB | **+0.036%** / **+0.396%** / -0.008 dB |
| iterations at tt | 735,127 | 290,836 | 154,428 (0.53) | 182,506 (0.63) | 225,854 (0.78) | 241,709 (0.83) | 263,798 (0.91) |

Bold: over both CI's error and the tolerance. None is accepted, so CI keeps its numerics and no
whole run was needed to admit one. The chgtol 1e-13 and 5e-14 runs had 10 Mohm and 1 pF on the
bench's reference mirror (chgtol 1e-13 had stopped at that node at tt without them; 3e-14 stopped
there with them, so they were taken out again: `doc/failures.md`, "Run cost (R38, R40)").

Levers, each measured (`doc/failures.md`, "Run cost (R38, R40)"; iterations at tt from `signoff sim`
runs of 2026-12-25 beside other work, schematic cells with the extracted array and OTAs):
- Fewer devices a run: the clock generator's complements as single inverters (its pass gates and
  keepers out, 24 devices) and the level shifters with one output each (8 fewer with rst's
  complement from a kit inverter): 394 transistors in each whole-macro run against 426, and the
  impulse f0 499.678 / 499.203 / 499.825 kHz and Q 5.0012 / 4.9360 / 5.0424 against 499.68 / 499.20
  / 499.83 and 5.004 / 4.936 / 5.045 before, 290,836 iterations at tt (62,429 and 15,291 timepoints
  against 61,011 and 15,676). The generator's part went back: its complements led their phases by
  52-120 ps and the boosted switches reached 1.385 V at ff_hot (stress_margin -65.2 mV against
  -22.7). The level shifters' 8 stay: 418 transistors an impulse.
- The model bench's own transistor impulse records 12 us after the pulse: 164,250 iterations
  against 290,836, model_f0 +0.0701 % at tt as with 24 us.
- The tone kicked (2.14 times its amplitude, 0.04 rad ahead, for one cycle) and windowed from 26 us:
  a record of 42.1 us against 58.1, 470,360 iterations against 647,464, thd, gain_tt and idd within
  0.06 dB, 0.00003 dB and 0.0001 % of the 58 us run. The plan's kick (twice the amplitude for tau ln
  2) left the start's ring only 21-24 dB under the tone.
- The stress record to 5.6 us (every figure the same): 147,250 iterations against 169,042. The
  wake-up's record stays 4.5 us: its virtual grounds still settle there, and a shorter record reads
  the pending rows wakeup_vg1_cm and wakeup_vg2_cm lower with the circuit unchanged.
- Numerics: none within the reference (above).
- Where the impulse's rejections come from: over 12 steady periods at tt, 71 rejected timepoints a
  period; with the clock generator replaced by ideal pulses of its phases' timing, 26, and 0.72 of
  the iterations; with its delay chains halved, 70. So two thirds of the rejections come with the
  generator's output edges and the gates that they drive, not its delay chains.

What is left, and its lever: the impulse, 23 runs of 290,836 iterations at tt, 74% of the
transistor-iterations. Two thirds of its rejected timepoints come with the clock generator's output
edges (ideal phases read 0.72 of the iterations a period); its levers are the numerics, judged
against the reference by `make numerics` (chgtol 5e-14 missed only Q at ff_hot, +0.114% against
0.1%), and the generator's edges. The switched-capacitor core, drawn next, adds its extraction to
every whole-macro run, so this budget stays open before it is drawn.

![impulse response at tt](doc/impulse_tt.png)

The plots are made by `make plots` (`doc/plots.py`) from the same run's records (schematic cells,
extracted array), which also renders `doc/caparray.png` from the built GDS; the datasheet
(`doc/datasheet.md`) holds the rest of them.

## Commands

Each of these two commands sets up a fresh machine of this kind as it goes (the pinned Python
packages in `build/venv`, the sequencer's synthesis in `build/seq`, the array's and the OTA's
layouts in `build/layout` and the OTA's extraction in `build/extracted`). Run the main bench, the impulse response at the typical corner (f0, Q, gain,
offset):

    make sim

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

More targets: `make layout` (draw the array and the OTA, print the input pair's centroid offset,
extract the OTA and merge its fingers), `make plots` (remake every committed PNG from the last
whole run), `make figures` (remake `doc/datasheet.md` from the last whole runs), `make caps` (the
capacitor set's f0, Q and gains from the charge equations), `make crossings` (block benches and the
impulse at the specification's crossings, outside CI; `doc/crossings.md`), `make thd-floor` (the
tone at two amplitudes and two tolerances, outside CI; design review R36), `make numerics` (the
impulse at the numerics reference and at CI's numerics at three corners, each figure's error;
outside CI, several CPU-hours; design review R40).

CI runs `.ci/run`, which checks that the tools are present, installs Python's venv module from
Debian's packages if it is missing, calls `make test` and prints its wall time and the core count.
The clean-clone run above (2026-12-25 14:31 UTC, commit d95631f, cloned into /tmp/CapsCI/Amaquad
with HOME empty) took 5,480 s: unit tests 386 passed; `signoff/amaquad.toml` SIGNOFF OPEN (spec 41
of 46 items passed, the other five are the rows of `signoff/pending`; faults 4 of 4 caught),
`signoff/caparray.toml` SIGNOFF PASS, `signoff/ota.toml` SIGNOFF PASS. That misses the plan's 45
minutes and the specification's 30-minute aim (`signoff/pending`, ci_budget). The commits after it
put the clock generator's pass gates back (rerun with `signoff sim` as above), make the cost table
count a retried run's deck, and change documents; no whole run was made after them.

## What is not done, and why

- Three rows of the project's own configuration stay unmet after three recorded attempts each
  (`doc/failures.md`), with their best figures in `signoff/pending`: the virtual grounds' common mode
  at the ready edge (wakeup_vg1_cm and wakeup_vg2_cm, each also as a _drift row: 13.4 and 13.7 mV
  at tt against 10, wakeup_vg1_cm 10.4 mV at ss_cold; R13: the release from reset moves the output
  common mode and the virtual grounds recover slowly), and stress_margin (-22.7 mV at ff_hot: a
  clock-edge spike of tens of ps on one PMOS's gate-to-drain; R26).
- The stretch row noise misses at every corner (189.7 / 159.2 / 215.2 uVrms at tt / ss_cold /
  ff_hot against 150). It is an estimate, as the specification allows, and gates nothing: .noise of
  each OTA in band plus the noise that the switched capacitors sample, folded from the frozen
  network's spectra (`benches/noise.sp`, `meas/noise.py`). Most of it is the OTAs' wideband noise
  that C3 and C5 sample, 5-7 times their 2kT/C. No circuit change has been tried for it yet.
- Only the capacitor array and the OTA are drawn; the CMFB, bias, clock generator, switches, level
  shifters and sequencer are schematic cells with estimated wire loads.
- The OTA's DC gain misses the architecture's 66 dB at ff_hot (63.5 dB on its extraction; the
  stretch row ota_gain of `signoff/ota.toml`, pending key ota_gain_stretch); the row it bears on,
  model_q_gain, holds at every corner.
- CI took 91 minutes on this machine (52 on the faster one of the 05:40 UTC run) against the plan's
  45 and the specification's 30, a whole run about 0.97 of the transistor-iterations of the 05:40 UTC
  run against 0.55, and one impulse 1,298 CPU-s at tt (8 side by side) against 360 (pending key
  ci_budget; levers, the numerics reference and attempts in "Cost of a run").
- Not built yet, each in `signoff/pending`: the switched-capacitor core drawn, its benches reading
  node voltages instead of switch conductances (R37), its leaf schematics without estimates (R39),
  its layout fault, a clock-range mode (R41), and the later blocks.
- The model's Q differs from the transistors' by +1.29 % at ss_cold and -1.14 % at ff_hot, against
  the aim of 1 % (no row reads it; model_f0 holds).

## Tools the project needs

- `signoff`, the sign-off command of this machine: it runs the benches at every corner and mismatch
  sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, stdcells), Yosys with
  read_slang, Icarus Verilog, and the kit's stock OpenROAD flow under `$FLOW_HOME`.
- Magic with the kit's Magic setup (draws the array and the OTA: `make layout`), and KLayout's Python
  module in `$PYTHON_EXE` (the OTA's resistor marker and centroid check in `make layout`, the layout
  plots in `make plots`).
- Python 3 with numpy, pytest and matplotlib, pinned and installed into `build/venv` by the Makefile.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks (leaf cells listed in `signoff/amaquad.toml`) and the parents |
| `rtl/`, `mk/`, `scripts/` | the sequencer, its synthesis and its SPICE and co-simulation views; `scripts/cost_table.py` (the README's cost table from a whole run); the OTA layout's steps: `extblock.py` (the rppd marker Magic leaves out), `ota_centroid.py` (the input pair's centroid offset), `merge_fingers.py` (the extraction's fingers merged into multi-finger devices) |
| `benches/` | ngspice decks: block benches and the whole-macro benches (`fixture.spice` is their common surroundings) |
| `meas/` | the measurements (ring fit, spectra, settling, averages, capacitor charge equations and the coupled network, per-device stress and switch reads, the numerics reference's errors `numerics.py`), product code, and the command benches' ngspice runner (`spicerun.py`) |
| `tests/` | their tests, the sequencer's tests, and the planted faults (`tests/faults/`) |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer |
| `layout/` | the Magic Tcl scripts that draw the capacitor array and the OTA (`make layout`, GDS in `build/layout/`) |
| `crossings/` | the specification's crossing corners for `make crossings` (outside CI) |
| `numerics/` | the numerics reference's configuration for `make numerics` (outside CI; design review R40) |
| `doc/` | the design review table, the failure log, the crossings record, the datasheet and its plots |
| `signoff/` | the sign-off configurations (`amaquad.toml`, kind models; `caparray.toml` and `ota.toml`, the drawn array and OTA, kind analog), the locked limits and the pending list |
