* noise: output noise per sample, an estimate from .noise

* Each term is the integrated noise (10 kHz to 10 GHz) of the circuit frozen in one phase, at the
* node and with the gain through which it reaches the held sample.
* The sense node's kT/C, the CA's autozero noise and the Cf reset noise are not counted, because
* they are frozen into the CA's reset level before PEX rises, and the S&H subtracts that level.
* The phases are DC levels here, so noiseless 10 Mohm elements give each floating node the level
* that the switched circuit keeps there (the CMFB control nodes at VBN + Vocm - VCM, the floating
* sense nodes and S&H virtual grounds at their own output); they act below ~10 kHz.

.param cfg=1 ain=0 aout=0 agp=0
* cfg 1: transfer (P2 after RS); 2: hold (P1, P1E); 3: RS (P2 with RS)
.param p1v={cfg==2 ? 1 : 0} p1ev={cfg==2 ? 1 : 0} p2v={cfg==2 ? 0 : 1} p2ev={cfg==2 ? 0 : 1} rsv={cfg==3 ? 1 : 0} azl={cfg==2 ? 0 : 1} hzl={cfg==3 ? 0 : 1}
* noise reference source only (ngspice needs one with an AC value); it drives nothing
vnref nref 0 0 ac 1
rnref nref 0 1k noisy=0

vvdd vdd 0 {vdd}
vvcm vcms 0 0.54
rvcm vcms vcm 100
cvcm vcm 0 1n
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vbp vbpc bias

vp1 p1 0 {p1v*vdd}
vp1e p1e 0 {p1ev*vdd}
vp2 p2 0 {p2v*vdd}
vp2e p2e 0 {p2ev*vdd}
vrs rs 0 {rsv*vdd}
vwake wake 0 0
* EX low and EXB at VREF (P1 state), TP/TN at VSS; the sources are quiet in .noise.
vexb exb 0 {vref}
vex ex 0 0
vtp tp 0 0
vtn tn 0 0

ct ex sp 500f
cb ex sn 500f
cpp sp 0 1p
cpn sn 0 1p

.include spice/ca_core.spice
.include spice/ca.spice
.include spice/sh.spice
xca vdd 0 vcm sp sn sp sn exb tp tn cap can p1 p1e p2 wake vbn vbnc vbp vbpc cmfb_ca cmfb_ca ca
xsh vdd 0 vcm cap can outp outn p1 p2 p2e rs wake vbn vbnc vbp vbpc gp gn gp gn cmfb_sh cmfb_sh sh
* voltage across the S&H input switches (noiseless)
bsw swd 0 v=v(xsh.ap)-v(can)-v(xsh.an)+v(cap)
cloadp outp 0 2p
cloadn outn 0 2p

* DC-only operating-point aids
bfixa fixa 0 v=v(vbn)+(v(cap)+v(can))/2-v(vcm)
rfixa fixa cmfb_ca 1e7 noisy=0
bfixs fixs 0 v=v(vbn)+(v(outp)+v(outn))/2-v(vcm)
rfixs fixs cmfb_sh 1e7 noisy=0
razp can sp {1e7 + (1-azl)*1e15} noisy=0
razn cap sn {1e7 + (1-azl)*1e15} noisy=0
* S&H virtual grounds: GP closes on OUTP, GN on OUTN, as RS does
rhzp outp gp {1e7 + (1-hzl)*1e15} noisy=0
rhzn outn gn {1e7 + (1-hzl)*1e15} noisy=0

