# Crossings

The specification asks that each block's shortest bench run once, outside CI, at the crossings that
its ranges allow (slow and cold; fast and hot at low supply; passives against transistors), and that
a block that stops working or misses a row there be mended and kept as a row, or listed.
`crossings/amaquad.toml` adds four corners to `signoff/amaquad.toml`; `make crossings` runs the block
benches (ota_block, bias, switch, clkgen, seq, stability) at each and the impulse at ff, 1.08 V, 85 C
(R8), writing logs to `build/crossings/`. Every figure under "What ran" is schematic cells (the array extracted
where a bench holds it), ngspice 45, 2026-12-24; under "Rerun with the drawn OTA", 2026-12-25, with
the OTA extracted too.

| corner | process | vdda | temp | passives |
|---|---|---|---|---|
| x_ss_cold_typ | ss | 1.08 V | -40 C | typical |
| x_ff_hot_low | ff | 1.08 V | 85 C | bcs |
| x_ss_bcs | ss | 1.08 V | -40 C | bcs |
| x_ff_wcs | ff | 1.32 V | 85 C | wcs |

## What ran

Every block bench at every crossing and the impulse at x_ff_hot_low have now run. The first corner
(x_ss_cold_typ, all but stability) ran in `make crossings` started 2026-12-24 06:21 UTC, stopped at
06:44 UTC after that corner so that a CI run could finish; the rest ran 2026-12-24 17:38-17:53 UTC,
three at a time beside a CI run, each as `signoff sim crossings/amaquad.toml BENCH --corner C
--samples 0 --out build/crossings/run-BENCH-C` (the command of `make crossings` with a folder of its
own). Every run ended without error.

