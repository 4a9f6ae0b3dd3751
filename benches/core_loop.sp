* core_loop: charge-transfer loop of the drawn ca_core

* The loop is broken between SP and VIP and between SN and VIN (Middlebrook's double
* injection, opposite P and N injections), and the common-mode loop between VCMFB and VCTL.
* Run 1 injects voltage, run 2 current:
*   Tv = -v(return)/v(forward),  Ti = i(vpr)/(i_inj - i(vpr)),  T = (Tv Ti - 1)/(Tv + Ti + 2)
* The 1e12 H inductors and the behavioural source are DC-only operating-point aids for the
* switched-capacitor nodes, which have no DC path. They are open at every AC frequency.
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb.spice
.include spice/ca_core.spice
.include spice/ca.spice
.include spice/sh.spice
.param vi=1 ii=0

* supplies, references and bias
vsup vs 0 {vdd}
rsup vs vdd 2
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vbp vbpc bias
vcm0 vcm0 0 0.54
rcm vcm0 vcm 100

* phases as DC levels: transfer (P2), the S&H tracking after its reset window
vhi hi 0 {vdd}
vlo lo 0 0

* sensor, parasitics and the driven plates at AC ground
vex ex 0 {vref}
vexb exb 0 0
vtp tp 0 0
vtn tn 0 0
csp ex sp 500f
csn ex sn 500f
cpp sp 0 1p
cpn sn 0 1p

* charge amplifier, loops open at its ports
xca vdd 0 vcm sp sn vip vin exb tp tn cap can lo lo hi lo vbn vbnc vbp vbpc vcmfb vctl ca

* differential probes (+ on the OTA gate side) and common-mode probe (+ on the sink gate)
vprp vip sp dc 0 ac {vi}
iprp 0 vip dc 0 ac {ii}
vprn vin sn dc 0 ac {-vi}
iprn 0 vin dc 0 ac {-ii}
vprc vctl vcmfb dc 0 ac {vi}
iprc 0 vctl dc 0 ac {ii}

* operating-point aids of the charge amplifier
bfix fix 0 v=v(vbn)+(v(cap)+v(can))/2-v(vcm)
lfix fix vcmfb 1e12
lazp can sp 1e12
lazn cap sn 1e12

* S&H load, tracking (P2, P2E high, RS low), its own loops closed
xsh vdd 0 vcm cap can outp outn lo hi hi lo lo vbn vbnc vbp vbpc shgp shgn shgp shgn shcf shcf sh
bshfix shfix 0 v=v(vbn)+(v(outp)+v(outn))/2-v(vcm)
lshfix shfix shcf 1e12
lshp outp shgp 1e12
lshn outn shgn 1e12
cldp outp 0 2p
cldn outn 0 2p

.control
* run 1: voltage injection
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1 1g
let tvd = -(v(sp)-v(sn))/(v(vip)-v(vin))
let tvc = -v(vcmfb)/v(vctl)

* run 2: current injection
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1 1g
let tid = (i(vprp)-i(vprn))/(2-i(vprp)+i(vprn))
let tic = i(vprc)/(1-i(vprc))
let td = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)
let tc = (ac1.tvc*tic - 1)/(ac1.tvc + tic + 2)
let md = db(td)
let mc = db(tc)
let pd = 180 + cph(td)*180/pi
let pc = 180 + cph(tc)*180/pi

* measure, each checked for success
let fd = -1
let fc = -1
let pmd = -1000
let pmc = -1000
let t0 = -1000
meas ac fd when md=0 fall=1
meas ac pmd find pd when md=0 fall=1
meas ac fc when mc=0 fall=1
meas ac pmc find pc when mc=0 fall=1
meas ac t0 find md at=10

* print a loop only with negative feedback (T real and positive at 10 Hz)
let rd = real(td[10])
let rc = real(tc[10])
if ( rd > 0 & fd > 0 & pmd > -1000 )
  echo "pm_deg = $&pmd"
  let fm = fd/1e6
  echo "fc_mhz = $&fm"
  if ( t0 > -1000 )
    echo "t0_db = $&t0"
  end
end
if ( rc > 0 & fc > 0 & pmc > -1000 )
  echo "pm_cm_deg = $&pmc"
  let fm = fc/1e6
  echo "fc_cm_mhz = $&fm"
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
