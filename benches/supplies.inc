* Flacap bench supplies

* Ramp every source from 0 V over tramp, so that a transient with uic starts from the unpowered
* part, in which every node is exactly at 0 V.
.param tramp=0.5u

* feed VDD through 0.5 ohm with 10 nF (vvdd carries the channel's supply current)
* Give the ramp a corner every 1 % of tramp while VDD crosses 0.2 to 0.7 of its value. Every
* corner is a breakpoint, so the step stays below tramp/100 where the logic and latches first
* resolve. With 10 ns steps there, the offset deck stopped in the ramp in 5 of 30 mismatch runs at
* reltol 1e-3 (doc/failures.md, entry 73).
vvdd vdds 0 pwl(0 0
+ {0.20*tramp} {0.20*vdd} {0.21*tramp} {0.21*vdd} {0.22*tramp} {0.22*vdd} {0.23*tramp} {0.23*vdd} {0.24*tramp} {0.24*vdd} {0.25*tramp} {0.25*vdd}
+ {0.26*tramp} {0.26*vdd} {0.27*tramp} {0.27*vdd} {0.28*tramp} {0.28*vdd} {0.29*tramp} {0.29*vdd} {0.30*tramp} {0.30*vdd} {0.31*tramp} {0.31*vdd}
+ {0.32*tramp} {0.32*vdd} {0.33*tramp} {0.33*vdd} {0.34*tramp} {0.34*vdd} {0.35*tramp} {0.35*vdd} {0.36*tramp} {0.36*vdd} {0.37*tramp} {0.37*vdd}
+ {0.38*tramp} {0.38*vdd} {0.39*tramp} {0.39*vdd} {0.40*tramp} {0.40*vdd} {0.41*tramp} {0.41*vdd} {0.42*tramp} {0.42*vdd} {0.43*tramp} {0.43*vdd}
+ {0.44*tramp} {0.44*vdd} {0.45*tramp} {0.45*vdd} {0.46*tramp} {0.46*vdd} {0.47*tramp} {0.47*vdd} {0.48*tramp} {0.48*vdd} {0.49*tramp} {0.49*vdd}
+ {0.50*tramp} {0.50*vdd} {0.51*tramp} {0.51*vdd} {0.52*tramp} {0.52*vdd} {0.53*tramp} {0.53*vdd} {0.54*tramp} {0.54*vdd} {0.55*tramp} {0.55*vdd}
+ {0.56*tramp} {0.56*vdd} {0.57*tramp} {0.57*vdd} {0.58*tramp} {0.58*vdd} {0.59*tramp} {0.59*vdd} {0.60*tramp} {0.60*vdd} {0.61*tramp} {0.61*vdd}
+ {0.62*tramp} {0.62*vdd} {0.63*tramp} {0.63*vdd} {0.64*tramp} {0.64*vdd} {0.65*tramp} {0.65*vdd} {0.66*tramp} {0.66*vdd} {0.67*tramp} {0.67*vdd}
+ {0.68*tramp} {0.68*vdd} {0.69*tramp} {0.69*vdd} {0.70*tramp} {0.70*vdd}
+ {tramp} {vdd})
rvdd vdds vdd 0.5
cvdd vdd 0 10n

* feed VREF through 10 ohm and VCM (0.54 V) through 100 ohm, each with 1 nF
vvref vrefs 0 pwl(0 0 {tramp} {vref})
rvref vrefs vref 10
cvref vref 0 1n
vvcm vcms 0 pwl(0 0 {tramp} 0.54)
rvcm vcms vcm 100
cvcm vcm 0 1n
