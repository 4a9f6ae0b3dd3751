# Corner crossings

The five corners of the specification pair slow devices with cold and fast devices with hot,
and move the passives with the devices. The crossings below take the combinations that those
corners leave out. Each block's shortest bench is run once at each crossing, on the schematic,
outside CI, except that the loops and self-test benches include the extracted core.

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
failed. The five self-test runs take about 7 minutes each, and the rest about a minute or less.

| block | bench | why this bench |
|---|---|---|
| bias | `benches/bias.sp` | start-up from the supply ramp and from power-down |
| ota, cmfb, ca, sh | `benches/loops.sp` | every differential and common-mode loop, and the OTA gain |
| clkgen, drv | `benches/clock.sp` | every phase edge under the real gate loads, 31 us |
| latch | `benches/latch_offset.sp` | the latch alone resolves a 0.12 mV ramp, 5 us |
| wcomp | `benches/selftest.sp` | the only bench that drives the ladder, strobe gating and SR latches |

The self-test bench is long (95 us of the whole channel with the sequencer), but no shorter bench
exercises wcomp, and it holds the rows selftest_step and selftest_pass. The latch offset bench is
added because it always gives a figure, even where the self-test stops.

## Results

The loops and self-test benches simulate the extracted core, as the channel's configuration
does; bias, clock and latch figures are from the schematic. Every run finished. The runs were
made with `make -j3 crossings` on the circuit of commit f3d8b10.

### Bias

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| startup_us (worse of ramp and PD release) | <= 50 | 0.87 | 1.08 | 0.70 | 0.96 | 0.97 |
| iref_ua | | 5.76 | 6.40 | 4.39 | 3.91 | 6.19 |
| i_pd_bias_ua | | 0.095 | 0.63 | 0.009 | 0.0002 | 0.66 |

### Loops

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| pm_deg, worst loop (CA autozero at every crossing) | >= 60 | 64.9 | 65.4 | 66.5 | 63.1 | 67.2 |
| pm_cm_deg, worst loop | >= 45 | 95.2 | 96.1 | 94.2 | 87.4 | 93.4 |
| ota_gain_db | >= 67 at slow | 73.6 | 74.4 | 83.8 | 76.5 | 81.8 |

### Clock and excitation

The limits on RS are the project's rows reset_window and reset_gap. The strobe lead and the
P1 to P2 gap are the order that clkgen must keep (PSTB at least 10 ns ahead of the P1 group, and
P2 at least 5 ns after it).

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| rs_width_us | 0.5 to 1.0 | 0.733 | 0.765 | 0.727 | 0.543 | 0.972 |
| rs_pex_gap_ns | >= 20 | 60.0 | 52.3 | 27.9 | 39.8 | 44.4 |
| p2e_delay_us | | 0.195 | 0.201 | 0.190 | 0.147 | 0.252 |
| gap_p1_p2_ns | >= 5 | 11.18 | 9.19 | 5.44 | 8.41 | 7.41 |
| gap_p2_p1_ns | | 11.79 | 9.56 | 5.68 | 9.04 | 7.67 |
| p1e_lead_ns | | 3.85 | 3.17 | 1.86 | 2.85 | 2.55 |
| p2e_lead_ns | | 3.70 | 3.08 | 1.80 | 2.69 | 2.49 |
| pstb_lead_ns | >= 10 | 20.68 | 17.33 | 10.25 | 15.31 | 14.09 |
| ex_skew_rise_ns | | 0.010 | 0.021 | 0.008 | 0.181 | 0.207 |
| ex_skew_fall_ns | | 0.001 | 0.022 | 0.017 | 0.167 | 0.216 |
| wake_us | about 19 (two periods) | 19.02 | 19.01 | 19.01 | 19.01 | 19.01 |

The skew of about 0.2 ns at the two rc crossings is the MIM corner of Ccc against the bench's
fixed sensor capacitors.

### Comparator and self-test

| figure | limit | ss_hot | ff_low_vdd | ff_cold | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| latch_vos_mv (no mismatch) | | 0.29 | 0.29 | 0.29 | 0.29 | 0.29 |
| step_mv, lower of the two | 228 to 252 | 239.04 | 238.90 | 240.09 | 238.00 | 239.98 |
| step_mv, higher of the two | 228 to 252 | 239.05 | 239.01 | 240.16 | 239.62 | 240.02 |
| pass | 1 | 1 | 1 | 1 | 1 | 1 |
| sh_change_mv | | 0.90 | 0.93 | 0.81 | 0.93 | 0.78 |

## Where margins are thin

Every figure meets its limit at every crossing. The thin ones:

- RS is 0.972 us wide at ff 1.32 V 85 C with res and cap wcs, against its 1 us ceiling, and
  0.543 us at ss 1.08 V -40 C with res and cap bcs, against 0.5 us. The RC ramp tracks the rppd
  and MIM corners, which these two crossings push the same way.
- At ff_cold PSTB leads the P1 group by 10.25 ns against 10 ns, and P2 rises 5.44 ns after P1
  falls against 5 ns.
- The CA autozero loop has 63.1 deg at ss_cold_rc_bcs, where the low rppd value moves the
  zero of the load resistor up.

An earlier run, on the Schmitt ramp detectors that clkgen had before (doc/failures.md, entry
43), stopped the self-test at ss_hot and ss_cold_rc_bcs and the clock bench at ss_hot with
"timestep too small", and once counted the wake-up a period late at ff_low_vdd with 50 ns
steps. None of that recurred on the current clkgen with the 10 ns maximum step.
