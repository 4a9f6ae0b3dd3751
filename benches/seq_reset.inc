* Sequencer held in reset

* Benches that hold RST_N low for the whole run include this in place of spice/seq.spice. The
* sequencer's outputs are constant (low) in reset, so the same kit output buffers stand in for its
* co-simulation with their inputs on VSS: the co-simulation's events cost about a third of a
* whole-channel transient's timepoints while the logic does nothing. A kit tie-low cell drove them
* before; its internal nodes float while the supply ramps, and at ss, 1.08 V, -40 C the transient
* stopped in the ramp in 6 of 10 mismatch runs, in none of 30 without it (doc/failures.md, entry 69).
.subckt seq VDD VSS CLK RST_N START LO HI INJ SWAP STEN PASS DONE
xbinj INJ  VSS VDD VSS sg13g2_buf_1
xbswp SWAP VSS VDD VSS sg13g2_buf_1
xbste STEN VSS VDD VSS sg13g2_buf_1
xbpas PASS VSS VDD VSS sg13g2_buf_1
xbdon DONE VSS VDD VSS sg13g2_buf_1
.ends seq
