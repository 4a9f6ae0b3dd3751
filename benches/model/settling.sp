* model settling: one charge transfer of the charge amplifier and the S&H at dC = +60 fF

* clkgen and drv time the transfer and bias feeds both OTAs, as in the channel, and the S&H is
* loaded by the window comparator and the next stage's 2 pF. Two short CLK periods run the wake
* count out first, so that the transfer is timed with WAKE low, and give the count itself (no
* RS or PEX fits into their short P2). A count above two leaves WAKE high at the transfer, and
* the deck then prints nothing.
.include benches/model/levels.inc
.include benches/supplies.inc

* clock: two 0.6 us periods after PD, P1 to 3 us, then P2 for 4.5 of its 5 us
vclk clks 0 pwl(0 0 {tramp} {vdd} 0.7u {vdd} 0.702u 0 1u 0 1.002u {vdd} 1.3u {vdd} 1.302u 0 1.6u 0 1.602u {vdd} 3u {vdd} 3.002u 0)
rclk clks clk 100

* power-down until 0.6 us, self-test code idle
vpd pds 0 pwl(0 0 {tramp} {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 1k
vidle idles 0 0
ridle idles idle 1k

* sensor at dC = +60 fF with its parasitics
csp ex sp 530f
csn ex sn 470f
cpp sp 0 1p
cpn sn 0 1p

* bias, phases, drivers, charge amplifier, S&H and window comparator as in flacap.spice
xbias vdd 0 pd vbn vbnc vbp vbpc bias
xclk  vdd 0 clk pd p1 p1e p2 p2e rs pex pstb wake clkgen
xdrv  vdd 0 vref pex p1 pd idle idle ex exb tp tn drv
xca   vdd 0 vcm sp sn sp sn exb tp tn cap can p1 p1e p2 wake vbn vbnc vbp vbpc cmca cmca ca
xsh   vdd 0 vcm cap can outp outn p1 p2 p2e rs wake vbn vbnc vbp vbpc gp gn gp gn cmsh cmsh sh
xwc   vdd 0 vref outp outn idle idle pstb p1 lo hi wcomp
cloadp outp 0 2p
cloadn outn 0 2p

* estimated wire loads of flacap.spice
cw_cap  cap  0 15f
cw_can  can  0 15f
cw_exb  exb  0 20f
cw_tp   tp   0 5f
cw_tn   tn   0 5f
cw_vbn  vbn  0 30f
cw_vbnc vbnc 0 30f
cw_vbp  vbp  0 30f
cw_vbpc vbpc 0 30f
cw_p1   p1   0 30f
cw_p1e  p1e  0 20f
cw_p2   p2   0 30f
cw_p2e  p2e  0 20f
cw_rs   rs   0 20f
cw_pex  pex  0 10f
cw_pstb pstb 0 10f
cw_wake wake 0 20f

.save v(outp) v(outn) v(clk) v(pd) v(pex) v(wake)
.tran 50n 7.5u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name tpd twake tfall tpex tfinal t1 t2 rise1 rise2
  let $name = 1e99
end
let tstop = vecmax(time)
let half = vecmax(v(clk))/2
let vout = v(outp) - v(outn)

* count the CLK rises from the release of PD to the fall of WAKE
meas tran tpd when v(pd)=half fall=1
meas tran twake when v(wake)=half fall=last
meas tran rise1 when v(clk)=half rise=1 from=0.65u
meas tran rise2 when v(clk)=half rise=2 from=0.65u
if got(tpd)*got(twake)*got(rise1)*got(rise2)*(rise1 gt tpd)*(twake gt tpd)*(twake lt rise2 + 50n)
  let wake_periods = (rise1 lt twake + 50n) + (rise2 lt twake + 50n)
  print wake_periods
end

* time PEX from CLK's fall, with WAKE low
meas tran tfall when v(clk)=half fall=last
meas tran tpex when v(pex)=half rise=last

* fit the output's tail from 1 % to 0.1 % of full scale with one time constant
meas tran tfinal find vout at=7.48u
let err = abs(vout - tfinal)
meas tran t1 when err=3.6m cross=last from=3u to=7.48u
meas tran t2 when err=0.36m cross=last from=3u to=7.48u

* print each figure only when every measure that it needs succeeded, and a step well above the
* fit's 3.6 mV was held (about 360 mV at +60 fF)
if got(twake)*got(tfall)*got(tpex)*(twake lt tfall)*(tpex gt tfall)*(tstop gt 7.48e-6)*(tfinal gt 0.1)
  let pex_delay_ns = (tpex - tfall)*1e9
  print pex_delay_ns
  if got(t1)*got(t2)*(t1 gt tpex)*(t2 gt t1)
    let tau_ns = (t2 - t1)/ln(10)*1e9
    print tau_ns
  end
end
quit
.endc
.end
