* clkgen: phases, strobe and wake count

.subckt cg_inv Y A VDD VSS
* minimum static inverter: logic and sense stages
xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                     ; min W: internal nodes only
xmp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; 2x N for a near-symmetric threshold
.ends cg_inv

.subckt cg_invx4 Y A VDD VSS
* output driver: 100-200 fF of switch gates plus wiring, edges ~0.2 ns
xmn Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; 4x min: ~1 mA drive, 200 fF in ~0.2 ns
xmp Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                       ; 2x N: equal rise and fall
.ends cg_invx4

.subckt cg_nor2 Y A B VDD VSS
* static NOR2
xmna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; min W
xmnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; min W
xmpa n1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; two in series: 2x the inverter's P
xmpb Y B n1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; two in series: 2x the inverter's P
cw_n1 n1 VSS 5f                                                                                         ; estimated wire load on the PMOS stack node, which floats while both inputs are high; with its junctions alone it sat 0.19 V above VDD at slow (doc/failures.md, entry 69)
.ends cg_nor2

.subckt cg_nand2 Y A B VDD VSS
* static NAND2
xmna Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; two in series: 2x the inverter's N
xmnb n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                     ; two in series: 2x the inverter's N
cw_n1 n1 VSS 5f                                                                                         ; estimated wire load on the NMOS stack node, which floats while B is low (doc/failures.md, entry 69)
xmpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; as the inverter's P
xmpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; as the inverter's P
.ends cg_nand2

.subckt cg_ramp Y A VDD VSS
* threshold stage for the slow RC ramps
* Single devices, no stack and no feedback: at the slow corner VDD is about Vtn + |Vtp|, so on a
* slow ramp both sides are off for a while and a stack's middle node floats above VDD; the
* Schmitt stage that stood here stopped the channel's transients at its trip.
xmn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                   ; weak: the trip sits near VDD - |Vtp|
xmp Y A VDD VDD sg13_lv_pmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u                     ; 20x N: the trip follows VDD - |Vtp|, which offsets the rppd corners
xcy Y VSS cap_cmim w=3.6u l=3.6u                                                                         ; ~20 fF: holds the output while both sides are off
.ends cg_ramp

.subckt cg_dly Y A VDD VSS l=4u
* delay: two long-L inverters and a
* minimum inverter pair that squares the slow edge; non-inverting.
* measured in place (tt): ~2.6 ns at L = 2 um, ~7 ns at 3.5 um, ~14 ns at
* 5 um, ~20 ns at 7.5 um; nearly flat over the corners (the slow corner is
* cold and gains mobility, the fast one is hot).
xmn1 d1 A VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                   ; long L sets the delay; narrow W keeps the gate small
xmp1 d1 A VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                   ; 2x N: equal rise and fall
xmn2 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  ; second long stage: non-inverting pair
xmp2 d2 d1 VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  ; 2x N
xs1 d3 d2 VDD VSS cg_inv
xs2 Y d3 VDD VSS cg_inv
.ends cg_dly

.subckt cg_ph OUT OUTE IN VDD VSS
* phase pair: OUTE follows IN; OUT rises with it but falls ~2.5 ns later
* (OUT = IN or IN delayed), so the early phase always opens first.
xb1 ib IN VDD VSS cg_inv
xb2 OUTE ib VDD VSS cg_invx4
xd id IN VDD VSS cg_dly l=2u
xo on IN id VDD VSS cg_nor2
xb3 OUT on VDD VSS cg_invx4
.ends cg_ph

.subckt cg_dffr Q D CK R RB VDD VSS
* static master-slave D flip-flop, rising edge, asynchronous reset (R high,
* RB its complement: the master is forced to hold 0, the slave to show 0).
* Transmission gates with clocked feedback: no contention, holds at DC.
xc1 ckb CK VDD VSS cg_inv
xc2 ckd ckb VDD VSS cg_inv
* master: transparent while CK is low
xmt1n D ckb m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  ; min W: drives one gate
xmt1p D ckd m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    ; 2x N
xm2 m2 m1 RB VDD VSS cg_nand2
xm3 mf m2 VDD VSS cg_inv
xmt2n mf ckd m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; feedback closes while CK is high
xmt2p mf ckb m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; 2x N
* slave: transparent while CK is high
* The slave reads the master through ~2.6 ns, a hold margin for the moment at each clock edge when
* both latches conduct.
xdm m2d m2 VDD VSS cg_dly l=2u
xmt3n m2d ckd s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; min W
xmt3p m2d ckb s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; 2x N
xs2 Q s1 R VDD VSS cg_nor2
xs3 sf Q VDD VSS cg_inv
xmt4n sf ckb s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 ; feedback closes while CK is low
xmt4p sf ckd s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; 2x N
.ends cg_dffr

