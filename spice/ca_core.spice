* ca_core: OTA, CMFB and capacitor array of the Flacap charge amplifier
*
* Every array capacitor is a 10 fF cap_cmim unit (w = l = 2.53 um), so each
* ratio is a ratio of whole units. Per side: Cf 15 units (SP-FBP, SN-FBN),
* Ccc 50 units (SP-EXB, SN-EXB), Ct 2 units (SP-TP, SN-TN). Top plates are on
* the sense nodes and bottom plates on the driven nodes. The layout places the
* units common-centroid inside a ring of shorted dummies tied to VSS.
* SP/SN and VIP/VIN are separate ports, and so are VCMFB and VCTL, so that the
* level above joins them and a loop bench can open the loops there.

.subckt ca_core VDD VSS VCM SP SN VIP VIN EXB TP TN FBP FBN CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL

xota VDD VSS VIP VIN CAP CAN VCTL VBN VBNC VBP VBPC ota
xcmfb VDD VSS CAP CAN VCM VCMFB P1 P2 WAKE VBN VBNC VBP VBPC cmfb

* Cf, P side: 15 units
xcfp1 SP FBP cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xcfp2 SP FBP cap_cmim w=2.53u l=2.53u
xcfp3 SP FBP cap_cmim w=2.53u l=2.53u
xcfp4 SP FBP cap_cmim w=2.53u l=2.53u
xcfp5 SP FBP cap_cmim w=2.53u l=2.53u
xcfp6 SP FBP cap_cmim w=2.53u l=2.53u
xcfp7 SP FBP cap_cmim w=2.53u l=2.53u
xcfp8 SP FBP cap_cmim w=2.53u l=2.53u
xcfp9 SP FBP cap_cmim w=2.53u l=2.53u
xcfp10 SP FBP cap_cmim w=2.53u l=2.53u
xcfp11 SP FBP cap_cmim w=2.53u l=2.53u
xcfp12 SP FBP cap_cmim w=2.53u l=2.53u
xcfp13 SP FBP cap_cmim w=2.53u l=2.53u
xcfp14 SP FBP cap_cmim w=2.53u l=2.53u
xcfp15 SP FBP cap_cmim w=2.53u l=2.53u
* Cf, N side: 15 units
xcfn1 SN FBN cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xcfn2 SN FBN cap_cmim w=2.53u l=2.53u
xcfn3 SN FBN cap_cmim w=2.53u l=2.53u
xcfn4 SN FBN cap_cmim w=2.53u l=2.53u
xcfn5 SN FBN cap_cmim w=2.53u l=2.53u
xcfn6 SN FBN cap_cmim w=2.53u l=2.53u
xcfn7 SN FBN cap_cmim w=2.53u l=2.53u
xcfn8 SN FBN cap_cmim w=2.53u l=2.53u
xcfn9 SN FBN cap_cmim w=2.53u l=2.53u
xcfn10 SN FBN cap_cmim w=2.53u l=2.53u
xcfn11 SN FBN cap_cmim w=2.53u l=2.53u
xcfn12 SN FBN cap_cmim w=2.53u l=2.53u
xcfn13 SN FBN cap_cmim w=2.53u l=2.53u
xcfn14 SN FBN cap_cmim w=2.53u l=2.53u
xcfn15 SN FBN cap_cmim w=2.53u l=2.53u
* Ccc, P side: 50 units
xcccp1 SP EXB cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xcccp2 SP EXB cap_cmim w=2.53u l=2.53u
xcccp3 SP EXB cap_cmim w=2.53u l=2.53u
xcccp4 SP EXB cap_cmim w=2.53u l=2.53u
xcccp5 SP EXB cap_cmim w=2.53u l=2.53u
xcccp6 SP EXB cap_cmim w=2.53u l=2.53u
xcccp7 SP EXB cap_cmim w=2.53u l=2.53u
xcccp8 SP EXB cap_cmim w=2.53u l=2.53u
xcccp9 SP EXB cap_cmim w=2.53u l=2.53u
xcccp10 SP EXB cap_cmim w=2.53u l=2.53u
xcccp11 SP EXB cap_cmim w=2.53u l=2.53u
xcccp12 SP EXB cap_cmim w=2.53u l=2.53u
xcccp13 SP EXB cap_cmim w=2.53u l=2.53u
xcccp14 SP EXB cap_cmim w=2.53u l=2.53u
xcccp15 SP EXB cap_cmim w=2.53u l=2.53u
xcccp16 SP EXB cap_cmim w=2.53u l=2.53u
xcccp17 SP EXB cap_cmim w=2.53u l=2.53u
xcccp18 SP EXB cap_cmim w=2.53u l=2.53u
xcccp19 SP EXB cap_cmim w=2.53u l=2.53u
xcccp20 SP EXB cap_cmim w=2.53u l=2.53u
xcccp21 SP EXB cap_cmim w=2.53u l=2.53u
xcccp22 SP EXB cap_cmim w=2.53u l=2.53u
xcccp23 SP EXB cap_cmim w=2.53u l=2.53u
xcccp24 SP EXB cap_cmim w=2.53u l=2.53u
xcccp25 SP EXB cap_cmim w=2.53u l=2.53u
xcccp26 SP EXB cap_cmim w=2.53u l=2.53u
xcccp27 SP EXB cap_cmim w=2.53u l=2.53u
xcccp28 SP EXB cap_cmim w=2.53u l=2.53u
xcccp29 SP EXB cap_cmim w=2.53u l=2.53u
xcccp30 SP EXB cap_cmim w=2.53u l=2.53u
xcccp31 SP EXB cap_cmim w=2.53u l=2.53u
xcccp32 SP EXB cap_cmim w=2.53u l=2.53u
xcccp33 SP EXB cap_cmim w=2.53u l=2.53u
xcccp34 SP EXB cap_cmim w=2.53u l=2.53u
xcccp35 SP EXB cap_cmim w=2.53u l=2.53u
xcccp36 SP EXB cap_cmim w=2.53u l=2.53u
xcccp37 SP EXB cap_cmim w=2.53u l=2.53u
xcccp38 SP EXB cap_cmim w=2.53u l=2.53u
xcccp39 SP EXB cap_cmim w=2.53u l=2.53u
xcccp40 SP EXB cap_cmim w=2.53u l=2.53u
xcccp41 SP EXB cap_cmim w=2.53u l=2.53u
xcccp42 SP EXB cap_cmim w=2.53u l=2.53u
xcccp43 SP EXB cap_cmim w=2.53u l=2.53u
xcccp44 SP EXB cap_cmim w=2.53u l=2.53u
xcccp45 SP EXB cap_cmim w=2.53u l=2.53u
xcccp46 SP EXB cap_cmim w=2.53u l=2.53u
xcccp47 SP EXB cap_cmim w=2.53u l=2.53u
xcccp48 SP EXB cap_cmim w=2.53u l=2.53u
xcccp49 SP EXB cap_cmim w=2.53u l=2.53u
xcccp50 SP EXB cap_cmim w=2.53u l=2.53u
* Ccc, N side: 50 units
xcccn1 SN EXB cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xcccn2 SN EXB cap_cmim w=2.53u l=2.53u
xcccn3 SN EXB cap_cmim w=2.53u l=2.53u
xcccn4 SN EXB cap_cmim w=2.53u l=2.53u
xcccn5 SN EXB cap_cmim w=2.53u l=2.53u
xcccn6 SN EXB cap_cmim w=2.53u l=2.53u
xcccn7 SN EXB cap_cmim w=2.53u l=2.53u
xcccn8 SN EXB cap_cmim w=2.53u l=2.53u
xcccn9 SN EXB cap_cmim w=2.53u l=2.53u
xcccn10 SN EXB cap_cmim w=2.53u l=2.53u
xcccn11 SN EXB cap_cmim w=2.53u l=2.53u
xcccn12 SN EXB cap_cmim w=2.53u l=2.53u
xcccn13 SN EXB cap_cmim w=2.53u l=2.53u
xcccn14 SN EXB cap_cmim w=2.53u l=2.53u
xcccn15 SN EXB cap_cmim w=2.53u l=2.53u
xcccn16 SN EXB cap_cmim w=2.53u l=2.53u
xcccn17 SN EXB cap_cmim w=2.53u l=2.53u
xcccn18 SN EXB cap_cmim w=2.53u l=2.53u
xcccn19 SN EXB cap_cmim w=2.53u l=2.53u
xcccn20 SN EXB cap_cmim w=2.53u l=2.53u
xcccn21 SN EXB cap_cmim w=2.53u l=2.53u
xcccn22 SN EXB cap_cmim w=2.53u l=2.53u
xcccn23 SN EXB cap_cmim w=2.53u l=2.53u
xcccn24 SN EXB cap_cmim w=2.53u l=2.53u
xcccn25 SN EXB cap_cmim w=2.53u l=2.53u
xcccn26 SN EXB cap_cmim w=2.53u l=2.53u
xcccn27 SN EXB cap_cmim w=2.53u l=2.53u
xcccn28 SN EXB cap_cmim w=2.53u l=2.53u
xcccn29 SN EXB cap_cmim w=2.53u l=2.53u
xcccn30 SN EXB cap_cmim w=2.53u l=2.53u
xcccn31 SN EXB cap_cmim w=2.53u l=2.53u
xcccn32 SN EXB cap_cmim w=2.53u l=2.53u
xcccn33 SN EXB cap_cmim w=2.53u l=2.53u
xcccn34 SN EXB cap_cmim w=2.53u l=2.53u
xcccn35 SN EXB cap_cmim w=2.53u l=2.53u
xcccn36 SN EXB cap_cmim w=2.53u l=2.53u
xcccn37 SN EXB cap_cmim w=2.53u l=2.53u
xcccn38 SN EXB cap_cmim w=2.53u l=2.53u
xcccn39 SN EXB cap_cmim w=2.53u l=2.53u
xcccn40 SN EXB cap_cmim w=2.53u l=2.53u
xcccn41 SN EXB cap_cmim w=2.53u l=2.53u
xcccn42 SN EXB cap_cmim w=2.53u l=2.53u
xcccn43 SN EXB cap_cmim w=2.53u l=2.53u
xcccn44 SN EXB cap_cmim w=2.53u l=2.53u
xcccn45 SN EXB cap_cmim w=2.53u l=2.53u
xcccn46 SN EXB cap_cmim w=2.53u l=2.53u
xcccn47 SN EXB cap_cmim w=2.53u l=2.53u
xcccn48 SN EXB cap_cmim w=2.53u l=2.53u
xcccn49 SN EXB cap_cmim w=2.53u l=2.53u
xcccn50 SN EXB cap_cmim w=2.53u l=2.53u
* Ct, P side: 2 units
xctp1 SP TP cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xctp2 SP TP cap_cmim w=2.53u l=2.53u
* Ct, N side: 2 units
xctn1 SN TN cap_cmim w=2.53u l=2.53u  ; 10 fF unit
xctn2 SN TN cap_cmim w=2.53u l=2.53u

.ends ca_core
