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
| ca_core, ca | spice/ca_core.spice, layout/ca_core.tcl, spice/ca.spice | OTA, CMFB, unit-cap array (Cf 150, Ccc 500, Ct 20 fF per side), drawn in Magic; autozero switches and a 3 pF load on each output (behind 15 kohm in P1, direct in P2) |
| sh | spice/sh.spice | correlated double sampler: autozeroed on the CA's reset level during RS, amplifies the transfer's change (Cs/Cfb = 1), bottom-plate order (virtual-ground switches on P2E open first, input switches on P2), holds in P1 with each Cs emptied |
| drv | spice/drv.spice | break-before-make EX/EXB drivers between VREF and VSS; TP/TN per the injection code, latched in P1 |
| clkgen | spice/clkgen.spice | non-overlapping phases from CLK, the reset-sample window RS (1.0 to 2.0 us from the rise of P2, PEX after it), PSTB before the end of hold, WAKE for two periods after PD |
| wcomp, latch | spice/wcomp.spice, spice/latch.spice | 75-unit rppd ladder (taps 33/37/53/57), two 4-input StrongARM latches with NAND SR latches, input swap |
| sequencer | rtl/sequencer.sv, spice/seq.spice | zero, +40 fF, -40 fF; PASS and DONE; in ngspice through d_cosim |
| model | model/flacap.sv | real-number model of the channel and its window comparator (flacap_model), and with the sequencer (flacap_model_top) |

The model's parameters come from runs that the model bench makes at each corner
(`benches/model/`, driven by `scripts/model_bench.py`): block runs give the extracted core's Cf,
Ccc, Ct and the rest of each sense node per side, the OTA's gain against output swing in the
charge amplifier's and the S&H's loops, the S&H's Cs, Cfb and Cin, the settling time constant,
PEX delay and WAKE periods of one transfer timed by clkgen and drv, the bias start-up and the
noise terms of the noise deck. The bench's short run of the whole channel (two samples after
WAKE, at -60 and +60 fF) gives only the slope that the model's sensitivity is held to. The
model carries the sensor's rest capacitance C0, so the offset from the capacitor imbalance and
the gain change for a sensor away from 500 fF come out of the same equations. The
sequencer's self-checking testbench (`tb/sequencer_tb.sv`) runs around the model, its reset
test (`tb/sequencer_reset_tb.sv`) runs on the sequencer alone, and `flow/run.sh` takes the
sequencer through the stock OpenROAD flow on sg13g2_stdcell.

The user guide, with the pins, the timing, the self-test procedure and the electrical
characteristics over the corners, is the datasheet, [doc/datasheet.md](doc/datasheet.md).

## Results

Every deck that includes the charge-amplifier core simulates its C-extracted netlist (ca_core is
drawn, `layout/ca_core.tcl`); the other blocks are simulated from their schematics. The figures
below come from the whole `signoff run signoff/flacap.toml` that `.ci/run` made on a clean
clone of commit c95246d, the same run as the datasheet's electrical characteristics
([doc/datasheet.md](doc/datasheet.md), which gives min, typ and max); each is the worst over
the corners that its row names. The run leaves its table in
`build/signoff/flacap/spec/table.md`. It ended SIGNOFF OPEN: every row that it judged was met
except memory at slow_cap, which stands in `signoff/pending`.

