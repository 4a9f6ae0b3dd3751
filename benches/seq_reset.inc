* Sequencer held in reset

* Benches that hold RST_N low for the whole run include this in place of spice/seq.spice. The
* sequencer's outputs are constant in reset, so a kit tie-low cell stands in for its
* co-simulation behind the same output buffers: the co-simulation's events cost about a third of
* a whole-channel transient's timepoints while the logic does nothing.
.subckt seq VDD VSS CLK RST_N START LO HI INJ SWAP STEN PASS DONE
xtie  low VDD VSS sg13g2_tielo
xbinj INJ  low VDD VSS sg13g2_buf_1
xbswp SWAP low VDD VSS sg13g2_buf_1
xbste STEN low VDD VSS sg13g2_buf_1
xbpas PASS low VDD VSS sg13g2_buf_1
xbdon DONE low VDD VSS sg13g2_buf_1
.ends seq
