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
| clkgen | spice/clkgen.spice | non-overlapping phases from CLK, the reset-sample window RS (1.0 to 2.0 us from the rise of P2, PEX after it), PSTB before the end of hold, WAKE until the second rising edge of P1 after PD falls |
| wcomp, latch | spice/wcomp.spice, spice/latch.spice | 75-unit rppd ladder (taps 33/37/53/57), two 4-input StrongARM latches with NAND SR latches, input swap |
| sequencer | rtl/sequencer.sv, spice/seq.spice | zero, +40 fF, -40 fF; PASS and DONE; in ngspice through d_cosim; no power-on reset, so hold RST_N low at power-up, or it can start with the test injection on and offset every sample |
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
drawn, `layout/ca_core.tcl`), and the other blocks are simulated from their schematics. The
table gives each row's view. signoff's own table says "met on the schematic" for every row,
also for those whose decks include the extracted core (signoff/pending, row_view).

The table below is generated from the whole `signoff run signoff/flacap.toml` that `.ci/run`
made on a clean clone of commit b8381a3, the same run as the datasheet's electrical
characteristics ([doc/datasheet.md](doc/datasheet.md), which gives min, typ and max). That run
took 3407 s on 8 cores and 23,771 CPU-seconds of benches, with no transient stopped, and ended
SIGNOFF OPEN: every row was met except ota_headroom (the OTA's output branches at the swing
limits at 1.08 V and 85 C), which stands in `signoff/pending` with the CPU budget (ci_time). The
run leaves its own table in `build/signoff/flacap/spec/table.md`.

<!-- results: generated by scripts/datasheet_table.py -->
Figures from the whole signoff run signoff/flacap.toml that .ci/run made on a clean clone of commit b8381a3; each row's worst figure over the corners that it names.

| Row | Limit | Worst figure | Where | View | Bench | Condition |
|---|---|---|---|---|---|---|
| sensitivity | 5.82 to 6.18 mV/fF | 5.99 mV/fF | slow | schematic, extracted core | channel |  |
| settling | <= 3 us | 1.165 us | slow_cap | schematic, extracted core | channel |  |
| offset | -2 to 2 fF | -1.677 fF | tt, 3sigma of 30 samples | schematic, extracted core | offset |  |
| noise | <= 1.2 mV | 0.7115 mV | tt | schematic, extracted core | noise |  |
| wakeup | <= 50 us | 14.9 us | tt | schematic, extracted core | wakeup | PD falling with a rising CLK edge |
| selftest_step | 228 to 252 mV | 239 mV | slow | schematic, extracted core | selftest |  |
| selftest_pass | >= 1 | 1 | tt | schematic, extracted core | selftest |  |
| active_current | <= 500 uA | 250.6 uA | tt | schematic, extracted core | channel |  |
| nonlinearity | <= 0.1 % (stretch) | 0.01098 % | slow | model | model | the model's figure, with no even-order term. The channel on transistors deviates more from a straight line (datasheet, Behavioural model) |
| powerdown_current | <= 2 uA (stretch) | 1.405 uA | fast | schematic, extracted core | wakeup |  |
| sensitivity_cap | reported | 6.494 mV/fF | fast_cap | schematic, extracted core | channel |  |
| channel_tt | <= 3 % | 0.1302 % | tt | schematic, extracted core | channel |  |
| channel_corners | <= 3 % | 0.2497 % | slow | schematic, extracted core | channel |  |
| ota_gain | >= 67 dB | 74.22 dB | slow | schematic | loops |  |
| stability | >= 60 deg | 65.71 deg | fast_cap | schematic, extracted core | loops |  |
| stability_cm | >= 45 deg | 84.21 deg | slow_cap | schematic, extracted core | loops |  |
| startup | <= 50 us | 0.9907 us | fast | schematic | bias |  |
| model_agreement | -2 to 2 % | -0.0205 % | slow | model and schematic, extracted core | model |  |
| sequencer_bench | <= 0 | 0 | tt | RTL and model in Icarus | sequencer |  |
| sequencer_reset | <= 0 | 0 | tt | RTL in Icarus | sequencer |  |
| flow_route | <= 0 | 0 | tt | routed sequencer | flow |  |
| flow_setup | >= 0 ns | 1.727 ns | tt | routed sequencer | flow |  |
| flow_hold | >= 0 ns | 0.1418 ns | tt | routed sequencer | flow |  |
| flow_area | reported | 1956 um2 | tt | routed sequencer | flow |  |
| memory | <= 0.36 mV | 0.0388 mV | slow | schematic, extracted core | channel |  |
| model_sensitivity | 5.82 to 6.18 mV/fF | 5.997 mV/fF | tt | model | model |  |
| reset_window | 1 to 2 us | 1.268 us | fast_cap | schematic | clock |  |
| loops_measured | <= 0 | 0 | tt | schematic, extracted core | loops |  |
| reset_gap | >= 20 ns | 38.88 ns | slow | schematic | clock |  |
| ota_headroom | >= 20 mV | -29.28 mV | fast temp=85 vdd=1.08 | schematic | headroom |  |
| input_headroom | >= 150 mV | 287.1 mV | tt | schematic, extracted core | offset |  |
| p2e_order | >= 0 ns | 2.52 ns | fast | schematic | clock |  |
| p1_p2_order | >= 0 ns | 7.6 ns | fast | schematic | clock |  |
| pstb_order | >= 0 ns | 14.47 ns | fast | schematic | clock |  |
<!-- end of results -->

The sensitivity at the capacitor corners (a stretch row, reported) follows the MIM tolerance,
because it scales Cf against the sensor. The model bench holds the model, with every parameter
from its own block runs at the corner, to a short transistor run of the channel at the same
corner. The planted faults (Ccc driven from EX, a Cf unit on EXB in the drawn core, a fifth unit
in the S&H's Cfb, and PASS taken from the last reading) are each caught by their row in the same
run.

The drawn core passes DRC and LVS in the same CI run (`signoff run signoff/core.toml`, SIGNOFF
PASS, 45,949 um2, 1997 fF of extracted wiring, core_stability 90.7 deg at worst), and its
planted fault cf_unit_on_exb is caught by LVS.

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
time, which was 28 to 57 minutes on 8 cores in the runs of commits 1e7b0aa, a4ca10e and b8381a3
(signoff/pending, ci_time).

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
