* wcomp: window comparator of the self-test

* Feed every latch gate through a high resistance into 0.5 pF: the four gates of a latch then
* take the same kickback at the strobe, so the threshold stays at REFP - REFN. A low-impedance
* feed on the signal gates alone made LO read 0 at 240 mV in.

.subckt wcomp VDD VSS VREF INP INN STEN SWAP PSTB P1 LO HI

* ---- local clock complement
* p1b: drives the four transmission gates of the two D latches
xm1  p1b  P1   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter for P1, minimum size
xm2  p1b  P1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter for P1, minimum size

* ---- D latch for STEN, transparent while P1 (minimum-size static logic)
* input gate, on while P1
xm3  STEN P1   ena  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch input gate (nmos), minimum: drives one inverter input
xm4  STEN p1b  ena  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch input gate (pmos), minimum
* enb = not ena
xm5  enb  ena  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; D-latch inverter, minimum
xm6  enb  ena  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch inverter, minimum
* en = latched STEN: drives the ladder switch and the strobe NAND
xm7  en   enb  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; D-latch output inverter, minimum: drives the ladder switch and the NAND
xm8  en   enb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch output inverter, minimum
* feedback gate, on while P1 is low: holds ena
xm9  en   p1b  ena  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch feedback gate (nmos), minimum
xm10 en   P1   ena  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch feedback gate (pmos), minimum

* ---- D latch for SWAP, the same
xm11 SWAP P1   swa  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch input gate (nmos), minimum
xm12 SWAP p1b  swa  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch input gate (pmos), minimum
* swb = not swa: gate of the crossed pmos and the straight nmos
xm13 swb  swa  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; D-latch inverter, minimum: drives four swap-gate inputs
xm14 swb  swa  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch inverter, minimum
* sw = latched SWAP
xm15 sw   swb  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; D-latch output inverter, minimum
xm16 sw   swb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch output inverter, minimum
xm17 sw   p1b  swa  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch feedback gate (nmos), minimum
xm18 sw   P1   swa  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; D-latch feedback gate (pmos), minimum

* ---- swap transmission gates, INP/INN -> sp/sn
* the inputs sit at 0.36-0.72 V: nmos and pmos of 2 um each keep Ron < 3 kohm over
* that range, small next to the 200 kohm that follows
* straight (SWAP = 0)
xm19 INP  swb  sp   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG nmos, 2 um: Ron < 3 kohm at 0.36-0.72 V
xm20 INP  sw   sp   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG pmos, 2 um
xm21 INN  swb  sn   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG nmos, as xm19
xm22 INN  sw   sn   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG pmos, as xm20
* crossed (SWAP = 1)
xm23 INN  sw   sp   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG nmos, as xm19
xm24 INN  swb  sp   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG pmos, as xm20
xm25 INP  sw   sn   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG nmos, as xm19
xm26 INP  swb  sn   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; swap TG pmos, as xm20

