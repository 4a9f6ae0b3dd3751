* noise: output noise per sample, an estimate from .noise

* Each term is the integrated noise (10 kHz to 10 GHz) of the circuit frozen in one phase, at the
* node and with the gain through which it reaches the held sample.
* The sense node's kT/C, the CA's autozero noise and the Cf reset noise are not counted, because
* they are frozen into the CA's reset level before PEX rises, and the S&H subtracts that level.
* The phases are DC levels here, so noiseless 10 Mohm elements give each floating node the level
* that the switched circuit keeps there (the CMFB control nodes at VBN + Vocm - VCM, the floating
* sense nodes and S&H virtual grounds at their own output); they act below ~10 kHz.

.param cfg=1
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
* S&H input switches opening at P2E, through Cs/Cfb = 1
noise v(swd) vnref dec 20 10k 10G
let sh_switch = noise4.onoise_total*1000
set sh_switch = $&sh_switch
* S&H virtual ground in P2, frozen at P2E, through Cs/Cfb = 1
noise v(gp,gn) vnref dec 20 10k 10G
let sh_p2 = noise6.onoise_total*1000
set sh_p2 = $&sh_p2
* S&H autozero: virtual ground at the end of RS, times (Cs + Cfb + Cin)/Cfb
alterparam cfg=3
reset
noise v(gp,gn) vnref dec 20 10k 10G
let sh_autozero = noise8.onoise_total*2085/1000*1000
set sh_autozero = $&sh_autozero
* S&H output in hold
alterparam cfg=2
reset
noise v(outp,outn) vnref dec 20 10k 10G
let sh_hold = noise10.onoise_total*1000
set sh_hold = $&sh_hold

let noise_ca_mv = $ca_one*sqrt(2)
let noise_sh_autozero_mv = $sh_autozero
let noise_sh_switch_mv = $sh_switch
let noise_sh_p2_mv = $sh_p2
let noise_sh_hold_mv = $sh_hold
let noise_mv_rms = sqrt(noise_ca_mv^2 + noise_sh_autozero_mv^2 + noise_sh_switch_mv^2 + noise_sh_p2_mv^2 + noise_sh_hold_mv^2)
echo "estimate from .noise, per sample, differential output, mV rms:"
print noise_ca_mv noise_sh_autozero_mv noise_sh_switch_mv noise_sh_p2_mv noise_sh_hold_mv noise_mv_rms
quit
.endc
.end
