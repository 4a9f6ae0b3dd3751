* cmfb: switched-capacitor common-mode feedback

.subckt cmfb VDD VSS VOP VON VCM VCMFB P1 P2 WAKE VBN VBNC VBP VBPC

* local logic: p1b, p2b, wp2 = WAKE.P2, nwp2
xi1p p1b P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter, drives 2 TG gates
xi1n p1b P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
xi2p p2b P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xi2n p2b P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
xg1a nwp2 WAKE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 pull-up
xg1b nwp2 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 pull-up
xg1c nwp2 WAKE gm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 series pull-down, 2x width
xg1d gm P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 series pull-down
xi3p wp2 nwp2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xi3n wp2 nwp2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter

* sense caps Ca: bottom plate on the output side (driven node)
xcap bt ap cap_cmim w=8.1u l=8.1u  ; Ca, 100 fF, VOP side
xcan bt an cap_cmim w=8.1u l=8.1u  ; Ca, 100 fF, VON side
* Ca connected (closed unless WAKE.P2): low on-resistance, always in the CM loop
xs1n ap nwp2 VOP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG: ~3 kOhm with 100 fF, 0.3 ns
xs1p ap wp2 VOP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG, PMOS 2x for the 0.72 V top of swing
xs2n an nwp2 VON VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xs1n
xs2p an wp2 VON VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xs1p
xs3n bt nwp2 VCMFB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xs1n
xs3p bt wp2 VCMFB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xs1p
* Ca across VCM / VBN during WAKE.P2
xs4n ap wp2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG, minimum: 100 fF in 5 us
xs4p ap nwp2 VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs5n an wp2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs5p an nwp2 VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs6n bt wp2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs6p bt nwp2 VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG

* refresh caps Cb
xcbp dt cp cap_cmim w=8.1u l=8.1u  ; Cb, 100 fF, VOP side
xcbn dt cn cap_cmim w=8.1u l=8.1u  ; Cb, 100 fF, VON side
* P1: Cb across VCM / VBN
xs7n cp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG, minimum
xs7p cp p1b VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs8n cn P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs8p cn p1b VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs9n dt P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs9p dt p1b VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
* P2: Cb in parallel with Ca
xs10n cp P2 VOP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG, minimum
xs10p cp p2b VOP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs11n cn P2 VON VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs11p cn p2b VON VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xs12n dt P2 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; TG
xs12p dt p2b VCMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG


.ends cmfb
