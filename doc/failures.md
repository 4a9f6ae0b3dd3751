# Flacap: design failures met, their causes and fixes

Each entry: what failed, its cause, its fix. Figures are from the schematic at the corner
named, each from the bench given (`signoff sim signoff/flacap.toml BENCH --corner C`, or a
block bench kept outside the repository while the block was designed, named as such).

## Charge amplifier OTA (spice/ota.spice)
1. Too little gain: a plain folded cascode gave 64.6 dB at tt (block bench). Cause: NMOS
   gm/gds on this kit is only ~30. Fix: input cascodes (gate VBNC) and regulated (gain-boosted)
   NMOS cascodes: 79.9 dB at tt, 77.7 dB at slow (loops bench).
2. Sink-drain voltage spread over corners: the first boost amplifier, a PMOS-follower level
   shift, put the sink drain at 0.095 V (slow) to 0.31 V (fast). Cause: the follower's Vsg and the
   boost Vgs tracked the corners differently. Fix: a common-source boost device with L = 4 um:
   0.19-0.28 V.
3. The boost loop oscillated: the CA output rang 72 mV pk-pk at tt and oscillated at fast
   (block bench). Cause: the pole at the sink drain sat at the boost loop's unity gain. Fix:
   200 fF cap_cmim on each boosted cascode gate: stable at tt, slow and fast.

## Bias (spice/bias.spice)
4. Start-up leaked into the running bias: the start-up node sat at 0.53 V with the injector
   conducting. Cause: the pull-up (0.5/10) beat the pull-down. Fix: pull-up 0.15/20, pull-down
   4/0.5: the node sits at 9 mV and the injector is off (Vgs = -0.245 V).

## Clock generator and drivers (spice/clkgen.spice, spice/drv.spice)
5. WAKE fell 0.6 ns after PD was released instead of two periods later. Cause: the counter
   flip-flop's master reset went through a NOR that made it hold a 1. Fix: the master resets
   through a NAND on RB and holds 0.
6. The TP/TN drivers drew 300 uA from VREF with TP stuck at 0.08 V. Cause: one inversion per
   gate path in the small break-before-make driver, so both output devices were on. Fix:
   two-inverter gate buffers as in the large driver.
7. TP read 0.18 V and drew 200 uA from VDD. Cause: internal nets tp/tn were the ports TP/TN
   (SPICE ignores case), so a logic NAND fought the output. Fix: renamed tpi/tni.

## Window comparator (spice/latch.spice, spice/wcomp.spice)
8. Latch hysteresis of 6.8 mV. Cause: the SR NAND inputs sat directly on x/y and loaded them
   with a state-dependent Miller capacitance. Fix: two inverters between x/y and the NANDs.
9. Latch offset sigma 3.8 mV (2u x 0.5u devices), then 3.0 mV (5u x 1u). Cause: the
   integration gain is only ~1.5 at Vov ~0.33 V, so the latch devices add much of the offset.
   Fix: inputs 16u x 2u, latch NMOS 8u x 1u: sigma 2.5 mV over 30 fixed-seed samples at tt
   (3 sigma 7.5 mV against the 8 mV budget; block bench).
10. Q glitched during a decision. Cause: with 4u x 1u latch PMOS both x and y dropped to ~0.4 V,
    below the buffer threshold. Fix: latch PMOS 8u x 0.5u.
11. LO read 0 at 240 mV. Cause: kickback on the ladder taps, which did not recover within the
    decision. Fix: 0.5 pF and a high-resistance feed on every latch gate.
12. Thresholds still low by more than 12 mV. Cause: one signal node shared by both latches took
    both latches' kicks. Fix: a separate signal node per latch.
13. Wrong input to the LO latch. Cause: a net-name clash (an internal NAND node was also `sn`).
    Fix: renamed `nst`.
14. The S&H output moved 2.07 mV from PSTB to the end of hold with a 50 kohm feed. Cause: the
    latch kick charge reached the S&H output. Fix: 200 kohm feed: 0.87 mV (block bench, tt).
15. The channel drew 58.7 uA in power-down (wakeup bench, tt; a bench with a separate supply per
    block put all of it in wcomp). Cause: the NAND SR latches behind the dynamic latches had no
    reset, so they came out of the operating point at their metastable point (Q = QB = 0.585 V)
    and stayed there with no strobe. Fix: RSTB on each latch (a NAND3 on QB), driven by the
    latched STEN: LO = HI = 0 whenever the self-test is off; wcomp then draws 1.5 nA at tt.

## Sample-and-hold (spice/sh.spice)
16. The hold loop had 31 deg of phase margin at slow (62 deg at tt), against 60 (loops bench with
    its S&H hold copy). Cause: with only the next stage's 2 pF the loop (beta ~0.9) crossed near
    the OTA's boost doublet (45 MHz at tt). Fix: 5 pF cap_cmim on each output: 62 deg at slow
    (3 pF gave 54 deg).

## Benches
17. loops: with `set units=degrees`, cph already returned degrees, so the extra factor printed
    wrong margins. Fix: the setting was removed.
18. The first channel deck ran for 18 minutes. Cause: `.tran 2n 105u` sets the largest step to
    2 ns, so ngspice took ~50 000 steps where the clock edges need far fewer. Fix: a 50 ns
    largest step between edges and a shorter timeline: 85 us in ~5 minutes at tt.
19. The offset deck with reltol = 1e-3 stopped with "timestep too small" at the first PEX edge
    in 3 of 30 mismatch samples. Fix: the project's reltol = 1e-4 for every deck.
20. The self-test deck's sequencer never started. Cause: RST_N was low from time zero and rose
    before the first CLK edge, so the RTL's reset (on an event: negedge RST_N or posedge CLK)
    never ran and its registers stayed unknown. Fix: the bench pulses RST_N low after time
    zero, as a tester resets the part.
22. The first whole `signoff run` stopped the channel at slow ("timestep too small" at the first
    CLK fall, trouble in an rppd of the wcomp ladder), failed the operating point of the channel
    at slow_cap and of 2 of 30 offset samples, and the self-test at slow_cap. Cause: the idle
    ladder's rppd (r3_cmc) internal nodes, with no current through the string, left the matrix
    singular ("singular matrix: check nodes ...xr19.nr1#i2 and ...l47"). Fix: rshunt = 1e12 in
    the project's ngspice options (1 pA per volt from each node to ground): the 30 offset
    samples then all converge (a short operating-point deck, `signoff sim` with 30 samples).
    The ladder's switch also moved from the bottom to the top (a PMOS from VREF), so the idle
    ladder rests at VSS rather than floating at VREF; that alone did not cure the samples.
