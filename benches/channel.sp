* channel: the Flacap channel, dC stepped from sample to sample

.include benches/blocks.inc
.include benches/sensor.inc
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
* The sequencer's registers are unknown until the clock's rise in the supply ramp resets them,
* because RST_N stays low.
vrst rsts 0 0
rrst rsts rst_n 1k

* move the sensor trims 1 us into P1 of each period (dC = 0, then -60, +60, +60, -30, 0, +30,
* +60, -60 fF in the eight sampled periods)
vtt1 tt1 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1 81u 1 81.01u 0)
vtt2 tt2 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1 41u 1 41.01u 0 51u 0 51.01u 1 81u 1 81.01u 0)
vtt3 tt3 0 pwl(0 0 21u 0 21.01u 1 41u 1 41.01u 0 61u 0 61.01u 1 81u 1 81.01u 0)
vtt4 tt4 0 pwl(0 0 21u 0 21.01u 1 41u 1 41.01u 0 71u 0 71.01u 1 81u 1 81.01u 0)
vtb1 tb1 0 pwl(0 1 21u 1 21.01u 0 41u 0 41.01u 1 71u 1 71.01u 0 81u 0 81.01u 1)
vtb2 tb2 0 pwl(0 1 21u 1 21.01u 0 41u 0 41.01u 1 61u 1 61.01u 0 81u 0 81.01u 1)
vtb3 tb3 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0 41u 0 41.01u 1 51u 1 51.01u 0 81u 0 81.01u 1)
vtb4 tb4 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0 81u 0 81.01u 1)
* c0ff is the sensor's rest capacitance per side (500 fF, for which Ccc is sized)
.param c0ff=500
xsens ex sp sn 0 tt1 tt2 tt3 tt4 tb1 tb2 tb3 tb4 bench_sensor c0={c0ff*1e-15}

* add a second 1 pF on each sense node from period 7 on
vcp2 cp2 0 pwl(0 0 71u 0 71.01u 1)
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
.save v(outp) v(outn) v(sp) v(sn) v(xdut.cap) v(xdut.can) v(xdut.pex) i(vvdd)
.save v(xdut.xca.xcore.xota_c1) v(xdut.xca.xcore.xota_c2) v(xdut.xca.xcore.xota_ts)
.tran 50n 95u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name h1 h2 h3 h4 h5 h6 h7 h8 tpex cafinal tca shfinal tsh cm0 cmdevmax ivdd
  let $name = 1e99
end

* note where the run ended, because a measure over a window past the end still succeeds
let tstop = vecmax(time)

* read the held samples 0.1 us before CLK falls
let vout = v(outp) - v(outn)
let vca = v(xdut.cap) - v(xdut.can)

* write the output and CAP-CAN waveforms for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt vout vca v(xdut.pex)
meas tran h1 find vout at=24.9u
meas tran h2 find vout at=34.9u
meas tran h3 find vout at=44.9u
meas tran h4 find vout at=54.9u
meas tran h5 find vout at=64.9u
meas tran h6 find vout at=74.9u
meas tran h7 find vout at=84.9u
meas tran h8 find vout at=94.9u

* time PEX in the settled +60 fF period
meas tran tpex when v(xdut.pex)=0.6 rise=1 from=35u to=37u

* time the settling of CAP-CAN and of the output from that PEX edge
meas tran cafinal find vca at=39.98u
let eca = abs(vca - cafinal)
meas tran tca when eca=0.36m cross=last from=35u to=39.98u
meas tran shfinal find vout at=39.98u
let esh = abs(vout - shfinal)
meas tran tsh when esh=0.36m cross=last from=35u to=39.98u

* measure the input common-mode shift from 20 ns before that edge to the end of P2
let cmin = (v(sp) + v(sn))/2
if got(tpex)
  let tbefore = tpex - 20n
  let tafter = tpex + 0.5u
  meas tran cm0 find cmin at=$&tbefore
  let cmdev = abs(cmin - cm0)
  meas tran cmdevmax max cmdev from=$&tafter to=39.98u
end

* scan every PEX edge of the sampled periods (P2 from 15 to 90 us) for the input pair's lowest
* Vds, from 20 ns before the edge to 0.5 us after; the loops bench prints the pair's Vdsat
* The common-mode spike is taken at the rising edges only, because at a falling edge P1 closes the
* autozero within 20 ns and moves the sense nodes to the output common mode.
let sat1 = v(xdut.xca.xcore.xota_c1) - v(xdut.xca.xcore.xota_ts)
let sat2 = v(xdut.xca.xcore.xota_c2) - v(xdut.xca.xcore.xota_ts)
let satmin = 1e99
let spikemax = 0
let edges = 0
let rising = 1
let tsearch = 15e-6
while tsearch lt 91e-6
  let tsearchend = tsearch + 2e-6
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
meas tran ivdd avg i(vvdd) from=20u to=70u

* print each figure only when every measure that it needs succeeded
if got(h1)*got(h3)*got(h4)*got(h5)*got(h6)
  echo "point_dc_ff = -60"
  echo "point_held_v = $&h1"
  echo "point_dc_ff = -30"
  echo "point_held_v = $&h4"
  echo "point_dc_ff = 0"
  echo "point_held_v = $&h5"
  echo "point_dc_ff = 30"
  echo "point_held_v = $&h6"
  echo "point_dc_ff = 60"
  echo "point_held_v = $&h3"

  * fit the five points at Cp = 1 pF
  let dcv = vector(5)*30 - 60
  let held = vector(5)
  let held[0] = h1
  let held[1] = h4
  let held[2] = h5
  let held[3] = h6
  let held[4] = h3
  let xm = mean(dcv)
  let ym = mean(held)
  let slope = mean((dcv - xm)*(held - ym))/mean((dcv - xm)*(dcv - xm))
  let sensitivity_mv_ff = slope*1000
  let err = abs(held - 6e-3*dcv)
  let error_pct_fs = vecmax(err)/0.36*100
  print sensitivity_mv_ff error_pct_fs
end

if got(tpex)*got(cafinal)*got(tca)*got(shfinal)*got(tsh)
  let settling_us = (tca - tpex)*1e6
  print settling_us
  let settling_us = (tsh - tpex)*1e6
  print settling_us
end

if got(ivdd)*(tstop gt 70e-6)
  let i_active_ua = -ivdd*1e6
  print i_active_ua
end

if got(cm0)*got(cmdevmax)*(tstop gt 39.98e-6)
  let cm_excursion_mv = cmdevmax*1000
  print cm_excursion_mv
end

if edges eq 16
  let cm_edge_peak_mv = spikemax*1000
  let edge_vds_min_mv = satmin*1000
  print cm_edge_peak_mv edge_vds_min_mv
end

* compare the two-point slope at Cp = 2 pF with the one at 1 pF
if got(h1)*got(h3)*got(h7)*got(h8)
  let sensitivity_cp2_mv_ff = (h7 - h8)/120*1000
  let cp1_two_point = (h3 - h1)/120*1000
  let cp_shift_pct = (sensitivity_cp2_mv_ff - cp1_two_point)/cp1_two_point*100
  print sensitivity_cp2_mv_ff cp_shift_pct
end

* judge the sample after the full-scale reversal against the settled +60 fF one
if got(h2)*got(h3)
  let memory_mv = abs(h2 - h3)*1000
  print memory_mv
end

* print the step that the opening switches leave between the end of P2 and the held sample
if got(h3)*got(shfinal)
  let hold_step_mv = (h3 - shfinal)*1000
  print hold_step_mv
end
quit
.endc
.end
