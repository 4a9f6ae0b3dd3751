* wakeup: power-down, release and the first good sample at dC = +60 fF

.param clkstop=0
.include benches/blocks.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n
.include benches/supplies.inc

* run CLK at 100 kHz after the supply ramp, P1 first, or with clkstop = 1 hold it high until
* 5 us after the release (the clock-stopped run)
vclk clks 0 pwl(0 0 {tramp} {vdd} {5u + 50u*clkstop} {vdd} {5.002u + 50u*clkstop} 0 {10u + 50u*clkstop} 0
+ {10.002u + 50u*clkstop} {vdd} {15u + 50u*clkstop} {vdd}) r={5u + 50u*clkstop}
rclk clks clk 100

* hold PD from the supply ramp to 50 us and the self-test idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 50u {vdd} 50.002u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
* The sequencer's registers are unknown until the clock's rise in the supply ramp resets them,
* because RST_N stays low.
vrst rsts 0 0
rrst rsts rst_n 1k

* set the sensor to dC = +60 fF
ct ex sp 530f
cb ex sn 470f
cpp sp 0 1p
cpn sn 0 1p

xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) i(vvdd)
.tran 50n 95u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name ipd hlast hprev
  let $name = 1e99
end

* note where the run ended, because a measure over a window past the end still succeeds
let tstop = vecmax(time)

* average the supply current over the last 10 us of power-down
let vout = v(outp) - v(outn)

* write the output waveform for the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt vout i(vvdd)

meas tran ipd avg i(vvdd) from=40u to=50u

* take the sample read 45 us after the release as the settled value
meas tran hlast find vout at=94.9u
meas tran hprev find vout at=84.9u

* find the last sample outside 0.36 mV of it, each read 0.1 us before CLK falls; the wake-up
* sample is the next one, from which every later sample stays inside
let tread = 54.9e-6
let twake = tread
let missing = 0
while tread lt 90e-6
  let hk = 1e99
  meas tran hk find vout at=$&tread
  if got(hk)
    let inside = abs(hk - hlast) lt 0.36e-3
    if inside eq 0
      let twake = tread + 10e-6
    end
  else
    let missing = missing + 1
  end
  let tread = tread + 10e-6
end

* print each figure only when every measure that it needs succeeded
if got(ipd)*(tstop gt 50e-6)
  let i_pd_ua = -ipd*1e6
  print i_pd_ua
end
if got(hlast)
  let settled_mv = hlast*1000
  print settled_mv
end

* count the settled value only when the sample before it agrees
if got(hlast)*got(hprev)*(missing eq 0)
  if abs(hprev - hlast) lt 0.36e-3
    let wakeup_us = (twake - 50e-6)*1e6
    print wakeup_us
  end
end
quit
.endc
.end
