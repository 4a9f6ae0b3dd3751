# Flacap capacitive front end

Flacap reads a MEMS accelerometer's differential sense capacitor and gives you a held
differential voltage of 6 mV/fF over +/-60 fF (full scale 360 mV) at 100 kS/s. It runs from
1.2 V (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2 sg13_lv devices. The channel is a fully
differential switched-capacitor charge amplifier with correlated double sampling (CDS), so the
OTA's offset, its flicker noise and the sense nodes' kT/C are removed in every sample. A
power-down pin stops every bias current, the channel wakes within a few samples, and a self-test
injects +/-40 fF from on-chip capacitors so that a tester can check the part without shaking
it.

## Block diagram

```
            VREF ──> drv ──> EX ──┬─ C_T ─ SP ─┬──────────────┐
                      └────> EXB  └─ C_B ─ SN ─┤  Ccc, Ct,    │
 CLK ──> clkgen ── phases ──> all              │  charge amp  ├─ CAP/CAN ──> S&H ──> OUTP/OUTN
 PD  ──> bias, clkgen                          │  (CDS, Cf)   │                  │
 ST, RST_N ──> sequencer ── INJ, SWAP, STEN ───┘──────────────┘      window comparator
                  ^── LO, HI ─────────────────────────────────────────────┘
                  └──> PASS, DONE
```

The excitation drivers swing the sensor's common plate EX between VSS and VREF, and the
complementary EXB drives an on-chip 500 fF capacitor (Ccc) on each sense node, so that the
sensor's common-mode charge never reaches the virtual ground. The charge amplifier integrates
the difference on Cf = 150 fF per side. The sample-and-hold (S&H) samples the amplifier's reset
level, then holds only the change that the charge transfer makes. The window comparator and the
sequencer are used only in self-test.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| VREF | input | 0.9 V excitation reference; the gain is proportional to it |
| VCM | input | 0.54 V common-mode reference for the inputs and outputs |
| CLK | input | 100 kHz sample clock, 50 % duty; high is the hold phase P1 |
| PD | input | power-down, active high |
| ST | input | self-test start, asynchronous; a rising edge starts one run |
| RST_N | input | sequencer reset, asynchronous, active low; hold low at power-up |
| EX | output | drive of the sensor's common plate (proof mass), VSS to VREF |
| SP, SN | input | the sensor's two fixed plates (C_T on SP, C_B on SN) |
| OUTP, OUTN | output | held differential output, centred on VCM |
| PASS | output | self-test result, valid while DONE is high |
| DONE | output | self-test finished; low while a run is in progress |

The output is defined as OUTP - OUTN = 6 mV/fF x (C_T - C_B), with VREF = 0.9 V. The sensor is
expected to have 500 fF per side at rest and up to about 1 pF of parasitic capacitance from each
sense node to ground. Load each output with no more than 2 pF.

## Interface

The logic inputs (CLK, PD, ST, RST_N) are CMOS inputs referred to VDD and VSS. Drive them rail
to rail with edges of a few nanoseconds. They switch near VDD/2, and the benches drive them
through 100 ohm (CLK) or 1 kohm with 2 ns edges. PASS and DONE come from sg13g2_buf_1 cells and
swing from VSS to VDD. The table gives the timing and load figures that you integrate the part
with.

| Item | Value | Note |
|---|---|---|
| OUTP, OUTN valid | from 0.3 us after CLK rises until CLK falls | the held sample is already within 0.1 uV of its value at the end of the hold 0.3 us into it (offset bench, tt and slow, schematic with the extracted core) |
| ST high | at least one CLK period (10 us) | a rising CLK edge must see it. The run starts at the second rising edge after that |
| ST low before a rerun | at least one CLK period | a rising CLK edge must see ST low, or no new rising edge is found |
| RST_N low | at least 100 ns | the flip-flops' reset needs 4.1 ns at the standard cells' slow corner with 2.5 ns edges (their Liberty) |
| VREF load | 2.2 pC per sample (0.22 uA average) at tt | EX charges the sensor and EXB the 1 pF of Ccc once a sample (wakeup bench, +60 fF, tt, VREF through 10 ohm with 1 nF) |
| VCM load | below 0.03 pC per sample, net | VCM only sets levels. Each switch connection takes a transient charge that the bench's 1 nF supplies |

## Normal operation

Apply the supplies and references with PD high and RST_N low. Once they are stable, raise RST_N,
release PD and run CLK. The sequencer has no power-on reset. Without that reset it can power up
with the test injection on, which offsets every sample. Every CLK period gives you one sample.
The phases that the clock generator makes from CLK are shown below for one period, with the
delays that the clock bench measured at tt (`signoff sim signoff/flacap.toml clock --corner tt`,
schematic).

```
CLK   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________/‾‾‾‾‾‾‾‾‾
P1    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________/‾‾‾‾‾‾‾‾  hold, autozero
P2    ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________  transfer, S&H input on CAP/CAN
P2E   ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________  Cs on the S&H's virtual ground
RS    ____________________/‾‾‾‾‾‾‾‾‾‾‾\_______________________________  S&H takes the reset level
PEX   ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________  EX at VREF
OUT   ====valid====><======== settling ======================><==valid===
```

| Event | Typ (tt), from the CLK edge |
|---|---|
| PSTB rises (comparator strobe, self-test only) | 0 ns after CLK falls |
| P1E falls, then P1 (autozero opens) | 16 ns, 18 ns |
| P2 and RS rise (S&H input switches close) | 26 ns |
| P2E rises (Cs joins the S&H's virtual ground) | 0.22 us |
| RS falls (reset level sampled) | 1.42 us |
| PEX rises (EX to VREF, charge transfer) | 1.46 us |
| P2E falls (sample taken on Cfb) | 2 ns after CLK rises |
| P2 and PEX fall (input switches open on a floating plate) | 5 ns |
| P1 rises (hold) | 13 ns |

The sample is held through the whole of P1, so you read OUTP - OUTN while CLK is high,
about 5 us a sample. A sample reflects the sensor's capacitance during the preceding low half
of CLK. After a full-scale step the output settles to within 0.36 mV (0.1 % of full scale) of
its steady value within 1.17 us of PEX at the slowest corner (slow_cap, channel bench,
extracted core, in the whole run named under the electrical characteristics), and the transfer
has at least 3.0 us before P2E falls, so the held sample is complete with wide margin.

The plots on this page are drawn by `scripts/datasheet_plots.py` (`make datasheet`) from the
whole run named under the electrical characteristics, unless a caption names another run.
The figure below shows the held output against dC at three corners (channel bench, schematic
with the extracted core), with the model's sweep at tt, and the error against 6 mV/fF in % of
full scale.

![transfer curve](datasheet_transfer.png)

The settling of CAP - CAN and of the output after PEX rises, in the first +60 fF sample after
two at -60 fF, at tt (channel bench, schematic with the extracted core), with the 0.36 mV band
dashed:

![settling](datasheet_settling.png)

### Sensor rest capacitance

The on-chip Ccc is sized for a sensor of 500 fF per side. When the sensor's rest capacitance
differs, part of its common-mode charge is left on the sense nodes and the sensitivity moves.
The table gives the channel bench's figures at tt with the sensor's rest capacitance moved
(`make rest-capacitance`, which runs `signoff sim signoff/flacap.toml channel --corner tt --at
c0ff=450,550`; schematic with the extracted core, on commit 1e7b0aa; the 500 fF row is the
whole run's channel bench at tt).

| Rest capacitance per side | Sensitivity | Worst error over +/-60 fF | Held output at dC = 0 |
|---|---|---|---|
| 450 fF | 6.116 mV/fF (+2.0 %) | 1.99 % FS | 0.05 mV |
| 500 fF | 5.997 mV/fF | 0.13 % FS | -0.05 mV |
| 550 fF | 5.882 mV/fF (-1.9 %) | 2.06 % FS | -0.15 mV |

The sensitivity moves by about 0.39 % for each 10 fF of rest capacitance away from 500 fF.
Between 450 and 550 fF it stays within 6 mV/fF +/-3 % at tt, but that shift adds to the
spread over the corners, and at 550 fF the worst error against 6 mV/fF reaches 2.1 % of full
scale. The model, with its parameters from the model bench at tt, gives 6.121 and 5.878 mV/fF
at 450 and 550 fF (`make rest-capacitance`). Choose a sensor close to 500 fF per side.

## Power-down and wake-up

Driving PD high stops the bias generator, opens the comparator's ladder and freezes the phases
in the P1 state with EX at VSS. Only leakage remains (the power-down current under the
electrical characteristics, largest at the fast corner and 85 C). The clock can keep running in
power-down. After PD falls, the bias starts within about 1 us, and the clock generator holds
WAKE high until the second rising edge of P1 after PD falls, during which the common-mode loops
of the charge amplifier and the S&H are refreshed fully. The first sample within 0.36 mV of its
final value comes 14.9 us after PD falls when PD falls with a rising CLK edge (wakeup bench in
the whole run, schematic with the extracted core). When PD falls shortly before a rising CLK
edge, WAKE covers one transfer only and that sample is not within 0.36 mV, so the first good
sample comes one CLK period later. Discard the samples before that.

The wake-up at tt (wakeup bench, schematic with the extracted core): the output in the upper
plot is held in P1 and returns near zero in each P2, and the lower plot is the supply current.

![wake-up](datasheet_wakeup.png)

## Self-test

The self-test checks the whole signal path from the sense nodes to the output. Run it as
follows:

1. Keep the sensor at rest and the channel sampling (PD low, CLK running).
2. Raise ST. It is synchronised to CLK, so hold it high for at least one CLK period (see the
   interface table).
3. Wait for DONE to rise. It rises at the eighth rising CLK edge after the first one that sees
   ST high, 80 to 90 us after ST rises. After a reset DONE is already low. After a previous
   run it falls at the start of the new run.
4. Read PASS while DONE is high. PASS and DONE hold until the next run starts. Driving RST_N
   low clears PASS and DONE at once.

During the run the sequencer injects zero, then +40 fF, then -40 fF through the on-chip 20 fF
test capacitors, and the window comparator checks each held sample against thresholds at
192 mV and 288 mV (16/75 and 24/75 of VREF). The zero step must read below 192 mV, and each
40 fF step must read between 192 mV and 288 mV (240 mV nominal). A rerun without reset clears
PASS and DONE at its start.

The window is absolute, so the sensor's own rest offset adds to every reading. A rest offset
shifts the zero reading and moves the +40 fF reading up and the swapped -40 fF reading down by
the same amount, so the window closes from one side. The self-test bench at tt (`make selftest-rest`, which runs `signoff sim
signoff/flacap.toml selftest --corner tt --at rest=...`; schematic with the extracted core) gave
these results:

| Rest offset (C_T - C_B) | Zero reading | +40 fF reading | -40 fF reading | PASS |
|---|---|---|---|---|
| -10 fF | -58.2 mV | 181.7 mV | -298.2 mV | 0 |
| -8 fF | -46.2 mV | 193.7 mV | -286.2 mV | 0 |
| -7 fF | -40.2 mV | 199.7 mV | -280.2 mV | 1 |
| 0 fF | 1.9 mV | 241.8 mV | -238.1 mV | 1 |
| +5 fF | 31.9 mV | 271.8 mV | -208.1 mV | 1 |
| +6 fF | 37.9 mV | 277.8 mV | -202.1 mV | 1 |
| +7 fF | 43.9 mV | 283.9 mV | -196.1 mV | 0 |
| +10 fF | 62.0 mV | 301.9 mV | -178.1 mV | 0 |

PASS is valid for a rest offset between -7 and +6 fF. Keep the sensor's rest offset inside
+/-5 fF so that the comparator's offset (about 4 mV from the +7 fF case, where both readings
were 4 mV inside the window and the run still failed) and the corners leave margin. A part
whose rest offset is outside that range fails the self-test even when its signal path is
good. The row at 0 fF is the whole run's selftest bench at tt.

## Electrical characteristics

VDD = 1.2 V, VREF = 0.9 V, VCM = 0.54 V, CLK = 100 kHz, sensor 500 fF per side with 1 pF to
ground on each sense node, 2 pF on each output, unless noted. The corners are tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C), fast (ff, 1.32 V, 85 C) and slow_cap and fast_cap, which add the MIM
capacitor corners (+10 % and -10 %). The view column says what was simulated: "schematic,
extracted core" means the schematic with the charge amplifier's core (OTA, CMFB and capacitor
array) taken from its extracted layout.