* S&H copy for its capacitances, every node held by a source in the transfer's phase state.
* Its own VCM and bias keep its noise currents off the measured circuit's nodes.
vvcmc vcmc 0 0.54
xbiasc vdd 0 pd cvbn cvbnc cvbp cvbpc bias
vp2c p2c 0 {vdd}
vcinp cinp 0 dc 0.54 ac {ain}
vcinn cinn 0 dc 0.54 ac {-ain}
vcgp cgp 0 dc 0.54 ac {agp}
vcgn cgn 0 dc 0.54 ac {-agp}
vcoutp coutp 0 dc 0.54 ac {aout}
vcoutn coutn 0 dc 0.54 ac {-aout}
xshc vdd 0 vcmc cinp cinn coutp coutn 0 p2c p2c 0 0 cvbn cvbnc cvbp cvbpc cgp cgn cgp cgn cmfbc cmfbc sh
bfixc fixc 0 v=v(cvbn)
rfixc fixc cmfbc 1e7 noisy=0

* starting guesses
.nodeset v(cap)=0.54 v(can)=0.54 v(sp)=0.54 v(sn)=0.54 v(outp)=0.54 v(outn)=0.54
.nodeset v(gp)=0.54 v(gn)=0.54 v(cmfb_ca)=0.25 v(cmfb_sh)=0.25

.control
* Each noise analysis makes two plots: the spectrum, then the integrated totals (noise2, noise4, ...).
* transfer: the CA output, sampled at the end of RS and again at P2E
alterparam cfg=1
reset
noise v(cap,can) vnref dec 20 10k 10G
let ca_one = noise2.onoise_total*1000
set ca_one = $&ca_one
* S&H input switches, frozen with the virtual ground when P2E opens, through Cs/Cfb = 1
noise v(swd) vnref dec 20 10k 10G
let sh_switch = noise4.onoise_total*1000
set sh_switch = $&sh_switch
* S&H virtual ground in P2, frozen at P2E, through Cs/Cfb = 1
noise v(gp,gn) vnref dec 20 10k 10G
let sh_p2 = noise6.onoise_total*1000
set sh_p2 = $&sh_p2
* S&H autozero: virtual ground at the end of RS, later times (Cs + Cfb + Cin)/Cfb
alterparam cfg=3
reset
noise v(gp,gn) vnref dec 20 10k 10G
let sh_rs_ground = noise8.onoise_total*1000
set sh_rs_ground = $&sh_rs_ground
* S&H output in hold
alterparam cfg=2
reset
noise v(outp,outn) vnref dec 20 10k 10G
let sh_hold = noise10.onoise_total*1000
set sh_hold = $&sh_hold

* S&H capacitances at 1 kHz from the copy: the current into a held virtual ground
define cap(current) imag(current)/(2*pi*1e3)*1e15
alterparam cfg=1
alterparam ain=1
reset
ac lin 1 1k 1k
let cs_ff = -cap(i(vcgp))
set cs = $&cs_ff
alterparam ain=0
alterparam aout=1
reset
ac lin 1 1k 1k
let cfb_ff = cap(i(vcgp))
set cfb = $&cfb_ff
alterparam aout=0
alterparam agp=1
reset
ac lin 1 1k 1k
let ground_ff = -cap(i(vcgp))
let sh_cin_ff = ground_ff - $cs - $cfb
let sh_rs_factor = ground_ff/$cfb
print sh_cin_ff sh_rs_factor

let noise_ca_mv = $ca_one*sqrt(2)
let noise_sh_autozero_mv = $sh_rs_ground*sh_rs_factor
let noise_sh_rs_ground_mv = $sh_rs_ground
let noise_sh_switch_mv = $sh_switch
let noise_sh_p2_mv = $sh_p2
let noise_sh_hold_mv = $sh_hold
let noise_mv_rms = sqrt(noise_ca_mv^2 + noise_sh_autozero_mv^2 + noise_sh_switch_mv^2 + noise_sh_p2_mv^2 + noise_sh_hold_mv^2)
echo "estimate from .noise, per sample, differential output, mV rms:"
print noise_ca_mv noise_sh_autozero_mv noise_sh_switch_mv noise_sh_p2_mv noise_sh_hold_mv noise_mv_rms
* the virtual ground's own noise at the end of RS, for the model bench, which scales it by its
* measured (Cs + Cfb + Cin)/Cfb
print noise_sh_rs_ground_mv

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
