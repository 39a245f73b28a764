# amaquad datasheet (first page)

Switched-capacitor band-pass biquad, fully differential, IHP SG13G2 sg13_lv devices.
Centre frequency 500 kHz, Q 5, 0 dB at f0, clock 8 MHz, supply 1.08-1.32 V, -40 to 85 C.

Every figure here is from the schematic cells with the drawn array's extracted netlist, from `signoff
run signoff/amaquad.toml` started 2026-12-24 05:29 UTC; the README's results table lists every row at
every corner.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| vdda, vss | supply | 1.08-1.32 V | analog supply; ground and substrate |
| vddd | supply | = vdda | sequencer supply, on in power-down |
| inp, inn | in | vcm +- 100 mV | differential input (unswitched C1 into the first integrator) |
| outp, outn | out | vcm +- 100 mV | differential output, up to 1 pF a side; read at the end of phase 1 (clk falling) |
| vcm | in | vdda / 2 | output and signal-side common mode, source up to 1 kOhm |
| iref | in | 0.3-0.7 V | 10 uA reference current, sunk |
| clk | in | CMOS, vddd | 8 MHz clock |
| pd | in | CMOS, vddd | 1 = power-down (asynchronous); its fall starts the wake-up; hold at 1 while the supplies ramp |
| ready | out | CMOS, vddd | 1 = output valid |

## Main figures at the typical corner (1.20 V, 27 C, schematic cells, extracted array)

| figure | value | bench |
|---|---|---|
| f0, Q (ringing of the impulse response) | 497.45 kHz, 4.83 | impulse |
| gain at f0 | +0.06 dB (impulse spectrum), -0.33 dB (400 mVpp tone) | impulse, tone |
| attenuation at 250 kHz and 1 MHz, the lesser | 17.2 dB | impulse |
| THD at 400 mVpp differential out at f0 | -78 dBc | tone |
| output offset, 18 mismatch samples | mean 0.00 mV, sigma 0.70 mV | impulse |
| supply current, running | 0.92 mA | tone |
| power-down current (ff_hot, sequencer and pins included) | 0.96 uA | pd |
| wake-up: pd falling to ready | 1.50 us (pd 0 ns after a clock edge) | wakeup |
| output noise in 100 kHz about f0 (estimate) | 150 uVrms | noise |
| capacitor array (drawn, cap_cmim) | 56,351 um2 | signoff/caparray.toml |

## Wake-up

pd falls; the sequencer's clock gate opens, two edges later bias_en and clk_en rise with the
integrators in reset (virtual grounds at vcmi, outputs at vcm), six cycles later reset falls and
`fast` spoils Q to 0.63 for four cycles, then ready rises and the sequencer's clock stops.

## Response

![impulse response and magnitude at tt](impulse_tt.png)
