* Flacap levels above the leaf cells

* signoff supplies the leaf cells (bias, ota, cmfb, drv, clkgen, latch, ca_core) and drops this
* file's own copy of ca_core, so the decks simulate the extracted core. Each deck includes the
* sequencer itself: spice/seq.spice where it runs, benches/seq_reset.inc where RST_N stays low.
.include spice/ca_core.spice
.include spice/ca.spice
.include spice/sh.spice
.include spice/wcomp.spice
.include spice/flacap.spice
