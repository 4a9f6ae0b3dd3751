* Flacap excitation drivers

.subckt dv_inv Y A VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                     ; min W: internal nodes only
xmp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; 2x N for a near-symmetric threshold
.ends dv_inv

.subckt dv_inv4 Y A VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; 4x min: ~70 fF of output gate in ~0.1 ns
xmp Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                       ; 2x N
.ends dv_inv4

.subckt dv_nand2 Y A B VDD VSS
xmna Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; two in series: 2x the inverter's N
xmnb n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                     ; two in series: 2x the inverter's N
cw_n1 n1 VSS 5f                                                                                         ; estimated wire load on the NMOS stack node, which floats while B is low (doc/failures.md, entry 69)
xmpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; as the inverter's P
xmpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; as the inverter's P
.ends dv_nand2

.subckt dv_nor2 Y A B VDD VSS
xmna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; min W
xmnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; min W
xmpa n1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; two in series: 2x the inverter's P
xmpb Y B n1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; two in series: 2x the inverter's P
cw_n1 n1 VSS 5f                                                                                         ; estimated wire load on the PMOS stack node, which floats while both inputs are high; with its junctions alone it sat 0.19 V above VDD at slow (doc/failures.md, entry 69)
.ends dv_nor2

.subckt dv_tg Y A VDD VSS
xmn Y VDD A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                     ; always on: a non-inverting stage with an inverter's delay
xmp Y VSS A VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; as the inverter's P
.ends dv_tg

.subckt dv_latch Q QB D G GB VDD VSS
xmt1n D G l1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; min W: drives one gate
xmt1p D GB l1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                     ; 2x N
xi1 QB l1 VDD VSS dv_inv
xi2 Q QB VDD VSS dv_inv
xmt2n Q GB l1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                   ; feedback closes while G = 0: holds at DC
xmt2p Q G l1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; 2x N
.ends dv_latch

* Each NAND2's late input (gns, which rises only once the NMOS side is off) drives A, the device
* next to the output (doc/failures.md, entry 70).
* Break-before-make output between VREF and VSS. The series rppd sets the edge (tau ~3 ns into
* 1 pF) so that EX and EXB move together whatever the devices do at a corner.
.subckt dv_bbm OUT IN VDD VSS VREF
xgp gpn gns IN VDD VSS dv_nand2
xgp1 gpa gpn VDD VSS dv_inv
xgp2 gp gpa VDD VSS dv_inv4
xgn gnn IN gps VDD VSS dv_nor2
xgn1 gna gnn VDD VSS dv_inv
xgn2 gn gna VDD VSS dv_inv4
xsp gps gp VDD VSS dv_inv
xsn gns gn VDD VSS dv_inv
xmp od gp VREF VREF sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u               ; ~170 ohm at Vgs = -0.9 V: small next to the series resistor
xmn od gn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                   ; ~120 ohm at Vgs = 1.2 V
xr OUT od VSS rppd w=2u l=20u                                                                            ; ~2.6 kohm: tau ~2.8 ns on 1 pF, 0.01 % in ~26 ns
cw_od od VSS 5f                                                                                          ; estimated wire load
.ends dv_bbm

.subckt dv_bbms OUT IN VDD VSS VREF
xgp gpn gns IN VDD VSS dv_nand2
xgp1 gpa gpn VDD VSS dv_inv
xgp2 gp gpa VDD VSS dv_inv
xgn gnn IN gps VDD VSS dv_nor2
xgn1 gna gnn VDD VSS dv_inv
xgn2 gn gna VDD VSS dv_inv
xsp gps gp VDD VSS dv_inv
xsn gns gn VDD VSS dv_inv
xmp OUT gp VREF VREF sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; ~1.5 kohm: tau ~40 ps on 25 fF, 0.01 % in ~1 ns
xmn OUT gn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    ; ~0.6 kohm: faster than needed, kept small
.ends dv_bbms

.subckt drv VDD VSS VREF PEX P1 PD INJ SWAP EX EXB TP TN

* excitation, exi = PEX and not PD
xi1 pdb PD VDD VSS dv_inv
xi2 exo PEX pdb VDD VSS dv_nand2
xi3 exi exo VDD VSS dv_inv
xi4 exn exo VDD VSS dv_tg
xex EX exi VDD VSS VREF dv_bbm
xexb EXB exn VDD VSS VREF dv_bbm

* injection code, latched while P1 is high
xp1 p1b P1 VDD VSS dv_inv
xp2 p1d p1b VDD VSS dv_inv
xl1 injl injlb INJ p1d p1b VDD VSS dv_latch
xl2 swpl swplb SWAP p1d p1b VDD VSS dv_latch

* select: a puts TP on EXB and TN on EX, b the other way
xa1 an injl swpl VDD VSS dv_nand2
xa2 a an VDD VSS dv_inv
xb1 bn injl swplb VDD VSS dv_nand2
xb2 b bn VDD VSS dv_inv

* test drives, TP = a.exn + b.exi and TN = a.exi + b.exn
* exn and exi follow PEX and come last: they drive the NAND2s' A, the device next to the output
* (doc/failures.md, entry 70).
* The internal nets are tpi and tni because SPICE names ignore case.
xt1 t1 exn a VDD VSS dv_nand2
xt2 t2 exi b VDD VSS dv_nand2
xt3 tpi t1 t2 VDD VSS dv_nand2
xt4 t3 exi a VDD VSS dv_nand2
xt5 t4 exn b VDD VSS dv_nand2
xt6 tni t3 t4 VDD VSS dv_nand2
xtp TP tpi VDD VSS VREF dv_bbms
xtn TN tni VDD VSS VREF dv_bbms

* estimated wire loads
cw_ex EX VSS 20f
cw_exb EXB VSS 10f
cw_tp TP VSS 5f
cw_tn TN VSS 5f
.ends drv
