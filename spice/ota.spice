* ota: fully differential folded-cascode OTA

.subckt ota VDD VSS VIP VIN VOP VON VCMFB VBN VBNC VBP VBPC

* tail and input pair
xm0 ts VBN VSS VSS sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; tail 16 x bias diode (10u/2u): 80 uA; L=2u as the VBN diode for a faithful ratio
xm1 c1 VIP ts VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; input, 40 uA at 1 uA/um: gm/Id ~21, gm ~0.85 mS (needs >= 120 uS); Cgg ~70 fF keeps beta at 0.068
xm2 c2 VIN ts VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; input, matched to xm1
xm1c f1 VBNC c1 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; input cascode: lifts the fold-node resistance from ro(xm1) ~30k to ro(xm3) ~90k
xm2c f2 VBNC c2 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; input cascode, matched to xm1c

* PMOS current sources and cascodes
xm3 f1 VBP VDD VDD sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  ; 12 x bias diode (10u/1u): 60 uA at 0.5 uA/um, Vdsat ~0.13 V for a ~0.25 V drop
xm4 f2 VBP VDD VDD sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  ; as xm3
xm5 VON VBPC f1 VDD sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; cascode, 20 uA at 0.25 uA/um: gm/gds ~140, Vdsat ~0.12 V leaves the 0.72 V output ceiling
xm6 VOP VBPC f2 VDD sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; as xm5

* NMOS regulated cascodes and sinks (CMFB control)
xm7 VON g1 x1 VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; boosted cascode, 1 uA/um: Vdsat ~0.12 V; short L keeps its gate light (~35 fF) for a fast boost loop
xm8 VOP g2 x2 VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; as xm7
xm9 x1 VCMFB VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; sink 4 x bias diode: 20 uA at VCMFB = VBN balances 60 - 40 uA; CMFB control device
xm10 x2 VCMFB VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; as xm9

* boost amplifiers (x -> g)
xmb1 g1 x1 VSS VSS sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; boost device at 2.5 uA: its Vgs sets x1 = 0.23 V (tt), 0.28 (slow), 0.19 (fast); L=4u flattens it over the corners; gain ~25
xml1 g1 VBP VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; boost load 2.5 uA

xmb2 g2 x2 VSS VSS sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as xmb1
xml2 g2 VBP VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xml1

* boost-loop compensation: the local loop (g -> cascode source x -> xmb -> g)
* has its second pole at x (gm7 / ~0.3 pF ~ 200 MHz); 200 fF on g puts the
* boost loop's unity gain near 40 MHz, below it and above the charge
* amplifier's closed-loop bandwidth (~6 MHz), so the doublet settles fast.
* Without it the loop rang at tt and oscillated at fast (50 fF still did).
xcg1 g1 VSS cap_cmim w=11.5u l=11.5u  ; 200 fF
xcg2 g2 VSS cap_cmim w=11.5u l=11.5u  ; 200 fF


.ends ota
