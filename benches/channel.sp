* channel: the whole Flacap channel at transistor level, dC stepped from sample to sample

.include benches/blocks.inc
.include benches/sensor.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

.include benches/supplies.inc

* clock, 100 kHz, P1 first
vclk clks 0 pulse({vdd} 0 5u 2n 2n 4.998u 10u)
rclk clks clk 100
* power-down for 1 us, self-test idle
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pds pd 1k
vst sts 0 0
rst sts st 1k
vrst rsts 0 0
rrst rsts rst_n 1k

* sensor trims, moved 1 us into P1 of each period (dC = -60, +60, +60, -30, 0, +30, +60, -60 fF)
vtt1 tt1 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1 81u 1 81.01u 0)
vtt2 tt2 0 pwl(0 1 11u 1 11.01u 0 21u 0 21.01u 1 41u 1 41.01u 0 51u 0 51.01u 1 81u 1 81.01u 0)
vtt3 tt3 0 pwl(0 0 21u 0 21.01u 1 41u 1 41.01u 0 61u 0 61.01u 1 81u 1 81.01u 0)
vtt4 tt4 0 pwl(0 0 21u 0 21.01u 1 41u 1 41.01u 0 71u 0 71.01u 1 81u 1 81.01u 0)
vtb1 tb1 0 pwl(0 1 21u 1 21.01u 0 41u 0 41.01u 1 71u 1 71.01u 0 81u 0 81.01u 1)
vtb2 tb2 0 pwl(0 1 21u 1 21.01u 0 41u 0 41.01u 1 61u 1 61.01u 0 81u 0 81.01u 1)
vtb3 tb3 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0 41u 0 41.01u 1 51u 1 51.01u 0 81u 0 81.01u 1)
vtb4 tb4 0 pwl(0 0 11u 0 11.01u 1 21u 1 21.01u 0 81u 0 81.01u 1)
xsens ex sp sn 0 tt1 tt2 tt3 tt4 tb1 tb2 tb3 tb4 bench_sensor
* add a second 1 pF on each sense node from period 7 on
vcp2 cp2 0 pwl(0 0 71u 0 71.01u 1)
ccp2p sp cp2p 1p
ccp2n sn cp2n 1p
scp2p cp2p 0 cp2 0 bench_sw
scp2n cp2n 0 cp2 0 bench_sw
.model bench_sw sw vt=0.5 vh=0.05 ron=10 roff=1e13

* channel, loaded by the next stage's 2 pF
xdut vdd 0 vref vcm clk pd st rst_n ex sp sn outp outn pass done flacap
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(sp) v(sn) v(xdut.cap) v(xdut.can) v(xdut.pex) v(xdut.rs) i(vvdd)
.tran 50n 95u

.control
run

* read the held samples 0.1 us before CLK falls
let vout = v(outp) - v(outn)
let vca = v(xdut.cap) - v(xdut.can)
meas tran h1 find vout at=24.9u
meas tran h2 find vout at=34.9u
meas tran h3 find vout at=44.9u
meas tran h4 find vout at=54.9u
meas tran h5 find vout at=64.9u
meas tran h6 find vout at=74.9u
meas tran h7 find vout at=84.9u
meas tran h8 find vout at=94.9u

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

* compare the two-point slope at Cp = 2 pF
let sensitivity_cp2_mv_ff = (h7 - h8)/120*1000
let cp1_two_point = (h3 - h1)/120*1000
let cp_shift_pct = (sensitivity_cp2_mv_ff - cp1_two_point)/cp1_two_point*100

* judge the sample after the full-scale reversal against the settled +60 fF one
let memory_mv = abs(h2 - h3)*1000

* time RS and PEX in the settled +60 fF period
meas tran trsr when v(xdut.rs)=0.6 rise=1 from=35u to=36u
meas tran trsf when v(xdut.rs)=0.6 fall=1 from=35u to=37u
meas tran tpex when v(xdut.pex)=0.6 rise=1 from=35u to=37u
let rs_width_us = (trsf - trsr)*1e6
let rs_pex_gap_ns = (tpex - trsf)*1e9

* settle CAP-CAN and the output from the PEX edge
meas tran cafinal find vca at=39.98u
let eca = abs(vca - cafinal)
meas tran tca when eca=0.36m cross=last from=35u to=39.98u
meas tran shfinal find vout at=39.98u
let esh = abs(vout - shfinal)
meas tran tsh when esh=0.36m cross=last from=35u to=39.98u
* the step that the opening switches leave between the end of P2 and the held sample
let hold_step_mv = (h3 - shfinal)*1000
let settling_ca = (tca - tpex)*1e6
let settling_sh = (tsh - tpex)*1e6

* input common mode: shift after the PEX edge and the spike at it
let cmin = (v(sp) + v(sn))/2
let tbefore = tpex - 20n
let tafter = tpex + 0.5u
meas tran cm0 find cmin at=$&tbefore
let cmdev = abs(cmin - cm0)
meas tran cmdevmax max cmdev from=$&tafter to=39.98u
meas tran cmpeak max cmdev from=$&tpex to=$&tafter
let cm_excursion_mv = cmdevmax*1000
let cm_edge_peak_mv = cmpeak*1000

* average the supply current over five periods
meas tran ivdd avg i(vvdd) from=20u to=70u
let i_active_ua = -ivdd*1e6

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
print sensitivity_mv_ff error_pct_fs
let settling_us = settling_ca
print settling_us
let settling_us = settling_sh
print settling_us
print i_active_ua cm_excursion_mv cm_edge_peak_mv sensitivity_cp2_mv_ff cp_shift_pct
print memory_mv rs_width_us rs_pex_gap_ns hold_step_mv
quit
.endc
.end
