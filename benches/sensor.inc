* Flacap bench sensor

* Each half is c0 - 30 fF plus four 15 fF trims, whose ideal bench switches put the free plate on EX
* (control 1) or on its own sense node (0). Move the trims only in P1, while the autozero holds SP/SN.
.subckt bench_sensor EX SP SN VSS TT1 TT2 TT3 TT4 TB1 TB2 TB3 TB4 cp=1p c0=500f
ct0 EX SP {c0 - 30f}
cb0 EX SN {c0 - 30f}
cpp SP VSS {cp}
cpn SN VSS {cp}
* top half trims
ct1 t1 SP 15f
ct2 t2 SP 15f
ct3 t3 SP 15f
ct4 t4 SP 15f
st1e t1 EX TT1 VSS sens_sw
st2e t2 EX TT2 VSS sens_sw
st3e t3 EX TT3 VSS sens_sw
st4e t4 EX TT4 VSS sens_sw
st1s t1 SP VSS TT1 sens_swn
st2s t2 SP VSS TT2 sens_swn
st3s t3 SP VSS TT3 sens_swn
st4s t4 SP VSS TT4 sens_swn
* bottom half trims
cb1 b1 SN 15f
cb2 b2 SN 15f
cb3 b3 SN 15f
cb4 b4 SN 15f
sb1e b1 EX TB1 VSS sens_sw
sb2e b2 EX TB2 VSS sens_sw
sb3e b3 EX TB3 VSS sens_sw
sb4e b4 EX TB4 VSS sens_sw
sb1s b1 SN VSS TB1 sens_swn
sb2s b2 SN VSS TB2 sens_swn
sb3s b3 SN VSS TB3 sens_swn
sb4s b4 SN VSS TB4 sens_swn
.model sens_sw sw vt=0.5 vh=0.05 ron=10 roff=1e13
* on while its control (VSS minus the trim line) is above -0.45 V, that is while the trim line is low
.model sens_swn sw vt=-0.5 vh=0.05 ron=10 roff=1e13
.ends bench_sensor