<!-- characteristics: generated by scripts/datasheet_table.py -->
Figures from the whole signoff run signoff/flacap.toml that .ci/run made on a clean clone of commit b8381a3; min and max are over the corners in brackets.

| Parameter | Min | Typ (tt) | Max | Limit | Unit | View | Bench |
|---|---|---|---|---|---|---|---|
| Sensitivity, capacitors at nominal | 5.99 | 5.997 | 5.997 | 5.82 to 6.18 | mV/fF | schematic, extracted core | channel (tt, slow, fast) |
| Sensitivity at the capacitor corners (+/-10 %) | 5.575 |  | 6.494 | reported | mV/fF | schematic, extracted core | channel (slow_cap, fast_cap) |
| Worst held-sample error, +/-60 fF | 0.1193 | 0.1302 | 0.2497 | <= 3 | % FS | schematic, extracted core | channel (tt, slow, fast) |
| Settling to 0.36 mV after PEX | 0.6563 | 0.8511 | 1.165 | <= 3 | us | schematic, extracted core | channel (tt, slow, fast, slow_cap, fast_cap) |
| Memory after a full-scale reversal | 0.0123 | 0.0125 | 0.0388 | <= 0.36 | mV | schematic, extracted core | channel (tt, slow, fast, slow_cap, fast_cap) |
| Input-referred offset, mean -/+ 3 sigma of 30 samples | -1.677 |  | 1.532 | -2 to 2 | fF | schematic, extracted core | offset (tt, 3sigma of 30 samples) |
| Output noise per sample (estimate from .noise) |  | 0.7115 |  | <= 1.2 | mV rms | schematic, extracted core | noise (tt) |
| Supply current, sampling at 100 kS/s |  | 250.6 |  | <= 500 | uA | schematic, extracted core | channel (tt) |
| Supply current in power-down | 1.405 |  | 1.405 | <= 2 (stretch) | uA | schematic, extracted core | wakeup (fast) |
| Wake-up to a sample within 0.36 mV, PD falling with a rising CLK edge | 14.9 | 14.9 | 14.9 | <= 50 | us | schematic, extracted core | wakeup (tt, slow, fast, slow_cap, fast_cap) |
| Bias start-up | 0 | 0.6563 | 0.9907 | <= 50 | us | schematic | bias (tt, slow, fast, slow_cap, fast_cap) |
| Self-test step | 239 | 239.3 | 239.3 | 228 to 252 | mV | schematic, extracted core | selftest (tt, slow, fast, slow_cap, fast_cap) |
| OTA DC gain | 74.22 |  | 74.22 | >= 67 | dB | schematic | loops (slow, slow_cap) |
| Phase margin, differential loops | 65.71 | 67.88 | 99.58 | >= 60 | deg | schematic, extracted core | loops (tt, slow, fast, slow_cap, fast_cap) |
| Phase margin, common-mode loops | 84.21 | 94.71 | 125 | >= 45 | deg | schematic, extracted core | loops (tt, slow, fast, slow_cap, fast_cap) |
| Reset-sample window RS | 1.268 | 1.399 | 1.546 | 1 to 2 | us | schematic | clock (tt, slow, fast, slow_cap, fast_cap) |
| Model sensitivity against the transistors | -0.0205 | -0.006725 | 0.006 | -2 to 2 | % | model and schematic, extracted core | model (tt, slow, fast) |
| Nonlinearity over +/-60 fF, the model's figure, with no even-order term. The channel on transistors deviates more from a straight line (datasheet, Behavioural model) | 0.003634 | 0.005267 | 0.01098 | <= 0.1 (stretch) | % FS | model | model (tt, slow, fast, slow_cap, fast_cap) |
<!-- end of characteristics -->

