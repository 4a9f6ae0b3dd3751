* Flacap levels above the leaf cells, for the model bench

* The model bench includes the leaf cells from signoff's netlist (the extracted core among them),
* so this file leaves out ca_core.spice, which benches/blocks.inc includes.
.include spice/ca.spice
.include spice/sh.spice
.include spice/wcomp.spice
.include spice/seq.spice
.include spice/flacap.spice
