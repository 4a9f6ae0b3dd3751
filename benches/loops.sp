* loops: loop gains and phase margins of the charge amplifier and the S&H

* The real ca and sh are opened at their ports (OTA gates apart from the sense or virtual-ground
* nodes, sink gates apart from the CMFB outputs) by Middlebrook's double injection. Each run
* freezes one phase as DC levels and injects into one block and one loop only, so that one loop's
* injection does not reach another's measurement (a differential injection of 1 V with a loop
* gain of 1e4 puts tenths of a volt of common mode on the outputs through a 1e-4 imbalance). The 1e12 H inductors and behavioural sources are DC-only
* operating-point aids for the switched-capacitor nodes; they are open at every AC frequency.
.param vi=1 ii=0 vc=0 ic=0 ica=1 ish=0 p1v=0 p1ev=0 p2v=1 p2ev=1 rsv=1
.include benches/blocks.inc

* supplies, references and bias
vsup vs 0 {vdd}
rsup vs vdd 2
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vbp vbpc bias
vcm0 vcm0 0 0.54
rcm vcm0 vcm 100

* phases as DC levels
vp1 p1 0 {p1v*vdd}
vp1e p1e 0 {p1ev*vdd}
vp2 p2 0 {p2v*vdd}
vp2e p2e 0 {p2ev*vdd}
vrs rs 0 {rsv*vdd}
vwake wake 0 0

* sensor, parasitics and driven plates (low-impedance drivers, AC ground)
vex ex 0 0
vexb exb 0 {vref}
vtp tp 0 0
vtn tn 0 0
csp ex sp 500f
csn ex sn 500f
cpp sp 0 1p
cpn sn 0 1p

* charge amplifier with its probes (+ on the OTA side)
xca vdd 0 vcm sp sn vip vin exb tp tn cap can p1 p1e p2 wake vbn vbnc vbp vbpc vcmfb vctl ca
vprp vip sp dc 0 ac {vi*ica}
iprp 0 vip dc 0 ac {ii*ica}
vprn vin sn dc 0 ac {-vi*ica}
iprn 0 vin dc 0 ac {-ii*ica}
vprc vctl vcmfb dc 0 ac {vc*ica}
iprc 0 vctl dc 0 ac {ic*ica}
bfix fix 0 v=v(vbn)+(v(cap)+v(can))/2-v(vcm)
lfix fix vcmfb 1e12
lazp can sp 1e12
lazn cap sn 1e12

* S&H with its probes, loaded by the next stage
xsh vdd 0 vcm cap can outp outn p1 p2 p2e rs wake vbn vbnc vbp vbpc gp gn sip sin shcf shctl sh
vsp sip gp dc 0 ac {vi*ish}
isp 0 sip dc 0 ac {ii*ish}
vsn sin gn dc 0 ac {-vi*ish}
isn 0 sin dc 0 ac {-ii*ish}
vsc shctl shcf dc 0 ac {vc*ish}
isc 0 shctl dc 0 ac {ic*ish}
bshfix shfix 0 v=v(vbn)+(v(outp)+v(outn))/2-v(vcm)
lshfix shfix shcf 1e12
lshp outp gp 1e12
lshn outn gn 1e12
cldp outp 0 2p
cldn outn 0 2p

* OTA open loop: DC unity feedback through 1e12 H, AC drive through 1 F, 1.5 pF a side
xog vdd 0 gip gin gop gon vcfg vbn vbnc vbp vbpc ota
bfixg fixg 0 v=v(vbn)+(v(gop)+v(gon))/2-v(vcm)
lfixg fixg vcfg 1e12
cfixg vcfg 0 1p
lgp gon gip 1e12
lgn gop gin 1e12
vgac gac 0 dc 0 ac 1
egn gacn 0 gac 0 -1
cgip gac gip 1
cgin gacn gin 1
cgl1 gop 0 1.5p
cgl2 gon 0 1.5p

* start the operating point near the common-mode levels: the high-gain loops closed through the
* DC aids left Newton without a solution at the fast corner from its default start
.nodeset v(sp)=0.54 v(sn)=0.54 v(vip)=0.54 v(vin)=0.54 v(cap)=0.54 v(can)=0.54
.nodeset v(gp)=0.54 v(gn)=0.54 v(sip)=0.54 v(sin)=0.54 v(outp)=0.54 v(outn)=0.54
.nodeset v(gip)=0.54 v(gin)=0.54 v(gop)=0.54 v(gon)=0.54
.nodeset v(vcmfb)=0.3 v(vctl)=0.3 v(shcf)=0.3 v(shctl)=0.3 v(vcfg)=0.3

.control
* the input pair's Vdsat at its quiescent point, from the open-loop OTA copy, for the channel
* bench's lowest Vds through the PEX edges (edge_vds_min_mv)
op
let vdsat1 = @n.xog.xm1.nsg13_lv_nmos[vdss]
let vds1 = @n.xog.xm1.nsg13_lv_nmos[vds]
if ( vdsat1 > 0 & vds1 > vdsat1 )
  let ota_vdsat_mv = vdsat1*1000
  let ota_vds_mv = vds1*1000
  print ota_vdsat_mv ota_vds_mv
end
setplot const

