# Flacap: the project's review table

Findings against the plan (the design review of the architecture, findings R1 to R6, and the
second review's cases, S1 on) with the test or run that shows each fixed and its status. A
status says what was run; "open" means the run that shows it is not built or not met yet, and
the item stands in signoff/pending.

| id | finding (short) | fix in the design | run that shows it | status |
|---|---|---|---|---|
| R1 | The mass drive's common-mode charge (450 fC per input) lifts both inputs 0.27 V; gain 29 % low and Cp-dependent | EXB drives Ccc = 500 fF cap_cmim on each input (spice/drv.spice, spice/ca_core.spice); planted fault ccc_on_ex undoes it | channel bench: cm_excursion_mv, sensitivity_cp2_mv_ff and cp_shift_pct (Cp 1 pF and 2 pF); fault ccc_on_ex fails spec:channel_tt | fixed at every corner (schematic; the whole `signoff run` that `make test` runs, channel bench): input common-mode shift 0.2-1.2 mV during transfer at nominal caps (19 mV at the cap corners, where Ccc moves against the bench sensor; a ~100-130 mV spike at the PEX edge itself dies within 0.5 us); sensitivity moves -0.07 % (tt) to -0.11 % (slow) with Cp at 2 pF instead of 1 pF. With the fault applied (a copy of the tree, `signoff sim signoff/flacap.toml channel --corner tt`) the error is 46.6 % FS, the sensitivity 3.24 mV/fF and the shift 392 mV; the same run's faults check catches it |
| R2 | Autozero noise reaches the output times C_tot/Cf; Cf reset kT/C left out | ~3 pF per side on the OTA outputs in P1 only (spice/ca.spice); four-term budget | noise bench prints each term and the total, an estimate from .noise | open: noise bench at tt (estimate from .noise, schematic, `signoff sim signoff/flacap.toml noise --corner tt`): transfer 0.73, autozero 1.26, Cf reset 0.26, S&H 0.39, total 1.53 mV against 1.2. The noise cap is in place, but the autozero term is mostly the sense node's own kT/C times C_tot/Cf (~0.9 mV), which the four-term budget left out (docs/failures.md, entry 24); in signoff/pending |
| R3 | Wake-up: CM loops had no target after power-down; ca_core had no clock ports | WAKE (two CLK periods after PD falls, spice/clkgen.spice) connects each CMFB sense cap across VCM and its reference (spice/cmfb.spice); ca_core and sh get P1, P2, WAKE | wakeup bench (clock running in power-down) and `make wakeup-clock-stopped` | fixed at every corner with the clock running (schematic, wakeup bench in the whole `signoff run`): first sample within 0.36 mV 14.9-24.9 us after PD falls, 0.002-1.28 uA in power-down; the clock stopped in power-down (`make wakeup-clock-stopped`, tt, schematic): also 24.9 us, 0.047 uA |
| R4 | The comparator strobe raced the end of hold; dynamic latches hold a decision only while strobed | clkgen orders CLK fall, PSTB, >= 10 ns, P1E/P1 fall, >= 5 ns, P2; NAND SR latch behind each dynamic latch (spice/latch.spice); sequencer reads at the next CLK rise | selftest bench prints sh_change_mv (S&H output change from PSTB to the end of hold) | met at every corner (schematic, selftest bench in the whole `signoff run`): S&H output change from PSTB to the end of hold 0.76-0.98 mV (< 1 mV); SR latches behind both dynamic latches |
| R5 | Changing the injection on a clock edge spoiled the sample read | INJ, SWAP, STEN pass latches transparent only in P1 (spice/drv.spice, spice/wcomp.spice); sequencer reads the second strobe after a change (rtl/sequencer.sv) | selftest bench: both steps and PASS | met at every corner (schematic, selftest bench in the whole `signoff run`): both steps 239.45-239.58 mV, PASS latched at all five corners |
| R6 | Window margin was 24 mV, not 48 mV | VCM = 0.6 VREF; 75-unit rppd ladder, taps 33/37/53/57 centred on VCM; equal input pairs (spice/wcomp.spice, spice/latch.spice) | `make selftest-mismatch` (30 samples, PASS count) and a wcomp latch-offset mismatch run | partly shown: taps and equal pairs in place, thresholds 191.8 and 287.7 mV at tt (wcomp block bench while designing); latch offset over 30 fixed-seed mismatch samples at tt (schematic, `make latch-offset`, benches/latch_offset.sp): mean 0.50 mV, sigma 2.50 mV, 3 sigma 7.50 mV against 8 mV (|mean| + 3 sigma 8.0 mV, the mean being the ramp's step); `make selftest-mismatch` not run yet: in signoff/pending |
| S1 | A repeated self-test could show the previous run's PASS: "latches PASS" did not say what ST does to PASS and DONE | a synchronised rising edge of ST starts one run and clears PASS and DONE, which stay until the next start or RST_N; a tester waits for DONE low, then high (rtl/sequencer.sv) | tests/test_sequencer.py: a pass-then-fail rerun in Icarus | fixed: rtl/sequencer.sv clears PASS and DONE at a synchronised ST rising edge; tests/test_sequencer.py passes (6 checks in Icarus). The sequencer's own self-checking bench, not built yet, is to carry the same rerun (signoff/pending) |

## Observations from the first cut (design review of the blocks, not yet acted on)

Read from the block benches while the blocks were designed (schematic, tt unless named); each is
a place to look at when the corners are closed, none fails a row today.
- S&H OTA in hold at +180 mV held: tail device margin (Vds - Vdsat) 33 mV, low-side NMOS
  cascode 0.10 V; at the full +/-360 mV differential the cascode margin extrapolates to ~10 mV.
- CA OTA at slow: PMOS current sources have 60 mV of margin; the output floor (sink drain plus
  the cascode's Vdsat) is ~0.375 V, 15 mV above the lowest output of the swing.
- Output common mode sits 7 mV (CA) and 4 mV (S&H) below VCM, set by the sinks' current balance;
  the window comparator's taps are centred on VCM, so its thresholds move by an estimated 2-3 mV.
- The CM loop of the CA in autozero reads -5 dB at 10 Hz in the loops bench and crosses 0 dB
  again near 1.6 MHz; its margin is printed (>= 98 deg) but the shape wants a closer look.
- benches/loops.sp builds the CA and the S&H again from their leaf cells (ota, cmfb, switches,
  cap groups) to open the loops, so it must be kept in step with spice/ca*.spice and spice/sh.spice
  by hand.
