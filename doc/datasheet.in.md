# amaquad datasheet

amaquad is a fully differential switched-capacitor band-pass biquad hard macro on IHP SG13G2
(sg13_lv devices, cap_cmim capacitors, sg13g2_stdcell sequencer): centre frequency 500 kHz, Q 5,
0 dB at f0, clocked at 8 MHz, for 1.08-1.32 V and -40 to 85 C. It is the channel-select filter of a
low-IF 2.4 GHz receiver. A power-down pin parks every block; a wake-up sequencer, powered in
power-down, brings the filter up and raises `ready` about 1.5 us after pd falls. A real-number
SystemVerilog model (`model/amaquad_model.sv`) stands in for the macro in chip simulations.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| vdda, vss | supply | 1.08-1.32 V | analog supply; ground and substrate |
| vddd | supply | 1.08-1.32 V, apart from vdda | sequencer supply, on in power-down; its lines reach vdda gates through level shifters |
| inp, inn | in | vcm +- 100 mV | differential input (unswitched C1 into the first integrator) |
| outp, outn | out | vcm +- 100 mV | differential output, up to 1 pF a side; read at the end of phase 1 (2 ns before clk falls) |
| vcm | in | vdda / 2 | output and signal-side common mode, source up to 1 kOhm |
| iref | in | 0.3-0.7 V | 10 uA reference current, sunk |
| clk | in | CMOS, vddd | 8 MHz clock, 0.2-0.5 ns edges |
| pd | in | CMOS, vddd | 1 = power-down (asynchronous); its fall starts the wake-up; hold at 1 while the supplies ramp |
| ready | out | CMOS, vddd | 1 = output valid; 0 in power-down and through the wake-up |

## Operating conditions

| quantity | range | corner of the sign-off |
|---|---|---|
| vdda, vddd | each 1.08-1.32 V, apart | ss_cold 1.08 V, tt 1.20 V, ff_hot 1.32 V (both); split: ff_hot with vddd 1.08 V (power-down), ss_cold with vddd 1.32 V (wake-up) |
| vddd absent | 0 V with vdda up | the shifted lines hold power-down (bias_en, clk_en, fast and the clock low, rst high) |
| temperature | -40 to 85 C | ss_cold -40 C, tt 27 C, ff_hot 85 C |
| process | ss, tt, ff MOS; passives wcs / typ / bcs | ss_cold: ss, wcs; ff_hot: ff, bcs |
| clock | 8 MHz | every corner |
| output load | up to 1 pF a side | the benches' fixture |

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

Capacitors (cap_cmim units of 140 fF, a half): CA 37, CB 24, C1 7, C3 10, C4 5.16 (four units and a
1.16-unit rectangle with the unit's perimeter-to-area ratio), C5 13, CF 30. The switches that pass an
OTA output are bootstrapped NMOS; those whose fixed side is vcm share a boosted gate line a phase.

## Every row

Each row of the specification and of the project's own configuration, with its limit and its
figure at each corner and over the mismatch run. "schematic cells, extracted array" means the
transistor-level schematic cells with the drawn capacitor array's extracted netlist, in ngspice;
"extracted layout" is the drawn array alone; "model" rows compare the real-number model in Icarus
with a transistor impulse at the same corner; "RTL / flow" rows come from Icarus and the kit's stock
OpenROAD flow. Rows that stand in `signoff/pending` say so in their status. The noise row is an
estimate (ngspice has no periodic noise analysis): .noise of each OTA in its loop, frozen in its
phase, in band, plus the noise that the switched capacitors C3 and C5 sample, from the spectra of
their plate voltages in the frozen network folded at the clock and taken to the output by the
charge equations (`benches/noise.sp`, `meas/noise.py`).

@ROWS@

## Power-down and wake-up

pd = 1 resets the sequencer asynchronously and closes its clock gate: bias_en = clk_en = 0,
rst_int = 1, fast = 0, ready = 0. The bias block opens the iref path and parks every gate line, the
OTAs' foot switches open, vcmi is parked at vss, the outputs and the C3 and C5 bottom plates are held
at vcm, and every boosted node sits at vss. After pd falls the gated clock counts: at its second
edge bias_en and clk_en rise with the integrators in reset (virtual grounds at vcmi, outputs at
vcm); N_WAKE = 6 cycles later the reset is released and `fast` puts CF beside C4 (Q about 0.63)
for N_SETTLE = 4 cycles, so that the release transient and the offsets' ring die fast; then ready
rises, fast falls and the sequencer's clock gate closes. pd may rise at any time, and a new
wake-up starts from the beginning; the clock may stop and restart (the counts are clock edges).

![wake-up at tt: pd, ready, output common mode and differential output](wakeup.png)

The two supplies may sit apart anywhere in 1.08-1.32 V: every line from the sequencer and the clock
into a vdda gate passes a level shifter (the clock gated by clk_en before it, so nothing on vdda
toggles in power-down). While vddd is absent and vdda is up, each shifter's supply-off pull-up puts
its line in the power-down state (bias_en, clk_en, fast and the clock low, rst high) whatever its
latch held.

![level shifters at tt: vdda ramping up with vddd at 0 V](lvlshift.png)

## Curves

Each plot is made by `make plots` (`doc/plots.py`) from the records of a run; its title names the
bench, the corner and the run's time.

![magnitude response at three corners from the impulse response](response_corners.png)

![impulse response at tt](impulse_tt.png)

![output spectrum of the 400 mVpp tone at tt](tone_spectrum.png)

## Layout

The capacitor array is drawn (`layout/caparray.tcl`, Magic, `make layout`): common-centroid
placement of each capacitor with mirrored p and n halves, one ring of dummies and equal wiring to each
unit; the rows of `signoff/caparray.toml` above hold it to DRC (the kit's KLayout decks), LVS and
its own f0 and Q from the extracted ratios. Its area is 56,351 um2 (218.5 x 257.9 um; `signoff run
signoff/caparray.toml`, 2026-12-24, the drawn layout). The other blocks are schematic cells with estimated wire loads; they are not drawn.

![the drawn capacitor array](caparray.png)

## What is estimated, and what is not done

- Output noise is an estimate (.noise of the frozen network in each phase, in band and folded), stated as such.
- THD is read at tt only, 40 us after the tone starts (the ring of its start has died): -112.5 dBc
  at 400 mVpp out; the same bench at 800 mVpp reads -100.7 dBc, and at reltol 1e-4 -113.9 and
  -101.5 dBc (`make thd-floor`, 2026-12-24, schematic cells, extracted array).
- Only the capacitor array is drawn and extracted; the OTAs, CMFB, bias, clock generator, switches
  and sequencer are schematic cells (the sequencer is its synthesised netlist of kit cells in the
  wake-up and power-down benches and in co-simulation elsewhere).
- The spurious-free dynamic range is the model's, from a long model tone: a 400 mVpp record long
  enough for it would take the transistors too long.
- The specification's crossings (supply and temperature extremes against the other corners) run
  outside CI with `make crossings`; `doc/crossings.md` records which have run.
- Rows that miss stand in `signoff/pending` with their best figures and the attempts made
  (`doc/failures.md`).
