* model channel: the whole channel at dC = -60 and +60 fF, whose slope the model is held to
.include benches/model/levels.inc
.include benches/sensor.inc
.include sg13g2_stdcell.spice
.include benches/supplies.inc

* Ramp CLK with the supply and drop it just before PD falls, so that P2 starts with the release,
* the first rise comes at 1 us and WAKE falls with the second, at 11 us. The two samples read
* are the first two after WAKE (P2 from 16 and from 26 us). A CLK held low through the supply
* ramp stopped the slow corner's transient on a timestep too small at 0.3 us.
vclk clks 0 pwl(0 0 {tramp} {vdd} 0.55u {vdd} 0.552u 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 11u 0) r=1u
rclk clks clk 100

* hold PD until 0.6 us, the self-test idle and the sequencer in reset
vpd pds 0 pwl(0 0 {tramp} {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
vrst rsts 0 0
rrst rsts rst_n 1k

* move the sensor trims in P1, after the held sample is read: dC = -60 fF, then +60 from 23 us
vtt1 tt1 0 pwl(0 0 23u 0 23.01u 1)
vtt2 tt2 0 pwl(0 0 23u 0 23.01u 1)
vtt3 tt3 0 pwl(0 0 23u 0 23.01u 1)
vtt4 tt4 0 pwl(0 0 23u 0 23.01u 1)
vtb1 tb1 0 pwl(0 1 23u 1 23.01u 0)
vtb2 tb2 0 pwl(0 1 23u 1 23.01u 0)
vtb3 tb3 0 pwl(0 1 23u 1 23.01u 0)
vtb4 tb4 0 pwl(0 1 23u 1 23.01u 0)
xsens ex sp sn 0 tt1 tt2 tt3 tt4 tb1 tb2 tb3 tb4 bench_sensor

* load the channel with the next stage's 2 pF
xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(xdut.wake)
.tran 50n 32.1u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name hneg hpos twake
  let $name = 1e99
end
let tstop = vecmax(time)
let half = vecmax(v(xdut.wake))/2

* read each held sample 1 us into the P1 that holds it, after WAKE has fallen (it reads the
* same there as at the end of P1, to the last digit printed)
let vout = v(outp) - v(outn)
meas tran twake when v(xdut.wake)=half fall=last
meas tran hneg find vout at=22u
meas tran hpos find vout at=32u

* print the points only when every measure succeeded
if got(hneg)*got(hpos)*got(twake)*(twake lt 16e-6)*(tstop gt 32e-6)
  echo "point_dc_ff = -60"
  echo "point_held_v = $&hneg"
  echo "point_dc_ff = 60"
  echo "point_held_v = $&hpos"
end
quit
.endc
.end
