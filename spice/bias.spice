* bias: constant-gm bias with start-up and power-down

.subckt bias VDD VSS PD VBN VBNC VBP VBPC

* beta multiplier core
xmn1 VBN VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; VBN diode, 0.5 uA/um at I0 = 5 uA; L=2u as the OTA tail and sinks
xmn2 VBP VBN nr VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; K = 4: I0 R = n Ut ln 4 ~ 70 mV
xr1 nr VSS VSS rppd w=1u l=54u  ; ~14 kOhm: sets I0 = 5 uA at tt
xmp1 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; VBP diode, 0.5 uA/um; L=1u as the OTA PMOS sources
xmp2 VBN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; mirror of xmp1 into the VBN diode

* VBPC: self-cascode replica of the OTA's PMOS source + cascode at I0/2
xmnc VBPC VBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; I0/2 = 2.5 uA sink
xmpc2 VBPC VBPC pc1 VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; replica of the OTA cascode at its density (0.25 uA/um): its Vsg
xmpc1 pc1 VBPC VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; triode top device: its drop is the OTA sources' Vds, 0.12 V (slow) to 0.26 V (fast), 14 to 85 mV above their Vdsat; it leaves the output cascode saturated at 0.72 V at 1.08 V and 85 C, where L=4u left it in triode

* VBNC: input-cascode gate, two NMOS diodes at I0/2 (~0.85 V at tt, 0.90 slow, 0.83 fast)
xmpn VBNC VBP VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; I0/2 = 2.5 uA source
xmd1 VBNC VBNC d1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; upper diode, 2.5 uA/um: ~0.45 V with body effect
xmd2 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; lower diode, ~0.40 V

* start-up
xms1 st PD VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, ~0.3 uA, on only while PD = 0
xms2 st VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; pulls st down once VBN > ~0.2 V; 10x stronger than xms1
xms3 st PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds st low in power-down
xms4 VBP st VBN VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; start-up injector: VBP diode -> VBN diode while st is high

* power-down
xmi1 pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter for PD's complement, minimum size
xmi2 pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter
xmx1 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VBN to VSS in power-down
xmx2 VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VBNC to VSS in power-down
xmx3 VBP pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VBP to VDD in power-down
xmx4 VBPC pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VBPC to VDD in power-down

.ends bias