* measure one loop pair: $name, then the differential and CM probes of the block injected
* Ti = ni/di is kept as a fraction, because di is zero where the gate draws no current
define loopt(tv, ni, di) (tv*ni - di)/(tv*di + ni + 2*di)
set names = ( transfer sh_rs sh_p2 autozero sh_hold )
set phases = ( 1 1 2 3 3 )
* block 1 is the charge amplifier, 2 the S&H
set blocks = ( 1 2 2 1 2 )
let k = 0
let measured = 0
let unmeasured = 0
foreach name $names
  let k = k + 1
  set ph = $phases[$&k]
  set bl = $blocks[$&k]
  if $ph = 1
    alterparam p1v = 0
    alterparam p1ev = 0
    alterparam p2v = 1
    alterparam p2ev = 1
    alterparam rsv = 1
  end
  if $ph = 2
    alterparam p1v = 0
    alterparam p1ev = 0
    alterparam p2v = 1
    alterparam p2ev = 1
    alterparam rsv = 0
  end
  if $ph = 3
    alterparam p1v = 1
    alterparam p1ev = 1
    alterparam p2v = 0
    alterparam p2ev = 0
    alterparam rsv = 0
  end
  if $bl = 1
    alterparam ica = 1
    alterparam ish = 0
  else
    alterparam ica = 0
    alterparam ish = 1
  end

  * voltage injection, then current injection: differential, then common mode
  alterparam vc = 0
  alterparam ic = 0
  alterparam vi = 1
  alterparam ii = 0
  reset
  ac dec 20 1 1g
  if $bl = 1
    let tvd = -(v(sp)-v(sn))/(v(vip)-v(vin))
  else
    let tvd = -(v(gp)-v(gn))/(v(sip)-v(sin))
  end
  let again = (v(gop)-v(gon))/(v(gip)-v(gin))
  set vplot = $curplot
  alterparam vi = 0
  alterparam ii = 1
  reset
  ac dec 20 1 1g
  if $bl = 1
    let nid = i(vprp)-i(vprn)
    let did = 2-i(vprp)+i(vprn)
  else
    let nid = i(vsp)-i(vsn)
    let did = 2-i(vsp)+i(vsn)
  end
  set iplot = $curplot
  alterparam ii = 0
  alterparam vc = 1
  reset
  ac dec 20 1 1g
  if $bl = 1
    let tvc = -v(vcmfb)/v(vctl)
  else
    let tvc = -v(shcf)/v(shctl)
  end
  set cplot = $curplot
  alterparam vc = 0
  alterparam ic = 1
  reset
  ac dec 20 1 1g
  if $bl = 1
    let nic = i(vprc)
    let dic = 1-i(vprc)
  else
    let nic = i(vsc)
    let dic = 1-i(vsc)
  end
  let td = loopt({$vplot}.tvd, {$iplot}.nid, {$iplot}.did)
  let tc = loopt({$cplot}.tvc, nic, dic)
  let md = db(td)
  let mc = db(tc)
  * phase margin: the distance of T's phase from -180 deg, its phase wrapped into [-180, 180)
  let phd = cph(td)*180/pi
  let phc = cph(tc)*180/pi
  let pd = 180 - abs(phd - 360*floor((phd + 180)/360))
  let pc = 180 - abs(phc - 360*floor((phc + 180)/360))

  * measure at the first and the last falling crossing (a loop that the hold phase's parallel
  * common-mode path keeps below 0 dB at low frequency crosses more than once), the worse
  * margin printed with the last crossing's frequency; each measure checked for success
  let fd = -1
  let fc = -1
  let pmd1 = -1000
  let pmd2 = -1000
  let pmc1 = -1000
  let pmc2 = -1000
  meas ac fd when md=0 fall=last
  meas ac pmd1 find pd when md=0 fall=1
  meas ac pmd2 find pd when md=0 fall=last
  meas ac fc when mc=0 fall=last
  meas ac pmc1 find pc when mc=0 fall=1
  meas ac pmc2 find pc when mc=0 fall=last
  let pmd = min(pmd1, pmd2)
  let pmc = min(pmc1, pmc2)

  * Print -180 deg for a loop with positive feedback (T not real and positive at 10 Hz) or with
  * no measured crossing, so that the rows fail on it instead of being judged on the others.
  let rd = real(td[10])
  let rc = real(tc[10])
  if ( rd > 0 & fd > 0 & pmd1 > -1000 & pmd2 > -1000 )
    echo "pm_deg = $&pmd"
    echo "pm_{$name}_deg = $&pmd"
    let fm = fd/1e6
    echo "fc_{$name}_mhz = $&fm"
    let measured = measured + 1
  else
    echo "loops: $name differential loop not measured (T at 10 Hz $&rd, crossing $&fd Hz)"
    echo "pm_deg = -180"
    echo "pm_{$name}_deg = -180"
    let unmeasured = unmeasured + 1
  end
  if ( rc > 0 & fc > 0 & pmc1 > -1000 & pmc2 > -1000 )
    echo "pm_cm_deg = $&pmc"
    echo "pm_cm_{$name}_deg = $&pmc"
    let fm = fc/1e6
    echo "fc_cm_{$name}_mhz = $&fm"
    let measured = measured + 1
  else
    echo "loops: $name common-mode loop not measured (T at 10 Hz $&rc, crossing $&fc Hz)"
    echo "pm_cm_deg = -180"
    echo "pm_cm_{$name}_deg = -180"
    let unmeasured = unmeasured + 1
  end

  * OTA open-loop gain, once
  if k = 1
    let ag = db({$vplot}.again)
    let agr = real({$vplot}.again)
    let ota_db = -1000
    let ota_re = -1
    meas ac ota_db find ag at=1
    meas ac ota_re find agr at=1
    if ( ota_re > 0 & ota_db > -1000 )
      echo "ota_gain_db = $&ota_db"
    else
      echo "loops: OTA open-loop gain not measured"
      echo "ota_gain_db = 0"
    end
  end
end

* count the loops: five differential and five common-mode
echo "loops_measured = $&measured"
echo "loops_unmeasured = $&unmeasured"

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
