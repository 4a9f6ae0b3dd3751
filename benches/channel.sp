* channel: the Flacap channel, dC stepped from sample to sample

.include benches/blocks.inc
.include benches/sensor.inc
.include benches/seq_reset.inc
.include benches/supplies.inc

* Run CLK with the supply ramp, pulse it low twice for 0.1 us at 1.8 and 2.1 us, then at 100 kHz
* with P2 from 5 us. The two short P2s run the wake count out, so that every sample is taken with
* WAKE low. They come after the bias has started at every corner (1.04 us at most from PD), and
* they are too short for P2E, RS or PEX.
vclk clks 0 pwl(0 0 {tramp} {vdd} 1.8u {vdd} 1.802u 0 1.9u 0 1.902u {vdd} 2.1u {vdd} 2.102u 0
+ 2.2u 0 2.202u {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd} 15u {vdd}) r=5u
rclk clks clk 100

* hold PD until 0.6 us and the self-test idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
* hold the sequencer in reset (benches/seq_reset.inc)
vrst rsts 0 0
rrst rsts rst_n 1k

* Move the sensor trims 1 us into P1 of each period. The samples (P2 from 5 us, every 10 us) take
* dC = -30, 0, +30, then -60 twice, +60 three times, -60 three times, then -60 and +60 at
* Cp = 2 pF, so that each full-scale reversal follows two samples at the old value and is judged
* against the sample two periods after it.
vtt1 tt1 0 pwl(0 1 31u 1 31.01u 0 51u 0 51.01u 1 81u 1 81.01u 0 121u 0 121.01u 1)
vtt2 tt2 0 pwl(0 0 11u 0 11.01u 1 31u 1 31.01u 0 51u 0 51.01u 1 81u 1 81.01u 0 121u 0 121.01u 1)
vtt3 tt3 0 pwl(0 0 21u 0 21.01u 1 31u 1 31.01u 0 51u 0 51.01u 1 81u 1 81.01u 0 121u 0 121.01u 1)
vtt4 tt4 0 pwl(0 0 51u 0 51.01u 1 81u 1 81.01u 0 121u 0 121.01u 1)
vtb1 tb1 0 pwl(0 1 51u 1 51.01u 0 81u 0 81.01u 1 121u 1 121.01u 0)
vtb2 tb2 0 pwl(0 1 21u 1 21.01u 0 31u 0 31.01u 1 51u 1 51.01u 0 81u 0 81.01u 1 121u 1 121.01u 0)
vtb3 tb3 0 pwl(0 1 11u 1 11.01u 0 31u 0 31.01u 1 51u 1 51.01u 0 81u 0 81.01u 1 121u 1 121.01u 0)
vtb4 tb4 0 pwl(0 0 31u 0 31.01u 1 51u 1 51.01u 0 81u 0 81.01u 1 121u 1 121.01u 0)
* c0ff is the sensor's rest capacitance per side (500 fF, for which Ccc is sized)
.param c0ff=500
xsens ex sp sn 0 tt1 tt2 tt3 tt4 tb1 tb2 tb3 tb4 bench_sensor c0={c0ff*1e-15}

* add a second 1 pF on each sense node for the last two periods
vcp2 cp2 0 pwl(0 0 111u 0 111.01u 1)
ccp2p sp cp2p 1p
ccp2n sn cp2n 1p
scp2p cp2p 0 cp2 0 bench_sw
scp2n cp2n 0 cp2 0 bench_sw
.model bench_sw sw vt=0.5 vh=0.05 ron=10 roff=1e13

* load the channel with the next stage's 2 pF
xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

* The input pair's nodes carry the extracted core's net names (xota_c1, xota_c2, xota_ts).
.save v(outp) v(outn) v(sp) v(sn) v(xdut.cap) v(xdut.can) v(xdut.pex) v(xdut.wake) v(vdd) i(vvdd)
.save v(xdut.xca.xcore.xota_c1) v(xdut.xca.xcore.xota_c2) v(xdut.xca.xcore.xota_ts)
.tran 50n 135u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name hm30 hzero hp30 hm60 hup hp60 hdown hm60b hcpm60 hcpp60 tpex cm0 cmdevmax ivdd wakemax
  let $name = 1e99
end
foreach name tpexup tpexdown caupbase caupbaseref caupref caup caupend tcaup shup shupend tshup
  let $name = 1e99
end
foreach name cadownbase cadownbaseref cadownref cadown cadownend tcadown shdown shdownend tshdown shfinal
  let $name = 1e99
end

* note where the run ended, because a measure over a window past the end still succeeds
let tstop = vecmax(time)

let vout = v(outp) - v(outn)
let vca = v(xdut.cap) - v(xdut.can)

* write the output and CAP-CAN waveforms for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt vout vca v(xdut.pex)

* check that WAKE stays low from the first sample's P1 on, or else judge nothing
echo "channel: checking WAKE"
let half = vecmax(v(vdd))/2
meas tran wakemax max v(xdut.wake) from=2.5u to=134.9u
let wakelow = got(wakemax)*(wakemax lt half)
if wakelow
  echo "channel: WAKE is low from 2.5 us"
