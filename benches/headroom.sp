* headroom: OTA output branches at the swing limits

.param vtop=0.72 vbot=0.36 swap=0

* supply and bias
vsup vs 0 {vdd}
rsup vs vdd 2
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vbp vbpc bias
vcm0 vcm0 0 0.54
rcm vcm0 vcm 100

* amplifier under test, its inputs about VCM
xdut vdd 0 vip vin vop von vcmfb vbn vbnc vbp vbpc ota
bip vip 0 v=v(vcm) + 0.5*v(vdiff)
bin vin 0 v=v(vcm) - 0.5*v(vdiff)

* outputs held at the swing limits through 10 kohm
vhp hp 0 {swap > 0.5 ? vbot : vtop}
vhn hn 0 {swap > 0.5 ? vtop : vbot}
rhp hp vop 10k
rhn hn von 10k

* Two DC servos null the holding currents, so that the branches carry the currents of a settled
* sample: the sink gate VCMFB takes the common-mode current and the input difference the
* differential one. VCMFB is clamped to the supplies, as the CMFB's own output is.
bcm vcmfb 0 v=max(0, min(v(vdd), v(vbn) + 100*((v(vop) + v(von))/2 - (v(hp) + v(hn))/2)))
bdm vdiff 0 v=10*((v(hp) - v(hn)) - (v(vop) - v(von)))

.nodeset v(vop)=0.72 v(von)=0.36 v(vcmfb)=0.3 v(vdiff)=0

.control
let margin = 1e3
let found = 0
let wanted = 0
let settled = 0
let worstvop = 0
let worstvon = 0

foreach sw 0 1
  * solve with the outputs one way round, then the other
  alterparam swap = $sw
  reset
  destroy all
  op

  * check that the servos nulled the holding currents
  let iop = i(vhp)*1e6
  let ion = i(vhn)*1e6
  let vo1 = v(vop)
  let vo2 = v(von)
  let x1 = v(xdut.x1)
  let x2 = v(xdut.x2)
  let vbpc = v(vbpc)
  let vcmfb = v(vcmfb)
  echo "headroom: swap $sw, VOP $&vo1 V, VON $&vo2 V, holding $&iop and $&ion uA"
  echo "headroom: x1 $&x1 V, x2 $&x2 V, VBPC $&vbpc V, VCMFB $&vcmfb V"
  if ( abs(iop) < 0.2 & abs(ion) < 0.2 )
    let settled = settled + 1
  end

  * read every device, a failed read leaving its zeros in place
  let k = 0
  foreach dev xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10
    let k = k + 1
    if ( k <= 4 )
      set model = nsg13_lv_pmos
    else
      set model = nsg13_lv_nmos
    end
    let vds = 0
    let vdsat = 0
    let ids = 0
    let vds = @n.xdut.{$dev}.{$model}[vds]
    let vdsat = @n.xdut.{$dev}.{$model}[vdss]
    let ids = @n.xdut.{$dev}.{$model}[ids]*1e6
    let room = (vds - vdsat)*1e3
    echo "headroom: $dev Vds $&vds V, Vdsat $&vdsat V, Id $&ids uA, margin $&room mV"
    let wanted = wanted + 1
    if ( vdsat > 0 & ids > 1 )
      let found = found + 1
      if ( room < margin )
        let margin = room
        set worst = $dev
        let worstvop = vo1
        let worstvon = vo2
      end
    end
  end
end

* print the figure only when both solutions settled and every device was read
if ( settled = 2 & found = wanted )
  echo "headroom: least margin at $worst, VOP $&worstvop V, VON $&worstvon V"
  echo "margin_mv = $&margin"
else
  echo "headroom: $&settled of 2 solutions settled, $&found of $&wanted devices read"
end

* report this run's CPU time for the CI summary (scripts/cpu_report.py)
echo "cpu ticks (user system):"
shell cut -d " " -f 14-15 /proc/$$/stat
quit
.endc
.end
