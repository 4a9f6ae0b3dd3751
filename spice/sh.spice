* sh: correlated double sampler and hold

* GP/GN (virtual grounds) and VIP/VIN (OTA gates) are separate ports, and so are VCMFB (CMFB
* output) and VCTL (OTA sink gate): the level above joins each pair, and a loop bench opens the
* loops there. OUTP is the OTA's VON, so VIP (GP) closes on OUTP.
.subckt sh VDD VSS VCM CAP CAN OUTP OUTN P1 P2 P2E RS WAKE VBN VBNC VBP VBPC GP GN VIP VIN VCMFB VCTL

* local complements
xm1  p1b  P1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter, drives 4 TG gates
xm2  p1b  P1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
xm3  p2b  P2   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2x: 16 um of TG PMOS gate
xm4  p2b  P2   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x
xm5  p2eb P2E  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2x: its PMOS must be off well before P2 falls
xm6  p2eb P2E  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x
xm7  rsb  RS   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2x: 8 um of TG PMOS gate
xm8  rsb  RS   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x

* Every switch is sized at VCM for ss, 1.08 V and -40 C, where both devices of a gate are near
* threshold. The on-resistances beside them come from an operating-point run at that corner.

* input switches (P2), crossed: CAN drives the P side so that OUTP - OUTN follows CAP - CAN
* They close with P2 and RS and open last, after the virtual-ground switches, so their
* signal-dependent charge lands on a floating plate and not on Cfb.
xm11 CAN  P2   ap  VSS sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG 17.8 kohm at VCM, 1.0 kohm at 0.36 V, 1.4 kohm at 0.72 V
xm12 CAN  p2b  ap  VDD sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; TG pmos 2x for the top of the swing
xm13 CAP  P2   an  VSS sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xm11
xm14 CAP  p2b  an  VDD sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xm12

* Cs to the virtual ground (P2E)
* P2E closes them only after RS has settled the virtual ground, so the virtual ground's move at the
* start of RS does not reach the charge amplifier through Cs, and opens them first.
xm15 bp   P2E  GP  VSS sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG 20.8 kohm at VCM; at the virtual ground its charge is signal-independent
xm16 bp   p2eb GP  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG pmos, equal width: part-cancels the nmos charge
xm17 bn   P2E  GN  VSS sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xm15
xm18 bn   p2eb GN  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xm16

* empty Cs in hold (P1): both plates to VCM
xm21 ap   P1   VCM VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG 167 kohm at VCM: 1 pF through two of them in 0.33 us, 15 tau in P1
xm22 ap   p1b  VCM VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm23 bp   P1   VCM VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm24 bp   p1b  VCM VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm25 an   P1   VCM VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm26 an   p1b  VCM VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm27 bn   P1   VCM VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xm28 bn   p1b  VCM VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG

* autozero and Cfb reset (RS): virtual ground to its own output
xm31 GP   RS   OUTP VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG 20.8 kohm at VCM, 21 ns with Cfb; its charge lands on GP at the fall of RS and is common mode to first order
xm32 GP   rsb  OUTP VDD sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG pmos, equal width: part-cancels the nmos charge
xm33 GN   RS   OUTN VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xm31
xm34 GN   rsb  OUTN VDD sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xm32

* Cs, 4 units of 250 fF a side (1 pF), bottom plate on the input side
xcs1 bp ap cap_cmim w=12.9u l=12.9u  ; Cs unit, P side
xcs2 bp ap cap_cmim w=12.9u l=12.9u  ; Cs unit, P side
xcs3 bp ap cap_cmim w=12.9u l=12.9u  ; Cs unit, P side
xcs4 bp ap cap_cmim w=12.9u l=12.9u  ; Cs unit, P side
xcs5 bn an cap_cmim w=12.9u l=12.9u  ; Cs unit, N side
xcs6 bn an cap_cmim w=12.9u l=12.9u  ; Cs unit, N side
xcs7 bn an cap_cmim w=12.9u l=12.9u  ; Cs unit, N side
xcs8 bn an cap_cmim w=12.9u l=12.9u  ; Cs unit, N side

* Cfb, 4 units of the same 250 fF a side: Cs/Cfb = 1
xcf1 GP OUTP cap_cmim w=12.9u l=12.9u  ; Cfb unit, P side
xcf2 GP OUTP cap_cmim w=12.9u l=12.9u  ; Cfb unit, P side
xcf3 GP OUTP cap_cmim w=12.9u l=12.9u  ; Cfb unit, P side
xcf4 GP OUTP cap_cmim w=12.9u l=12.9u  ; Cfb unit, P side
xcf5 GN OUTN cap_cmim w=12.9u l=12.9u  ; Cfb unit, N side
xcf6 GN OUTN cap_cmim w=12.9u l=12.9u  ; Cfb unit, N side
xcf7 GN OUTN cap_cmim w=12.9u l=12.9u  ; Cfb unit, N side
xcf8 GN OUTN cap_cmim w=12.9u l=12.9u  ; Cfb unit, N side

* amplifier and its common-mode loop
xota  VDD VSS VIP VIN OUTN OUTP VCTL VBN VBNC VBP VBPC ota
xcmfb VDD VSS OUTN OUTP VCM VCMFB P1 P2 WAKE VBN VBNC VBP VBPC cmfb

* compensation: the hold and RS loops (beta 0.9 and 1) cross near the OTA's boost doublet at
* slow with the next stage's 2 pF alone; 5 pF more per output moves them down
xccp OUTP VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF, OUTP
xccn OUTN VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF, OUTN

* estimated wire loads
cw_gp GP   VSS 5f   ; virtual ground
cw_gn GN   VSS 5f
cw_ip VIP  VSS 3f   ; OTA gate
cw_in VIN  VSS 3f
cw_ap ap   VSS 5f   ; input plate
cw_an an   VSS 5f
cw_bp bp   VSS 5f   ; Cs plate to the virtual ground
cw_bn bn   VSS 5f
cw_op OUTP VSS 10f  ; output to the next stage and wcomp
cw_on OUTN VSS 10f
.ends sh