23. The self-test's pass figure printed 1.2 instead of 1. Cause: in an ngspice control block
    `let pass = vpass > 0.6` redirects output to a file named 0.6. Fix: the `gt` operator (and
    `lt` in the wake-up deck's loop).
21. The noise deck's operating points railed the outputs (1.48 V) and floated the S&H inputs.
    Cause: the switched-capacitor CMFB control nodes and the floating sense nodes have no DC
    path. Fix: those nodes are ports for benches, held by noiseless 10 Mohm elements at the
    levels the switched circuit keeps (see benches/noise.sp); with rshunt (entry 22) every phase's
    operating point then converges directly, output and sense-node common mode at 0.533 V.

## Noise (benches/noise.sp; the row stays open in signoff/pending)
24. Attempt 1: 1.53 mV rms at tt against 1.2 (estimate from .noise): transfer 0.73, autozero
    1.26, Cf reset 0.26, S&H 0.39 mV. Attempt 2: the P1 noise cap doubled to 6 pF per side
    (`signoff sim signoff/flacap.toml noise --corner tt` with the cap changed): autozero 1.20,
    total 1.48 mV; not kept, the area buys 0.05 mV. Cause: the autozero term is not set by the
    output load as the plan's budget assumed: the charge frozen on each sense node when P1E opens
    has the node's own kT/C, sqrt(kT C_tot), which reaches the output as sqrt(2 kT C_tot)/Cf =
    0.91 mV differential for C_tot = 2.25 pF and Cf = 150 fF, whatever the OTA. With that floor the
    other terms (an OTA transfer term of 0.73 mV, twice its budget) would have to fall below ~0.7
    mV together; the next attempt is the OTA's noise (its PMOS sources carry as much gm as the
    input pair).

## Core layout (layout/ca_core.tcl)
25. `magic::gencell` placed no instance in batch mode ("Couldn't find a cell use named mn1").
    Cause: its `pushstack` needs a window, which `magic -dnull` has not. Fix: each device is drawn
    by the kit's `sg13g2::*_draw` procedure inside a cell of the script's own and placed with
    `getcell`.
26. LVS refused the trial cell: "port B/C1/C2 has no label on a drawn shape of the top cell".
    Cause: the labels sat on shapes inside the device subcells. Fix: a small shape of the same
    layer is painted in the top cell under each label.
27. DRC V1.c, V1.c1 and M2.d on the gate via pad, then M1.d (34 hits) on the lower gate row of
    the 0.13 um devices (0.08 um2 against 0.09). Cause: pads the size of the via. Fix: Metal1
    pad 0.30 x 0.22 um and Metal2 pad 0.38 x 0.38 um around a 0.2 um Via1 region.
28. DRC TV1.d and TM1.a (3 each) at the dummy ring's tie, and M4.d on short Metal4 pieces.
    Cause: the TopMetal1 tab stopped at the TopVia1's centre; 0.3 um landing pads and short
    tracks under 0.144 um2. Fix: the tab runs 0.82 um past the via; 0.4 um pads and tracks of at
    least 0.8 um.
29. LVS failed on the schematic's estimated wire loads ("ideal elements"). Cause: a drawn cell's
    schematic may hold only devices. Fix: the cw_ loads left spice/ca_core.spice, spice/ota.spice
    and spice/cmfb.spice; the extracted core carries its real wiring.
30. The layout fault first read "EXB and FBP shorted" instead of a size mismatch. Cause: `load`
    reopened a ca_core.mag left by an earlier build, and the script painted over it. Fix: the
    script deletes each cell's .mag before it creates the cell.
31. Extracted wiring read 3602 fF. Cause: every channel trunk started at x = 0, and the array's
    bottom-plate tracks ran the whole width with FBP beside FBN (209 fF of coupling). Fix: trunks
    span only their pins and the tracks are ordered so that FBP and FBN never run side by side:
    1661 fF, 1845 fF after the matched pairs were split A B B A (`signoff run signoff/core.toml`).

## Correlated double sampler and its loads (spice/sh.spice, spice/ca.spice)
32. Noise, attempt 3 of 3 (correlated double sampler): the sense node's kT/C, the autozero noise
    and the Cf reset noise now sit in the reset level that the S&H subtracts. With the 3 pF
    loads direct on CAP/CAN the estimate was 0.81 mV rms at tt (noise bench, schematic).
33. With the 3 pF loads direct on CAP/CAN the CA autozero loop (beta 1) had 59.4 deg at tt and
    29.7 deg at slow (loops bench, now opened at the real ports). Cause: the first cut's loads
    hung behind a P1 switch whose resistance made a zero near the crossover; wired direct, that
    zero was gone. A series rppd brings it back: 24, 39 and 68 deg at slow for about 0.7, 2.8
    and 10 kohm (loops bench at slow, l = 5, 22 and 80 um).
34. The 10 kohm rppd raised the noise estimate to 1.26 mV at tt, because its thermal noise and
    the wider band it leaves reach CAP/CAN in P2 (noise bench, tt). Fix: a switch shorts the
    rppd in P2, so the load is direct while the sample is taken and the zero is there in P1.
35. With a 0.3 kohm bypass switch (8/16 um) the channel transient stopped at 15.63 us at tt
    ("timestep too small", at the first RS fall and PEX rise). Fix: the bypass switch sized as
    the other load switches (2/4 um, ~1.5 kohm).
    The bypass at ~1.5 kohm leaves 1.10 mV at tt (noise bench, schematic).

## Reset-sample phase (spice/clkgen.spice)
36. RS was 1.02 us at slow_cap with a balanced Schmitt detector. Cause: its trip point rose at
    ss cold on top of the rppd's wcs value. Fix: a detector whose PMOS are 20 times its NMOS,
    so the trip follows VDD - |Vtp| and partly cancels the rppd corners, and 3 pF in place of
    4 pF: 0.555 us (fast_cap) to 0.873 us (slow_cap) over the five corners and the five
    crossings (a clock-only deck kept outside the repository while the block was designed).
