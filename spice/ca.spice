* ca: Flacap charge amplifier: ca_core plus the correlated-double-sampling
* switches (IHP SG13G2, sg13_lv devices, cap_cmim).
*
*   P1E (autozero, opens first): CAN-SP and CAP-SN; the OTA in unity feedback
*       stores its offset and 1/f noise on the sense nodes, at VCM.
*   P1: FBP, FBN at VCM (Cf reset) and a 3 pF noise-limiting cap on each of
*       CAP, CAN (design review R2: C_P1 = 3 pF + ~2.7 pF of sense node
*       >= 5.5 pF, so the autozero sample's kT/C is small).
*   P2: Cf on the outputs: FBP-CAN, FBN-CAP (negative feedback: VIP = SP
*       raises CAP, so SP's Cf closes on CAN).
* Charge transfer: CAP - CAN = VREF (C_T - C_B) / Cf = 6 mV/fF.
* Switches are transmission gates; local inverters make the complements.
* Charge injection: the autozero switches open first, onto the floating sense
* nodes; their charge is common mode to first order (P and N identical).
* The Cf-reset and noise-cap switches open afterwards onto driven nodes.

* VIP/VIN (OTA gates) and VCTL (OTA sink gate) are joined to SP/SN and VCMFB by the level above.
.subckt ca VDD VSS VCM SP SN VIP VIN EXB TP TN CAP CAN P1 P1E P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL

xcore VDD VSS VCM SP SN VIP VIN EXB TP TN fbp fbn CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL ca_core

* local inverters
xi1p p1b P1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 4 TG PMOS gates (2u and 4u)
xi1n p1b P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
xi2p p1eb P1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 2 TG PMOS gates (4u): ~1 ns edge
xi2n p1eb P1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
xi3p p2b P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 2 TG PMOS gates (2u)
xi3n p2b P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* P1E: autozero, output to the opposite input
xaz1n CAN P1E SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG ~1.5 kOhm at VCM: pole with the 2.7 pF sense node > 40 MHz, above the autozero loop's crossover
xaz1p CAN p1eb SP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG, PMOS 2x for equal conductance at VCM
xaz2n CAP P1E SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xaz1n
xaz2p CAP p1eb SN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xaz1p

* P1: Cf reset plate to VCM
xrs1n fbp P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG, 150 fF reset in 5 us: small
xrs1p fbp p1b VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG
xrs2n fbn P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xrs2p fbn p1b VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG

* P1: noise-limiting caps on the outputs
xnc1n CAP P1 ncp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG ~1.5 kOhm: its zero with 3 pF (35 MHz) helps the autozero loop
xnc1p CAP p1b ncp VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG
xnc2n CAN P1 ncn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG
xnc2p CAN p1b ncn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; TG
xcnp ncp VSS cap_cmim w=44.7u l=44.7u  ; noise cap 3.0 pF, CAP side
xcnn ncn VSS cap_cmim w=44.7u l=44.7u  ; noise cap 3.0 pF, CAN side

* P2: Cf on the outputs
xfb1n fbp P2 CAN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG ~3 kOhm in series with 150 fF: zero at 350 MHz
xfb1p fbp p2b CAN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG
xfb2n fbn P2 CAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG
xfb2p fbn p2b CAP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG

cw_cap CAP VSS 5f  ; estimated wire load (CDS switches)
cw_can CAN VSS 5f  ; estimated wire load

.ends ca
