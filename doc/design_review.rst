Flacap design review table
==========================

Each finding against the plan is listed with its failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and its status. A status names the run that
showed it and whether the figure is from the schematic or the extracted layout. "Open" means
the run is not built or not met, and the item stands in ``signoff/pending``.

Unless a row says otherwise, a run named "the whole run" is ``signoff run signoff/flacap.toml``
as ``make test`` starts it, and a single-bench run is
``signoff sim signoff/flacap.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 18 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The mass drive's common-mode charge (450 fC per input) lifts both inputs by 0.27 V, so
       the gain is 29 % low and depends on Cp.
     - critical
     - EXB drives Ccc = 500 fF of cap_cmim on each input.
     - channel bench: cm_excursion_mv, cp_shift_pct (Cp 1 and 2 pF); fault ccc_on_ex on
       channel_tt.
     - Fixed. channel bench at tt (schematic): input common-mode shift 0.19 mV, sensitivity
       moves -0.07 % with Cp at 2 pF. The fault is in the whole run's faults group.
   * - R2
     - Autozero noise reaches the output times C_tot/Cf.
     - major
     - Superseded by D1's correlated double sampler: the autozero noise is in the reset
       level, which the S&H subtracts.
     - noise bench, each term and the total, an estimate from .noise.
     - Fixed. noise bench at tt (schematic): 1.10 mV rms against 1.2 mV (CA twice 0.78, S&H
       input switches 0.73, S&H autozero 0.22, S&H in P2 0.09, hold 0.06 mV).
   * - R3
     - After power-down the common-mode loops had no target, so wake-up took 45-65 us.
     - major
     - WAKE (two CLK periods after PD falls) sets each CMFB sense cap across VCM and its
       reference, in the CA and the S&H.
     - wakeup bench at every corner; ``make wakeup-clock-stopped``.
     - Fixed on the first cut (24.9 us worst). On the correlated double sampler it is shown by
       the whole run's wakeup rows. The bench's counting rule is open (case C2).
   * - R4
     - The comparator strobe raced the end of hold, and the dynamic latches hold a decision
       only while strobed.
     - major
     - clkgen orders CLK fall, PSTB, P1E and P1, then P2; a NAND SR latch behind each latch;
       the sequencer reads at the next CLK rise.
     - selftest bench: sh_change_mv, steps and PASS.
     - Fixed on the first cut (0.76-0.98 mV). Re-run on the correlated double sampler by the
       whole run's selftest rows.
   * - R5
     - Changing the injection on a clock edge spoiled the sample read.
     - major
     - INJ, SWAP and STEN pass latches that are transparent only in P1.
     - selftest bench: both steps and PASS.
     - Fixed on the first cut (239.5 mV, PASS at all five corners). Re-run by the whole run.
   * - R6
     - The window margin was 24 mV, not 48 mV.
     - major
     - VCM = 0.6 VREF, ladder taps centred on VCM, equal input pairs.
     - ``make latch-offset``; ``make selftest-mismatch``.
     - Partly shown. Latch offset 3 sigma 7.5 mV against 8 mV (30 samples, tt, schematic).
       ``make selftest-mismatch`` has not been run (open).
   * - S1
     - A repeated self-test could show the previous run's PASS.
     - major
     - A synchronised ST rising edge starts a run and clears PASS and DONE.
     - tests/test_sequencer.py (Icarus, pass-then-fail rerun).
     - Fixed. The sequencer's own bench is to carry the same rerun (open).
   * - D1
     - The S&H input caps carried the last sample into the next reset level: an 8.6 mV change
       one sample after a full-scale reversal.
     - major
     - In P1 each Cs is taken off the virtual ground and both plates go to VCM.
     - channel bench: memory_mv after a -60 to +60 fF reversal, a project row (max 0.36 mV,
       every corner).
     - Fixed. channel bench at tt (schematic): 0.083 mV, RS 0.63 us wide and 39 ns before PEX. Every corner in the whole run.
   * - C1
     - The EX and EXB edges did not cross together, so each PEX edge put a ~130 mV
       common-mode spike on the sense nodes at tt.
     - minor
     - Equal path depth and balanced rising and falling break-before-make outputs.
     - channel bench: cm_edge_peak_mv at every corner.
     - Fixed. channel bench at tt (schematic): 3.8 mV. The input pair's saturation margin
       through the edge is not printed yet (open).
   * - C2
     - The wake-up figure could count a sample that a later one leaves the band after.
     - minor
     - Count from the first sample after which every later sample stays within 0.36 mV.
     - wakeup bench.
     - Open.
   * - C3
     - The transients start from an operating point that ngspice reached only through its
       fallback, so latches and switched-capacitor nodes start from arbitrary values.
     - minor
     - Give each node without a DC path its power-up state (PD high).
     - run logs of the channel, offset, wakeup and selftest benches.
     - Open.
   * - C4
     - The loops bench rebuilt the CA and the S&H by hand and could drift from the circuits.
     - minor
     - The OTA gates and sink gates are ports of their own, joined one level up, so the
       loops open at ports of the real ca, sh and ca_core.
     - loops bench (five differential and five common-mode loops); core bench on the
       extracted core.
     - Fixed. loops bench at tt and slow (schematic): worst differential margin 67.8 deg (CA
       autozero, slow), worst CM 87.5 deg. core bench on the extracted ca_core: 79.2 deg at
       slow (``signoff run signoff/core.toml``).
   * - C5
     - The CA autozero loop (beta 1) had 30 deg at slow once the 3 pF load became permanent.
     - major
     - A 10 kohm rppd in series with each load cap, shorted by a switch in P2 so that its
       noise stays out of the sample.
     - loops bench: pm_autozero_deg; noise bench.
     - Fixed. 67.8 deg at slow, 69.8 deg at tt; noise 1.10 mV at tt (schematic).
   * - C6
     - CI took 2239 s on 8 cores alone, above the 30-minute aim.
     - minor
     - Shorter transients for the offset, wakeup and selftest benches.
     - the CI run time.
     - Open.
