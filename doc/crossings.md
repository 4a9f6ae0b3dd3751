# Corner crossings

The five corners of the specification pair slow devices with cold and fast devices with hot,
and move the passives with the devices. The crossings below take the combinations that those
corners leave out. Each block's shortest bench is run once at each crossing, outside CI, and so
is the channel bench, which shows memory and settling there. The loops, self-test and channel
benches include the extracted core, and the others simulate schematics.

| crossing | process | VDD | temperature | rppd, MIM, HBT |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | typical |
| ff_low_vdd | ff | 1.08 V | 85 C | typical |
| ff_cold | ff | 1.32 V | -40 C | typical |
| ss_cold_rc_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_rc_wcs | ff | 1.32 V | 85 C | wcs |

## Running them

    make -j3 crossings

The target writes `build/crossings/crossings.toml`, which includes the specification's limits,
copies the cells and the simulator options from `signoff/flacap.toml` and adds the five
crossings as corners. It is kept out of `signoff/` because `make test` runs every configuration
there. Each run is `signoff sim build/crossings/crossings.toml BENCH --corner CROSSING`, and its
log is `build/crossings/BENCH/CROSSING.log`. A run that fails is marked in its log and the others
go on. The target then prints every figure and every row verdict, and exits non-zero if any run
failed. The five self-test runs take about 7 minutes each, the five channel runs about 12
minutes each (700 to 800 CPU-seconds), and the rest about a minute or less. To run one bench
alone, let the target write the configuration and then run `signoff sim` on it for each crossing,
or pass the bench list, for example `make -j2 crossings CROSS_BENCHES="clock channel"`.

| block | bench | why this bench |
|---|---|---|
| bias | `benches/bias.sp` | start-up from the supply ramp and from power-down |
| ota, cmfb, ca, sh | `benches/loops.sp` | every differential and common-mode loop, and the OTA gain |
| clkgen, drv | `benches/clock.sp` | every phase edge under the real gate loads, 31 us |
| latch | `benches/latch_offset.sp` | the latch alone resolves a 0.12 mV ramp, 5 us |
| wcomp | `benches/selftest.sp` | the only bench that drives the ladder, strobe gating and SR latches |
| sh, clkgen in the channel | `benches/channel.sp` | memory and settling after full-scale reversals, 135 us |

The self-test bench is long (71 us of the whole channel with the sequencer), but no shorter bench
exercises wcomp, and it holds the rows selftest_step and selftest_pass. The latch offset bench is
added because it always gives a figure, even where the self-test stops.

## Results

The loops, self-test and channel benches simulate the extracted core, as the channel's
configuration does; bias, clock and latch figures are from the schematic.

### Bias, loops, comparator and self-test

These runs were made with `make -j3 crossings` on the circuit of commit f3d8b10, before the
reset window was widened and the S&H's switches were resized and reordered. They were not run
again on the current circuit, and every run finished.

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| startup_us (worse of ramp and PD release) | <= 50 | 0.87 | 1.08 | 0.70 | 0.96 | 0.97 |
| iref_ua | | 5.76 | 6.40 | 4.39 | 3.91 | 6.19 |
| i_pd_bias_ua | | 0.095 | 0.63 | 0.009 | 0.0002 | 0.66 |
| pm_deg, worst loop (CA autozero at every crossing) | >= 60 | 64.9 | 65.4 | 66.5 | 63.1 | 67.2 |
| pm_cm_deg, worst loop | >= 45 | 95.2 | 96.1 | 94.2 | 87.4 | 93.4 |
| ota_gain_db | >= 67 at slow | 73.6 | 74.4 | 83.8 | 76.5 | 81.8 |
| latch_vos_mv (no mismatch) | | 0.29 | 0.29 | 0.29 | 0.29 | 0.29 |
| step_mv, lower of the two | 228 to 252 | 239.04 | 238.90 | 240.09 | 238.00 | 239.98 |
| step_mv, higher of the two | 228 to 252 | 239.05 | 239.01 | 240.16 | 239.62 | 240.02 |
| pass | 1 | 1 | 1 | 1 | 1 | 1 |
| sh_change_mv | | 0.90 | 0.93 | 0.81 | 0.93 | 0.78 |

### Clock and excitation