The spread of the main figures over the corners, each placed between its limits (a loop row
has one point a loop). Every point lies between its limits.

![corners](datasheet_corners.png)

The model's output noise over a record of 65536 samples at tt (`make model-noise`, with the
parameters of a model bench run at tt, `signoff sim signoff/flacap.toml model --corner tt`). Each
noise term is white per sample in the model, so the spectrum is flat at 3.2 uV/rtHz, and its
0.712 mV rms per sample equals the noise bench's estimate (0.7115 mV):

![noise spectrum](datasheet_noise.png)

## Behavioural model

For system simulation you can use `model/flacap.sv`, a real-number SystemVerilog model of the
channel (module flacap_model, and flacap_model_top with the sequencer), which runs in Icarus
with `-g2012`. It takes dC in fF as a real input and gives the held differential output in
volts, with the window comparator's LO and HI. Its parameters come from block runs of the model
bench at one corner, which writes them as `model_params.svh` (for example with `signoff sim
signoff/flacap.toml model --corner tt`). They are Cf, Ccc, Ct and the rest of each sense node
per side, each OTA's gain against output swing, the S&H's Cs, Cfb and Cin, the settling time
constant, the PEX delay, the WAKE periods, the bias start-up and five noise terms. The sensor's
rest capacitance C0 and parasitic Cp are parameters too, so the offset from the capacitor
imbalance and the gain change for a sensor away from 500 fF come out of the model's own
equations. flacap_model_top takes the same parameter set. At tt, slow and fast the model's
sensitivity is within 0.021 % of the transistors' (table above). The model has no mismatch, and
its noise is white per sample.

