* model caps: capacitances of the charge amplifier per side and of the S&H

* Every plate is held by a source at its P2 level, and the current that reaches a sense node's or
* a virtual ground's source at 1 kHz gives each capacitance, wiring and OTA gate included. The
* outputs are sources too, so the OTAs sit at their balanced point with no loop to close. The
* frequency is low because the S&H's switches reach a few hundred kohm at the slow corner, and at
* 100 kHz their phase shift took 2.4 % off Cs. The sensor and its parasitic are not placed: the
* model adds its own.
.include benches/model/levels.inc
.param afb=0 aexb=0 atest=0 asp=0 ain=0 aout=0 agp=0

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

* drivers' levels after PEX; the test lines move in opposite signs, as in an injection
vexb exb 0 dc 0 ac {aexb}
vtp tp 0 dc 0 ac {atest}
vtn tn 0 dc 0 ac {-atest}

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
* read a capacitance from the current into a held plate, positive for a plate that follows the drive
define cap(current) imag(current)/(2*pi*1e3)*1e15

* drive the feedback plates, then EXB, then the test lines, then the sense nodes themselves
alterparam afb=1
reset
ac lin 1 1k 1k
let cf_p_ff = cap(i(vsp))
let cf_n_ff = -cap(i(vsn))
set cf_p = $&cf_p_ff
set cf_n = $&cf_n_ff

alterparam afb=0
alterparam aexb=1
reset
ac lin 1 1k 1k
let ccc_p_ff = cap(i(vsp))
let ccc_n_ff = cap(i(vsn))
set ccc_p = $&ccc_p_ff
set ccc_n = $&ccc_n_ff

alterparam aexb=0
alterparam atest=1
reset
ac lin 1 1k 1k
let ct_p_ff = cap(i(vsp))
let ct_n_ff = -cap(i(vsn))
set ct_p = $&ct_p_ff
set ct_n = $&ct_n_ff

alterparam atest=0
alterparam asp=1
reset
ac lin 1 1k 1k
let node_p_ff = -cap(i(vsp))
let node_n_ff = cap(i(vsn))
set node_p = $&node_p_ff
set node_n = $&node_n_ff

* drive the S&H's input plates, its outputs, then its virtual grounds
alterparam asp=0
alterparam ain=1
reset
ac lin 1 1k 1k
let cs_ff = -cap(i(vgp))
set cs = $&cs_ff

alterparam ain=0
alterparam aout=1
reset
ac lin 1 1k 1k
let cfb_ff = cap(i(vgp))
set cfb = $&cfb_ff

alterparam aout=0
alterparam agp=1
reset
ac lin 1 1k 1k
let ground_ff = -cap(i(vgp))

* print the capacitances in fF
let cf_p_ff = $cf_p
let cf_n_ff = $cf_n
let ccc_p_ff = $ccc_p
let ccc_n_ff = $ccc_n
let ct_p_ff = $ct_p
let ct_n_ff = $ct_n
let node_p_ff = $node_p
let node_n_ff = $node_n
let cs_ff = $cs
let cfb_ff = $cfb
let sh_cin_ff = ground_ff - $cs - $cfb
print cf_p_ff cf_n_ff ccc_p_ff ccc_n_ff ct_p_ff ct_n_ff node_p_ff node_n_ff
print cs_ff cfb_ff sh_cin_ff
quit
.endc
.end