| bench | corner | result |
|---|---|---|
| ota_block | x_ss_cold_typ | works: DC gain 64.2 dB (architecture aim 66 dB, missed as at the three corners), 0.05% settling in 29.0 ns, closed-loop time constant 3.3 ns, phase margin 74.8 deg (CM 70.2, fast mode 63.6), swing 200 mV a side, 390 uA |
| ota_block | x_ff_hot_low | works: DC gain 61.2 dB, swing 150 mV a side against the architecture's 300 mV aim, 0.05% settling in 34.4 ns, phase margin 67.3 deg (run by the OTA's work on the same day) |
| ota_block | x_ss_bcs | works: DC gain 63.5 dB, 0.05% settling in 16.1 ns, time constant 2.2 ns, phase margin 72.7 deg (CM 67.9, fast mode 60.6), swing 200 mV a side (aim 300, missed), 391 uA |
| ota_block | x_ff_wcs | works: DC gain 63.4 dB, 0.05% settling in 31.1 ns, time constant 3.4 ns, phase margin 73.3 deg (CM 74.9, fast mode 61.5), swing 300 mV a side, 461 uA |
| bias | x_ss_cold_typ | works: vcmi 0.268 V within 1 mV 0.256 us after bias_en; vbcm settles in 0.307 us (aim 0.3 us, missed by 7 ns, as at ss_cold); 58.5 uA; 0.02 nA in power-down |
| bias | x_ff_hot_low | works: vcmi 0.292 V, settled 0.293 us after bias_en; vbcm in 0.283 us; 60.2 uA; 67 nA in power-down |
| bias | x_ss_bcs | works: vcmi 0.246 V in 0.244 us; vbcm in 0.287 us; 58.3 uA; 0.02 nA in power-down; iref pin at 0.532 V |
| bias | x_ff_wcs | works: vcmi 0.378 V in 0.330 us; vbcm in 0.313 us (aim 0.3 us, missed by 13 ns); 62.8 uA; 75 nA in power-down |
| switch | x_ss_cold_typ | works: R C 0.87 ns (C5) and 0.67 ns (C3), under 1 ns; on-resistance 181-273 ohm (bootstrapped), 265 ohm (vcm line), 205 ohm (vcmi); k 0.65-0.71; rst line droop 2.1 mV over reset |
| switch | x_ff_hot_low | works: R C 0.58 ns (C5) and 0.45 ns (C3); on-resistance 137-180 ohm (bootstrapped), 175 ohm (vcm line), 138 ohm (vcmi); k 0.61-0.69; rst line droop 70 mV over reset |
| switch | x_ss_bcs | works: R C 0.98 ns (C5) and 0.75 ns (C3), under 1 ns by 2%; on-resistance 201-331 ohm (bootstrapped), 306 ohm (vcm line), 205 ohm (vcmi); k 0.62-0.69; rst line droop 2.3 mV |
| switch | x_ff_wcs | works: R C 0.35 ns (C5) and 0.27 ns (C3); on-resistance 92-104 ohm (bootstrapped), 105 ohm (vcm line), 86 ohm (vcmi); k 0.65-0.70; rst line droop 69 mV |
| clkgen | x_ss_cold_typ | works: non-overlap 2.22 ns, delayed phases 0.96-0.98 ns after their early phase, 10-90% edges up to 0.44 ns (aim 0.5 ns) |
| clkgen | x_ff_hot_low | works: non-overlap 1.99 ns, delayed phases 1.03-1.04 ns, edges up to 0.34 ns, 28 uA |
| clkgen | x_ss_bcs | works: non-overlap 2.21 ns, delayed phases 0.96-0.98 ns, edges up to 0.43 ns, 26 uA |
| clkgen | x_ff_wcs | works: non-overlap 1.56 ns, delayed phases 0.82-0.83 ns, edges up to 0.27 ns, 37 uA |
| seq | x_ss_cold_typ | works: 6 wake cycles and 4 settle cycles, ready 1.48 us after pd falls, 66 nA in power-down |
| seq | x_ff_hot_low | works: 6 and 4 cycles, ready 1.48 us, 237 nA in power-down |
| seq | x_ss_bcs | works: 6 and 4 cycles, ready 1.48 us, 66 nA in power-down |
| seq | x_ff_wcs | works: 6 and 4 cycles, ready 1.48 us, 322 nA in power-down |
| stability | x_ss_cold_typ | pm_ota1 79.1, pm_ota2 82.1, pm_cm1 70.4, pm_cm2 70.4 deg (rows at least 55): met |
| stability | x_ff_hot_low | pm_ota1 70.3, pm_ota2 73.0, pm_cm1 68.8, pm_cm2 68.9 deg: met (run by the OTA's work on the same day) |
| stability | x_ss_bcs | pm_ota1 75.5, pm_ota2 78.5, pm_cm1 67.9, pm_cm2 68.0 deg: met |
| stability | x_ff_wcs | pm_ota1 74.9, pm_ota2 77.5, pm_cm1 75.4, pm_cm2 75.4 deg: met |
| impulse (R8) | x_ff_hot_low | f0 497.38 kHz, Q 4.862, gain -0.020 dB, selectivity 17.09 dB (rows f0, q, gain, selectivity: met), settle_pct 0.014% (aim 0.05%: met), offset -0.003 mV |

## What this shows

No block stops working at a crossing, and every specification row that these benches read holds
there. Misses are of the architecture's aims only: the OTA's DC gain (61.2-64.2 dB against 66, as
at the three corners), its swing at x_ss_bcs, x_ss_cold_typ (200 mV) and x_ff_hot_low (150 mV)
against 300 mV, and vbcm's settling at x_ff_wcs (0.313 us) and x_ss_cold_typ (0.307 us) against
0.3 us. None of these is a row; none has been kept as a row of the project's own configuration.
The switch's R C at x_ss_bcs (0.98 ns) is the closest figure to its 1 ns aim.

## Rerun with the drawn OTA

`make crossings` ran again on 2026-12-25 from 06:40 UTC (beside a clean-clone CI run and `make
thd-floor`), after the re-centring, the level shifters and the drawn OTA: the OTA block bench and
the stability bench now simulate the drawn OTA's merged extraction (`signoff/amaquad.toml`'s layout
key), the impulse both OTAs extracted with the extracted array. Its logs (`build/crossings/*.log`)
print the first figures of each bench; the bias, switch, clock generator and sequencer benches hold
no OTA and read as above. Every run ended without error.

| corner | ota_block: DC gain, phase margin (CM, fast mode), swing a side | stability: pm_ota1, pm_ota2, pm_cm1, pm_cm2 (rows at least 55 deg) |
|---|---|---|
| x_ss_cold_typ | 66.4 dB, 78.1 deg (65.9, 64.5), 250 mV | 80.8, 82.5, 66.2, 66.3: met |
| x_ff_hot_low | 62.8 dB, 67.3 deg (65.0, 54.7), 250 mV | 67.9, 70.2, 65.3, 65.4: met |
| x_ss_bcs | 65.9 dB, 74.3 deg (63.6, 60.8), 250 mV | 76.1, 78.2, 63.7, 63.9: met |
| x_ff_wcs | 64.2 dB, 75.4 deg (71.7, 61.9), 350 mV | 76.3, 77.9, 72.3, 72.3: met |