* ---- feed resistors and local caps of the signal gates (see kickback above),
* one set per latch: a node shared by both latches took the average kick of
* two latches whose tails start from different levels, unlike its tap
xr101 sp cpl_1 VSS rppd w=0.5u l=96u  ; 4 x ~50 kohm = 200 kohm: tau 100 ns with 0.5 pF, keeps the kick off the S&H output (< 1 mV in the hold's last 12 ns)
xr102 cpl_1 cpl_2 VSS rppd w=0.5u l=96u  ; as xr101
xr103 cpl_2 cpl_3 VSS rppd w=0.5u l=96u  ; as xr101
xr104 cpl_3 cpl VSS rppd w=0.5u l=96u  ; as xr101
xr105 sn cnl_1 VSS rppd w=0.5u l=96u  ; as xr101
xr106 cnl_1 cnl_2 VSS rppd w=0.5u l=96u  ; as xr101
xr107 cnl_2 cnl_3 VSS rppd w=0.5u l=96u  ; as xr101
xr108 cnl_3 cnl VSS rppd w=0.5u l=96u  ; as xr101
xr109 sp cph_1 VSS rppd w=0.5u l=96u  ; as xr101
xr110 cph_1 cph_2 VSS rppd w=0.5u l=96u  ; as xr101
xr111 cph_2 cph_3 VSS rppd w=0.5u l=96u  ; as xr101
xr112 cph_3 cph VSS rppd w=0.5u l=96u  ; as xr101
xr113 sn cnh_1 VSS rppd w=0.5u l=96u  ; as xr101
xr114 cnh_1 cnh_2 VSS rppd w=0.5u l=96u  ; as xr101
xr115 cnh_2 cnh_3 VSS rppd w=0.5u l=96u  ; as xr101
xr116 cnh_3 cnh VSS rppd w=0.5u l=96u  ; as xr101
xc11 cpl VSS cap_cmim w=18u l=18u  ; 0.5 pF, the same per-gate cap as on the taps
xc12 cnl VSS cap_cmim w=18u l=18u  ; as xc11
xc13 cph VSS cap_cmim w=18u l=18u  ; as xc11
xc14 cnh VSS cap_cmim w=18u l=18u  ; as xc11

* ---- strobe gate: stb = PSTB and en
* NAND2, minimum size
xm27 stbb PSTB VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strobe NAND2, minimum
xm28 stbb en   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strobe NAND2, minimum
xm29 stbb PSTB nst  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strobe NAND2 series nmos, minimum
xm30 nst  en   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strobe NAND2 series nmos, minimum
* driver: 16 um of latch gates (two tails, eight precharge pmos), ~0.2 ns edges
xm31 stb  stbb VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; strobe driver pmos, 4 um: ~0.2 ns edge into ~20 fF of latch gates
xm32 stb  stbb VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; strobe driver nmos, 2 um

* ---- ladder, unit rppd resistors (each its own instance for matching), bottom up;
* unit 1u x 14u (~4 kohm): 75 units draw ~3 uA from VREF, 1 um width for matching
* series switch at the top, from VREF: off, the whole ladder rests at VSS (its bottom is tied
* there) instead of floating at VREF, which stopped the slow corner's transient in the rppd
* model; Ron ~ 300 ohm against 300 kohm scales every tap by 0.1 %, < 0.3 mV on a threshold
xm33 lt   enb  VREF VDD sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; ladder switch, 8 um pmos: Vgs = -0.9 V when on, gate at VDD (above VREF) when off
xr1 l1 VSS VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr2 l2 l1 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr3 l3 l2 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr4 l4 l3 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr5 l5 l4 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr6 l6 l5 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr7 l7 l6 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr8 l8 l7 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr9 l9 l8 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr10 l10 l9 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr11 l11 l10 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr12 l12 l11 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr13 l13 l12 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr14 l14 l13 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr15 l15 l14 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr16 l16 l15 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr17 l17 l16 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr18 l18 l17 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr19 l19 l18 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr20 l20 l19 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr21 l21 l20 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr22 l22 l21 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr23 l23 l22 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr24 l24 l23 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr25 l25 l24 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr26 l26 l25 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr27 l27 l26 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr28 l28 l27 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr29 l29 l28 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr30 l30 l29 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr31 l31 l30 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr32 l32 l31 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr33 t33 l32 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr34 l34 t33 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr35 l35 l34 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr36 l36 l35 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr37 t37 l36 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr38 l38 t37 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr39 l39 l38 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr40 l40 l39 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr41 l41 l40 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr42 l42 l41 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr43 l43 l42 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr44 l44 l43 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr45 l45 l44 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr46 l46 l45 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr47 l47 l46 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr48 l48 l47 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr49 l49 l48 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr50 l50 l49 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr51 l51 l50 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr52 l52 l51 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr53 t53 l52 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr54 l54 t53 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr55 l55 l54 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr56 l56 l55 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr57 t57 l56 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr58 l58 t57 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr59 l59 l58 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr60 l60 l59 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr61 l61 l60 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr62 l62 l61 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr63 l63 l62 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr64 l64 l63 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr65 l65 l64 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr66 l66 l65 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr67 l67 l66 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr68 l68 l67 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr69 l69 l68 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr70 l70 l69 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr71 l71 l70 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr72 l72 l71 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr73 l73 l72 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr74 l74 l73 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
xr75 lt l74 VSS rppd w=1u l=14u  ; ladder unit, 1u x 14u ~4 kohm
* tap caps, 0.5 pF each (one latch gate each, see kickback above); with the
* 56-67 kohm of the ladder they settle in ~0.3 us after STEN
xc1  t33  VSS cap_cmim w=18u l=18u  ; 0.5 pF, per-gate cap as on the signal gates
xc2  t37  VSS cap_cmim w=18u l=18u  ; 0.5 pF
xc3  t53  VSS cap_cmim w=18u l=18u  ; 0.5 pF
xc4  t57  VSS cap_cmim w=18u l=18u  ; 0.5 pF

* ---- the two comparators
xlo  VDD VSS cpl cnl t53 t37 stb en LO latch  ; LO: t53 - t37 = 192 mV
xhi  VDD VSS cph cnh t57 t33 stb en HI latch  ; HI: t57 - t33 = 288 mV

* estimated wire loads
cw_sp  sp   VSS 5f  ; estimated wire load
cw_sn  sn   VSS 5f  ; estimated wire load
cw_cpl cpl  VSS 5f  ; estimated wire load
cw_cnl cnl  VSS 5f  ; estimated wire load
cw_cph cph  VSS 5f  ; estimated wire load
cw_cnh cnh  VSS 5f  ; estimated wire load
cw_stb stb  VSS 10f  ; estimated wire load
cw_t33 t33  VSS 5f  ; estimated wire load
cw_t37 t37  VSS 5f  ; estimated wire load
cw_t53 t53  VSS 5f  ; estimated wire load
cw_t57 t57  VSS 5f  ; estimated wire load
.ends wcomp
