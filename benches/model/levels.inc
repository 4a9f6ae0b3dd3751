* Flacap levels above the leaf cells, for the model bench

* The model bench includes the leaf cells from signoff's netlist (the extracted core among them),
* so this file leaves out ca_core.spice, which benches/blocks.inc includes. The sequencer is held
* in reset wherever these levels are simulated here.
.include spice/ca.spice
.include spice/sh.spice
.include spice/wcomp.spice
.include benches/seq_reset.inc
.include spice/flacap.spice
