* model channel: the whole channel at dC = -60, 0 and +60 fF, against which the model is held
.include benches/model/levels.inc
.include benches/sensor.inc
.include sg13g2_stdcell.spice
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n
.include benches/supplies.inc

* run CLK at 100 kHz after the supply ramp, P1 first
vclk clks 0 pwl(0 0 {tramp} {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd} 15u {vdd}) r=5u
rclk clks clk 100

* hold PD until 1 us and the self-test idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 1u {vdd} 1.002u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
vrst rsts 0 0
rrst rsts rst_n 1k

* move the sensor trims 1 us into P1: dC = 0, then -60 from 11 us, 0 from 21 us, +60 from 31 us
vtt1 tt1 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1)
vtt2 tt2 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1)
vtt3 tt3 0 pwl(0 0 31u 0 31.01u 1)
vtt4 tt4 0 pwl(0 0 31u 0 31.01u 1)
vtb1 tb1 0 pwl(0 1 31u 1 31.01u 0)
vtb2 tb2 0 pwl(0 1 31u 1 31.01u 0)
vtb3 tb3 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0)
vtb4 tb4 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0)
xsens ex sp sn 0 tt1 tt2 tt3 tt4 tb1 tb2 tb3 tb4 bench_sensor

* load the channel with the next stage's 2 pF
xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(clk) v(pd) v(xdut.pex) v(xdut.wake)
.tran 50n 45.5u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name hneg hzero hpos tfall tpex trise tfinal t1 t2 tpd twake
  let $name = 1e99
end
let tstop = vecmax(time)
let half = vecmax(v(clk))/2

* read the held samples 0.1 us before CLK falls
let vout = v(outp) - v(outn)
meas tran hneg find vout at=24.9u
meas tran hzero find vout at=34.9u
meas tran hpos find vout at=44.9u

* time PEX from CLK's fall, and the length of P2, in the +60 fF period
meas tran tfall when v(clk)=half fall=1 from=34u to=36u
meas tran tpex when v(xdut.pex)=half rise=1 from=35u to=37u
meas tran trise when v(clk)=half rise=1 from=39u to=41u

* fit the output's tail from 1 % to 0.1 % of full scale with one time constant
meas tran tfinal find vout at=39.98u
let err = abs(vout - tfinal)
meas tran t1 when err=3.6m cross=last from=35u to=39.98u
meas tran t2 when err=0.36m cross=last from=35u to=39.98u

* count the CLK rises from the release of PD to the fall of WAKE, one 10 us window each
meas tran tpd when v(pd)=half fall=1
meas tran twake when v(xdut.wake)=half fall=last
let wake_periods = 0
let windows = 0
if got(tpd)*got(twake)
  let k = 0
  while k lt 4
    let tk = 1e99
    let tfrom = tpd + k*10u
    let tto = tfrom + 10u
    meas tran tk when v(clk)=half rise=1 from=$&tfrom to=$&tto
    if got(tk)
      let windows = windows + 1
      if tk lt twake + 50n
        let wake_periods = wake_periods + 1
      end
    end
    let k = k + 1
  end
end

* print each figure only when every measure that it needs succeeded
if got(hneg)*got(hzero)*got(hpos)*(tstop gt 44.9e-6)
  echo "point_dc_ff = -60"
  echo "point_held_v = $&hneg"
  echo "point_dc_ff = 0"
  echo "point_held_v = $&hzero"
  echo "point_dc_ff = 60"
  echo "point_held_v = $&hpos"
end
if got(tfall)*got(tpex)*got(trise)
  let pex_delay_ns = (tpex - tfall)*1e9
  let p2_us = (trise - tfall)*1e6
  print pex_delay_ns p2_us
end
if got(t1)*got(t2)*(t2 gt t1)
  let tau_ns = (t2 - t1)/ln(10)*1e9
  print tau_ns
end
if got(tpd)*got(twake)*(twake gt tpd)*(windows eq 4)
  print wake_periods
end
quit
.endc
.end
