# Flacap: capacitive front end for a MEMS accelerometer (IHP SG13G2)

Flacap turns the difference between a MEMS accelerometer's two sense capacitors into a held
differential voltage: 6 mV/fF over +/-60 fF (full scale 360 mV), 100 kS/s, from a 1.2 V
supply with a 0.9 V excitation reference. It is a fully differential switched-capacitor
charge amplifier with correlated double sampling (CDS): the OTA's offset and flicker noise are
autozeroed every sample, the proof mass is driven by a complementary pair of excitation
drivers so that no common-mode charge reaches the virtual ground, and a flip-around
sample-and-hold buffers the result. It powers down (PD), wakes in a few samples, and has a
self-test that a tester runs without shaking the part: on-chip 20 fF capacitors inject zero,
+40 fF and -40 fF, a window comparator reads each step and a small sequencer latches PASS.

All blocks are transistor level on sg13_lv devices, hand-written SPICE (one block a file in
`spice/`), with the kit's rppd resistors and cap_cmim capacitors, junction areas and estimated
wire loads; the sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`) that runs inside
ngspice through d_cosim with Icarus, its outputs through kit standard-cell buffers.

## Block diagram

```
 bench                          | chip
 VREF 0.9V ──┬──────────────────┼──> drv, wcomp ladder
 VCM 0.54V ──┼──────────────────┼──> ca, sh, cmfb (= 0.6 VREF)
 CLK 100k ───┼──────────────────┼──> clkgen ── P1 P1E P2 P2E PEX PSTB WAKE ──> all
 PD ─────────┼──────────────────┼──> bias (beta multiplier, start-up, PD), clkgen
             |                  |
 sensor:  EX ┬─ C_T 500f+dC/2 ─ SP ┬─ Ccc 500f ── EXB      drv: EX  = PEX ? VREF : 0
             └─ C_B 500f-dC/2 ─ SN ┼─ Ccc 500f ── EXB           EXB = complement
 Cp 1p to VSS on SP and on SN      ├─ Ct 20f ── TP / TN (self-test drive)
                                   └─ ca: folded-cascode OTA + SC-CMFB, Cf 150f,
                                      autozero CDS ──> CAP/CAN ──> sh ──> OUTP/OUTN
 ST, RST_N ──> sequencer (SV) ── INJ, SWAP, STEN ──> drv, wcomp
                       <── LO, HI ── wcomp (ladder, 2 latches, SR latches) <── OUTP/OUTN
                       ──> PASS, DONE
