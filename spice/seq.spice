* seq: the self-test sequencer in ngspice through d_cosim

* The deck, not this file, holds the d_cosim model card, because it names the .vvp by an
* absolute path ($ROOT). Delays are stated: adc bridge 0.1 ns, d_cosim 0.3 ns, dac bridge 0.1 ns.
* Port order for d_cosim: clk rst_n start lo hi, then inj swap sten pass done.

.subckt seq VDD VSS CLK RST_N START LO HI INJ SWAP STEN PASS DONE
aadc [CLK RST_N START LO HI] [dclk drstn dstart dlo dhi] seq_in
ardl [dclk drstn dstart dlo dhi] [dinj dswap dsten dpass ddone] seq_rtl
adac [dinj dswap dsten dpass ddone] [ainj aswap asten apass adone] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
xbinj INJ ainj VDD VSS sg13g2_buf_1
xbswp SWAP aswap VDD VSS sg13g2_buf_1
xbste STEN asten VDD VSS sg13g2_buf_1
xbpas PASS apass VDD VSS sg13g2_buf_1
xbdon DONE adone VDD VSS sg13g2_buf_1
.ends seq
