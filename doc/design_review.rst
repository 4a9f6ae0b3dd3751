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
     - Fixed. channel bench at tt (extracted core): input common-mode shift 1.05 mV,
       sensitivity moves -0.08 % with Cp at 2 pF. The fault is in the whole run's faults group.
   * - R2
     - Autozero noise reaches the output times C_tot/Cf.
     - major
     - Superseded by D1's correlated double sampler: the autozero noise is in the reset
       level, which the S&H subtracts.
     - noise bench, each term and the total, an estimate from .noise.
     - Fixed. noise bench at tt (extracted core): 0.90 mV rms against 1.2 mV (CA twice 0.55,
       S&H input switches 0.67, S&H autozero 0.22, S&H in P2 0.09, hold 0.06 mV).
   * - R3
     - After power-down the common-mode loops had no target, so wake-up took 45-65 us.
     - major
     - WAKE (until the second rising edge of P1 after PD falls) sets each CMFB sense cap across VCM and its
       reference, in the CA and the S&H.
     - wakeup bench at every corner; ``make wakeup-clock-stopped``.
     - Fixed. wakeup bench: 14.9 us at tt (schematic core) and at slow_cap (extracted core),
       counted by case C2's rule; every corner in the whole run.
   * - R4
     - The comparator strobe raced the end of hold, and the dynamic latches hold a decision
       only while strobed.
     - major
     - clkgen orders CLK fall, PSTB, P1E and P1, then P2; a NAND SR latch behind each latch;
       the sequencer reads at the next CLK rise.
     - clock bench: pstb_lead_ns and the phase gaps; selftest bench: sh_change_mv, steps and
       PASS.
     - Fixed. clock bench (schematic): PSTB leads the P1 group by 14.1 to 15.3 ns at the five
       corners; selftest steps 239.6 mV and PASS at slow_cap (extracted core).
   * - R5
     - Changing the injection on a clock edge spoiled the sample read.
     - major
     - INJ, SWAP and STEN pass latches that are transparent only in P1; the sequencer reads
       the second strobe after a change.
     - selftest bench: both steps and PASS; sequencer bench: the read timing.
     - Fixed. Re-run at every corner by the whole run's selftest rows. The sequencer bench
       checks the codes seen at each strobe, and that a comparator right only at the second
       strobe after a change gives PASS while one wrong only there fails (failures = 0,
       ``signoff sim signoff/flacap.toml sequencer --corner tt``).
   * - R6
     - The window margin was 24 mV, not 48 mV.
     - major
     - VCM = 0.6 VREF, ladder taps centred on VCM, equal input pairs.
     - ``make latch-offset``; ``make selftest-mismatch``.
     - Fixed. Latch offset 3 sigma 7.5 mV against 8 mV (30 samples, tt, schematic).
       ``make selftest-mismatch`` (30 samples, tt, extracted core): PASS in 30 of 30, worst
       step 239.1 mV (doc/selftest_mismatch.md).
   * - S1
     - A repeated self-test could show the previous run's PASS.
     - major
     - A synchronised ST rising edge starts a run and clears PASS and DONE.
     - tests/test_sequencer.py (Icarus, pass-then-fail rerun); sequencer bench
       (tb/sequencer_tb.sv around the channel model).
     - Fixed. The sequencer bench's rerun case (a passing run, then the part's rest offset
       moved to 15 fF and ST raised again without reset: DONE falls, PASS clears, the rerun
       fails) is among its checks; failures = 0 (``signoff sim signoff/flacap.toml sequencer
       --corner tt``).
   * - D1
     - The S&H input caps carried the last sample into the next reset level: an 8.6 mV change
       one sample after a full-scale reversal.
     - major
     - In P1 each Cs is taken off the virtual ground and both plates go to VCM.
     - channel bench: memory_mv after a -60 to +60 fF reversal, a project row (max 0.36 mV,
       every corner).
     - Fixed. Taken both ways after five settled samples since E3 (two since H4): memory met at tt, slow, fast, slow_cap and fast_cap in single runs of the channel bench on the extracted core (0.0005 to 0.0138 mV before the bias change of entry 68; 0.042 mV at slow after it, `signoff sim signoff/flacap.toml channel --corner slow`).
   * - C1
     - The EX and EXB edges did not cross together, so each PEX edge put a ~130 mV
       common-mode spike on the sense nodes at tt.
     - minor
     - Equal path depth and balanced rising and falling break-before-make outputs.
     - channel bench: cm_edge_peak_mv and edge_vds_min_mv (the input pair's lowest Vds
       through every PEX edge); loops bench: ota_vdsat_mv.
     - Fixed. On the extracted core the spike is 20 to 29 mV at the five corners; at slow the
       input pair's Vds stays at 274 mV or more through the edges against a Vdsat of 92 mV.
   * - C2
     - The wake-up figure could count a sample that a later one leaves the band after.
     - minor
     - Count from the sample after the last one outside 0.36 mV of the settled value.
     - wakeup bench.
     - Fixed. 14.9 us at tt.
   * - C3
     - The transients started from an operating point that ngspice reached only through its
       fallback, so latches and switched-capacitor nodes started from arbitrary values.
     - minor
     - Every bench source ramps from 0 V with PD high and the transients use uic, so they
       start from the unpowered part, every node at 0 V. The sequencer's registers are
       unknown until the clock's rise in the ramp resets them.
     - run logs of the channel, offset, wakeup and selftest benches.
     - Fixed. No gmin or fallback note in those logs at tt.
   * - C4
     - The loops bench rebuilt the CA and the S&H by hand and could drift from the circuits.
     - minor
     - The OTA gates and sink gates are ports of their own, joined one level up, so the
       loops open at ports of the real ca, sh and ca_core; one injection a run.
     - loops bench (five differential and five common-mode loops); core bench.
     - Fixed. loops bench (extracted core): worst differential margin 64.5 deg at slow, 67.1
       at tt, 65.7 at fast; worst CM 87.5 deg. core bench: 91.0 deg worst.
   * - C5
     - The CA autozero loop (beta 1) had 30 deg at slow once the 3 pF load became permanent,
       and 57 deg at a crossing on the extracted core.
     - major
     - A 15 kohm rppd in series with each load cap, shorted by a switch in P2 so that its
       noise stays out of the sample; autozero switches wide enough that their pole sits
       above the crossover.
     - loops bench: pm_autozero_deg; noise bench.
     - Fixed. 64.5 deg at slow, 63.1 deg at ss 1.08 V -40 C res/cap bcs (doc/crossings.md).
   * - C6
     - CI took 2239 s on 8 cores alone, above the 30-minute aim.
     - minor
     - Transients from the unpowered part, fewer saved nodes.
     - the CI run time, printed at its end.
     - Superseded by E14.
   * - C7
     - Transients stopped with "timestep too small" at clkgen's ramp detectors: at the slow
       corner a stage on a slow ramp has both sides off, and a floating node crosses VDD.
     - major
     - One PMOS-heavy inverter of single devices with 20 fF on its output, and a 10 ns
       maximum step on the transients. After RS was widened (E1) the stops came back at the RS
       detector's trip and in the supply ramp. Their cause: a Newton step of the kit's MOS model,
       which limits none, reached a bias far outside the supplies and left a NaN. Fix: 1 fF from
       every node to ground (ngspice's cshunt), and the bench stand-in of the sequencer in reset
       without the tie-low cell whose nodes floated in the ramp (doc/failures.md, entry 69).
     - every transient bench at every corner; mismatch runs of the offset deck at ff, 1.32 V,
       -40 C and at ss, 1.08 V, -40 C (30 each).
     - Fixed in the design: the NAND2s and the NOR2 on the self-timed edges take their late input on the device next to the output (doc/failures.md, entry 70); the runs that stopped in the clean-clone run of commit 69a5f4a (the 30 offset samples at tt, the channel and the wake-up at slow) complete in single runs. The whole run's result is in the README.
   * - C8
     - On the extracted core each unit's top-plate metal added 0.37 fF, 5.5 fF on Cf: 5.85
       mV/fF at tt.
     - major
     - Units rise to TopMetal2 through their own vias, drawn at 2.50 um so each is 10 fF.
     - channel bench on the extracted core; ``signoff run signoff/core.toml``.
     - Fixed. The 0.31 fF Ccc imbalance that the column pattern left (1.9 mV at dC = 0) is
       removed by the redrawn core (E13).
   * - C9
     - At the slow corners the S&H's reset in RS does not settle, so the held sample keeps a
       trace of the one before.
     - minor
     - RS 1.0 to 2.0 us with the S&H's switches resized and in bottom-plate order (E1, E5, E6).
     - channel bench: memory_mv.
     - Fixed by E1: memory 0.042 mV at slow (channel bench, extracted core, one run after the bias change); the whole run's figures are incomplete, see C7.
   * - E1
     - Memory was worse where the RC ramp that times RS is fast but the S&H's switches are slow
       (ss, 1.08 V, -40 C with res and cap at bcs) than at slow_cap, because Cfb's reset through
       the RS gate at VCM settles with about 0.18 us and RS was 0.54 to 0.97 us.
     - major
     - RS is 1.0 to 2.0 us over the five corners and the crossings, and every S&H switch is
       wider (E6). The project's reset_window row follows the new window.
     - clock bench: rs_width_us (reset_window, 1.0 to 2.0 us), rs_pex_gap_ns; channel bench:
       memory_mv at the five corners and, in ``make crossings``, at the five crossings.
     - Fixed in the design: RS 1.04 to 1.88 us over the corners and crossings (clock bench); memory at ss_cold_rc_bcs 0.031 mV (channel bench at that crossing, commit ce97043). The whole run's check is incomplete, see C7.
   * - E2
     - The settling figure was judged against the output 20 ns before the end of the same P2,
       so an error lasting to the end of P2 (memory) could not show.
     - major
     - Settling is judged in the first sample after a full-scale reversal, in each direction,
       against a later sample at the same input at the same point of its period.
     - channel bench: settling_us (CA output and S&H output, both directions).
     - Fixed in the bench: settling 1.15 us at slow (channel bench, one run on the extracted core after the bias change).
   * - E3
     - memory_mv was one reversal taken in the wake-up tail, so the wake-up's residue added to
       it.
     - major
     - Both directions, each after five samples at the previous value (two since H4), at Cp = 1 pF; the worse
       is printed as memory_mv.
     - channel bench: memory_up_mv, memory_down_mv, memory_mv (own row, every corner).
     - Fixed in the bench: memory_up_mv and memory_down_mv printed, memory_mv the worse (channel bench).
   * - E4
     - The loops bench printed nothing for a loop whose measure failed (for example positive
       feedback), so the stability rows were judged on the others.
     - major
     - Each loop prints its margin or -180 deg with a note, and the bench prints the count of
       measured and unmeasured loops.
     - loops bench: pm_deg, pm_cm_deg, loops_unmeasured (own row loops_measured, max 0).
     - Fixed: loops_unmeasured 0 and every loop's margin printed (loops bench at slow, `signoff sim signoff/flacap.toml loops --corner slow`: 5 loops, 65.7 to 99.4 deg).
   * - E5
     - The S&H opened its input switch before the switch that joins Cs to the virtual ground,
       so the input switch's signal-dependent charge landed on Cfb.
     - major
     - Bottom-plate order: the virtual-ground switches are on P2E (close late, open first) and
       the input switches on P2.
     - clock bench: the P2E and P2 edges; channel bench: hold_step_mv.
     - Fixed: P2E opens before P2 at every corner and crossing (clock bench, p2e_lead_ns 1.8 to 3.7 ns at the crossings, commit ce97043).
   * - E6
     - The S&H's switch comments gave ~3 kohm where the devices reach hundreds of kohm at ss,
       1.08 V, -40 C.
     - minor
     - Every S&H switch sized for VCM at that corner, its on-resistance there stated beside it.
     - an operating-point run of each gate at ss, 1.08 V, -40 C (doc/design.md, the S&H).
     - Fixed: 17.8 kohm (input), 20.8 kohm (virtual ground, RS) and 167 kohm (emptying) at VCM at ss, 1.08 V, -40 C, stated beside each device in spice/sh.spice.
   * - E7
     - The model took its offset, settling time constant, PEX delay and WAKE periods from the
       channel run whose slope it is held to.
     - major
     - Each comes from a block run of its own at the same corner; the channel run gives the
       compared slope and nothing else.
     - model bench (scripts/model_bench.py): model_agreement at tt, slow and fast.
     - Fixed: model_agreement -0.006, -0.018 and +0.007 % at tt, slow and fast (model bench, commit 530be3e); the clean-clone run of commit d114e12 could not run the model bench (KLU and the noise analysis, entry 69).
   * - E8
     - CT_FF was typed in, flacap_model_top passed no parameters to flacap_model, and the noise
       bench typed in (Cs + Cfb + Cin)/Cfb.
     - major
     - Ct and the S&H's Cin are measured, every parameter is forwarded through
       flacap_model_top, and the factor is computed from measured capacitances. The model also
       carries the sensor's rest capacitance.
     - model bench; tests/test_model_bench.py; ``make rest-capacitance``.
     - Fixed: Ct, Cin and the S&H's factor measured (noise bench: factor 2.16, 0.720 mV at tt, commit f2c7e49); ``make rest-capacitance``: 450 fF +2.12 %, 550 fF -2.04 % (model beside the transistors).
   * - E9
     - evaluate() had no test, so a dropped x100 or a swapped Cs/Cfb passed every test.
     - major
     - Known-answer tests on synthetic logs with unequal Cs and Cfb and both signs of the
       error, and nonlinearity bows of both signs.
     - tests/test_model_bench.py.
     - Fixed: the known-answer tests pass in ``make test`` (pytest, 135 tests at commit 530be3e).
   * - E10
     - The datasheet gave corner spreads without the specification's limits, left out the
       interface, and had the reset and power-down statements wrong or repeated.
     - major
     - A limit column beside each figure, an interface table (output valid window, ST and
       RST_N pulse widths, VREF and VCM load, logic levels), the self-test procedure corrected,
       the power-down current stated once.
     - tests/test_datasheet_table.py; ``make datasheet``.
     - Fixed: doc/datasheet.md gives the limit column, the interface table and the corrected self-test procedure.
   * - E11
     - The reset test did not count a shortfall of runs, its unknown-ST case passed only
       because X reads as false, and the model bench's test skipped when Icarus was missing.
     - minor
     - The reset test counts and checks each run, the unknown-ST case is checked on its
       outputs, and a missing Icarus fails the test.
     - sequencer bench (tb/sequencer_reset_tb.sv); tests/test_model_bench.py.
     - Fixed: the reset test counts its runs and fails on a shortfall or an unknown output; tests/test_model_bench.py fails without Icarus.
   * - E12
     - flow/routes.tcl counted only nets with no wire, so a net routed to some of its pins
       passed.
     - minor
     - Nets with any unconnected pin are counted.
     - flow bench: route_violations; tests/test_flow_figures.py.
     - Fixed: route_violations counts nets with any unconnected pin (flow bench).
   * - E13
     - The input pair sat about 300 um from the array, SP and SN ran outside the drawn core,
       the trunks were in alphabetical order with no shields, ten array sites had no MIM, and
       the array left a 0.31 fF Ccc imbalance (1.9 mV at dC = 0).
     - major
     - The core redrawn: the input pair against the array, SP and SN inside it as a matched
       pair between VSS shields, tracks grouped by function with shields, dummy units in the
       empty sites, and a half-turn array.
     - ``signoff run signoff/core.toml`` (DRC, LVS, core_stability, fault cf_unit_on_exb);
       offset bench once without mismatch at tt.
     - Fixed: ``signoff run signoff/core.toml`` SIGNOFF PASS in the clean-clone run of commit d114e12 (DRC 0, LVS match, core_stability, the fault caught), 45,949 um2, 1998 fF of wiring; -0.05 mV at dC = 0 (offset bench without mismatch at tt, commit 3d06ce0).
   * - E14
     - CI took 11,700 CPU-seconds, about 100 of a 2-core machine's 120 minutes, with the
       modulator still to come.
     - major
     - Benches that hold RST_N low replace the sequencer's co-simulation by its kit output
       buffers with their inputs on VSS; the offset bench reads its sample early in the hold; the wake-up
       bench powers down for 20 us instead of 50; the self-test ends at 91 us. .ci/run prints
       each bench's CPU-seconds and the whole run's.
     - .ci/run (scripts/cpu_report.py, tests/test_cpu_report.py).
     - Not met: see ci_time in signoff/pending; the clean-clone run of commit d114e12 took 2340 s on 8 cores and 11,306 CPU-seconds of user time.
   * - H1
     - With the outputs at 0.36 and 0.72 V, at 1.08 V and 85 C, the OTA's PMOS output cascode
       sits in triode (0.128 V against a Vdsat of 0.146 V at ff), and no row runs 1.08 V at
       85 C.
     - major
     - The headroom bench holds the outputs at the swing limits both ways round and reads each
       output-branch device's Vds - Vdsat; the row ota_headroom holds the least at 20 mV at
       every corner, at 1.08 and 1.32 V and -40 and 85 C. No resize that meets it was found:
       bias-only changes leave the PMOS side short and the NMOS cascode's source is set by the
       boost device's Vgs (doc/failures.md, entry 72).
     - headroom bench, row ota_headroom.
     - Open: ota_headroom not met, -29.3 mV at fast, 1.08 V, 85 C (-22.4 mV at the NMOS cascode at slow, 1.32 V, -40 C), 14 of 20 combinations below 20 mV (headroom bench, schematic, the whole run of commit 1e7b0aa); in signoff/pending.
   * - H2
     - The bottom-plate order, the P1 to P2 gap and the strobe's lead were printed by the clock
       bench but held by no row.
     - major
     - Rows p2e_order, p1_p2_order and pstb_order at every corner, each from the end of the
       first edge (10 % of VDD falling, 90 % rising) to the start of the next.
     - clock bench at every corner; ``make -j2 crossings CROSS_BENCHES=clock``
       (doc/crossings.md).
     - Fixed: p2e_order 2.52 to 2.71 ns, p1_p2_order 7.60 to 8.66 ns and pstb_order 14.47 to 15.80 ns at the five corners (clock bench, schematic, the whole run of commit 1e7b0aa); at the five crossings at least 1.80, 5.58 and 10.52 ns (commit abd8c92, doc/crossings.md).
   * - H3
     - The offset row and the channel's -30 fF point were judged on samples taken while WAKE
       was high.
     - major
     - The offset, channel and self-test benches run the wake count out with two 0.1 us CLK
       pulses after the bias has started, and judge no sample unless WAKE is low.
     - offset bench (offset, input_headroom); channel bench.
     - Fixed: offset 3 sigma -1.677 to +1.532 fF from samples judged with WAKE low; input_headroom 287 to 306 mV at tt, slow and fast (offset bench, extracted core, the whole run of commit 1e7b0aa), and the fault ccc_on_ex caught by it in the same run.
   * - H4
     - The channel bench judged each reversal after five samples at the old value, in a
       185 us run.
     - minor
     - Each reversal follows two samples at the old value and is judged against the sample two
       periods later, both ways, in 135 us.
     - channel bench, row memory.
     - Fixed: memory 0.012 to 0.039 mV at the five corners in 135 us (channel bench, extracted core, the whole run of commit 1e7b0aa).
   * - H5
     - The whole CI took about 245 offset-sample units of CPU time, past a 2-core machine's
       120 minutes.
     - major
     - The channel bench cut to 135 us, the self-test to 71 us, the planted fault ccc_on_ex
       moved to the offset bench (row input_headroom), and the bench supply ramp's breakpoints. Relaxed tolerances and KLU were measured and not kept (doc/failures.md, entries 73 and 77).
     - .ci/run (scripts/cpu_report.py).
     - Not met: the whole run of commit 1e7b0aa took 1900 s on 8 cores and 13,123 CPU-seconds of benches, 263 units at 49.9 CPU-seconds a unit; ci_time stays in signoff/pending (doc/failures.md, entry 78).
   * - H6
     - The transients stopped at reltol 1e-3: in the supply ramp and at the RS and P2E trips.
     - major
     - The bench supply ramp has a breakpoint every 1 % of its rise between 0.2 and 0.7 of
       VDD, which ends the stops in the ramp. The stops at the self-timed edges are Newton
       steps of the kit's MOS model; no change of the circuit ended them, so the benches keep
       reltol 1e-4 at a 10 ns step (doc/failures.md, entry 73).
     - offset bench, 30 samples at tt, with reltol 1e-3 by hand.
     - Partly fixed: the supply ramp no longer stops any of the 30 offset samples at reltol 1e-3 (by hand, schematic blocks with the extracted core); 5 of 30 still stop at the self-timed edges at reltol 1e-3, so CI keeps reltol 1e-4, at which no transient of the whole run of commit 1e7b0aa stopped.
   * - H7
     - The README's results and the datasheet's characteristics were from an old run.
     - minor
     - Both are generated by scripts/datasheet_table.py (``make datasheet RUN=...``) from the
       values of one whole run.
     - tests/test_datasheet_table.py; ``make datasheet``.
     - Fixed: the README's results table and the datasheet's characteristics are from the whole run of commit 1e7b0aa.
   * - H8
     - signoff's table says "met on the schematic" for rows whose decks simulate the extracted
       core.
     - minor
     - A 'tool:' row in signoff/pending says so; the README and the datasheet give each row's
       view.
     - signoff/pending (row_view).
     - Open in signoff/pending as a 'tool:' row; the view is given by the README and the
       datasheet.
   * - H9
     - At ff_low_vdd the WAKE count came one period early.
     - minor
     - None in the circuit: the master latch's node is held by its feedback gate, and the flip
       came from one Newton iterate that drove the counter's clock to -4.9 V at reltol 1e-3 and
       3e-4. The benches keep reltol 1e-4.
     - clock bench at the five crossings (doc/crossings.md).
     - Fixed at the tolerance CI uses: wake_us 19.01 to 19.02 us at the five crossings (clock
       bench, schematic, commit abd8c92) and at the five corners (the whole run of commit
       1e7b0aa).
   * - H10
     - ``make channel`` failed on a fresh clone: the core's GDS was not built.
     - major
     - Every target that simulates the core builds its GDS first.
     - tests/test_makefile.py (each target's dry run on a fresh copy).
     - Fixed: tests/test_makefile.py passed in make test of the whole run of commit 1e7b0aa.
   * - D1
     - The datasheet gave 14.9 us wake-up for any phase of PD, no reset at power-up, and the
       model's nonlinearity as the part's.
     - minor
     - The datasheet and README state each condition.
     - None (documents).
     - Fixed in the documents.