```

| block | file | job |
|---|---|---|
| flacap | spice/flacap.spice | the top: VDD VSS VREF VCM CLK PD ST RST_N EX SP SN OUTP OUTN PASS DONE |
| bias | spice/bias.spice | constant-gm beta multiplier (rppd), start-up, PD forces every line off |
| ota, cmfb | spice/ota.spice, spice/cmfb.spice | folded cascode with regulated NMOS cascodes (~80 dB); switched-capacitor CMFB with the WAKE full refresh |
| ca_core, ca | spice/ca_core.spice, spice/ca.spice | OTA, CMFB, unit-cap array (Cf 150, Ccc 500, Ct 20 fF per side); CDS switches and the 3 pF P1 noise caps |
| sh | spice/sh.spice | flip-around S&H, autozeroed while tracking, bottom-plate sampled at P2E, holds in P1 |
| drv | spice/drv.spice | break-before-make EX/EXB drivers between VREF and VSS; TP/TN per the injection code, latched in P1 |
| clkgen | spice/clkgen.spice | non-overlapping phases from CLK, PSTB before the end of hold, WAKE for two periods after PD |
| wcomp, latch | spice/wcomp.spice, spice/latch.spice | 75-unit rppd ladder (taps 33/37/53/57), two 4-input StrongARM latches with NAND SR latches, input swap |
| sequencer | rtl/sequencer.sv, spice/seq.spice | zero, +40 fF, -40 fF; PASS and DONE; in ngspice through d_cosim |

## Results

Figures from the whole `signoff run signoff/flacap.toml` that `make test` runs (every bench at
every corner of its row, offset over 30 fixed-seed mismatch samples), all on the schematic:
no layout is drawn and no model is built yet, so no figure here is extracted or from the model.
"Worst" is the figure nearest its limit over the corners named; the last column is the bench
(`benches/NAME.sp`; `signoff sim signoff/flacap.toml NAME --corner C` prints one corner).

| row | limit | worst figure | at | corners run | view | status | bench |
|---|---|---|---|---|---|---|---|
| channel_tt (main function) | error <= 3 % FS | 0.214 % | tt | tt | schematic | met | channel |
| channel_corners | error <= 3 % FS | 0.243 % | slow | tt, slow, fast | schematic | met | channel |
| sensitivity | 5.82 to 6.18 mV/fF | 5.986 mV/fF | slow | tt, slow, fast (tt 5.988) | schematic | met | channel |
| settling (0.36 mV) | <= 3 us | 0.550 us | slow_cap | all five | schematic | met | channel |
| offset | +/-2 fF at 3 sigma | 1.29 fF | tt, 30 samples | tt | schematic | met | offset |
| noise (estimate from .noise) | <= 1.2 mV rms | 1.53 mV | tt | tt | schematic | **unmet, pending** | noise |
| wakeup | <= 50 us | 24.9 us | tt | all five | schematic | met | wakeup |
| selftest_step | 228 to 252 mV | 239.45 mV | slow | all five | schematic | met | selftest |
| selftest_pass | 1 | 1 | all | all five | schematic | met | selftest |
| active_current | <= 500 uA | 253 uA | tt | tt | schematic | met | channel |
| ota_gain | >= 67 dB | 77.7 dB | slow | slow, slow_cap | schematic | met | loops |
| stability (transfer, autozero, S&H hold) | >= 60 deg | 62.0 deg (S&H hold) | slow | all five | schematic | met | loops |
| stability_cm | >= 45 deg | 55.3 deg (CA, P2) | slow_cap | all five | schematic | met | loops |
| startup (ramp, PD release) | <= 50 us | 1.04 us | slow | all five | schematic | met | bias |
| powerdown_current (stretch) | <= 2 uA | 1.28 uA | fast | fast | schematic | met | wakeup |
| sensitivity_cap (stretch, reported) | none | 5.58 / 6.48 mV/fF | slow_cap / fast_cap | slow_cap, fast_cap | schematic | reported | channel |
| nonlinearity (stretch) | <= 0.1 % FS | none | | | model | not built | (model) |
| model_agreement | +/-2 % | none | | | model | not built, pending | (model) |
| sequencer_bench, sequencer_reset | 0 | none | | | logic | not built, pending | (sequencer) |
| flow_route, flow_setup, flow_hold, flow_area | 0 / >= 0 ns / reported | none | | | logic | not built, pending | (flow) |

Other figures of the same run: CA settling 0.18-0.42 us and S&H settling 0.28-0.55 us over the
corners; the input common-mode shift during transfer 0.2-1.2 mV at nominal caps (R1); the
sensitivity moves -0.07 % (tt) to -0.11 % (slow) when Cp goes from 1 pF to 2 pF (R1); the S&H
output moves 0.76-0.98 mV from the strobe to the end of hold (R4); active current 153 uA at
slow and 379 uA at fast; noise terms at tt: transfer 0.73, autozero 1.26, Cf reset 0.26,
S&H 0.39 mV. The planted fault ccc_on_ex (Ccc driven from EX) is caught by channel_tt.

The channel at typical, from `make channel`:

![held output against dC at tt](doc/channel_tt.png)

Only the last line SIGNOFF PASS of `signoff run` is a sign-off. While rows stand in
`signoff/pending` (the noise row, and the model, the sequencer's own bench and flow, the drawn
core and three planted faults, none built yet) the run ends SIGNOFF OPEN at best.

## Main job: the channel at typical

On a fresh machine of this kind (ngspice, Icarus, the kit and signoff installed; make installs
matplotlib and pytest from PyPI when they are missing):

    make channel

runs the channel bench (`benches/channel.sp`) at tt through signoff, prints its figures
(sensitivity, worst error, both settling times, active current, the input common-mode shift
and the Cp = 2 pF check) and writes `build/channel_tt.png`, the held output against dC with
its error in % of full scale. A copy of that plot from the run named in the results is
`doc/channel_tt.png`.

## Tests

    make test

runs the project's own tests (`pytest tests`: the plot script, and the sequencer's rerun case
in Icarus), then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what
it uses, runs `make test`, and prints `signoff/pending` and its run time. On a clean clone with
an empty HOME the whole run took 2239 s on 8 cores (above the 30-minute aim; the 30 offset
samples and the five self-test corners take most of it) and ended SIGNOFF OPEN: all that
failed is on the pending list, and the planted fault ccc_on_ex was caught.

Longer runs, recorded when made: `make wakeup-clock-stopped` (the wake-up bench with the clock
stopped in power-down), `make selftest-mismatch` (30 mismatch samples of the self-test),
`make latch-offset` (30 mismatch samples of one comparator latch).

## Tools needed

- `signoff`, the sign-off command: it runs every bench at each corner and holds each figure to
  the specification's limits (`signoff/flacap.limits.toml`, a locked copy, included by
  `signoff/flacap.toml`). Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI PSP models), Icarus Verilog with
  ngspice's ivlng bridge for d_cosim, GNU make, Python 3 with matplotlib and pytest.

## Documents

- `doc/review.md`: the review table (R1 to R6 and S1) with the run that shows each fixed.
- `doc/failures.md`: each design failure met, its cause and fix.
- `signoff/pending`: every unmet row and every part not built yet.
