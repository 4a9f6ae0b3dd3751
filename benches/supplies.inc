* Flacap bench supplies

* Ramp every source from 0 V over tramp, so that a transient with uic starts from the unpowered
* part, in which every node is exactly at 0 V.
.param tramp=0.5u

* feed VDD through 0.5 ohm with 10 nF (vvdd carries the channel's supply current)
vvdd vdds 0 pwl(0 0 {tramp} {vdd})
rvdd vdds vdd 0.5
cvdd vdd 0 10n

* feed VREF through 10 ohm and VCM (0.54 V) through 100 ohm, each with 1 nF
vvref vrefs 0 pwl(0 0 {tramp} {vref})
rvref vrefs vref 10
cvref vref 0 1n
vvcm vcms 0 pwl(0 0 {tramp} 0.54)
rvcm vcms vcm 100
cvcm vcm 0 1n