.subckt clkgen VDD VSS CLK PD P1 P1E P2 P2E RS PEX PSTB WAKE
* input: C = CLK or PD (PD freezes the P1 state)
xi1 cn CLK PD VDD VSS cg_nor2
xi2 c cn VDD VSS cg_inv
* comparator strobe: the first edge after either CLK edge
xs1 sb cn VDD VSS cg_inv
xs2 PSTB sb VDD VSS cg_invx4
* P1 group: falls ~15 ns after C (the strobe leads by >= 10 ns), rises only
* ~8 ns after the PEX pin is low
xd1 cd c VDD VSS cg_dly l=5u
xo1 c1n c cd VDD VSS cg_nor2
xa1 p1i c1n x2 VDD VSS cg_nor2
xp1 P1 P1E p1i VDD VSS cg_ph
* P2 group: rises only ~8 ns after the P1 pin is low, falls with C
xf1 p1s P1 VDD VSS cg_inv
xf2 p1k p1s VDD VSS cg_inv
xd2 x1 p1k VDD VSS cg_dly l=3.5u
xa2 p2i c x1 VDD VSS cg_nor2
xp2 P2 p2e0 p2i VDD VSS cg_ph

* sense the P2 pin
xf3 p2s P2 VDD VSS cg_inv
xf4 p2k p2s VDD VSS cg_inv

* time RS and the rise of P2E from the P2 pin
* The RC ramps set both times: rppd and cmim track each other's corners far better than a
* current-starved stage on the bias block, whose current moves 2.4x over the corners.
xrt p2k xr VSS rppd w=0.5u l=780u                  ; ~410 kOhm
xct1 xr VSS cap_cmim w=25.8u l=25.8u               ; 1 pF unit
xct2 xr VSS cap_cmim w=25.8u l=25.8u               ; 1 pF unit
xct3 xr VSS cap_cmim w=25.8u l=25.8u               ; 1 pF unit
xct4 xr VSS cap_cmim w=25.8u l=25.8u               ; 1 pF unit: 4 pF, RC ~1.6 us centres RS in its 1-2 us window
xdr xr p2s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; empties the ramp while P2 is low
xre p2k xe VSS rppd w=0.5u l=400u                  ; ~210 kOhm
xce xe VSS cap_cmim w=25.8u l=25.8u                ; 1 pF unit: RC ~0.21 us
xde xe p2s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; empties the ramp while P2 is low
xst1 t1b xr VDD VSS cg_ramp
xst2 eb xe VDD VSS cg_ramp

* Each NAND2 and NOR2 on a self-timed edge takes its late input on the device next to the output
* (A of cg_nand2, B of cg_nor2): the early input has already clamped the stack node to its rail,
* so no floating stack node is charged or shared at the edge (doc/failures.md, entry 70).
* RS: P2 until the long ramp trips
* square the detector's slow edge with two single-device inverters before any stacked gate
xt1 t1i t1b VDD VSS cg_inv
xt2 t1s t1i VDD VSS cg_inv
xa5 rsn p2k t1s VDD VSS cg_nand2
xb5 RS rsn VDD VSS cg_invx4

* P2E: rises with the short ramp, falls with p2i ahead of P2
xe1 e1 eb VDD VSS cg_inv
xa6 p2en e1 p2e0 VDD VSS cg_nand2
xb6 P2E p2en VDD VSS cg_invx4

* PEX: ~40 ns after the RS pin is low, falls after the P2 pin
xf7 rss RS VDD VSS cg_inv
xf8 rsk rss VDD VSS cg_inv
xo7 q7 t1s rsk VDD VSS cg_nor2
xd7 q7d q7 VDD VSS cg_dly l=7.5u
xd8 q8d q7d VDD VSS cg_dly l=7.5u
xa4 pexn q8d p2k VDD VSS cg_nand2
xb4 PEX pexn VDD VSS cg_invx4

* release of the P1 group: the PEX pin, sensed and delayed ~8 ns
xf5 pexs PEX VDD VSS cg_inv
xf6 pexk pexs VDD VSS cg_inv
xd3 x2 pexk VDD VSS cg_dly l=3.5u
* wake count: 2-bit saturating counter of P1 rising edges, cleared by PD
xr1 pdb PD VDD VSS cg_inv
xr2 rst pdb VDD VSS cg_inv
* buffer the counter's clock apart from the delay stage's long-L gate on p1k
xc3 p1kb p1k VDD VSS cg_inv
xc4 p1c p1kb VDD VSS cg_inv
xq0 q0 d0 p1c rst pdb VDD VSS cg_dffr
xq1 q1 d1 p1c rst pdb VDD VSS cg_dffr
xn0 d0 q0 q1 VDD VSS cg_nor2
xn1 d1 d0 VDD VSS cg_inv
xw1 wkb q1 VDD VSS cg_inv
xw2 wk wkb VDD VSS cg_inv
xw3 WAKE wk VDD VSS cg_invx4
* estimated wire loads on the outputs (routing to the switches' rows)
cw_p1 P1 VSS 10f
cw_p1e P1E VSS 10f
cw_p2 P2 VSS 10f
cw_p2e P2E VSS 10f
cw_rs RS VSS 10f
cw_pex PEX VSS 10f
cw_pstb PSTB VSS 10f
cw_wake WAKE VSS 10f
.ends clkgen
