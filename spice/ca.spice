* ca: charge amplifier with its autozero switches

* VIP/VIN (OTA gates) and VCTL (OTA sink gate) are joined to SP/SN and VCMFB by the level above.
.subckt ca VDD VSS VCM SP SN VIP VIN EXB TP TN CAP CAN P1 P1E P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL

xcore VDD VSS VCM SP SN VIP VIN EXB TP TN fbp fbn CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL ca_core

* local inverters
xi1p p1b P1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 2 TG PMOS gates (2u)
xi1n p1b P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
xi2p p1eb P1E VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives 2 TG PMOS gates (8u): ~1 ns edge
xi2n p1eb P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; inverter
xi3p p2b P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the P2 TG PMOS gates; their edge times nothing
xi3n p2b P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* P1E: autozero, output to the opposite input
xaz1n CAN P1E SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG ~0.8 kOhm at VCM: pole with the 2.7 pF sense node near 80 MHz, twice the autozero loop's crossover; its charge lands in the reset level
xaz1p CAN p1eb SP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; TG, PMOS 2x for equal conductance at VCM
xaz2n CAP P1E SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xaz1n
xaz2p CAP p1eb SN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as xaz1p

* P1: Cf reset plate to VCM
xrs1n fbp P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG, 150 fF reset in 5 us: small
xrs1p fbp p1b VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG
xrs2n fbn P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xrs2p fbn p1b VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG

* load on the outputs
* Noise against settling: this load halves the bandwidth of the CA's noise, which the S&H samples
* twice, and still leaves the reset level settled within RS and the transfer within 1.5 us at slow.
* The rppd in series puts a zero near 3.5 MHz, which the autozero loop (beta 1) needs for 60 deg at
* slow. A switch shorts it in P2, because its noise would otherwise reach the sampled output.
xrlp CAP ncp VSS rppd w=2u l=120u  ; ~15 kohm
xrln CAN ncn VSS rppd w=2u l=120u  ; ~15 kohm
xbl1n CAP P2 ncp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG ~1.5 kohm: shorts the rppd in P2
xbl1p CAP p2b ncp VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG pmos 2x
xbl2n CAN P2 ncn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xbl1n
xbl2p CAN p2b ncn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xbl1p
xcnp ncp VSS cap_cmim w=44.7u l=44.7u  ; 3.0 pF, CAP
xcnn ncn VSS cap_cmim w=44.7u l=44.7u  ; 3.0 pF, CAN

* P2: Cf on the outputs
xfb1n fbp P2 CAN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG ~3 kOhm in series with 150 fF: zero at 350 MHz
xfb1p fbp p2b CAN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG
xfb2n fbn P2 CAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xfb2p fbn p2b CAP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG

cw_cap CAP VSS 5f  ; estimated wire load (CDS switches)
cw_can CAN VSS 5f  ; estimated wire load

.ends ca
