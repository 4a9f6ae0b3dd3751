* latch: StrongARM latch with a NAND SR latch

* Clear the SR latch with RSTB at power-up: without it the cross-coupled NANDs start at their
* metastable point, both outputs near 0.58 V, drawing ~15 uA each until the first strobe.

.subckt latch VDD VSS INP INN REFP REFN STB RSTB Q
* tail switch: wide and short so the common source reaches VSS within ~100 ps
xm0  t    STB  VSS VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail switch, 4u x 0.13u: common source to VSS in ~0.1 ns
* input pairs: W*L = 32 um2 each for 1.4 mV rms offset of four devices;
* L = 2 um keeps the square-law region at Vov ~ 0.33 V (Vth ~ 0.2 V at VCM 0.54 V)
xm1  dp   INP  t   VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; signal input, 16u x 2u = 32 um2: offset, see header
xm2  dn   INN  t   VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; signal input, matched to xm1
xm3  dp   REFN t   VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; reference input, equal to xm1: gm ratio 1
xm4  dn   REFP t   VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; reference input, equal to xm1
* cross-coupled nmos: 8 um2 each; the integration gain is only ~2Vtn/Vov ~ 1.5
* at Vov 0.33 V, so the latch pairs count: 30-sample runs gave 3.8 mV rms with
* 1 um2 (2u x 0.5u) and 3.0 mV rms with 5 um2 (24 um2 inputs), both read
* with glitches of Q counted as decisions, so somewhat high
xm5  x    y    dp  VSS sg13_lv_nmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; latch nmos, 8u x 1u = 8 um2: offset divided by the integration gain
xm6  y    x    dn  VSS sg13_lv_nmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; latch nmos, matched to xm5
* cross-coupled pmos: 4 um2 each (kit pmos AVT is 0.56x the nmos one); wide and
* L = 0.5 um so they restore x/y before the common-mode dip of x/y reaches the
* buffer threshold (at 4u x 1u x/y both fell to 0.4 V and Q glitched)
xm7  x    y    VDD VDD sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; latch pmos, 8u x 0.5u = 4 um2: fast restore, limits the x/y dip
xm8  y    x    VDD VDD sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; latch pmos, matched to xm7
* precharge switches: minimum length, 1 um resets each node in < 1 ns
xm9  x    STB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge x, minimum length: resets in < 1 ns
xm10 y    STB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge y, as xm9
xm11 dp   STB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge dp, as xm9
xm12 dn   STB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge dn, as xm9
* buffers x -> xb -> xs and y -> yb -> ys: the first inverter gives x and y the
* same small load whatever the SR latch holds (a NAND input straight on x/y
* adds state-dependent Miller capacitance: 6.8 mV hysteresis in simulation);
* its threshold (~0.55 V) stays below the common-mode dip of x/y (~0.8 V)
xm13 xb   x    VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; buffer pmos, small: light, state-independent load on x
xm14 xb   x    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; buffer nmos, small
xm15 yb   y    VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; buffer pmos, as xm13 on y
xm16 yb   y    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; buffer nmos, as xm14
xm17 xs   xb   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second buffer, drives one NAND input
xm18 xs   xb   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; second buffer
xm19 ys   yb   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second buffer
xm20 ys   yb   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; second buffer
* NAND SR latch (active-low set xs, reset ys): Q = nand(xs, qb), qb = nand(ys, Q);
* 1 um devices drive the sequencer input and a wire
xm21 Q    xs   VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-up, 1 um: drives the sequencer input
xm22 Q    qb   VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-up
xm23 Q    xs   s1  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND series nmos
xm24 s1   qb   VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND series nmos
xm25 qb   ys   VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-up
xm26 qb   Q    VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-up
xm27 qb   ys   s2  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND series nmos
xm28 s2   Q    s3  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND3 series nmos
xm29 s3   RSTB VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND3 series nmos (reset), as xm28
xm30 qb   RSTB VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND3 pull-up (reset): qb high, so Q low
* estimated wire loads on the regenerative nodes and the output
cw_x  x   VSS 3f  ; estimated wire load
cw_y  y   VSS 3f  ; estimated wire load
cw_q  Q   VSS 3f  ; estimated wire load
.ends latch
