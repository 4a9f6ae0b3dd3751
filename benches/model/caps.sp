* model caps: feedback and sense capacitances of the charge amplifier and the S&H

* Every plate is held by a source at its P2 level, and the current that reaches the virtual
* ground's source at 1 kHz gives each capacitance, wiring and OTA gate included. The outputs
* are sources too, so the OTAs sit at their balanced point with no loop to close. The frequency
* is low because the S&H's switches reach a few hundred kohm at the slow corner, and at 100 kHz
* their phase shift took 2.4 % off Cs.
.include benches/model/levels.inc
.param afb=0 asp=0 ain=0 aout=0 agp=0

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

* sensor at rest and the drivers' levels in P2
vex ex 0 {vref}
vexb exb 0 0
vtp tp 0 0
vtn tn 0 0
csp ex sp 500f
csn ex sn 500f
cpp sp 0 1p
cpn sn 0 1p

* extracted core: Cf's plate moves with CAN, as the P2 switch puts it there
vsp sp 0 dc 0.54 ac {asp}
vsn sn 0 dc 0.54 ac {-asp}
vfbp fbp 0 dc 0.54 ac {afb}
vfbn fbn 0 dc 0.54 ac {-afb}
vcan can 0 dc 0.54 ac {afb}
vcap cap 0 dc 0.54 ac {-afb}
xcore vdd 0 vcm sp sn sp sn exb tp tn fbp fbn cap can p1 p2 wake vbn vbnc vbp vbpc cmca cmca ca_core
bfixa fixa 0 v=v(vbn)
lfixa fixa cmca 1e12

* S&H: CAN drives the P side's Cs, and GP closes on OUTP
vinp shinp 0 dc 0.54 ac {ain}
vinn shinn 0 dc 0.54 ac {-ain}
vgp gp 0 dc 0.54 ac {agp}
vgn gn 0 dc 0.54 ac {-agp}
voutp outp 0 dc 0.54 ac {aout}
voutn outn 0 dc 0.54 ac {-aout}
xsh vdd 0 vcm shinp shinn outp outn p1 p2 p2e rs wake vbn vbnc vbp vbpc gp gn gp gn cmsh cmsh sh
bfixs fixs 0 v=v(vbn)
lfixs fixs cmsh 1e12

.control
* drive one set of plates a run; each capacitance is positive in the sign that it is read
define cap(current) imag(current)/(2*pi*1e3)

alterparam afb=1
reset
ac lin 1 1k 1k
let cf_ff = cap(i(vsp))*1e15
set cf_ff = $&cf_ff

alterparam afb=0
alterparam asp=1
reset
ac lin 1 1k 1k
let csum_ff = -cap(i(vsp))*1e15
set csum_ff = $&csum_ff

alterparam asp=0
alterparam ain=1
reset
ac lin 1 1k 1k
let cs_ff = -cap(i(vgp))*1e15
set cs_ff = $&cs_ff

alterparam ain=0
alterparam aout=1
reset
ac lin 1 1k 1k
let cfb_ff = cap(i(vgp))*1e15
set cfb_ff = $&cfb_ff

alterparam aout=0
alterparam agp=1
reset
ac lin 1 1k 1k
let cgsum_ff = -cap(i(vgp))*1e15

* print the capacitances per side, in fF
let cf_ff = $cf_ff
let csense_ff = $csum_ff - $cf_ff
let cs_ff = $cs_ff
let cfb_ff = $cfb_ff
let sh_cin_ff = cgsum_ff - $cs_ff - $cfb_ff
print cf_ff csense_ff cs_ff cfb_ff sh_cin_ff
quit
.endc
.end
