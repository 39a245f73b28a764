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

Capacitors (cap_cmim units of 140 fF, a half): CA 37, CB 24, C1 7, C3 10.04 (nine units and a
1.04-unit rectangle), C4 5.14 (four units and a 1.14-unit rectangle), each rectangle with the unit's
perimeter-to-area ratio, C5 13, CF 30; the two rectangles centre f0 and Q on the macro with the drawn
array's couplings (R32). The switches that pass an
OTA output are bootstrapped NMOS; those whose fixed side is vcm share a boosted gate line a phase.

## Every row

Each row of the specification and of the project's own configuration, with its limit and its
figure at each corner and over the mismatch run. "schematic cells, extracted array and OTAs" means
the transistor-level schematic cells with the drawn capacitor array's and the drawn OTA's extracted
netlists (both OTAs of the macro), in ngspice; "extracted layout" is a drawn block alone (the array,
or the OTA with its CMFB and bias from their schematics); "model" rows compare the real-number model in Icarus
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

## Sequencer

The wake-up sequencer (`rtl/amaquad_seq.sv`, synthesised to sg13g2_stdcell cells) counts edges of
the gated 8 MHz clock. pd = 1 resets every flip-flop asynchronously and closes the clock gate:
bias_en = 0, clk_en = 0, rst_int = 1, fast = 0, ready = 0. After pd falls (gated clock edges e1,
e2, ...):