37. RS fall to PEX rise was 19 ns at ff -40 C. Fix: the second delay stage lengthened to
    7.5 um: 26.9 ns worst.
38. The clock deck stopped with "timestep too small" at p2e0 at tt. Cause: wrong junction areas
    on the new Schmitt devices. Fix: areas per the kit's formula.
39. The channel's output settling read 4.31 us at tt. Cause: the measure, not the circuit: the
    0.4 mV step that the opening switches leave fell after the old window. Fix: the output is
    judged at the end of P2, and the step is printed apart as hold_step_mv (channel bench).
40. P2E rising with P2 let the S&H's virtual ground jump (by ~0.86 of the last held value) when
    RS closed, which would have kicked the CA through Cs and brought back D1's memory. Fix: P2E
    rises 0.15 to 0.22 us after P2 on a second, shorter rppd ramp, and still falls first.

## The first whole run on the correlated double sampler
41. A clean-clone `.ci/run` of commit 8cbd028 stopped several transients with "timestep too
    small". The stops were in the channel bench at slow (5.78 us) and slow_cap (15.86 us), in
    the wakeup bench at slow (55.79 us) and slow_cap (75.86 us), and in the selftest bench at
    tt (45.17 us), slow (45.78 us) and slow_cap (5.82 us). Each stop falls 0.17 to 0.87 us
    after a CLK fall: at P2E's delayed rise, or at RS's fall and PEX's rise, the two slow
    rppd ramps and their detectors in clkgen. The single channel run at tt passed the same
    edges. Cause not found yet; the next step is to look at the detector stages' edge rates
    and at the 10 kohm load rppd, which stopped a channel run at an RS fall without its
    bypass (entry 35). Those rows fail until then.

42. The whole run read stability_cm as -63.6 deg at tt, for the S&H's common-mode loop in hold.
    Cause: the loops bench, not the circuit. The differential and common-mode injections ran
    together, and a 1 V differential injection with a loop gain of 1e4 put tenths of a volt of
    common mode on the outputs through a 1e-4 imbalance. The hold phase also leaves the CMFB
    loop below 0 dB at low frequency (the virtual ground floats with the outputs, so the input
    pair is a second common-mode path), so the first falling crossing sat at 155 Hz, and the
    continuous phase wrapped past 360 deg. Fix: one injection a run, the margin taken as the
    distance of T's wrapped phase from -180 deg at the first and the last falling crossing,
    the worse printed. Hold now reads 81.7 deg differential and 104.6 deg common mode at tt
    (loops bench, schematic, `signoff sim signoff/flacap.toml loops --corner tt`).

43. Entry 41's stops, found. The transients stopped at the trip of clkgen's Schmitt stages on
    the RS and P2E ramps, and once in a long-L delay stage. At the slow corner VDD (1.08 V) is
    about Vtn + |Vtp| at -40 C, so a gate on a slow ramp has both stacks off for a while; its
    output and the PMOS stack's middle node float and the ramp couples them 10 to 150 mV above
    VDD, which flips the Vds of an off PMOS. Newton then failed at every step size ("cause
    unrecorded"). The stops moved from edge to edge with any change of options (itl4, trap,
    reltol, gmin), and ideal resistors in place of the rppd did not remove them. A clkgen
    alone at slow ran through. First fix: 20 fF (cap_cmim) on each Schmitt output and a 10 ns
    maximum step on the transients. It was not enough: the channel still stopped at slow at
    45.2 us, and 10 fF more on each stack's middle node moved the stop to 15.2 us. Fix: the
    Schmitt stage is replaced by one PMOS-heavy inverter of single devices (no stack, no
    feedback) with the 20 fF on its output, and the transients keep the 10 ns maximum step. The
    trip then comes earlier on the ramp, so the RS ramp has 4 pF instead of 3 pF and the P2E
    ramp's rppd is 400 um instead of 300 um: RS is 0.65 to 0.80 us wide and P2E rises 0.17 to
    0.21 us after P2 at the five corners (clock bench). The channel then ran through at all five
    corners (`signoff sim signoff/flacap.toml channel --corner C`).

44. On the extracted core the channel read 5.848 mV/fF and 3.49 % FS at tt (channel bench with
    ca_core listed as an extracted cell). Cause: each unit's TopMetal1 strip ran over the
    bottom plates' margins and added 0.37 fF to every unit: 5.5 fF on Cf and 18 fF on each
    Ccc. Fix: each unit rises to a TopMetal2 strip through its own TopVia2, and the unit is
    drawn at 2.50 um so that it is 10 fF with its own wiring. Extracted Cf with its coupling is
    now 150.05 fF a side, Ccc 500.9 fF; the channel reads 6.009 mV/fF and 0.73 % FS at tt on
    the extracted core (`signoff sim`, channel, tt).

45. On the extracted core the CA's autozero loop read 62.0 deg at slow and 57.2 deg at the
    ss 1.08 V -40 C crossing with res and cap bcs (loops bench), against 60 deg. Cause: the
    extracted wiring adds to the sense nodes, and the autozero switch (about 1.5 kohm) with the
    2.7 pF sense node put a pole near the loop's 40 MHz crossover; the bcs rppd also moves the
    load's zero up. Fix: the autozero switches are twice as wide (their charge lands in the
    reset level, which the S&H subtracts) and the load's rppd is 15 kohm instead of 10 kohm.
    The loop then reads 67.1 deg at tt, 64.5 deg at slow, 65.7 deg at fast and 63.1 deg at that
    crossing (`signoff sim signoff/flacap.toml loops --corner C`, extracted core).

46. The loops bench found no operating point at the fast corner once it included the extracted
    core (gmin and source stepping and the transient fallback all failed). Cause: the high-gain
    loops closed through the bench's DC aids leave Newton's default start too far off. Fix:
    .nodeset puts the signal nodes at VCM and the CMFB nodes near VBN.