else
  echo "channel: WAKE is high after 2.5 us, so no sample is judged"
end

* read the held samples 0.1 us before CLK falls
echo "channel: reading the held samples"
if wakelow
  meas tran hm30 find vout at=14.9u
  meas tran hzero find vout at=24.9u
  meas tran hp30 find vout at=34.9u
  meas tran hup find vout at=64.9u
  meas tran hp60 find vout at=84.9u
  meas tran hdown find vout at=94.9u
  meas tran hm60 find vout at=114.9u
  meas tran hcpm60 find vout at=124.9u
  meas tran hcpp60 find vout at=134.9u
end

* the settled -60 fF point also judges the fall to -60 fF
let hm60b = hm60

* Settling is judged in the first sample after each full-scale reversal, against a settled sample
* at the same dC at the same point of its period, so that what is left at the end of P2 counts.
* CAP-CAN is judged on its change from 20 ns before PEX, because the S&H holds only that change,
* and CAP-CAN's reset level carries a few tenths of a mV of the last samples.
echo "channel: timing the settling after each reversal"
if wakelow
  meas tran tpexup when v(xdut.pex)=0.6 rise=1 from=55u to=57.5u
  meas tran tpexdown when v(xdut.pex)=0.6 rise=1 from=85u to=87.5u
end

* time the rise to +60 fF against the third +60 fF sample, 20 us later
if got(tpexup)
  let tbase = tpexup - 20n
  let tbaseref = tbase + 20u
  meas tran caupbase find vca at=$&tbase
  meas tran caupbaseref find vca at=$&tbaseref
  meas tran caupref find vca at=79.98u
  meas tran caupend find vca at=59.98u
  let caup = caupref - caupbaseref + caupbase
  let eca = abs(vca - caup)
  meas tran tcaup when eca=0.36m cross=last from=$&tpexup to=59.98u
  meas tran shup find vout at=79.98u
  meas tran shupend find vout at=59.98u
  let esh = abs(vout - shup)
  meas tran tshup when esh=0.36m cross=last from=$&tpexup to=59.98u
end

* time the fall to -60 fF against the third -60 fF sample, 20 us later
if got(tpexdown)
  let tbase = tpexdown - 20n
  let tbaseref = tbase + 20u
  meas tran cadownbase find vca at=$&tbase
  meas tran cadownbaseref find vca at=$&tbaseref
  meas tran cadownref find vca at=109.98u
  meas tran cadownend find vca at=89.98u
  let cadown = cadownref - cadownbaseref + cadownbase
  let eca = abs(vca - cadown)
  meas tran tcadown when eca=0.36m cross=last from=$&tpexdown to=89.98u
  meas tran shdown find vout at=109.98u
  meas tran shdownend find vout at=89.98u
  let esh = abs(vout - shdown)
  meas tran tshdown when esh=0.36m cross=last from=$&tpexdown to=89.98u
end

* time PEX in the settled +60 fF period
if wakelow
  meas tran tpex when v(xdut.pex)=0.6 rise=1 from=75u to=77.5u
  meas tran shfinal find vout at=79.98u
end

* measure the input common-mode shift from 20 ns before that edge to the end of P2
let cmin = (v(sp) + v(sn))/2
if got(tpex)
  let tbefore = tpex - 20n
  let tafter = tpex + 0.5u
  meas tran cm0 find cmin at=$&tbefore
  let cmdev = abs(cmin - cm0)
  meas tran cmdevmax max cmdev from=$&tafter to=79.98u
end

* scan every PEX edge of the sampled periods (P2 from 5 to 130 us) for the input pair's lowest
* Vds, from 20 ns before the edge to 0.5 us after; the loops bench prints the pair's Vdsat
* The common-mode spike is taken at the rising edges only, because at a falling edge P1 closes the
* autozero within 20 ns and moves the sense nodes to the output common mode.
echo "channel: scanning the PEX edges"
let sat1 = v(xdut.xca.xcore.xota_c1) - v(xdut.xca.xcore.xota_ts)
let sat2 = v(xdut.xca.xcore.xota_c2) - v(xdut.xca.xcore.xota_ts)
let satmin = 1e99
let spikemax = 0
let edges = 0
let rising = 1
let tsearch = 5e-6
while wakelow*(tsearch lt 131e-6)
  let tsearchend = tsearch + 2.5e-6
  foreach name tedge tend edgecm edgesat1 edgesat2 edgespike
    let $name = 1e99
  end
  meas tran tedge when v(xdut.pex)=0.6 cross=1 from=$&tsearch to=$&tsearchend
  if got(tedge)
    let tstart = tedge - 20n
    let tend = tedge + 0.5u
    meas tran edgesat1 min sat1 from=$&tstart to=$&tend
    meas tran edgesat2 min sat2 from=$&tstart to=$&tend
    if rising
      meas tran edgecm find cmin at=$&tstart
      let edgedev = abs(cmin - edgecm)
      meas tran edgespike max edgedev from=$&tedge to=$&tend
    else
      let edgespike = 0
    end
  end
  if got(edgesat1)*got(edgesat2)*got(edgespike)*(tend lt tstop)
    let edges = edges + 1
    if edgesat1 lt satmin
      let satmin = edgesat1
    end
    if edgesat2 lt satmin
      let satmin = edgesat2
    end
    if edgespike gt spikemax
      let spikemax = edgespike
    end
  end
  let rising = 1 - rising
  let tsearch = tsearch + 5e-6
