* selftest: the self-test run by the sequencer, with the RTL in Icarus

.include benches/blocks.inc
.include benches/supplies.inc
.include spice/seq.spice
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

* Run CLK with the supply ramp, pulse it low twice for 0.1 us at 1.8 and 2.1 us, then at 100 kHz
* with P2 from 5 us. The two short P2s run the wake count out, and their P1 rises clock ST through
* the synchroniser, so the self-test starts at the first full period. They come after the bias
* has started at every corner (1.04 us at most from PD), and are too short for P2E, RS or PEX.
vclk clks 0 pwl(0 0 {tramp} {vdd} 1.8u {vdd} 1.802u 0 1.9u 0 1.902u {vdd} 2.1u {vdd} 2.102u 0
+ 2.2u 0 2.202u {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd} 15u {vdd}) r=5u
rclk clks clk 100

* hold PD until 0.6 us
vpd pds 0 pwl(0 0 {tramp} {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 1k

* pulse RST_N low from 0.55 to 1.5 us, as a tester resets the part
* The RTL resets on an event (a fall of RST_N or a CLK rise), so a level alone resets nothing.
vrst rsts 0 pwl(0 0 {tramp} {vdd} 0.55u {vdd} 0.552u 0 1.5u 0 1.502u {vdd})
rrst rsts rst_n 1k

* start the self-test with ST from 1.6 to 12 us
* The synchroniser sees it at the 1.9 and 2.2 us rises, so the sequencer sets ZERO at 10 us, +40 fF
* at 30 us and -40 fF at 50 us, and DONE rises at 70 us.
vst sts 0 pwl(0 0 1.6u 0 1.602u {vdd} 12u {vdd} 12.002u 0)
rst sts st 1k

* set the sensor to its rest offset (rest, in fF of C_top - C_bottom; 0 by default), so that
* only that offset and the on-chip test capacitors inject
.param rest=0
ct ex sp {500f + rest*0.5e-15}
cb ex sn {500f - rest*0.5e-15}
cpp sp 0 1p
cpn sn 0 1p

xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(pass) v(done) v(xdut.inj) v(xdut.swap) v(xdut.sten) v(xdut.pstb) v(xdut.p1)
.tran 50n 71u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name tzero tpos tneg tdone vzero vpos vneg tstb tend vstb vend vpass
  let $name = 1e99
end

* find the edges that set each code (the sequencer's buffered outputs)
let vout = v(outp) - v(outn)
meas tran tzero when v(xdut.sten)=0.6 rise=1
meas tran tpos when v(xdut.inj)=0.6 rise=1
meas tran tneg when v(xdut.swap)=0.6 rise=1
meas tran tdone when v(done)=0.6 rise=1

* read each code's held sample 14.9 us after the edge that set it
if got(tzero)*got(tpos)*got(tneg)
  let tz = tzero + 14.9e-6
  let tp = tpos + 14.9e-6
  let tn = tneg + 14.9e-6
  meas tran vzero find vout at=$&tz
  meas tran vpos find vout at=$&tp
  meas tran vneg find vout at=$&tn
end

* follow the S&H output from the strobe to the end of hold at the +40 fF read
if got(tpos)
  let tsa = tpos + 14e-6
  let tsb = tpos + 16e-6
  meas tran tstb when v(xdut.pstb)=0.6 rise=1 from=$&tsa to=$&tsb
  meas tran tend when v(xdut.p1)=0.6 fall=1 from=$&tsa to=$&tsb
end
if got(tstb)*got(tend)
  meas tran vstb find vout at=$&tstb
  meas tran vend find vout at=$&tend
end

* read PASS after DONE
meas tran vpass find v(pass) at=70.8u

* print each figure only when every measure that it needs succeeded
if got(vzero)*got(vpos)*got(vneg)
  let step_mv = (vpos - vzero)*1000
  print step_mv
  let step_mv = (vzero - vneg)*1000
  print step_mv
end
if got(vpass)
  let pass = vpass gt 0.6
  print pass
end
if got(vstb)*got(vend)
  let sh_change_mv = abs(vend - vstb)*1000
  print sh_change_mv
end
if got(tdone)
  let done_us = tdone*1e6
  print done_us
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