The clean-clone `.ci/run` of commit 69a5f4a (1826 s on 8 cores, 9885 CPU-seconds) ended SIGNOFF
FAIL: the channel and wake-up transients at slow and two of the 30 offset samples at tt stopped
with "timestep too small" (doc/failures.md, entry 69). From the runs that finished there
(extracted core): sensitivity 5.997 mV/fF at tt and 5.998 at fast, memory 0.018 to 0.026 mV at
tt, fast, slow_cap and fast_cap, settling at most 1.17 us (slow_cap), noise 0.711 mV at tt,
wake-up 14.9 us, OTA gain 74.2 dB at slow (after VBPC's change, doc/failures.md, entry 68),
model_agreement -0.008, -0.021 and +0.005 % at tt, slow and fast, every planted fault caught, and
`signoff run signoff/core.toml` SIGNOFF PASS (45,949 um2, 1998 fF of extracted wiring).

Commit e0d9faf ends those stops in the design (the gates on the self-timed edges take their late
input next to the output, doc/failures.md, entry 70). Its clean-clone `.ci/run`, on a machine
about half as fast, ran the offset, wake-up, clock, loops and model transients to their end with
no stop (the 30 offset samples, 3 sigma -1.68 to +1.53 fF at tt; wake-up 14.9 us at every corner;
reset window 1.27 to 1.55 us; noise 0.711 mV at tt; model_agreement -0.007, -0.021 and +0.006 %
at tt, slow and fast) but ended SIGNOFF FAIL: signoff stopped every channel and self-test run at
its 30-minute time-out, which those two benches now raise to 60 minutes (entry 71); no whole run
of that change has finished yet. The table below is from the earlier run of commit c95246d and is
not yet replaced.

| row | limit | worst figure | where | view | bench |
|---|---|---|---|---|---|
| channel_tt (main function) | error <= 3 % FS | 0.74 % | tt | extracted core | channel |
| channel_corners | error <= 3 % FS | 0.74 % | tt (0.60 % least) | extracted core | channel |
| sensitivity | 5.82 to 6.18 mV/fF | 6.003 to 6.009 mV/fF | tt, slow, fast | extracted core | channel |
| settling (0.36 mV) | <= 3 us | 1.58 us | slow_cap | extracted core | channel |
| offset, 3 sigma of 30 samples | +/-2 fF | 1.70 fF | tt | extracted core | offset |
| noise (estimate from .noise) | <= 1.2 mV rms | 0.90 mV | tt | extracted core | noise |
| wake-up | <= 50 us | 24.9 us | slow | extracted core | wakeup |
| self-test step | 228 to 252 mV | 239.5 mV | slow_cap | extracted core | selftest |
| self-test PASS | 1 | 1 | every corner | extracted core | selftest |
| active current | <= 500 uA | 254 uA | tt | extracted core | channel |
| power-down current (stretch) | <= 2 uA | 1.37 uA | fast | extracted core | wakeup |
| ota_gain | >= 67 dB | 77.7 dB | slow | schematic OTA | loops |
| stability (five differential loops) | >= 60 deg | 64.5 deg (CA autozero) | slow | extracted core | loops |
| stability_cm (five CM loops) | >= 45 deg | 86.6 deg | slow_cap | extracted core | loops |
| bias start-up | <= 50 us | 1.04 us | slow | schematic | bias |
| model_agreement | +/-2 % | -0.17 % | tt (-0.12 % at slow) | model against extracted core | model |
| nonlinearity (stretch) | <= 0.1 % FS | 0.012 % | fast_cap | model | model |
| sequencer_bench | 0 failures | 0 | no corner | model and RTL in Icarus | sequencer |
| sequencer_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus | sequencer |
| flow_route | 0 violations | 0 | no corner | routed sequencer | flow |
| flow_setup, 5 % derate | >= 0 ns | 1.73 ns | cells' slow corner | routed sequencer | flow |
| flow_hold, 5 % derate | >= 0 ns | 0.14 ns | cells' fast corner | routed sequencer | flow |
| flow_area (stretch, reported) | none | 1956 um2 core | no corner | routed sequencer | flow |
| memory after a full-scale reversal (own row) | <= 0.36 mV | 0.40 mV (pending) | slow_cap | extracted core | channel |
| model_sensitivity (own row) | 5.82 to 6.18 mV/fF | 5.999 mV/fF | tt | model | model |
| reset window RS (own row) | 0.5 to 1 us | 0.65 to 0.80 us | five corners | schematic | clock |
| RS fall to PEX rise (own row) | >= 20 ns | 40.4 ns | slow | schematic | clock |
| core_stability (signoff/core.toml) | >= 60 deg | 91.0 deg | fast | extracted | core |

The sensitivity at the capacitor corners (a stretch row, reported) is 5.60 and 6.49 mV/fF at
slow_cap and fast_cap, because the MIM tolerance scales Cf against the sensor. The model bench
holds the model, with every parameter from its own block runs at the corner, to a short
transistor run of the channel at the same corner. The planted faults (Ccc driven from EX, a
Cf unit on EXB in the drawn core, a fifth unit in the S&H's Cfb, and PASS taken from the last
reading) are each caught by their row in the same run.

The drawn core passes DRC and LVS (`signoff run signoff/core.toml`, 39975 um2, 1887 fF of
extracted wiring), and its planted fault cf_unit_on_exb is caught by LVS.

![ca_core layout](doc/ca_core_layout.png)

Only the last line SIGNOFF PASS of `signoff run` is a sign-off. While rows stand in
`signoff/pending` the run ends SIGNOFF OPEN at best.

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

runs the project's own tests (`pytest tests`: the plot and datasheet scripts, the model
bench's and the flow's report readers, the sequencer bench's log reader, and the sequencer's
rerun case in Icarus), builds the core's GDS with Magic (`make layout` also draws its picture), then runs
`signoff run` on each configuration in `signoff/`: `flacap.toml` for the channel and `core.toml`
for the drawn core (DRC, LVS, C extraction and core_stability on the extracted netlist). CI
(`.ci/run`) installs what it uses, runs `make test`, and prints `signoff/pending` and its run
time, which has been above the 30-minute aim on 8 cores (signoff/pending).

Longer runs, recorded when made: `make wakeup-clock-stopped` (the wake-up bench with the clock
stopped in power-down), `make selftest-mismatch` (30 mismatch samples of the self-test,
doc/selftest_mismatch.md), `make latch-offset` (30 mismatch samples of one comparator latch),
`make -j3 crossings` (each block's shortest bench at the five corner crossings,
doc/crossings.md), `make flow` (the sequencer's flow and its layout picture), `make
model-linearity` and `make model-noise` (the model's long records), `make selftest-rest` and
`make rest-capacitance` (the datasheet's sensor cases), and `make datasheet` (its plots and
table from the last whole run).

## Tools needed

- `signoff`, the sign-off command: it runs every bench at each corner and holds each figure to
  the specification's limits (`signoff/flacap.limits.toml`, a locked copy, included by
  `signoff/flacap.toml`). Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI PSP models), Icarus Verilog with
  ngspice's ivlng bridge for d_cosim, GNU make, Python 3 with matplotlib and pytest.
- OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, Yosys with read_slang
  built in, OpenROAD and OpenSTA, for the sequencer's flow; Magic and KLayout for the core.

## Documents

- `doc/datasheet.md`: the user guide and electrical characteristics.
- `doc/design_review.rst`: the review table (R1 to R6, S1, D1 and the later cases) with the run that covers each.
- `doc/failures.md`: each design failure met, its cause and fix.
- `doc/design.md`: the reasoning behind each block's topology and sizes.
- `doc/crossings.md`, `doc/selftest_mismatch.md`: the longer runs outside CI.
- `signoff/pending`: every unmet row and every part not built yet.