The model's long records use the parameters of a model bench run at tt. Its full sweep of 121
points over +/-60 fF (`make model-linearity`) reads 5.997 mV/fF with a nonlinearity of 0.0053 %
of full scale. That nonlinearity is the model's own. Its only nonlinear term is each OTA's gain
against swing, which the model bench's fit finds symmetric about zero swing (its odd
coefficients K1 and K3 are below 2e-5 in the model bench at tt, slow and fast of the whole run
named under the electrical characteristics), so the model has no even-order term of any size.
The channel on transistors bows instead. The channel bench's five points at tt (schematic with
the extracted core, dC = -60 to +60 fF in 30 fF steps, in the whole run named under the
electrical characteristics) lie -0.11, +0.05, +0.11, +0.06 and -0.11 mV from their best straight
line, which is 0.031 % of full scale, six times the model's figure. At the other four corners
they deviate by 0.030 to 0.037 %, inside the stretch limit of 0.1 %. The model's noise record of
65536 samples (`make model-noise`) reads 0.712 mV rms per sample, the sum of its five terms.
Both records were made with the parameters of the model bench at tt in the whole run of commit
b8381a3.

## Layout

The charge amplifier's core (OTA, CMFB and the common-centroid cap_cmim array) is drawn in
Magic from the kit's device generators. It is DRC and LVS clean.

