* model startup: bias start-up from the release of PD, with both OTAs on the bias lines

* supply up by 1 us, PD released at 5 us with a 2 ns edge
vsup vs 0 pwl(0 0 1u {vdd})
rsup vs vdd 2
vpd pdi 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpd pdi pd 100
xb vdd 0 pd vbn vbnc vbp vbpc bias

* load the lines with the charge amplifier's and the S&H's OTAs, inputs at VCM
vcm vcm0 0 0.54
rcm vcm0 vcm 100
xla vdd 0 vcm vcm oap oan vbn vbn vbnc vbp vbpc ota
xlb vdd 0 vcm vcm obp obn vbn vbn vbnc vbp vbpc ota

* read the reference current in a copy of the VBN diode held at 0.3 V
vmon mon 0 0.3
xmon mon vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.save i(vmon)
.tran 20n 25u

.control
run
let iref = -i(vmon)
let ifinal = 1e99
let tsettled = 1e99
meas tran ifinal avg iref from=20u to=25u
let err = abs(iref - ifinal)/ifinal
meas tran tsettled when err=0.02 cross=last from=5u to=20u

* count the start-up from the release of PD, within 2 % of the settled current
if (ifinal gt 1u)*(ifinal lt 1e98)*(tsettled lt 1e98)
  let bias_startup_us = (tsettled - 5u)*1e6
  print bias_startup_us
end
quit
.endc
.end
