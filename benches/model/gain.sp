* model gain: OTA gain against output swing, charge amplifier and S&H each in its own loop
.include benches/model/levels.inc

* Capacitors are open at DC, so bench sources close each loop instead: they hold the OTA's
* inputs at a set difference less beta times its output (1/16 for the charge amplifier, 1/2 for
* the S&H), and load no output. Resistors in the capacitors' ratio took 10 % off the gain at
* 100 Mohm, because the boosted OTA's output resistance is near 10 Mohm.
vvdd vdd 0 {vdd}
vvcm vcm 0 0.54
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vbp vbpc bias

* phases of the charge transfer: P2 and P2E on, RS over
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}
vrs rs 0 0
vwake wake 0 0
vex ex 0 {vref}
vexb exb 0 0
vtp tp 0 0
vtn tn 0 0

* swing control: -1 to 1
vswing swing 0 0

* charge amplifier: Cf's plate on CAN, as the P2 switch puts it
xcore vdd 0 vcm sp sn sp sn exb tp tn can cap cap can p1 p2 wake vbn vbnc vbp vbpc cmca cmca ca_core
bsp sp 0 v=v(vcm) + 0.5*(0.03*v(swing) - (v(cap) - v(can))/16)
bsn sn 0 v=v(vcm) - 0.5*(0.03*v(swing) - (v(cap) - v(can))/16)
bfixa fixa 0 v=v(vbn)+(v(cap)+v(can))/2-v(vcm)
lfixa fixa cmca 1e12

* S&H: CAP/CAN held at VCM, GP closes on OUTP
xsh vdd 0 vcm vcm vcm outp outn p1 p2 p2e rs wake vbn vbnc vbp vbpc gp gn gp gn cmsh cmsh sh
bgn gn 0 v=v(vcm) + 0.5*(0.24*v(swing) - (v(outp) - v(outn))/2)
bgp gp 0 v=v(vcm) - 0.5*(0.24*v(swing) - (v(outp) - v(outn))/2)
bfixs fixs 0 v=v(vbn)+(v(outp)+v(outn))/2-v(vcm)
lfixs fixs cmsh 1e12

.nodeset v(sp)=0.54 v(sn)=0.54 v(cap)=0.54 v(can)=0.54 v(gp)=0.54 v(gn)=0.54 v(outp)=0.54 v(outn)=0.54
.nodeset v(cmca)=0.3 v(cmsh)=0.3

.control
* tighten the tolerances, because the virtual grounds move by tens of microvolts
option reltol=1e-6 vntol=1e-9
dc vswing -1 1 0.05

* print the differential output and input of each OTA at every point, in V
let ca_out = v(cap) - v(can)
let ca_in = v(sp) - v(sn)
let sh_out = v(outp) - v(outn)
let sh_in = v(gn) - v(gp)
let n = length(ca_out)
let k = 0
while k lt n
  let a = ca_out[k]
  let b = ca_in[k]
  let c = sh_out[k]
  let d = sh_in[k]
  echo "swing_point = $&k"
  echo "ca_out_v = $&a"
  echo "ca_in_v = $&b"
  echo "sh_out_v = $&c"
  echo "sh_in_v = $&d"
  let k = k + 1
end
quit
.endc
.end