![ca_core layout](ca_core_layout.png)

The sequencer is placed and routed by the stock OpenROAD flow on sg13g2_stdcell (`make flow`)
in a core of 1956 um2, with no routing violation and a worst slack of 1.73 ns for setup and
0.14 ns for hold over the standard cells' slow and fast corners with a 5 % derate (flow bench
in the whole run).

![sequencer layout](sequencer_layout.png)

## Limits of use

- The gain is set by VREF and the capacitor ratios. VREF must be 0.9 V within the accuracy you
  need, and the MIM capacitor tolerance moves the sensitivity from 5.57 mV/fF
  (+10 %) to 6.49 mV/fF (-10 %), because Cf is on chip and the sensor is not.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- With the outputs at the 0.72 V swing limit, the OTA's output cascodes keep less than 20 mV
  above their Vdsat at 1.08 V and 85 C (-29 mV at the fast corner), and its NMOS cascodes at
  -40 C (headroom bench, schematic, in the whole run). The memory and settling rows are still
  met at every corner.
- At 1.08 V and 85 C (outside the five corners, run as corner crossings) memory is 0.11 to
  0.15 mV and settling 0.77 to 0.94 us (channel bench at ss_hot and ff_low_vdd, extracted core,
  runs listed in doc/crossings.md), since VBPC's drop device was shortened (doc/failures.md, entry 68).
- The sensitivity moves by less than 0.1 % when the parasitic capacitance on each sense node
  grows from 1 to 2 pF (channel bench, tt, slow and fast in the whole run). Larger parasitics
  were not simulated.
- The clock must be 100 kHz at 50 % duty. The reset window RS is timed by on-chip RC ramps.
- The self-test cannot see a comparator whose HI output is stuck low, because no step of a good
  part reads above 288 mV. LO stuck high or low and HI stuck high do fail the run.
- If ST is high when RST_N rises, a self-test run starts at once. Hold ST low through a reset
  unless you want that run.