47. Memory after a full-scale reversal read 0.40 mV at slow_cap against 0.36 mV (0.27 mV at
    slow; channel bench, extracted core). Cause, from the S&H's nodes in a slow_cap run to
    46 us: at RS's fall the S&H has not finished its reset from the last held value. Its
    switches sit at VCM, where at 1.08 V and -40 C both devices of each transmission gate are
    near threshold: the RS switch with Cs leaves the output settling with a 0.18 us time
    constant (1 mV left at RS's fall), and the P2E input switch leaves Cs's input plate up to
    0.1 mV behind the CA's reset level, which the plate's own kick at P2E disturbed. Both
    residuals scale with the last held sample. Attempts: the Cs emptying switches 4x (0.45 mV
    at slow, no change) and the Cf reset switches 4x (no change); the RS switch 4x settles the
    output (0.07 mV left) but leaves the virtual ground 0.09 mV off and reads +0.58 mV, the
    opposite sign; with the P2 switch 4x as well, +0.50 mV; the P2E switch 2x and 4x, +0.55 and
    +0.54 mV; half the OTA's boost compensation, no change. None is kept. The row stays pending
    at slow_cap (attempts 3 of 3); RS cannot grow much, because its window ends at 1 us and
    slow_cap already reads 0.80 us.


48. The sequencer's flow stopped in the power grid (PDN-0185): the 47 um core is narrower than
    the platform's TopMetal strap pitch (75.6 um, offset 13.6 um). Fix: the flow's own grid,
    flow/pdn.tcl, with Metal1 rails and TopMetal1 straps inside the core.

49. With a TopMetal1/TopMetal2 ring around that core, the route of the clk pin met a Metal3
    spacing violation against the ring's via stack, which detailed routing took 98 s to repair.
    Fix: no ring, the straps inside the core, and a 4 um core margin; routing then takes 10 s
    with no violation.

50. The model bench's capacitance deck, run at 100 kHz, read Cs 2.4 % low at slow, which put
    model_agreement at -2.49 % there. Cause: at 1.08 V and -40 C the S&H switches reach a few
    hundred kohm, so their RC took part of the charge at that frequency. Fix: the capacitances
    are measured at 1 kHz.

51. The model bench's DC gain deck first closed the OTA's loop with 100 Mohm resistors and read
    the gain about 10 % low. Cause: the OTA's output resistance is near 10 Mohm, so the
    resistors loaded it. Fix: bench sources that load no output set the operating point.

52. The whole CI run on a clean clone took 2344 s on 8 cores (commit c95246d), 2328 s (4b340a7) and 2299 s
    (04ac4a7), above the 30-minute aim. Cause: the spec group is bound by CPU. Its runs add
    up to about 13,700 CPU-seconds, mostly transients of the whole channel (30 offset samples of
    140 s, the self-test at five corners of 600 s, the channel bench at five corners of 570 s,
    wake-up 330 s and the model bench 300 s a corner), which is 1715 s on 8 cores before the
    faults group's 500 to 560 s. The transients run at about 6 s for each simulated
    microsecond, because the slow corner's clock edges need the 10 ns maximum step (entry 43),
    and the self-test and wake-up sequences need their 90 us. Tried: transients from the
    unpowered part and fewer saved nodes (review case C6), which the 10 ns step then took back;
    the KLU solver on the offset bench, 265 s a sample against 140 s with the default solver on
    the same loaded machine, so it was not kept. Aiming the Ccc fault at the model bench's row
    (three corners of 300 s in parallel) would save about 250 s of the faults group, which
    still leaves the run above 1800 s. Not fixed: the item stays in signoff/pending.

## The core redrawn (layout/ca_core.tcl)
53. The drawn array left the channel at +1.85 mV with dC = 0 (offset bench once without
    mismatch, tt, extracted core), from a Ccc wiring of 12.11 fF on SP against 12.42 fF on SN.
    Cause: each bottom-plate track ended at its row's last unit of that net, and the column
    pattern mapped P onto P, so the two sides saw different metal. Fix: the N half is the P half
    turned by half a turn, and the tracks run the whole row. Result: +0.009 fF and -0.05 mV.
54. With full-row tracks in every row the extracted wiring read 2691 fF, 166 fF of it between
    TP and FBP. Cause: the TP track lay beside the FBP track in all twelve rows. Fix: the track
    order FBP VSS TP EXB TN VSS FBN, with a pair's tracks drawn only in rows where either of its
    nets has a unit. Result: 1995 fF, TP to FBP 2.1 fF.
55. The half-turn deal by distance alone put the two sides' Cf centroids 11.7 um apart. Cause:
    with this column pattern the P columns next to the centre all lie on one side. Fix: a greedy
    deal that weighs distance from the centre against centroid shift. Result: 0.5 um.

## The model from block runs alone (scripts/model_bench.py, benches/model/)
56. The settling deck's transfer, timed while WAKE was still high, read a time constant of
    109.8 ns against 113.4 ns with WAKE low (tt). Cause: in WAKE's P2 the CMFB sense
    capacitors are off the outputs, so the S&H saw less load. Fix: two short CLK periods run
    the WAKE count out before the transfer.
57. Without the window comparator the settling deck read 105.9 ns against 113.1 ns. Cause: the
    comparator's input is about 7 % of the S&H's settling load. Fix: it stays in the deck.
58. A third short wake period cost 18 CPU-s at tt, because each CLK edge of the whole analog
    path is expensive. Fix: two periods only, and a count above 2 makes the deck print nothing,
    so the bench fails.
59. The planted fault sh_cfb_fifth_unit read "not measured" instead of failing its row. Cause:
    the settling deck accepted a held step only between 0.3 and 0.42 V, and the fault's step is
    288 mV. Fix: the deck asks only for a step above 0.1 V, so that model_sensitivity reads
    4.80 mV/fF under the fault.
60. With CLK low through the supply ramp the model bench's channel run stopped at slow with
    "timestep too small" at 0.31 us (node vdd). Fix: CLK ramps with the supply and falls at
    0.55 us, while PD still holds the P1 state.

## The reset window and the S&H's switches (spice/clkgen.spice, spice/sh.spice)
61. Memory after a full-scale reversal, attempt 4 (met): with RS at 0.54 to 0.97 us the S&H's
    reset left 0.40 mV at slow_cap (entry 47). Fix: the RS ramp's rppd at 780 um (about 410
    kohm into 4 pF) gives RS 1.04 to 1.88 us over the five corners and the crossings (clock
    bench), and the S&H now has bottom-plate order with every switch resized (entry 62). Memory
    then read 0.003 to 0.031 mV at the corners and crossings that completed (channel bench,
    extracted core).
