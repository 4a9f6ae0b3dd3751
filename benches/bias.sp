* bias: start-up time of the bias generator, from a 10 us supply ramp and
* from power-down release. The reference current is read from a bench mirror
* device (a copy of the VBN diode, 10u/2u) held at a fixed drain voltage; the
* bias lines carry their real loads, the two OTAs (charge amplifier and S&H).
* startup_us is printed twice: after the ramp ends, and after PD falls, each
* the time until the current stays within 2 % of its settled value.
.include spice/bias.spice
.include spice/ota.spice

* supply: 0 -> vdd over 10 us from t = 1 us, through 2 ohm
vsup vs 0 pwl(0 0 1u 0 11u {vdd})
rsup vs vdd 2
* PD: low from the start, high 60-80 us (power-down), released at 80 us; 2 ns edges
vpd pdi 0 pwl(0 0 60u 0 60.002u {vdd} 80u {vdd} 80.002u 0)
rpd pdi pd 100

xb vdd 0 pd vbn vbnc vbp vbpc bias

* loads: the two OTAs on the bias lines, inputs at VCM, CMFB control at VBN
vcm vcm0 0 0.54
rcm vcm0 vcm 100
xla vdd 0 vcm vcm oap oan vbn vbn vbnc vbp vbpc ota
xlb vdd 0 vcm vcm obp obn vbn vbn vbnc vbp vbpc ota

* reference-current monitor: copy of the VBN diode at a fixed drain voltage
vmon mon 0 0.3
xmon mon vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.save i(vmon) v(vbn) v(vbp) v(vbpc) v(vbnc) v(vdd) i(vsup)
.tran 20n 130u

.control
run
let iref = -i(vmon)
meas tran ifin1 avg iref from=50u to=59u
meas tran ifin2 avg iref from=120u to=129u
let e1 = abs(iref - ifin1)/ifin1
let e2 = abs(iref - ifin2)/ifin2
meas tran t1 when e1=0.02 cross=last from=1u to=59u
meas tran t2 when e2=0.02 cross=last from=80u to=129u
meas tran ipd avg i(vsup) from=75u to=79u
* counted from the end of the ramp; a reference that settles while the
* supply is still ramping counts as 0
if ( ifin1 > 1u )
  let s1 = (t1 - 11u)*1e6
  let r1 = (t1 - 1u)*1e6
  if ( s1 < 0 )
    let s1 = 0
  end
  echo "startup_us = $&s1"
  echo "ramp_settled_at_us = $&r1"
end
if ( ifin2 > 1u )
  let s2 = (t2 - 80u)*1e6
  echo "startup_us = $&s2"
end
let i0 = ifin1*1e6
let ip = -ipd*1e6
echo "iref_ua = $&i0"
echo "i_pd_bias_ua = $&ip"

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
