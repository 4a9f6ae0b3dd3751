# Self-test under mismatch

This run checks that the self-test passes a good part whatever its device mismatch, which is
design-review case R6's question: the window comparator's references sit 48 mV either side of
the 240 mV step, and the step, the channel's offset and the latch offsets must stay inside
that margin.

    make selftest-mismatch

runs the selftest bench (the whole channel with the extracted core and the sequencer in Icarus)
at tt with 30 fixed-seed mismatch samples, plus the nominal run
(`signoff sim signoff/flacap.toml selftest --corner tt --samples 30`). It was run on commit
f3d8b10.

| figure | nominal | over the 30 samples |
|---|---|---|
| PASS | 1 | 1 in all 30 |
| step_mv (+40 fF and -40 fF against zero) | 239.93 to 239.99 | 239.10 to 241.26 (sigma 0.51) |
| held output at zero (vzero) | 1.86 mV | -2.40 to 7.08 mV (sigma 2.45) |
| sh_change_mv (output change from the strobe to the end of hold) | 0.88 | 0.84 to 0.92 |

The worst step is 239.10 mV, 47 mV inside the nearer reference (192 mV for LO). The latch
offset, from `make latch-offset` (30 samples of one latch at tt, schematic), is 7.5 mV at
3 sigma against a budget of 8 mV, so the window keeps about 39 mV of margin at the worst
sample. The held output at zero carries the channel's offset, which the self-test does not
judge because each step is read against the zero reading.
