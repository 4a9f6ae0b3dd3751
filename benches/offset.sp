* offset: residual input-referred offset of the channel at dC = 0

.include benches/blocks.inc
.include benches/seq_reset.inc
.include benches/supplies.inc

* Run CLK with the supply ramp, pulse it low twice for 0.1 us at 1.8 and 2.1 us, then hold P1 to
* 5 us and P2 to 10 us. The two short P2s run the wake count out, so that the judged sample is
* taken with WAKE low. They come after the bias has started at every corner (1.04 us at most from
* PD), so that WAKE sets the CMFB capacitors on the settled bias as it does in the part, and they
* are too short for P2E, RS or PEX.
vclk clks 0 pwl(0 0 {tramp} {vdd} 1.8u {vdd} 1.802u 0 1.9u 0 1.902u {vdd} 2.1u {vdd} 2.102u 0
+ 2.2u 0 2.202u {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd})
rclk clks clk 100

* hold PD until 0.6 us and the self-test idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
* hold the sequencer in reset (benches/seq_reset.inc)
vrst rsts 0 0
rrst rsts rst_n 1k

* set the sensor to dC = 0
ct ex sp 500f
cb ex sn 500f
cpp sp 0 1p
cpn sn 0 1p

xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

* The input pair's nodes carry the extracted core's net names (xota_c1, xota_c2, xota_ts).
.save v(outp) v(outn) v(vdd) v(sp) v(sn) v(xdut.wake) v(xdut.pex)
.save v(xdut.xca.xcore.xota_c1) v(xdut.xca.xcore.xota_c2) v(xdut.xca.xcore.xota_ts)
.tran 50n 10.4u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name held wakemax tpex edgecm edgespike edgesat1 edgesat2
  let $name = 1e99
end
let tstop = vecmax(time)
let half = vecmax(v(vdd))/2

* check that WAKE is low from the judged sample's P1 to the read, and that PEX rose in its P2
echo "offset: checking WAKE and PEX"
meas tran wakemax max v(xdut.wake) from=2.5u to=10.3u
meas tran tpex when v(xdut.pex)=$&half rise=1 from=5.5u to=9.5u

* read the sample 0.3 us into its hold
let vout = v(outp) - v(outn)
meas tran held find vout at=10.3u

* take the input common-mode spike and the input pair's lowest Vds from 20 ns before the PEX
* rise to 0.5 us after it
if got(tpex)
  let tstart = tpex - 20n
  let tend = tpex + 0.5u
  let cmin = (v(sp) + v(sn))/2
  meas tran edgecm find cmin at=$&tstart
  let edgedev = abs(cmin - edgecm)
  meas tran edgespike max edgedev from=$&tpex to=$&tend
  let sat1 = v(xdut.xca.xcore.xota_c1) - v(xdut.xca.xcore.xota_ts)
  let sat2 = v(xdut.xca.xcore.xota_c2) - v(xdut.xca.xcore.xota_ts)
  meas tran edgesat1 min sat1 from=$&tstart to=$&tend
  meas tran edgesat2 min sat2 from=$&tstart to=$&tend
end

* print each figure only with WAKE low and every measure that it needs
let judged = got(wakemax)*got(tpex)*(wakemax lt half)*(tstop gt 10.3e-6)
if judged*got(held)
  let offset_ff = held/6e-3
  print offset_ff
else
  echo "offset: no figure, because WAKE was high, PEX did not rise or the run ended early"
end
if judged*got(edgespike)*got(edgesat1)*got(edgesat2)
  let cm_edge_peak_mv = edgespike*1000
  let edge_vds_min_mv = edgesat1*1000
  if edgesat2 lt edgesat1
    let edge_vds_min_mv = edgesat2*1000
  end
  print cm_edge_peak_mv edge_vds_min_mv
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