| edge | event |
|---|---|
| e1 | j[0] rises: second synchroniser stage (the gate's latch is the first) |
| e2 | bias_en = clk_en = 1, rst_int held |
| e2 + N_WAKE | rst_int = 0, fast = 1 |
| e2 + N_WAKE + N_SETTLE | ready = 1, fast = 0; the clock gate closes (legal end state) |

With the defaults (N_WAKE = 6, N_SETTLE = 4): bias at e2, release at e8, ready at e12.

State: six flip-flops; bias_en and ready are flip-flop outputs, clk_en one through a kit buffer and
rst_int one through an inverter.

| flip-flops | output |
|---|---|
| b | bias_en, and clk_en through its own sg13g2_buf_1 (one flip-flop, two pins, no port-to-port assign: that would become a 0 V source in the SPICE view) |
| rel | rst_int = ~rel |
| y | ready |
| j | 3-bit Johnson counter, free-running while the gate is open (one bit changes an edge) |

fast = ~(rst_int | ready) is one NOR2 cell of two flip-flop outputs that never change on the same
edge of a wake-up: it rises with rel (ready stable at 0) and falls with y (rst_int stable at 0), so
it has no glitch; ready and fast both change on the edge that sets y, from y's output.

Metastability: on e1 (reset release and the latch's first open phase may meet the same edge) only
j[0] can change; every other flip-flop has D = Q in the reset state.

Power-up with pd low (R17): b and rel only rise (b on the first edge with the ring off 000), y is
set only from b = rel = 1 and cleared at once otherwise, the Johnson counter leaves its two unused
codes (010, 101) in at most two edges, and the gate is closed only when b = rel = y = 1 (the legal
end state). With the defaults every state reaches the end state within N_WAKE + N_SETTLE + 2 = 12
edges (`tests/test_seq_reset.sh` checks all 64); with other parameters the six-code ring bounds it
by 14.

Parameters: the count events are decodes of the Johnson ring: b rises at the code after e1; rel
rises when the ring has gone round N_WAKE codes after b; y rises N_SETTLE codes after rel. The ring
has 6 codes, so 1 <= N_WAKE <= 6 and 1 <= N_SETTLE <= 6.

## Real-number model

`model/amaquad_model.sv` runs in Icarus Verilog (iverilog -g2012); it is not for synthesis. Two
modules:

- amaquad_core_model: the analog part, the charge equations of both integrators, phase by phase;
- amaquad_model: the macro's ports (spice/amaquad.spice), the RTL sequencer u_seq
  (`rtl/amaquad_seq.sv` on the kit's stdcell Verilog) and the core u_core.

Parameters come from a text file named by the plusarg +amaquad_params=FILE, one `NAME VALUE` a
line, `#` starting a comment. Every name below must appear exactly once; a missing file, a missing,
repeated or unknown name, or a value that is not a plain number stops the run ($fatal).

| name | meaning |
|---|---|
| CA CB C1 C3 C4 C5 CF | capacitors of one half, in units (only their ratios count): the array bench's network values, each differential (to the net of its own half less that to the other half's), CF's floating plate folded in (R32) |
| CVO1 CU2 | the array's unswitched couplings, in units: vo to g1 (term CVO1 (e1 - vo)), the input to g2 (CU2 (e2 - u)) |
| K5V1 K5VO K5U | C5's top plate to v1, vo and u, in units: while it is on g1 (phase 1), K5x (e1 - x) |
| K3V1 K3VO K3U | C3's top plate to v1, vo and u, in units: while it is on g2 (phase 2, crossed), K3x (e2 + x) |
| A1 A2 | small-signal DC gain of OTA 1 and OTA 2, V/V |
| VOS1 VOS2 | input offset of each OTA, differential, V (the virtual ground's differential voltage at which the OTA's differential output is zero) |
| VSW1 VSW2 | output limit of each OTA, differential, V (the tanh below) |
| EPS1 EPS2 | settling residue of each integrator: the fraction of each phase's step left at the phase's end, 0 <= EPS < 1 |
| VCM_OFS | output common mode less vcm, V, while the bias is on |

What the model holds (differential quantities; v = outp - outn, u = inp - inn):

- Phasing of spice/clkgen.spice: phase 1 while clk is high, phase 2 while clk is low. A cycle is
  phase 2 then phase 1; a phase's results are formed at the clock edge that ends it (rising edge:
  end of phase 2; falling edge: end of phase 1), from the input at that edge. outp and outn change
  at that edge to the values the circuit holds at the end of the phase, so the output read at the
  end of phase 1 is the output just after clk falls.
- Charge at each virtual ground, kept exactly (the network of spice/integrators.spice):
  node g1: CA (e1 - v1) + C1 (e1 + u) + CVO1 (e1 - vo) + [C5 e1 + K5V1 (e1 - v1) + K5VO (e1 - vo) + K5U (e1 - u)] in phase 1;
  node g2: CB (e2 - vo) + (C4 + CF [fast]) (e2 - v1) + CU2 (e2 - u) + [C3 e2 + K3V1 (e2 + v1) + K3VO (e2 + vo) + K3U (e2 + u)] in phase 2.
  Each switched top plate brings and takes the charge that its couplings hold. Integrator 1 is
  solved before integrator 2 and once more with vo's end (CVO1, K5VO), which leaves under 1e-5 of
  the step with couplings 50 times the array's (tests/test_model.py).
  C1 (crossed) and C4 are unswitched, so the input counts as continuous between the sampling
  instants (R20): C1 passes any change of u whenever it comes. C5 samples vo at the end of phase 2
  and carries -C5 vo into g1 in phase 1 (same side); C3 samples v1 at the end of phase 1 and
  carries +C3 v1 into g2 in phase 2 (crossed). A capacitor that leaves a node takes its charge. CF
  joins g2 while fast is high with the charge its free plate held (zero after reset).
- Each OTA: v = VSW tanh(A (VOS - e) / VSW), so e = VOS - (VSW / A) atanh(v / VSW): gain A at
  small signal, falling with swing as 1 - (v / VSW)^2 (the model's only nonlinearity; the
  switches' and capacitors' nonlinearity is not in it). At each phase end the model solves the
  node's charge equation for the settled output v_inf (Newton in a bracket), then leaves EPS of the
  phase's step: v_end = v_inf + EPS (v_start - v_inf).
- Not in it: the virtual grounds' parasitic capacitance, charge injection, noise, the common-mode
  loops (the output common mode is vcm + VCM_OFS, exactly), the OTAs' output resistance.
- Control (levels from the sequencer): bias_en = 0 (power-down) puts both outputs at vcm and clears
  the state; rst_int = 1 holds every capacitor at zero differential charge (C1 at its input) with
  the outputs at vcm + VCM_OFS; clk_en = 0 stops the phases (the outputs hold). At the release the
  OTAs' offsets step the integrators towards their offset equilibrium.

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
signoff/caparray.toml`, 2026-12-24, the drawn layout).

![the drawn capacitor array](caparray.png)

The OTA is drawn (`layout/ota.tcl`, Magic, `make layout`) from the kit's MOS, rppd and cap_cmim
generators in four rows mirrored about the cell's axis: the PMOS loads and tail; the input pair as
dummy ABBA|ABBA dummy, four fingers of 30 um a side, in one n-well of its own tied to the tail; the
NMOS loads interdigitated beside their cascodes, the second stage and its foot switches mirrored;
the two Miller capacitors and nulling resistors mirrored. The offset between the pair's two
centroids, read from the GDS by `scripts/ota_centroid.py` (LVS merges fingers and cannot see it),
is 0.0000 um in x and y. `signoff/ota.toml` holds it to DRC, LVS and its settling row; its area is
24,301 um2 (171 x 142 um). Magic extracts each finger as a device (92 MOS); `scripts/merge_fingers.py`
joins each device's parallel fingers back into one multi-finger device (34), and that netlist, with
Magic's 188 wiring capacitors, is what every bench simulates for both OTAs. The other blocks (CMFB,
bias, clock generator, switches, level shifters, sequencer) are schematic cells with estimated
wire loads; they are not drawn.

![the drawn OTA](ota.png)

## What is estimated, and what is not done

- Output noise is an estimate (.noise of the frozen network in each phase, in band and folded), stated as such.
- THD is read at tt only, 24 us after the tone starts, which is kicked so that the ring of its start
  lies under the harmonics by then (R38; 40 us after a plain start before): -114.1 dBc at 400 mVpp
  out (-114.0 with the plain start); with the plain start the same bench at 800 mVpp read -101.9
  dBc, and at reltol 1e-4 -114.7 and -102.3 dBc (`make thd-floor`, 2026-12-25, schematic cells with
  the extracted array and OTAs).
- Only the capacitor array and the OTA are drawn and extracted; the CMFB, bias, clock generator,
  switches, level shifters and sequencer are schematic cells (the sequencer is its synthesised netlist of kit cells in the
  wake-up and power-down benches and in co-simulation elsewhere).
- The spurious-free dynamic range is the model's, from a long model tone: a 400 mVpp record long
  enough for it would take the transistors too long.
- The specification's crossings (supply and temperature extremes against the other corners) run
  outside CI with `make crossings`; `doc/crossings.md` records which have run.
- Rows that miss stand in `signoff/pending` with their best figures and the attempts made
  (`doc/failures.md`).
