* wakeup: power-down, release and the first good sample at dC = +60 fF

.param clkstop=0
.include benches/blocks.inc
.include benches/seq_reset.inc
.include benches/supplies.inc

* run CLK at 100 kHz after the supply ramp, P1 first, or with clkstop = 1 hold it high until
* 5 us after the release (the clock-stopped run)
vclk clks 0 pwl(0 0 {tramp} {vdd} {5u + 20u*clkstop} {vdd} {5.002u + 20u*clkstop} 0 {10u + 20u*clkstop} 0
+ {10.002u + 20u*clkstop} {vdd} {15u + 20u*clkstop} {vdd}) r={5u + 20u*clkstop}
rclk clks clk 100

* hold PD from the supply ramp to 20 us and the self-test idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 20u {vdd} 20.002u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
* hold the sequencer in reset (benches/seq_reset.inc)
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

.save v(outp) v(outn) i(vvdd) i(vvref) i(vvcm)
.tran 50n 65u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name ipd hlast hprev iref icm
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

meas tran ipd avg i(vvdd) from=10u to=20u

* average the reference currents over the last two periods, sampling +60 fF
meas tran iref avg i(vvref) from=45u to=65u
meas tran icm avg i(vvcm) from=45u to=65u

* take the sample read 45 us after the release as the settled value
meas tran hlast find vout at=64.9u
meas tran hprev find vout at=54.9u

* find the last sample outside 0.36 mV of it, each read 0.1 us before CLK falls; the wake-up
* sample is the next one, from which every later sample stays inside
let tread = 24.9e-6
let twake = tread
let missing = 0
while tread lt 60e-6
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
if got(ipd)*(tstop gt 20e-6)
  let i_pd_ua = -ipd*1e6
  print i_pd_ua
end
if got(hlast)
  let settled_mv = hlast*1000
  print settled_mv
end

* give each reference's load as its charge per 10 us sample
if got(iref)*got(icm)*(tstop gt 64.9e-6)
  let vref_charge_pc = -iref*10e-6*1e12
  let vcm_charge_pc = -icm*10e-6*1e12
  print vref_charge_pc vcm_charge_pc
end

* count the settled value only when the sample before it agrees
if got(hlast)*got(hprev)*(missing eq 0)
  if abs(hprev - hlast) lt 0.36e-3
    let wakeup_us = (twake - 20e-6)*1e6
    print wakeup_us
  end
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