62. The S&H's switch comments gave about 3 kohm, where the devices read 122 to 308 kohm at VCM at
    ss, 1.08 V and -40 C (an operating-point run of each gate with 1 mV across it). Fix: input
    switches 4/8 um (17.8 kohm at VCM), virtual-ground and reset switches 4/4 um (20.8 kohm),
    emptying switches 1/1 um (167 kohm), each figure beside its device. A single 32 um PMOS
    read 10 kohm at 0.72 V where 16 um read 0.8 kohm, so no single device is wider than 16 um.
63. The clock bench counted WAKE wrong at two crossings after 2 um more switch gate on P1: 4.0 us
    at ff_low_vdd and 29 us at ff_hot_rc_wcs against 19.01 us. Cause: a latch node of the
    counter jumped from 0 V to VDD within one time step while its clock was steady, a numerical
    event (with reltol 1e-5, or a 1 ns maximum step, the same deck reads 19.01 us). A 2.6 ns
    master-to-slave delay and a buffer on the counter's clock moved the miscount but did not
    remove it. See entry 66 for the simulator option that was then tried.
64. The channel bench stopped with "timestep too small" (trouble with node vdd) about 10 ns
    before an RS fall: at tt at 46.4, 106.4, 116.4 and 136.4 us in runs that differed in clkgen
    or in the extracted core, at ff_cold at 6.42 us, and in one of 30 mismatch samples of the
    offset bench at 6.43 us. Each stop repeats for the same deck. Squaring the RS detector's
    edge with two inverters before the stacked gates did not cure it. See entry 66.
65. CAP - CAN's reset level carries 0.1 to 0.5 mV of the last samples, which decays by about
    0.65 a period; judged absolutely, CAP - CAN's settling would have read 0.48 mV over the band
    at ss_cold_rc_bcs. The S&H subtracts that level, so the channel bench judges CAP - CAN's
    change from 20 ns before PEX, and the output against its settled sample.

## The CI budget, third attempt (.ci/run, benches/)
66. The stops of entry 64 and the miscount of entry 63 are numerical: tighter tolerances (trtol
    5, vntol 1e-7 or chgtol 1e-15) and a 5 ns maximum step each removed the offset sample's
    stop, at 40 to 80 % more CPU time. A shunt capacitance of 0.1 fF from every node to ground
    (ngspice's cshunt option) removed it at no cost, and moved the offset bench's output at
    dC = 0 by 3.2 uV at tt (0.001 % of full scale). Kept in [spice] options. It did not stop the
    stops of the next clean-clone run (entry 69).
67. The whole CI run needed about 11,700 CPU-seconds, against 8000 (a 2-core machine's 70
    minutes). Measured at tt on the offset bench (25 us): 125 CPU-s with the sequencer's
    co-simulation, 91 s with the sequencer held in reset by a tie-low cell (the held sample the
    same within 0.1 uV), because the co-simulation doubles the timepoints at every CLK edge.
    Kept in every bench that holds RST_N low. Reading the offset in the first sample's hold
    (10.4 us instead of 25 us) agrees within 12 uV over four mismatch samples at tt and halves
    the run. The wake-up bench powers down for 20 us instead of 50 and reads the same 14.9 us.
    Tried and not kept: a 50 ns maximum step (17 % fewer CPU-seconds on the offset bench at tt,
    slow and fast, but a stop at 0.39 us in the supply ramp at slow once clkgen had changed),
    method=trap (stops at slow and fast), trtol 14 and itl4 40 (stops at tt). The channel
    bench grew from 95 to 185 us to judge memory both ways after five settled samples, which
    took back what the rest saved.

## The OTA's output range at 1.08 V and 85 C (spice/bias.spice)
68. At the crossings ss_hot and ff_low_vdd (1.08 V, 85 C) a held sample drifted over several
    samples after a full-scale step: memory 1.21 and 1.35 mV against 0.36 mV, and the output
    never settled within 0.36 mV (channel bench, extracted core, `make crossings`). Cause: with
    the outputs at 0.36 and 0.72 V, the OTA's PMOS output cascode had a Vds of 0.073 V against
    its Vdsat of 0.156 V at ss, 1.08 V, 85 C (0.052 against 0.156 V at ff), in triode, while its
    source took 0.30 V against a Vdsat of 0.17 V. VBPC's triode top device (1.5/4 um) dropped
    0.18 V at ss, 1.08 V, -40 C and 0.30 V at 85 C, much more than the source needs when hot.
    Figures from an operating-point run of the OTA and bias alone with the outputs held at
    0.36 and 0.72 V. Fix: that device at L = 2 um. The source's Vds is then 0.12 V at slow to
    0.26 V at fast, 14 to 85 mV above its Vdsat, and the cascode's 0.150 V against 0.149 V at
    ss, 1.08 V, 85 C (0.128 against 0.146 V at ff). Memory 0.123 and 0.117 mV and settling
    0.92 and 0.81 us at ss_hot and ff_low_vdd, each from one run of `signoff sim
    build/crossings/crossings.toml channel --corner C`; the OTA's gain at slow 74.2 dB (loops
    bench, slow), against 77.7 dB before.