end

* average the supply current over five periods
if wakelow
  meas tran ivdd avg i(vvdd) from=20u to=70u
end

* print each figure only when every measure that it needs succeeded
if got(hm30)*got(hzero)*got(hp30)*got(hm60)*got(hp60)
  echo "point_dc_ff = -60"
  echo "point_held_v = $&hm60"
  echo "point_dc_ff = -30"
  echo "point_held_v = $&hm30"
  echo "point_dc_ff = 0"
  echo "point_held_v = $&hzero"
  echo "point_dc_ff = 30"
  echo "point_held_v = $&hp30"
  echo "point_dc_ff = 60"
  echo "point_held_v = $&hp60"

  * fit the five points at Cp = 1 pF
  let dcv = vector(5)*30 - 60
  let held = vector(5)
  let held[0] = hm60
  let held[1] = hm30
  let held[2] = hzero
  let held[3] = hp30
  let held[4] = hp60
  let xm = mean(dcv)
  let ym = mean(held)
  let slope = mean((dcv - xm)*(held - ym))/mean((dcv - xm)*(dcv - xm))
  let sensitivity_mv_ff = slope*1000
  let err = abs(held - 6e-3*dcv)
  let error_pct_fs = vecmax(err)/0.36*100
  print sensitivity_mv_ff error_pct_fs
end

* mark a settling figure failed when its sample is still off the settled value at the end of P2
let caupleft = abs(caupend - caup)*1000
let cadownleft = abs(cadownend - cadown)*1000
let shupleft = abs(shupend - shup)*1000
let shdownleft = abs(shdownend - shdown)*1000
echo "channel: left at the end of P2 (mV), CAP-CAN up $&caupleft down $&cadownleft, output up $&shupleft down $&shdownleft"
if got(tpexup)*got(tpexdown)*got(tcaup)*got(tcadown)*(caupleft lt 0.36)*(cadownleft lt 0.36)
  let settleup = (tcaup - tpexup)*1e6
  let settledown = (tcadown - tpexdown)*1e6
  echo "channel: CAP-CAN settling (us), up $&settleup down $&settledown"
  let settling_us = settleup
  if settledown gt settleup
    let settling_us = settledown
  end
  print settling_us
else
  echo "channel: CAP-CAN has not settled by the end of P2"
  echo "settling_us = failed"
end
if got(tpexup)*got(tpexdown)*got(tshup)*got(tshdown)*(shupleft lt 0.36)*(shdownleft lt 0.36)
  let settleup = (tshup - tpexup)*1e6
  let settledown = (tshdown - tpexdown)*1e6
  echo "channel: output settling (us), up $&settleup down $&settledown"
  let settling_us = settleup
  if settledown gt settleup
    let settling_us = settledown
  end
  print settling_us
else
  echo "channel: the output has not settled by the end of P2"
  echo "settling_us = failed"
end

if got(ivdd)*(tstop gt 70e-6)
  let i_active_ua = -ivdd*1e6
  print i_active_ua
end

if got(cm0)*got(cmdevmax)*(tstop gt 79.98e-6)
  let cm_excursion_mv = cmdevmax*1000
  print cm_excursion_mv
end

if edges eq 26
  let cm_edge_peak_mv = spikemax*1000
  let edge_vds_min_mv = satmin*1000
  print cm_edge_peak_mv edge_vds_min_mv
end

* compare the two-point slope at Cp = 2 pF with the one at 1 pF
if got(hm60)*got(hp60)*got(hcpm60)*got(hcpp60)
  let sensitivity_cp2_mv_ff = (hcpp60 - hcpm60)/120*1000
  let cp1_two_point = (hp60 - hm60)/120*1000
  let cp_shift_pct = (sensitivity_cp2_mv_ff - cp1_two_point)/cp1_two_point*100
  print sensitivity_cp2_mv_ff cp_shift_pct
end

* judge the first sample after each reversal against a settled one at the same dC
if got(hup)*got(hp60)*got(hdown)*got(hm60b)
  let memory_up_mv = abs(hup - hp60)*1000
  let memory_down_mv = abs(hdown - hm60b)*1000
  let memory_mv = memory_up_mv
  if memory_down_mv gt memory_up_mv
    let memory_mv = memory_down_mv
  end
  print memory_up_mv memory_down_mv memory_mv
end

* print the step that the opening switches leave between the end of P2 and the held sample
if got(hp60)*got(shfinal)
  let hold_step_mv = (hp60 - shfinal)*1000
  print hold_step_mv
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
