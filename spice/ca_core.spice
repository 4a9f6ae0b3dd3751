* ca_core: OTA, CMFB and capacitor array of the charge amplifier

* Each unit is drawn at 2.5 um: 9.78 fF here and 10 fF in the extraction with its own top-plate
* metal, so this schematic alone holds 2.3 % less of every capacitor than the drawn core.

.subckt ca_core VDD VSS VCM SP SN VIP VIN EXB TP TN FBP FBN CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL

xota VDD VSS VIP VIN CAP CAN VCTL VBN VBNC VBP VBPC ota
xcmfb VDD VSS CAP CAN VCM VCMFB P1 P2 WAKE VBN VBNC VBP VBPC cmfb

* Cf, P side: 15 units
xcfp1 SP FBP cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xcfp2 SP FBP cap_cmim w=2.5u l=2.5u
xcfp3 SP FBP cap_cmim w=2.5u l=2.5u
xcfp4 SP FBP cap_cmim w=2.5u l=2.5u
xcfp5 SP FBP cap_cmim w=2.5u l=2.5u
xcfp6 SP FBP cap_cmim w=2.5u l=2.5u
xcfp7 SP FBP cap_cmim w=2.5u l=2.5u
xcfp8 SP FBP cap_cmim w=2.5u l=2.5u
xcfp9 SP FBP cap_cmim w=2.5u l=2.5u
xcfp10 SP FBP cap_cmim w=2.5u l=2.5u
xcfp11 SP FBP cap_cmim w=2.5u l=2.5u
xcfp12 SP FBP cap_cmim w=2.5u l=2.5u
xcfp13 SP FBP cap_cmim w=2.5u l=2.5u
xcfp14 SP FBP cap_cmim w=2.5u l=2.5u
xcfp15 SP FBP cap_cmim w=2.5u l=2.5u
* Cf, N side: 15 units
xcfn1 SN FBN cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xcfn2 SN FBN cap_cmim w=2.5u l=2.5u
xcfn3 SN FBN cap_cmim w=2.5u l=2.5u
xcfn4 SN FBN cap_cmim w=2.5u l=2.5u
xcfn5 SN FBN cap_cmim w=2.5u l=2.5u
xcfn6 SN FBN cap_cmim w=2.5u l=2.5u
xcfn7 SN FBN cap_cmim w=2.5u l=2.5u
xcfn8 SN FBN cap_cmim w=2.5u l=2.5u
xcfn9 SN FBN cap_cmim w=2.5u l=2.5u
xcfn10 SN FBN cap_cmim w=2.5u l=2.5u
xcfn11 SN FBN cap_cmim w=2.5u l=2.5u
xcfn12 SN FBN cap_cmim w=2.5u l=2.5u
xcfn13 SN FBN cap_cmim w=2.5u l=2.5u
xcfn14 SN FBN cap_cmim w=2.5u l=2.5u
xcfn15 SN FBN cap_cmim w=2.5u l=2.5u
* Ccc, P side: 50 units
xcccp1 SP EXB cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xcccp2 SP EXB cap_cmim w=2.5u l=2.5u
xcccp3 SP EXB cap_cmim w=2.5u l=2.5u
xcccp4 SP EXB cap_cmim w=2.5u l=2.5u
xcccp5 SP EXB cap_cmim w=2.5u l=2.5u
xcccp6 SP EXB cap_cmim w=2.5u l=2.5u
xcccp7 SP EXB cap_cmim w=2.5u l=2.5u
xcccp8 SP EXB cap_cmim w=2.5u l=2.5u
xcccp9 SP EXB cap_cmim w=2.5u l=2.5u
xcccp10 SP EXB cap_cmim w=2.5u l=2.5u
xcccp11 SP EXB cap_cmim w=2.5u l=2.5u
xcccp12 SP EXB cap_cmim w=2.5u l=2.5u
xcccp13 SP EXB cap_cmim w=2.5u l=2.5u
xcccp14 SP EXB cap_cmim w=2.5u l=2.5u
xcccp15 SP EXB cap_cmim w=2.5u l=2.5u
xcccp16 SP EXB cap_cmim w=2.5u l=2.5u
xcccp17 SP EXB cap_cmim w=2.5u l=2.5u
xcccp18 SP EXB cap_cmim w=2.5u l=2.5u
xcccp19 SP EXB cap_cmim w=2.5u l=2.5u
xcccp20 SP EXB cap_cmim w=2.5u l=2.5u
xcccp21 SP EXB cap_cmim w=2.5u l=2.5u
xcccp22 SP EXB cap_cmim w=2.5u l=2.5u
xcccp23 SP EXB cap_cmim w=2.5u l=2.5u
xcccp24 SP EXB cap_cmim w=2.5u l=2.5u
xcccp25 SP EXB cap_cmim w=2.5u l=2.5u
xcccp26 SP EXB cap_cmim w=2.5u l=2.5u
xcccp27 SP EXB cap_cmim w=2.5u l=2.5u
xcccp28 SP EXB cap_cmim w=2.5u l=2.5u
xcccp29 SP EXB cap_cmim w=2.5u l=2.5u
xcccp30 SP EXB cap_cmim w=2.5u l=2.5u
xcccp31 SP EXB cap_cmim w=2.5u l=2.5u
xcccp32 SP EXB cap_cmim w=2.5u l=2.5u
xcccp33 SP EXB cap_cmim w=2.5u l=2.5u
xcccp34 SP EXB cap_cmim w=2.5u l=2.5u
xcccp35 SP EXB cap_cmim w=2.5u l=2.5u
xcccp36 SP EXB cap_cmim w=2.5u l=2.5u
xcccp37 SP EXB cap_cmim w=2.5u l=2.5u
xcccp38 SP EXB cap_cmim w=2.5u l=2.5u
xcccp39 SP EXB cap_cmim w=2.5u l=2.5u
xcccp40 SP EXB cap_cmim w=2.5u l=2.5u
xcccp41 SP EXB cap_cmim w=2.5u l=2.5u
xcccp42 SP EXB cap_cmim w=2.5u l=2.5u
xcccp43 SP EXB cap_cmim w=2.5u l=2.5u
xcccp44 SP EXB cap_cmim w=2.5u l=2.5u
xcccp45 SP EXB cap_cmim w=2.5u l=2.5u
xcccp46 SP EXB cap_cmim w=2.5u l=2.5u
xcccp47 SP EXB cap_cmim w=2.5u l=2.5u
xcccp48 SP EXB cap_cmim w=2.5u l=2.5u
xcccp49 SP EXB cap_cmim w=2.5u l=2.5u
xcccp50 SP EXB cap_cmim w=2.5u l=2.5u
* Ccc, N side: 50 units
xcccn1 SN EXB cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xcccn2 SN EXB cap_cmim w=2.5u l=2.5u
xcccn3 SN EXB cap_cmim w=2.5u l=2.5u
xcccn4 SN EXB cap_cmim w=2.5u l=2.5u
xcccn5 SN EXB cap_cmim w=2.5u l=2.5u
xcccn6 SN EXB cap_cmim w=2.5u l=2.5u
xcccn7 SN EXB cap_cmim w=2.5u l=2.5u
xcccn8 SN EXB cap_cmim w=2.5u l=2.5u
xcccn9 SN EXB cap_cmim w=2.5u l=2.5u
xcccn10 SN EXB cap_cmim w=2.5u l=2.5u
xcccn11 SN EXB cap_cmim w=2.5u l=2.5u
xcccn12 SN EXB cap_cmim w=2.5u l=2.5u
xcccn13 SN EXB cap_cmim w=2.5u l=2.5u
xcccn14 SN EXB cap_cmim w=2.5u l=2.5u
xcccn15 SN EXB cap_cmim w=2.5u l=2.5u
xcccn16 SN EXB cap_cmim w=2.5u l=2.5u
xcccn17 SN EXB cap_cmim w=2.5u l=2.5u
xcccn18 SN EXB cap_cmim w=2.5u l=2.5u
xcccn19 SN EXB cap_cmim w=2.5u l=2.5u
xcccn20 SN EXB cap_cmim w=2.5u l=2.5u
xcccn21 SN EXB cap_cmim w=2.5u l=2.5u
xcccn22 SN EXB cap_cmim w=2.5u l=2.5u
xcccn23 SN EXB cap_cmim w=2.5u l=2.5u
xcccn24 SN EXB cap_cmim w=2.5u l=2.5u
xcccn25 SN EXB cap_cmim w=2.5u l=2.5u
xcccn26 SN EXB cap_cmim w=2.5u l=2.5u
xcccn27 SN EXB cap_cmim w=2.5u l=2.5u
xcccn28 SN EXB cap_cmim w=2.5u l=2.5u
xcccn29 SN EXB cap_cmim w=2.5u l=2.5u
xcccn30 SN EXB cap_cmim w=2.5u l=2.5u
xcccn31 SN EXB cap_cmim w=2.5u l=2.5u
xcccn32 SN EXB cap_cmim w=2.5u l=2.5u
xcccn33 SN EXB cap_cmim w=2.5u l=2.5u
xcccn34 SN EXB cap_cmim w=2.5u l=2.5u
xcccn35 SN EXB cap_cmim w=2.5u l=2.5u
xcccn36 SN EXB cap_cmim w=2.5u l=2.5u
xcccn37 SN EXB cap_cmim w=2.5u l=2.5u
xcccn38 SN EXB cap_cmim w=2.5u l=2.5u
xcccn39 SN EXB cap_cmim w=2.5u l=2.5u
xcccn40 SN EXB cap_cmim w=2.5u l=2.5u
xcccn41 SN EXB cap_cmim w=2.5u l=2.5u
xcccn42 SN EXB cap_cmim w=2.5u l=2.5u
xcccn43 SN EXB cap_cmim w=2.5u l=2.5u
xcccn44 SN EXB cap_cmim w=2.5u l=2.5u
xcccn45 SN EXB cap_cmim w=2.5u l=2.5u
xcccn46 SN EXB cap_cmim w=2.5u l=2.5u
xcccn47 SN EXB cap_cmim w=2.5u l=2.5u
xcccn48 SN EXB cap_cmim w=2.5u l=2.5u
xcccn49 SN EXB cap_cmim w=2.5u l=2.5u
xcccn50 SN EXB cap_cmim w=2.5u l=2.5u
* Ct, P side: 2 units
xctp1 SP TP cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xctp2 SP TP cap_cmim w=2.5u l=2.5u
* Ct, N side: 2 units
xctn1 SN TN cap_cmim w=2.5u l=2.5u  ; 10 fF unit with its wiring
xctn2 SN TN cap_cmim w=2.5u l=2.5u

.ends ca_core
