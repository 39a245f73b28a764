# Crossings

The specification asks that each block's shortest bench run once, outside CI, at the crossings that
its ranges allow (slow and cold; fast and hot at low supply; passives against transistors), and that
a block that stops working or misses a row there be mended and kept as a row, or listed.
`crossings/amaquad.toml` adds four corners to `signoff/amaquad.toml`; `make crossings` runs the block
benches (ota_block, bias, switch, clkgen, seq, stability) at each and the impulse at ff, 1.08 V, 85 C
(R8), writing logs to `build/crossings/`. Every figure here is schematic cells (the array extracted
where a bench holds it), ngspice 45, 2026-12-24.

| corner | process | vdda | temp | passives |
|---|---|---|---|---|
| x_ss_cold_typ | ss | 1.08 V | -40 C | typical |
| x_ff_hot_low | ff | 1.08 V | 85 C | bcs |
| x_ss_bcs | ss | 1.08 V | -40 C | bcs |
| x_ff_wcs | ff | 1.32 V | 85 C | wcs |

## What ran

`make crossings` was started once (2026-12-24 06:21 UTC, beside a CI run) and stopped at 06:44 UTC
after the first corner, so that the CI run could finish; results, each from `signoff sim
crossings/amaquad.toml BENCH --corner C --samples 0`:

| bench | corner | result |
|---|---|---|
| ota_block | x_ss_cold_typ | works: DC gain 64.2 dB (architecture aim 66 dB, missed as at the three corners), 0.05% settling in 29.0 ns, closed-loop time constant 3.3 ns, phase margin 74.8 deg (CM 70.2, fast mode 63.6), swing 200 mV a side, 390 uA |
| bias | x_ss_cold_typ | works: vcmi 0.268 V within 1 mV 0.256 us after bias_en; vbcm settles in 0.307 us (aim 0.3 us, missed by 7 ns, as at ss_cold); 58.5 uA; 0.02 nA in power-down |
| switch | x_ss_cold_typ | works: R C 0.87 ns (C5) and 0.67 ns (C3), under 1 ns; on-resistance 181-273 ohm (bootstrapped), 265 ohm (vcm line), 205 ohm (vcmi); k 0.65-0.71; rst line droop 2.1 mV over reset |
| clkgen | x_ss_cold_typ | works: non-overlap 2.22 ns, delayed phases 0.96-0.98 ns after their early phase, 10-90% edges up to 0.44 ns (aim 0.5 ns) |
| seq | x_ss_cold_typ | works: 6 wake cycles and 4 settle cycles, ready 1.48 us after pd falls, 66 nA in power-down |
| stability | x_ss_cold_typ | not finished (stopped) |

Run by the OTA's work on the same day, with the same command: at x_ff_hot_low the ota_block bench
works (DC gain 61.2 dB, swing 150 mV a side against the architecture's 300 mV aim, 0.05% settling in
34.4 ns, phase margin 67.3 deg) and the stability bench reads pm_ota1 70.3, pm_ota2 73.0, pm_cm1 68.8,
pm_cm2 68.9 deg (rows at least 55): met.

## Not run

The rest of x_ff_hot_low (bias, switch, clkgen, seq), the corners x_ss_bcs and x_ff_wcs, the
stability bench at x_ss_cold_typ, and the impulse at x_ff_hot_low (R8). These stay in
`signoff/pending` under the key crossings. The misses above are of the architecture's aims, not of a
specification row; none has been kept as a row yet.