## The transients' stops, found (signoff/flacap.toml, benches/seq_reset.inc)
69. The clean-clone CI of commit ce97043 stopped the channel at slow (46.4 us), one offset
    sample at tt (6.39 us) and the wake-up at slow (0.36 us), each with "timestep too small,
    trouble with node vdd", with the 0.1 fF shunt of entry 66. A 5 ns maximum step moved the
    channel's stop at slow to 115.2 us, where the P2E ramp trips. Cause, read with ngspice's
    debug output and a wrapper around the maths library: one Newton step of the kit's MOS model
    (which limits no step) reached an exponent of 8e35, the solution became NaN (ngspice: "node
    vdd is nan"), and no shorter step recovers from a NaN. Two places set it off. At an edge
    that an RC ramp sets off: the offset deck's 30 mismatch samples moved to ff, 1.32 V, -40 C
    stopped at the first RS trip in 6 of 30 runs with 0.1 fF and a 10 ns step, in none with a
    5 ns step and in none with 1 fF and a 10 ns step. In the supply ramp at ss, 1.08 V, -40 C:
    the same samples stopped at 0.31 to 0.40 us in 6 of 10 runs with 1 fF, 5 of 15 with
    0.1 fF and 3 of 13 with a 5 ns step; the nodes that moved most in the last step were the
    tie-low cell's and its buffers' in benches/seq_reset.inc, whose internal nodes float until
    the supply is up. Fix: cshunt 1 fF at a 10 ns step, which bounds a step's excursion on a
    lightly loaded node ten times tighter at no cost in run time (53 against 56 CPU-s for one
    sample), and the stand-in buffers' inputs on VSS in place of the tie-low cell: the 30 samples at ss,
    1.08 V, -40 C then passed the ramp in all 30 runs. The first P2E trip (5.2 us) still
    stopped 1 to 6 of 30 runs (6 of 30 with the default solver at 10 ns, 2 of 30 at 5 ns). The
    last good step there held the NOR2 stack node of clkgen's xo7 0.19 V above VDD (0.07 V at
    tt): both of its PMOS are off through P2, and the gates' rise couples the node up past its
    junctions to the well. With 5 fF of estimated wiring on the stack node of every NAND2 and
    NOR2 of clkgen and drv, none of 30 stopped at 10 ns and none of 20 at 5 ns. The 30 offsets
    at ff, 1.32 V, -40 C move by at most 0.0016 fF (10 uV at the output) with 1 fF. KLU cannot
    run the noise analysis, so the whole run keeps the default solver. The clean-clone run of commit 69a5f4a (with all of it) still stopped four transients: the
    channel at slow at 135.2 us and the wake-up at slow at 45.2 us (P2E trips), and offset
    samples 11 and 30 at tt at 6.50 and 5.22 us (RS and P2E trips). The statistics for the
    stack-node wiring were taken on decks cut short at 5.6 us, whose steps differ from the whole decks', so
    they measured the rate at that one trip and not the fix. Open (signoff/pending).