These runs were made on the circuit of commit abd8c92 with `make -j2 crossings
CROSS_BENCHES=clock` (schematic clkgen, drv and bias with their loads, reltol 1e-4 and a 10 ns
maximum step, as in CI), and every run finished. The limits are the project's rows:
reset_window and reset_gap on RS, and p2e_order, p1_p2_order and pstb_order on the order of the
switch phases. Those three are taken from the end of one edge (10 % of VDD falling, 90 % rising)
to the start of the next (90 % falling, 10 % rising), so a positive figure means that the first
switch is fully off before the next one starts to move. The lead and gap figures are the same
edges at mid-swing. P2E must rise inside RS, so p2e_rs_us must be positive, and transfer_us is
the time from PEX to the fall of P2E.

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| rs_width_us | 1.0 to 2.0 | 1.413 | 1.480 | 1.412 | 1.044 | 1.884 |
| rs_pex_gap_ns | >= 20 | 59.85 | 52.28 | 27.58 | 38.91 | 43.64 |
| p2e_order_ns | >= 0 | 3.76 | 3.11 | 1.80 | 2.71 | 2.52 |
| p1_p2_order_ns | >= 0 | 11.53 | 9.45 | 5.58 | 8.66 | 7.60 |
| pstb_order_ns | >= 0 | 21.35 | 17.81 | 10.52 | 15.78 | 14.47 |
| p2e_delay_us |  | 0.195 | 0.200 | 0.190 | 0.146 | 0.252 |
| p2e_rs_us |  | 1.22 | 1.28 | 1.22 | 0.90 | 1.63 |
| transfer_us |  | 3.49 | 3.44 | 3.54 | 3.89 | 3.05 |
| gap_p1_p2_ns |  | 11.76 | 9.62 | 5.69 | 8.87 | 7.74 |
| gap_p2_p1_ns |  | 12.59 | 10.10 | 6.01 | 9.71 | 8.08 |
| p1e_lead_ns |  | 4.14 | 3.37 | 1.97 | 3.08 | 2.71 |
| p2e_lead_ns |  | 3.95 | 3.25 | 1.89 | 2.88 | 2.62 |
| pstb_lead_ns |  | 21.49 | 17.91 | 10.59 | 15.89 | 14.55 |
| ex_skew_rise_ns |  | 0.022 | 0.044 | 0.006 | 0.151 | 0.222 |
| ex_skew_fall_ns |  | 0.019 | 0.031 | 0.012 | 0.178 | 0.206 |
| wake_us | about 19 (two periods) | 19.02 | 19.02 | 19.01 | 19.02 | 19.01 |

The skew of about 0.2 ns at the two rc crossings is the MIM corner of Ccc against the bench's
fixed sensor capacitors. WAKE falls after two periods at every crossing. On the circuit of
commit ce97043 it read 9.01 us at ff_low_vdd, one period early. The same miscount comes back
on the current circuit with reltol 1e-3 (9.015 us) or 3e-4 (WAKE never falls), and was read
there: a Newton iterate at the start of P1's fall drove the counter's clock to -4.9 V, and the
master latch of its first flip-flop settled in its other state within the iteration while its
clock was steady. That node is held by its feedback gate and its NAND2's stack node is on VSS,
so the flip is the simulator's, not a floating node, and it is one reason why the benches keep
reltol 1e-4 (doc/failures.md, entry 73).

### Channel

One crossing at a time with `signoff sim build/crossings/crossings.toml channel --corner
CROSSING`, extracted core, after VBPC's drop device was shortened (doc/failures.md, entry 68).
The runs differ in their simulator settings, because the transients' stops were being chased
at the same time (entry 69): ss_hot A is the circuit of commit 8ae065f's bias with the 0.1 fF shunt
and a 5 ns step; ff_low_vdd, ff_cold and ff_hot_rc_wcs are commit d114e12 (1 fF shunt, KLU); ss_cold_rc_bcs
is commit 69a5f4a. Memory is the first sample after a full-scale reversal against a settled
sample at the same dC, the worse of the two directions; settling is judged against a settled
sample at the same point of its period.

| figure | limit | ss_hot A | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| memory_mv | <= 0.36 | 0.123 | 0.150 | 0.037 | 0.053 | 0.035 |
| settling_us, CAP-CAN | <= 3 | 0.86 | 0.77 | 0.74 | 0.88 | 0.80 |
| settling_us, output | <= 3 | 0.92 | 0.83 | 0.80 | 0.94 | 0.87 |
| sensitivity_mv_ff | | 5.981 | 5.986 | 6.003 | 6.482 | 5.582 |

Before the change, memory read 1.21 mV at ss_hot and 1.35 mV at ff_low_vdd and the output never
settled within 0.36 mV there: the OTA's PMOS output cascode was in triode at 0.72 V.

## Misses

- The channel's transient stopped with "timestep too small" at ss_hot in its runs of commits
  d114e12 (156.5 us) and 69a5f4a (106.5 us), and at ss_cold_rc_bcs in the run of commit
  d114e12 (35.2 us), at RS and P2E trips (doc/failures.md, entry 69).
- The bias, loops, comparator and self-test runs above were not repeated after VBPC's change,
  which moves the OTA's operating point (its gain at slow from 77.7 to 74.2 dB), nor was the
  channel run again after its bench was cut to 135 us.

## Where margins are thin

- RS is 1.88 us wide at ff 1.32 V 85 C with res and cap wcs, against its 2 us ceiling, and
  1.04 us at ss 1.08 V -40 C with res and cap bcs, against 1 us. The RC ramp tracks the rppd
  and MIM corners, which these two crossings push the same way. The transfer still has 3.05 us
  there.
- At ff_cold P2E is fully off 1.80 ns before P2 starts to fall, the smallest of the order
  figures, and P2 starts to rise 5.58 ns after P1 is fully off.
- The CA autozero loop had 63.1 deg at ss_cold_rc_bcs, where the low rppd value moves the
  zero of the load resistor up.
