* flacap: the Flacap channel

* The OTA gates join the sense or virtual-ground nodes, and each sink gate its CMFB output, here.
.subckt flacap VDD VSS VREF VCM CLK PD ST RST_N EX SP SN OUTP OUTN PASS DONE
xbias  VDD VSS PD VBN VBNC VBP VBPC bias
xclk   VDD VSS CLK PD P1 P1E P2 P2E RS PEX PSTB WAKE clkgen
xdrv   VDD VSS VREF PEX P1 PD INJ SWAP EX EXB TP TN drv
xca    VDD VSS VCM SP SN SP SN EXB TP TN CAP CAN P1 P1E P2 WAKE VBN VBNC VBP VBPC CMFB_CA CMFB_CA ca
xsh    VDD VSS VCM CAP CAN OUTP OUTN P1 P2 P2E RS WAKE VBN VBNC VBP VBPC SH_GP SH_GN SH_GP SH_GN CMFB_SH CMFB_SH sh
xwc    VDD VSS VREF OUTP OUTN STEN SWAP PSTB P1 LO HI wcomp
xseq   VDD VSS CLK RST_N ST LO HI INJ SWAP STEN PASS DONE seq

* estimated wire loads between blocks (a ~300 um x 300 um channel, ~0.1 fF/um)
cw_cap  CAP  VSS 15f
cw_can  CAN  VSS 15f
cw_exb  EXB  VSS 20f
cw_tp   TP   VSS 5f
cw_tn   TN   VSS 5f
cw_vbn  VBN  VSS 30f
cw_vbnc VBNC VSS 30f
cw_vbp  VBP  VSS 30f
cw_vbpc VBPC VSS 30f
cw_p1   P1   VSS 30f
cw_p1e  P1E  VSS 20f
cw_p2   P2   VSS 30f
cw_p2e  P2E  VSS 20f
cw_rs   RS   VSS 20f
cw_pex  PEX  VSS 10f
cw_pstb PSTB VSS 10f
cw_wake WAKE VSS 20f
.ends flacap