## The transients' stops at reltol 1e-4, held off (spice/clkgen.spice, spice/drv.spice)
70. Entry 69's fixes left four stops in the clean-clone run of commit 69a5f4a. Read again with a
    wrapper around the kit's MOS model that prints, for each Newton iteration, the instances whose
    terminals lie furthest outside the supplies (a diagnostic in build/, never in the project):
    offset sample 11 at tt stopped at the rise of PEX, where one 1.75 ns step follows the slow edge
    of clkgen's xd8. Its iterations swung the stack node of the NAND2 xa4 to -1.1, then -4.6 V, and
    the nets behind it (PEX, drv's xi2, xt1 to xt5, EXB's break-before-make) to 9, 116 and 2800 V;
    ngspice then solved VDD at -657 V and every node became NaN. The wake-up at ss, 1.08 V, -40 C
    stopped the same way at the P2E edge: the stack node of xa6 went to -1.6 and -2.3 V, then the
    S&H's P2E inverter's input to 82 V. Each of those NAND2s took its late input (the one that
    switches at the edge: q8d, e1, and exn, exi and gns in drv) on the device next to VSS, so at the
    edge the stack node, floating while that device was off, is charged and shared. Three other
    changes were tried and left in none: the deck running a stopped transient again at a 2 ns
    maximum step completes it, but signoff fails a run whose log holds the stop (rightly: the first
    run did not finish) and the sequencer's co-simulation does not run again in the second
    transient, so the rerun is not kept; the trapezoidal rule stopped offset samples 13 and 21 and
    the wake-up at slow instead; 5 fF from every node still stopped the wake-up at slow at 45.2 us.
    A 3 or 5 ns maximum step, backward Euler or trtol = 3 carried samples 11 and 30 through, at 40
    to 190 % more time points (21 % for trtol = 3). Fix: each of those gates takes its late input on
    the device next to its output (A of the NAND2s; xo7's rsk on B of its NOR2), as a gate on a
    critical edge is wired anyway, so the early input has already tied the stack node to its rail.
    With it the 30 offset samples at tt, the wake-up at slow and the channel at slow (the runs that
    stopped) complete; offset sample 1 moved by 0.00003 fF. The change first also swapped RS's NAND2
    xa5, whose late input at its falling edge is p2k (P2's rise, with t1s already high), which was
    already next to the output; a review put it back, and with it the 30 offset samples at tt (3
    sigma -1.677 to +1.532 fF), the wake-up at slow (14.9 us) and the clock bench at slow (reset
    window 1.409 us) completed with no stop (`signoff sim signoff/flacap.toml BENCH`, schematic
    blocks with the extracted core); the channel was not run again with it. The change holds the stops off
    only at the tightest settings (reltol 1e-4 with a 10 ns maximum step): with reltol 1e-3, 8 of
    the 30 offset samples at tt stopped (five in the supply ramp, three at the RS and P2E trips),
    and so did the channel at slow (0.26 us) and at fast (16.4 us), each by hand on the decks of
    the whole run of commit d8784be (entry 73).

## The run time-out (signoff/flacap.toml)
71. The clean-clone `.ci/run` of commit e0d9faf had no "timestep too small" in any log (the 30
    offset samples, the wake-up, clock, model and loops benches at every corner, the planted faults'
    runs) but ended SIGNOFF FAIL: signoff stopped all five channel runs and all five self-test runs
    at its 30-minute time-out, so the rows that they feed were not measured, and the fault ccc_on_ex
    could not be judged (its row, channel_tt, had no figure without it). Cause: that machine was
    about half as fast as the one of commit 69a5f4a: one offset sample took 83 CPU-seconds there run
    alone (99 s with the gates' old pin order), against 45 s each with eight at once in the earlier
    run; a channel run at tt took 1337 CPU-seconds there (the planted fault ccc_on_ex's, run nearly
    alone), about 650 before. That run took 5209 s and 31,157 CPU-seconds. Fix: the channel and
    self-test benches may take 60 minutes (minutes = 60). Not yet shown by a whole run; the CPU
    budget stays open (signoff/pending, ci_time).

## The OTA's headroom over the whole range (benches/headroom.sp)
72. The headroom bench, which holds the OTA's outputs at 0.36 and 0.72 V (both ways round) with
    servos that null the holding currents and reads each output-branch device's Vds - Vdsat,
    found the branches short of 20 mV: -29.3 mV at ff, 1.08 V, 85 C (PMOS cascode xm6) and
    -22.4 mV at ss, 1.32 V, -40 C (NMOS cascode xm7), and -8.6 mV at tt, 1.08 V, 85 C (`signoff
    sim signoff/flacap.toml headroom --corner C`, schematic OTA and bias). Cause: at ff, 1.08 V,
    85 C the PMOS source and cascode need 0.323 V of the 0.36 V above the output, and the NMOS
    cascode's source sits at the boost device xmb1's Vgs (0.187 V at ff, 85 C to 0.287 V at ss,
    -40 C), which no bias line sets. Three bias-only changes were tried: VBPC's triode device at
    L = 1.0 to 1.8 um (best at 1.5 um: -22.1 mV, the PMOS side -4 mV), a resistor in its place,
    and replicas gated by VBP, VBN or VSS. The best cost 2 dB of OTA gain (74.2 to 71.6 dB at
    slow, loops bench), up to twice the memory (0.030 to 0.063 mV at slow) and stopped the
    channel at fast_cap at 126.3 us, so none was kept. A sketch of the NMOS side at 80/0.5 um
    with the cascode at 160/2 um and the boost devices at 22.5/9 um kept every NMOS margin above
    22 mV but took the autozero loop's phase margin at slow to 58.0 deg. Open: the row needs the
    OTA resized with its compensation and the drawn core (signoff/pending, ota_headroom).

## The transients at reltol 1e-3 (benches/supplies.inc)
73. With reltol 1e-3 in place of 1e-4 (10 ns maximum step kept) 8 of the 30 offset samples at tt
    stopped with "timestep too small" (samples 12, 14, 21, 23 and 24 at 0.175 to 0.19 us in the
    supply ramp; 6, 7 and 29 at 5.2 to 6.5 us), and the clock bench at the crossing ff_low_vdd
    read wake_us = 9.015 against 19.015 us. Each was read with a wrapper around the kit's PSP
    model that prints, for every Newton iteration, the instances whose terminals lie furthest
    outside the supplies (kept in build/, never in the project). Three causes:
    - Supply ramp. At VDD = 0.41 to 0.46 V the WAKE counter's flip-flops (xq0, xq1), their reset
      rst and their clock p1c all resolve within one 10 ns step, while the PMOS stack node of
      each slave's reset NOR2 and the NMOS stack node of each master's reset NAND2 float at 0.16
      to 0.2 V (both devices off in reset). The first iterate out of the rails was always in
      the counter (the NOR2 stack node at 3.3 or -4.7 V, s1 at -7.0 V, m1 at 17.9 V); later
      iterates reached 1e5 V in drv, wcomp and the S&H, and then NaN. Fix: the bench's VDD
      ramp has a corner every tramp/100 while VDD crosses 0.2 to 0.7 of its value, so the step
      stays at 5 ns there. No sample stopped in the ramp (30 of 30 at tt, `stop when` at
      0.3 us and whole runs). Tried and not kept: holding the counter's clock high through PD
      (xc4 a NAND2 of p1kb and pdb), which left 2 of 30 stops in the ramp, now in drv's
      injection latch and the S&H's OTA.
    - Self-timed edges. The fall of P1 (5.02 us), the P2E trip (5.2 us) and the RS trip (6.4
      to 6.5 us) each start inside a 10 ns step, where a slow node (a cg_dly or cg_ramp
      output) crosses a threshold, and the whole chain behind it switches in that step. In
      sample 6 the iterates took rsk to -4.5 V, xa5's stack node to 3.2 V and the S&H's rsb to
      -198 V, and the next one was NaN. This is the kit model's lack of a limit on a Newton
      step, and no change of the circuit ended it; each change moved the stops to other
      samples. With the ramp fix: 5 of 30 (samples 10, 12, 13, 14, 21); with 100 fF in place
      of 20 fF on cg_ramp's output: 2 of 30 (runs cut at 6.6 us); with chgtol 1e-15: 2 of 30;
      with a 5 ns maximum step: 1 of 30.
    - Counter miscount at ff_low_vdd. While p1c was steady high, the master of xq0 went from 0
      to VDD in one 1 ns step at 5.017 us, and the slave, transparent, passed it on, so WAKE
      fell one period early. The master node is neither floating nor charge-shared: its
      feedback gate is on and the NAND2's stack node is on VSS. In that step, where P1's fall
      starts, one Newton iterate drove p1c to -4.9 V, the clock inverters opened the master's
      input gate within the iteration, and the latch settled in its other state. The step's
      error test accepted it, even with chgtol 1e-15. With the ramp fix, with a 5 ns step,
      with chgtol 1e-15, with a 14 ns master-to-slave delay (cg_dly l = 5 um) and with 10 fF on
      m1 and s1 it still read 9.015 to 9.031 us. At reltol 3e-4 the same flip came at each fall
      of P1 from the second on, in a 0.56 ns step, and WAKE never fell in 31 us. At reltol 1e-4
      it reads 19.015 us, with and without the ramp fix.
    Reltol 1e-3 took 39 % fewer Newton iterations than 1e-4 on the offset deck (6,300 against
    10,300, five samples at tt run alternately), but it ends neither the stops at self-timed
    edges nor the miscount, so the benches keep reltol 1e-4 at a 10 ns step. The channel at fast
    took 421 CPU-seconds at reltol 1e-3 against 771 at 1e-4 with the same figures, but the
    channel at slow stopped at reltol 1e-3 at 115.1 us, at a P2E trip. A 50 ns step at
    reltol 1e-4 stopped 6 of the first 10 samples at the RS and P2E trips. With the ramp fix
    at reltol 1e-4, the 30 offset samples at tt finish (3 sigma -1.677 to +1.532 fF; samples 1
    to 5 within 3e-5 fF of their figures without it), and so do the channel at tt, slow and
    fast (memory 0.018, 0.030 and 0.017 mV), the wake-up at tt, slow and fast (14.9 us each),
    and the clock bench at tt, slow, fast and ff_low_vdd (at tt every figure as without it)
    (`signoff sim` with a copy of signoff/flacap.toml, schematic blocks with the extracted
    core).

## Samples judged after WAKE (benches/offset.sp, benches/channel.sp)
74. The offset row and the channel bench's -30 fF point were judged on samples taken while WAKE
    was high. WAKE falls at the second rise of P1 after PD, and in each of its P2s the CMFB
    capacitors are set across VCM and VBN, which is not normal operation. The offset bench read
    the first sample after PD (P2 from 5 us, WAKE high until 20 us), and the channel's -30 fF
    sample had P2 from 15 us. Fix: both decks release PD at 0.6 us and pulse CLK low for 0.1 us
    at 1.8 and 2.1 us, after the bias has started at every corner, which runs the wake count out
    with no P2E, RS or PEX. Each deck prints no figure when WAKE is high after 2.5 us. The offset
    deck still judges P2 from 5 to 10 us, and the channel judges each full-scale reversal after
    two samples at the old value, against the sample two periods later (135 us, from 185). At tt
    (extracted core, `signoff sim signoff/flacap.toml BENCH --corner tt`) the 30 offsets moved by
    at most 0.0026 fF (3 sigma -1.677 to +1.532 fF, as before), and the channel read 5.9968
    mV/fF, 0.130 % of full scale, 0.851 us settling and 0.0129 mV memory, against 5.9970,
    0.129 %, 0.854 us and 0.0184 mV. The four short CLK edges cost about 280 time points each,
    so an offset run takes 3525 time points against 2390 (81 against 48 CPU-seconds a sample,
    with other runs on the machine): normal operation costs the offset row about 14 units of the
    CPU budget. The channel takes 29,910 against 39,572.
75. With the judged P2 from 4 to 9 us (a 9.4 us offset run), mismatch sample 27 at tt stopped with
    "timestep too small" (node vdd) at 5.452 us, between the fall of RS and the rise of PEX, in
    two runs of the same deck; it completes with P2 from 5 us. The stop depends on the step
    history at that edge, as in entries 64, 69, 70 and 73, so the offset deck keeps P2 from 5 us.
76. The planted fault ccc_on_ex stopped the 135 us channel bench at tt with "timestep too small"
    (node vdd) at 96.47 us, at the rise of PEX, in two runs of the same deck, so channel_tt had
    no figure under it. The fault lifts the sense nodes' common mode by about 380 mV at each PEX
    rise, and the input pair's Vds falls to about 24 mV. Fix: the offset deck prints the pair's
    lowest Vds from 20 ns before the PEX rise to 0.5 us after it (edge_vds_min_mv), and the row
    input_headroom holds it at 150 mV or more, the pair's largest Vdsat over the corners (92,
    122 and 150 mV at slow, tt and fast, loops bench). The design reads 287, 306 and 294 mV at
    tt, slow and fast, and the fault 23.6, 18.9 and 35.2 mV, each from one
    nominal run of the offset bench.

## The CPU budget, fourth attempt (benches/selftest.sp)
77. With the transients kept at reltol 1e-4 (entry 73) and the offset deck's wake count costing
    about 1100 more time points a sample (entry 74), the budget needed other levers. The self-test
    bench now runs the wake count out with the same two 0.1 us CLK pulses as the offset and
    channel benches, and their P1 rises clock ST through the synchroniser, so ZERO is set at
    10 us instead of 30 and the run ends at 71 us instead of 91. The steps moved by at most
    0.001 mV and PASS and the code edges stayed put (239.272 and 239.284 mV at tt, 238.978 and
    239.024 at slow, 239.337 and 239.343 at fast, against 239.273, 239.285, 238.978, 239.024,
    239.338 and 239.344), and CPU time fell by 16 % at tt (569 against 679 CPU-seconds, other runs
    on the machine). KLU in place of ngspice's default solver was tried on the transient decks
    and not kept: it saved 5 to 13 % (channel at tt 618 against 645 CPU-seconds, self-test 537
    against 569, wake-up 218 against 228) with no stop, but it moved the channel's memory at tt
    from 0.0125 to 0.0062 mV (0.0388 to 0.0357 mV at slow), more than 1 % of that row's 0.36 mV,
    so the memory figure would not hold within the comparison's bound. Each figure from one
    `signoff sim` run at the corner, with a copy of signoff/flacap.toml whose options add klu for
    the KLU runs (schematic blocks with the extracted core).
78. The clean-clone `.ci/run` of commit 1e7b0aa (8 cores) took 1900 s and 13,123 CPU-seconds of
    benches, and ended SIGNOFF OPEN with ota_headroom as its only open row (every transient
    finished). The unit of the CPU budget, one offset sample of commit d8784be at tt (sample 1)
    run alone, took 49.9 CPU-seconds on that machine (40.9 on a machine of the same kind in an
    earlier session and 55.6 on that of the clean-clone run of commit d8784be; an offset sample of commit
    e0d9faf took 83 on that of its own run), so the run took 263 units against 200. By bench: channel 3300 (66 units), self-test 3065 (61), offset
    2937 over 33 runs (59), model 1452 (29), wake-up 1041 (21), clock 428 (9), planted faults 665
    (13). The earlier clean-clone run of commit 4f0934f took 1817 s and 12,895 CPU-seconds with
    the same figures, but its CPU summary failed, because the headroom deck printed no CPU time;
    it does now. The offset sample with WAKE low costs 1.6 units (78 CPU-seconds alone on the
    same machine), so the offset row costs about 24 units more than before. The clean-clone run
    of commit a4ca10e (the same circuit and benches, documents changed) on the same machine took
    1675 s and 11,834 CPU-seconds of benches (237 units), and ended the same way; the unit was not
    measured again for it. Open (signoff/pending, ci_time).
79. A review of entry 73's mend: the breakpoints on the benches' VDD ramp act on the simulator's
    step, not on the circuit. The stack nodes of the WAKE counter's reset gates, which float in
    reset while the supply rises, are unchanged, and with reltol 1e-4 kept the breakpoints are not
    needed by CI. They were left in because the whole runs of commits 1e7b0aa and a4ca10e were
    made with them; taking them out needs a whole run of its own. Open (signoff/pending,
    wake_counter_stack_nodes). The same review found that the short CLK pulses that run the wake
    count out are written out in each of the offset, channel and self-test benches; they can
    become one include with the next change to those benches.
80. The clean-clone `.ci/run` of commit b8381a3 (the circuit and benches of commit 1e7b0aa) took
    3407 s on 8 cores and 23,771 CPU-seconds of benches, and ended as before (SIGNOFF OPEN with
    ota_headroom its only open row, no transient stopped, every figure as in the run of commit
    1e7b0aa). The unit, offset sample 1 of commit d8784be at tt, took 96.2 CPU-seconds on that
    machine (run beside sample 2 with `--samples 2 -j 2`, 8 cores otherwise idle), so the run took
    247 units. At that speed the run would need about 198 minutes on a 2-core machine against
    CI's 120. Open (signoff/pending, ci_time).
