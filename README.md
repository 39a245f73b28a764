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
20-sample mismatch run. Still to come: the real-number model and its bench, the sequencer's
self-checking bench around it, and the full datasheet (see `signoff/pending`).

## Block diagram

```
               vdda                                        vddd
                |                                            |
  iref --->[ bias ]-- vbn vbp vbcm vcmi                clk -+->[ seq: clock gate, sync, count ]--> ready
                ^ bias_en                    |              |   pd ->[   (sg13g2_stdcell)    ]
                +------------------- from seq|              |          | bias_en clk_en rst_int fast
                                             v              v          v
                                        [ clkgen ] <--------+    p1 p1d p2 p2d and complements
                                             |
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
array: CA 37, CB 24, C1 7, C3 10, C4 5.16, C5 13, CF 30 units of 140 fF a half, C4 with one
1.16-unit rectangle; drawn by `layout/caparray.tcl`); parents `integrators` (with the network
`scnet`) and `amaquad`. The sequencer is `rtl/amaquad_seq.sv`.

## Results

Every figure below is from the schematic (no layout is extracted yet), from ngspice 45 with the
kit's models, run with `signoff run signoff/amaquad.toml` on 2026-12-24 on this machine (the
table is signoff's `build/signoff/amaquad/spec/table.md` of that run, typed in here); "pending"
rows stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0 (impulse.f0_khz) | 492.5 to 507.5 kHz | 499.84 | 503.29 | 499.67 | met |
| f0_mismatch (20 samples at tt) | 492.5 to 507.5 kHz | 499.56 to 500.11 | | | met |
| q (impulse.q) | 4.5 to 5.5 | 5.251 | 6.326 | 5.255 | pending (ss_cold) |
| offset (20 samples at tt, mean +- 3 sigma) | -20 to 20 mV | -1.99 to 2.10 | | | met |
| thd (tone.thd_dbc) | at most -55 dBc | -77.1 | | | met |
| gain_tt (tone.gain_db) | -0.5 to 0.5 dB | -0.438 | | | met |
| gain (impulse.gain_db) | -1 to 1 dB | -0.060 | 0.735 | -0.102 | met |
| selectivity (impulse.rej_db) | at least 16 dB | 17.69 | 18.18 | 17.66 | met |
| supply_current (tone.idd_ma) | at most 1.6 mA | 0.921 | | | met |
| powerdown_current (pd.ipd_ua) | at most 2 uA | | | 2.30 | pending |
| wakeup_ready, pd_skew_ns 0 / 20 | at most 2 us | 1.500 / 1.480 | 1.501 / 1.481 | 1.500 / 1.480 | met |
| wakeup_cm, pd_skew_ns 0 / 20 | at most 2 us | 1.253 / 1.233 | 1.266 / 1.246 | 1.192 / 1.172 | met |
| pm_ota1 (stability) | at least 55 deg | 68.0 | 82.9 | 62.4 | met |
| pm_ota2 | at least 55 deg | 68.4 | 82.6 | 63.3 | met |
| pm_cm1 | at least 55 deg | 71.6 | 69.1 | 70.9 | met |
| pm_cm2 | at least 55 deg | 71.0 | 68.6 | 70.4 | met |
| model_f0 | -1 to 1 % | | | | pending (no model yet) |
| sfdr (stretch, model) | at least 55 dB | | | | not built (no model yet) |
| noise (stretch; estimate: .noise of each OTA plus 10 kT/C of each integrator) | at most 150 uVrms | 175.5 | 154.8 | 192.2 | missed (stretch) |
| logic_bench | 0 failures | | | | pending (no model bench yet) |
| logic_reset (Icarus, RTL) | 0 unknown bits | 0 | | | met |
| route (stock OpenROAD flow) | 0 violations | 0 | | | met |
| setup_slow / hold_slow (slow Liberty, 5% derate) | at least 0 ns | 123.77 / 0.352 | | | met |
| setup_fast / hold_fast (fast Liberty, 5% derate) | at least 0 ns | 124.46 / 0.147 | | | met |
| wakeup_vg1_cm (project row, R13), drift 0 / 1 | at most 10 mV | 15.9 / 15.9 | 19.0 / 19.2 | 3.7 / 3.7 | pending |
| wakeup_vg2_cm (project row, R13), drift 0 / 1 | at most 10 mV | 23.2 / 23.2 | 23.9 / 24.3 | 11.3 / 11.3 | pending |
| wakeup_vout_diff (project row, R13) | at most 10 mV | < 0.001 | < 0.001 | < 0.001 | met |

The corners are the specification's: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs),
ff_hot (ff, 1.32 V, 85 C, passives bcs). The run took 25 min 50 s of wall time and 195 CPU-minutes
on 8 cores. One impulse run at tt costs 391 CPU-s in that run (54,285 timepoints; the macro is 281
analog transistors, with the sequencer's netlist in co-simulation; 352 CPU-s alone, 725 CPU-s with
the sequencer's 278 transistors, `benches/impulse.sp`). The tone bench costs 627 CPU-s.

![impulse response at tt](doc/impulse_tt.png)

The plot is from the same run's impulse bench at tt (schematic), made by `python3 doc/plots.py`.

## Commands

Each of these two commands sets up a fresh machine of this kind as it goes (the pinned Python
packages in `build/venv`, the sequencer's synthesis in `build/seq`). Run the main bench, the impulse
response at the typical corner (f0, Q, gain, offset):

    make sim

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

CI runs `.ci/run`, which checks that the tools are present, installs Python's venv module from
Debian's packages if it is missing, calls `make test` and prints its wall time and the core count.
On a clean clone of this repository on 2026-12-24 it took 1,419 s of wall time on 8 cores (with one
`make sim` running beside it) and ended `SIGNOFF OPEN`, every failing row being in `signoff/pending`.

## Tools the project needs

- `signoff`, the sign-off command of this machine: it runs the benches at every corner and mismatch
  sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, stdcells), Yosys with
  read_slang, Icarus Verilog, and the kit's stock OpenROAD flow under `$FLOW_HOME`.
- Python 3 with numpy and pytest (installed by `.ci/run`).

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks (leaf cells listed in `signoff/amaquad.toml`) and the parents |
| `rtl/`, `mk/`, `scripts/` | the sequencer, its synthesis and its SPICE and co-simulation views |
| `benches/` | ngspice decks: block benches and the whole-macro benches (`fixture.spice` is their common surroundings) |
| `meas/` | the measurements (ring fit, spectra, settling, averages, capacitor charge equations), product code |
| `tests/` | their tests, the sequencer's tests, and the planted faults (`tests/faults/`) |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer |
| `doc/` | the design review table and the failure log |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