The impulse at x_ff_hot_low (R8; `signoff sim crossings/amaquad.toml impulse --corner x_ff_hot_low
--samples 0` in the same `make crossings`): f0 500.23 kHz, Q 5.102, gain 0.306 dB, selectivity
17.44 dB (rows f0, q, gain, selectivity: met), offset -0.001 mV, settle_pct 0.111% (aim 0.05%:
missed there, 0.014% before the drawn OTA; 0.149% at ss_cold in the CI run), one attempt, 572 CPU-s.

With the drawn OTA (wider pair fingers, extracted) its DC gain rose by 0.8-2.4 dB at each crossing (still under
the architecture's 66 dB but at x_ss_cold_typ) and its swing rose to 250 mV where it read 150-200 mV (350 where 300).
Its fast-mode phase margin (CF switched in during the wake-up) reads 54.7 deg at x_ff_hot_low,
under the architecture's 60-degree aim (no row reads it; 55.3 deg at ff_hot in `signoff run
signoff/ota.toml` of the clean-clone run of 2026-12-25 05:40 UTC); the locked rows that these
benches read hold at every crossing. That figure is the block bench's bound with CF on an ideal
ground; the circuit's fast mode is read below ("The fast mode").

## The fast mode (R42)

The stability bench reads each loop with the integrators in their fast-settling mode too (fast high,
as from release to ready: CF from v1 onto OTA2's virtual grounds through its own switch), rows of the
project's own at the architecture's 60 deg at every corner (pm_ota1_fast to pm_cm2_fast) and at
x_ff_hot_low (pm_*_fast_low: ff_hot with vdda at 1.08 V). Each line: `signoff sim
signoff/amaquad.toml stability --corner C --samples 0` for the three corners and `signoff sim
crossings/amaquad.toml stability --corner C --samples 0` for the crossings (each runs fast 0, fast 1
and fast 1 at vdda 1.08 V), 2026-12-25 12:10-12:35 UTC, ngspice 45, the drawn OTA's merged
extraction and the extracted array (the other cells schematic). No circuit changed: the normal mode
reads as in the rerun above. Margins in deg, pm_ota1 / pm_ota2 / pm_cm1 / pm_cm2:

| corner | normal mode (fast 0; rows at least 55) | fast mode (fast 1; rows at least 60) | block bench, CF on an ideal ground (pm_fast_gnd_deg) |
|---|---|---|---|
| tt | 76.1 / 77.9 / 69.2 / 69.2 | 74.0 / 85.2 / 66.8 / 67.6 | 61.6 |
| ss_cold | 85.0 / 86.5 / 68.3 / 68.4 | 83.7 / 95.0 / 66.4 / 67.4 | 67.8 |
| ff_hot | 68.1 / 70.4 / 67.0 / 67.1 | 67.1 / 78.9 / 64.7 / 65.6 | 55.3 |
| x_ss_cold_typ | 80.8 / 82.5 / 66.2 / 66.3 | 79.2 / 90.8 / 64.2 / 65.3 | 64.5 (rerun above) |
| x_ff_hot_low | 67.9 / 70.2 / 65.3 / 65.4 | 67.4 / 79.5 / 63.0 / 63.8 | 54.7 |
| x_ss_bcs | 76.1 / 78.2 / 63.7 / 63.9 | 74.7 / 86.7 / 61.8 / 62.8 | 60.8 (rerun above) |
| x_ff_wcs | 76.3 / 77.9 / 72.3 / 72.3 | 74.2 / 85.1 / 69.9 / 70.7 | 61.9 (rerun above) |

The block bench's figures (`signoff sim signoff/ota.toml ota_block --corner C` and `signoff sim
crossings/amaquad.toml ota_block --corner x_ff_hot_low --samples 0`, same day) put CF's far plate on
an ideal AC ground through an ideal switch, a load that the circuit does not have: with the network
itself OTA1's loop reads 67.4 deg at x_ff_hot_low where that bound reads 54.7 (doc/failures.md, "Fast
mode"). Every fast-mode row holds; the least is OTA1's CM loop, 61.8 deg at x_ss_bcs. OTA1 in
phase 2 and OTA2 in phase 1 read more in this mode than the bench's phases (73.6 and 93.1 deg DM,
66.0 and 66.9 CM at x_ff_hot_low; copies of the deck by hand).

## Not run

The power-down, wake-up, tone and stress benches at the crossings (the specification asks for each
block's shortest bench and the R8 impulse only). The split-supply crossings of the plan's "After the
first release" (vddd and vdda apart) are not built.
