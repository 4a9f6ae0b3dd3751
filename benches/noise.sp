* noise: output noise per sample, an estimate from .noise (ngspice has no periodic noise analysis)
*
* The clocked channel is judged phase by phase: each term is the integrated noise (10 kHz to
* 10 GHz, CDS removes what lies below the sample rate) of the circuit frozen in one phase, at
* the node and with the gain through which that phase's noise reaches the held sample:
*   transfer   P2 (Cf on the outputs, S&H tracking): CAP-CAN, which the S&H samples at P2E;
*   autozero   P1 with P1E (noise cap on): SP-SN frozen when P1E opens, times C_tot/Cf at the
*              output (C_tot per sense node: sensor 500 + Cp 1000 + Ccc 500 + Ct 20 + Cf 150
*              + OTA gate ~70 + wiring and switches ~15 = 2255 fF);
*   cf_reset   P1 without P1E (sense nodes already floating): the Cf plates FBP-FBN, frozen when
*              their reset switches open, reach the output with gain 1;
*   sh         the S&H: its OTA inputs gp-gn frozen at P2E (tracking, gain ~1) and its output in
*              hold (P1), added in power.
* noise_mv_rms is the root sum of squares of the four terms. All figures are labelled estimates.
*
* The phases are DC levels here, so bench-only elements give each phase the operating point that
* the clocked circuit has: each switched-capacitor CMFB control node (brought out as a port for
* benches) is held through a noiseless 10 Mohm at the level its caps keep in steady state,
* VBN + Vocm - VCM (noiseless B source); and where a node floats in that phase (the sense nodes
* in P2 and in P1 without P1E, the S&H OTA inputs in hold), a noiseless 10 Mohm from the output
* stands for the charge that the autozero left there (10 Mohm, not more: the OTA gate leakage,
* ~40 pA, would otherwise shift the node). With the ~2 pF on each such node they act below
* ~10 kHz, the low end of the integration, where the spectra are flat and small.

.param cfg=2
* cfg 1: transfer (P2, P2E); 2: autozero (P1, P1E); 3: Cf reset (P1 alone): one parameter
* selects the whole phase state.
.param p1v={cfg==1 ? 0 : 1} p1ev={cfg==2 ? 1 : 0} p2v={cfg==1 ? 1 : 0} p2ev={cfg==1 ? 1 : 0} azl={cfg==2 ? 0 : 1} hzl={cfg==1 ? 0 : 1}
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
xsh vdd 0 vcm cap can outp outn p1 p2 p2e wake vbn vbnc vbp vbpc cmfb_sh gp gn sh
cloadp outp 0 2p
cloadn outn 0 2p

* DC-only operating-point aids (bench), see the header.
bfixa fixa 0 v=v(vbn)+(v(cap)+v(can))/2-v(vcm)
rfixa fixa cmfb_ca 1e7 noisy=0
bfixs fixs 0 v=v(vbn)+(v(outp)+v(outn))/2-v(vcm)
rfixs fixs cmfb_sh 1e7 noisy=0
razp can sp {1e7 + (1-azl)*1e15} noisy=0
razn cap sn {1e7 + (1-azl)*1e15} noisy=0
* S&H OTA inputs in hold: VIP (gp) closes on OUTP, VIN (gn) on OUTN, as its autozero switches do.
rhzp outp gp {1e7 + (1-hzl)*1e15} noisy=0
rhzn outn gn {1e7 + (1-hzl)*1e15} noisy=0

* Starting guesses for the operating points (ngspice releases them once it has converged).
.nodeset v(cap)=0.54 v(can)=0.54 v(sp)=0.54 v(sn)=0.54 v(outp)=0.54 v(outn)=0.54
.nodeset v(gp)=0.54 v(gn)=0.54 v(cmfb_ca)=0.25 v(cmfb_sh)=0.25

.control
* Each noise analysis makes two plots: the spectrum, then the integrated totals (noise2, noise4, ...).
* 1) transfer: P2, S&H tracking, sense nodes held by the DC-only loop
alterparam cfg=1
reset
noise v(cap,can) vnref dec 20 10k 10G
let v_transfer_mv = noise2.onoise_total*1000
set transfer_mv = $&v_transfer_mv
* sh, tracking part: the S&H OTA inputs, frozen at P2E
noise v(gp,gn) vnref dec 20 10k 10G
let v_sh_track_mv = noise4.onoise_total*1000
set sh_track_mv = $&v_sh_track_mv
* 2) autozero: P1 with P1E
alterparam cfg=2
reset
noise v(sp,sn) vnref dec 20 10k 10G
let v_autozero_mv = noise6.onoise_total*2255/150*1000
set autozero_mv = $&v_autozero_mv
* sh, hold part: its output in P1
noise v(outp,outn) vnref dec 20 10k 10G
let v_sh_hold_mv = noise8.onoise_total*1000
set sh_hold_mv = $&v_sh_hold_mv
* 3) Cf reset: P1 without P1E
alterparam cfg=3
reset
noise v(xca.fbp,xca.fbn) vnref dec 20 10k 10G
let v_cf_reset_mv = noise10.onoise_total*1000
set cf_reset_mv = $&v_cf_reset_mv
let sh_mv = sqrt($sh_track_mv^2 + $sh_hold_mv^2)
let noise_mv_rms = sqrt($transfer_mv^2 + $autozero_mv^2 + $cf_reset_mv^2 + sh_mv^2)
echo "estimate from .noise, per sample, differential output, mV rms:"
let noise_transfer_mv = $transfer_mv
let noise_autozero_mv = $autozero_mv
let noise_cf_reset_mv = $cf_reset_mv
let noise_sh_mv = sh_mv
print noise_transfer_mv noise_autozero_mv noise_cf_reset_mv noise_sh_mv noise_mv_rms
quit
.endc
.end
