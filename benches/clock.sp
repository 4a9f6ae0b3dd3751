* clock: phase timing of clkgen and drv under their real loads

.include benches/supplies.inc
.csparam vmid={vdd/2}
.csparam vexmid={vref/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* clock at 100 kHz after the supply ramp, P1 first
vclk clks 0 pwl(0 0 {tramp} {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd} 15u {vdd}) r=5u
rclk clks clk 100

* power-down until 1 us
vpd pds 0 pwl(0 0 {tramp} {vdd} 1u {vdd} 1.002u 0)
rpd pds pd 1k

* hold the injection code at zero, as the sequencer's buffers do when idle
vinj injs 0 0
rinj injs inj 1k
vswap swaps 0 0
rswap swaps swap 1k

* place bias, clkgen and drv as in flacap.spice
xbias vdd 0 pd vbn vbnc vbp vbpc bias
xclk vdd 0 clk pd p1 p1e p2 p2e rs pex pstb wake clkgen
xdrv vdd 0 vref pex p1 pd inj swap ex exb tp tn drv

* load the bias lines with the two OTAs
xota1 vdd 0 vcm vcm oap oan vbn vbn vbnc vbp vbpc ota
xota2 vdd 0 vcm vcm obp obn vbn vbn vbnc vbp vbpc ota

* Each phase carries the gates that it drives in ca, both cmfb copies, sh and wcomp, summed by
* kind. Gates of local inverters and NANDs sit on channels tied to their rail, switch gates on
* channels at VCM. drv's own P1 and PEX gates are simulated, so they are not repeated here.

* load P1: inverters N 3u P 6u, switches N 10u P 1u
xlp1a 0 p1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlp1b vdd p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlp1c vcm p1 vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlp1d vcm p1 vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load P1E: inverter N 1u P 2u, switches N 4u
xlp1ea 0 p1e 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp1eb vdd p1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp1ec vcm p1e vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load P2: inverters and NANDs N 4.5u P 7u, switches N 17u
xlp2a 0 p2 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xlp2b vdd p2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xlp2c vcm p2 vcm 0 sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xlp2d vcm p2 vcm 0 sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u

* load P2E: inverter N 1u P 2u, switches N 8u
xlp2ea 0 p2e 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2eb vdd p2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp2ec vcm p2e vcm 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load RS: inverter N 1u P 2u, switches N 8u
xlrsa 0 rs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrsb vdd rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlrsc vcm rs vcm 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load PSTB: the strobe NAND, N 1u P 1u
xlsta 0 pstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlstb vdd pstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load WAKE: the two cmfb NANDs, N 2u P 2u
xlwka 0 wake 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlwkb vdd wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add the estimated wiring of flacap.spice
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

* load EX with the sensor, and EXB, TP and TN with Ccc and Ct of ca_core
* The sense nodes are virtual grounds while EX moves, so they are held at VCM here.
ct ex sp 500f
cb ex sn 500f
xcccp sp exb cap_cmim w=18.2u l=18.2u
xcccn sn exb cap_cmim w=18.2u l=18.2u
xctp1 sp tp cap_cmim w=2.53u l=2.53u
xctp2 sp tp cap_cmim w=2.53u l=2.53u
xctn1 sn tn cap_cmim w=2.53u l=2.53u
xctn2 sn tn cap_cmim w=2.53u l=2.53u
rsp sp vcm 1
rsn sn vcm 1

.save v(clk) v(pd) v(p1) v(p1e) v(p2) v(p2e) v(rs) v(pex) v(pstb) v(wake) v(ex) v(exb)
.tran 20n 31u 0 10n uic

.control
run

* mark every measure missing until it succeeds, because a failed one keeps its old value
define got(x) (x lt 1e98)
foreach name tpstb tp1ef tp1f tp2r tp2er trsf tpexr tp2ef tp2f tpexf tp1r tp1er tpdf twkf skew_on skew_off
  let $name = 1e99
end
foreach name tpstb_end tp1ef_start tp1f_start tp1ef_end tp1f_end tp2r_start tp2er_start tp2ef_end tp2f_start
  let $name = 1e99
end

* time the edges of the period that starts at 20 us (P1 falls near 25 us, rises near 30 us)
* The EX and EXB skew is taken as one difference, because a single edge time is kept to 10 ps only.
echo "clock: measuring the edges of the 20 us period"
meas tran tpstb when v(pstb)=$&vmid rise=1 from=24.9u to=26u
meas tran tp1ef when v(p1e)=$&vmid fall=1 from=24.9u to=26u
meas tran tp1f when v(p1)=$&vmid fall=1 from=24.9u to=26u
meas tran tp2r when v(p2)=$&vmid rise=1 from=24.9u to=26u
meas tran tp2er when v(p2e)=$&vmid rise=1 from=24.9u to=27u
meas tran trsf when v(rs)=$&vmid fall=1 from=24.9u to=27u
meas tran tpexr when v(pex)=$&vmid rise=1 from=24.9u to=27u
meas tran tp2ef when v(p2e)=$&vmid fall=1 from=29.9u to=31u
meas tran tp2f when v(p2)=$&vmid fall=1 from=29.9u to=31u
meas tran tpexf when v(pex)=$&vmid fall=1 from=29.9u to=31u
meas tran tp1r when v(p1)=$&vmid rise=1 from=29.9u to=31u
meas tran tp1er when v(p1e)=$&vmid rise=1 from=29.9u to=31u
meas tran skew_on trig v(exb) val=$&vexmid fall=1 td=24.9u targ v(ex) val=$&vexmid rise=1 td=24.9u
meas tran skew_off trig v(exb) val=$&vexmid rise=1 td=29.9u targ v(ex) val=$&vexmid fall=1 td=29.9u
meas tran tpdf when v(pd)=$&vmid fall=1

* time the ends (10 or 90 %) of the edges whose order the switches rely on
meas tran tpstb_end when v(pstb)=$&vhigh rise=1 from=24.9u to=26u
meas tran tp1ef_start when v(p1e)=$&vhigh fall=1 from=24.9u to=26u
meas tran tp1f_start when v(p1)=$&vhigh fall=1 from=24.9u to=26u
meas tran tp1ef_end when v(p1e)=$&vlow fall=1 from=24.9u to=26u
meas tran tp1f_end when v(p1)=$&vlow fall=1 from=24.9u to=26u
meas tran tp2r_start when v(p2)=$&vlow rise=1 from=24.9u to=26u
meas tran tp2er_start when v(p2e)=$&vlow rise=1 from=24.9u to=27u
meas tran tp2ef_end when v(p2e)=$&vlow fall=1 from=29.9u to=31u
meas tran tp2f_start when v(p2)=$&vhigh fall=1 from=29.9u to=31u
meas tran twkf when v(wake)=$&vmid fall=1

* report the reset-sample window and the delayed rise of P2E
* P2E joins Cs to the S&H's virtual ground, so it must rise well inside RS and fall before P2.
if ( got(tp2r) & got(trsf) )
  let rs_width_us = (trsf - tp2r)*1e6
  echo "rs_width_us = $&rs_width_us"
end
if ( got(trsf) & got(tpexr) )
  let rs_pex_gap_ns = (tpexr - trsf)*1e9
  echo "rs_pex_gap_ns = $&rs_pex_gap_ns"
end
if ( got(tp2r) & got(tp2er) )
  let p2e_delay_us = (tp2er - tp2r)*1e6
  echo "p2e_delay_us = $&p2e_delay_us"
end
if ( got(tp2er) & got(trsf) )
  let p2e_rs_us = (trsf - tp2er)*1e6
  echo "p2e_rs_us = $&p2e_rs_us"
end

* report the charge transfer's time, from PEX to the opening of the virtual-ground switch (P2E)
if ( got(tpexr) & got(tp2ef) )
  let transfer_us = (tp2ef - tpexr)*1e6
  echo "transfer_us = $&transfer_us"
end

* report the non-overlap gaps, from the later fall of one pair to the earlier rise of the other
if ( got(tp1f) & got(tp1ef) & got(tp2r) & got(tp2er) )
  let first_off = tp1f
  if ( tp1ef > tp1f )
    let first_off = tp1ef
  end
  let then_on = tp2r
  if ( tp2er < tp2r )
    let then_on = tp2er
  end
  let gap_p1_p2_ns = (then_on - first_off)*1e9
  let p1e_lead_ns = (tp1f - tp1ef)*1e9
  echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
  echo "p1e_lead_ns = $&p1e_lead_ns"
end
if ( got(tp2f) & got(tp2ef) & got(tp1r) & got(tp1er) )
  let second_off = tp2f
  if ( tp2ef > tp2f )
    let second_off = tp2ef
  end
  let next_on = tp1r
  if ( tp1er < tp1r )
    let next_on = tp1er
  end
  let gap_p2_p1_ns = (next_on - second_off)*1e9
  let p2e_lead_ns = (tp2f - tp2ef)*1e9
  echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
  echo "p2e_lead_ns = $&p2e_lead_ns"
end

* report the strobe's lead on the first fall of the P1 group (P1E falls first)
if ( got(tpstb) & got(tp1ef) & got(tp1f) )
  let group_off = tp1ef
  if ( tp1f < tp1ef )
    let group_off = tp1f
  end
  let pstb_lead_ns = (group_off - tpstb)*1e9
  echo "pstb_lead_ns = $&pstb_lead_ns"
end

* report the order of the edges: from the end of the first (10 % of VDD falling, 90 % rising) to the
* start of the next (90 % falling, 10 % rising), so each switch is off before the next one moves
if ( got(tp2ef_end) & got(tp2f_start) )
  let p2e_order_ns = (tp2f_start - tp2ef_end)*1e9
  echo "p2e_order_ns = $&p2e_order_ns"
end
if ( got(tp1ef_end) & got(tp1f_end) & got(tp2r_start) & got(tp2er_start) )
  let p1_off = tp1f_end
  if ( tp1ef_end > tp1f_end )
    let p1_off = tp1ef_end
  end
  let p2_on = tp2r_start
  if ( tp2er_start < tp2r_start )
    let p2_on = tp2er_start
  end
  let p1_p2_order_ns = (p2_on - p1_off)*1e9
  echo "p1_p2_order_ns = $&p1_p2_order_ns"
end
if ( got(tpstb_end) & got(tp1ef_start) & got(tp1f_start) )
  let p1_start = tp1ef_start
  if ( tp1f_start < tp1ef_start )
    let p1_start = tp1f_start
  end
  let pstb_order_ns = (p1_start - tpstb_end)*1e9
  echo "pstb_order_ns = $&pstb_order_ns"
end

* report the EX and EXB skew at mid-swing, on each PEX edge
if ( got(skew_on) )
  let ex_skew_rise_ns = abs(skew_on)*1e9
  echo "ex_skew_rise_ns = $&ex_skew_rise_ns"
end
if ( got(skew_off) )
  let ex_skew_fall_ns = abs(skew_off)*1e9
  echo "ex_skew_fall_ns = $&ex_skew_fall_ns"
end

* report how long WAKE stays high after PD is released
if ( got(tpdf) & got(twkf) )
  let wake_us = (twkf - tpdf)*1e6
  echo "wake_us = $&wake_us"
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
