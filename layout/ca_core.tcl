# ca_core layout

drc off
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout

# Start from empty cells, because load would reopen a .mag left by an earlier run
proc newCell {name} {
    file delete -force $name.mag
    load $name -silent
}

# Placement order of the transistor row
# Each matched pair is split into halves placed A B B A, so that both devices
# share one centroid, and the tail sits between the halves of the input pair.
set rowOrder {
    ota.xmb1 ota.xml1
    ota.xm7/a ota.xm8/a ota.xm8/b ota.xm7/b
    ota.xm5/a ota.xm6/a ota.xm6/b ota.xm5/b
    ota.xm3/a ota.xm4/a ota.xm4/b ota.xm3/b
    ota.xm1c/a ota.xm2c/a ota.xm2c/b ota.xm1c/b
    ota.xm1/a ota.xm2/a ota.xm0 ota.xm2/b ota.xm1/b
    ota.xm9/a ota.xm10/a ota.xm10/b ota.xm9/b
    ota.xml2 ota.xmb2
}
set splitDevices {ota.xm1 ota.xm2 ota.xm1c ota.xm2c ota.xm3 ota.xm4 ota.xm5 ota.xm6 ota.xm7 ota.xm8 ota.xm9 ota.xm10}

# Column pattern of the capacitor array (P columns hold SP units)
set arrayPattern {P N N P P N N P P N N P}
set arrayPitch 5.0

# The unit is drawn at 2.50 um (9.78 fF) so that, with about 0.23 fF from its own top-plate
# metal to its bottom plate, it is 10 fF in the extraction
set unitSide 2.50

# Bottom-plate nets dealt from the array centre outward
set dealP {TP 2 FBP 15 EXB 50 spare 5}
set dealN {TN 2 FBN 15 EXB 50 spare 5}
# Track order keeps FBP and FBN apart and gives each the same neighbour, its own Ct plate
set trackNets {FBP TP EXB VSS TN FBN}

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted last so that no metal painted later replaces them
set cuts {}
proc cut {layer x y half} {
    global cuts
    lappend cuts [list $layer $x $y $half]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc place {cell x y} {
    load ca_core -silent
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Read the subcircuits used by the core
proc readSubcircuit {file name prefix portMap} {
    set devices {}
    set caps {}
    set inside 0
    set handle [open $file]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {[string index $first 0] ne "x"} continue
        set params {}
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key [string map {u ""} $value]
            }
        }
        set nets {}
        foreach net [lrange $words 1 end] {
            if {[string match *=* $net]} break
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend nets [lindex $portMap $index]
            } else {
                lappend nets ${prefix}_$net
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set model [string range $model [string length ${prefix}_] end]
        if {$model eq "cap_cmim"} {
            lappend caps [list $prefix.$first {*}$nets [dict get $params w]]
        } else {
            set nf [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            lappend devices [list $prefix.$first $model [dict get $params w] [dict get $params l] $nf {*}$nets]
        }
    }
    return [list $devices $caps]
}

lassign [readSubcircuit $root/spice/ota.spice ota ota {VDD VSS VIP VIN CAP CAN VCTL VBN VBNC VBP VBPC}] otaDevices otaCaps
lassign [readSubcircuit $root/spice/cmfb.spice cmfb cmfb {VDD VSS CAP CAN VCM VCMFB P1 P2 WAKE VBN VBNC VBP VBPC}] cmfbDevices cmfbCaps

puts "ca_core: read [llength $otaDevices] OTA and [llength $cmfbDevices] CMFB transistors"

# Split the input pair for the common-centroid row
set deviceTable {}
foreach device [concat $otaDevices $cmfbDevices] {
    lassign $device name model w l nf d g s b
    if {[lsearch -exact $splitDevices $name] >= 0} {
        foreach half {a b} {
            dict set deviceTable $name/$half [list $model [expr {$w / 2.0}] $l [expr {$nf / 2}] $d $g $s $b]
        }
    } else {
        dict set deviceTable $name [list $model $w $l $nf $d $g $s $b]
    }
}
foreach name [dict keys $deviceTable] {
    if {[lsearch -exact $rowOrder $name] < 0} { lappend rowOrder $name }
}

# Generate one cell for each device size
proc deviceCell {model wf l nf} {
    set name [string map {. p} "${model}_${wf}_${l}_$nf"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        newCell $name
        box values 0 0 0 0
        sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] \
            [list w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
    }
    return $name
}

proc capCell {side} {
    set name [string map {. p} "cmim_$side"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        newCell $name
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    }
    return $name
}

foreach name $rowOrder {
    lassign [dict get $deviceTable $name] model w l nf
    deviceCell $model [expr {double($w) / $nf}] $l $nf
}
foreach cap [concat $otaCaps $cmfbCaps] { capCell [lindex $cap 3] }
set unitCell [capCell $unitSide]

newCell ca_core

# Pin columns of each net, for the channel
set columns {}
proc column {net x y} {
    global columns
    dict lappend columns $net [list $x $y]
}

proc via12 {x y} { cut via1 $x $y 0.1 }
proc via23 {x y} { cut via2 $x $y 0.1 }

# Place the transistor row and strap its pins
puts "ca_core: placing [llength $rowOrder] transistors"
set x 0.0
set rowTop 0.0
foreach name $rowOrder {
    lassign [dict get $deviceTable $name] model w l nf d g s b
    set wf [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set halfWidth [expr {$nf * $pitch / 2.0 + 0.99}]
    set x [expr {$x + $halfWidth}]
    place [deviceCell $model $wf $l $nf] $x 0

    # source and drain straps on Metal2
    if {$wf < 2.0} {
        set yDrain 0.0
        set ySource 0.0
    } else {
        set yDrain [expr {$wf / 4.0}]
        set ySource [expr {-$wf / 4.0}]
    }
    set drainColumn [expr {$x - $halfWidth - 0.5}]
    set sourceColumn [expr {$x + $halfWidth + 0.5}]
    for {set i 0} {$i <= $nf} {incr i} {
        set contact [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            via12 $contact $yDrain
            set lastDrain $contact
        } else {
            via12 $contact $ySource
            if {$i == 1} { set firstSource $contact }
        }
    }
    rect metal2 [expr {$drainColumn - 0.15}] [expr {$yDrain - 0.15}] [expr {$lastDrain + 0.13}] [expr {$yDrain + 0.15}]
    rect metal2 [expr {$firstSource - 0.13}] [expr {$ySource - 0.15}] [expr {$sourceColumn + 0.15}] [expr {$ySource + 0.15}]
    via23 $drainColumn $yDrain
    via23 $sourceColumn $ySource
    column $d $drainColumn $yDrain
    column $s $sourceColumn $ySource

    # gate pad on the upper gate row
    set yGate [expr {$wf / 2.0 + 0.22}]
    rect metal1 [expr {$x - 0.15}] [expr {$yGate - 0.11}] [expr {$x + 0.15}] [expr {$yGate + 0.11}]
    via12 $x $yGate
    rect metal2 [expr {$x - 0.145}] [expr {$yGate - 0.1}] [expr {$x + 0.145}] [expr {$yGate + 0.8}]
    via23 $x [expr {$yGate + 0.65}]
    column $g $x [expr {$yGate + 0.65}]

    # pad the lower gate row, which alone is below the Metal1 minimum area
    rect metal1 [expr {$x - 0.15}] [expr {-$yGate - 0.11}] [expr {$x + 0.15}] [expr {-$yGate + 0.11}]

    # bulk tap on the upper guard row
    set yGuard [expr {$wf / 2.0 + 0.59}]
    set xBulk [expr {$x + 0.6}]
    rect metal1 [expr {$xBulk - 0.15}] [expr {$yGuard - 0.08}] [expr {$xBulk + 0.15}] [expr {$yGuard + 0.3}]
    via12 $xBulk [expr {$yGuard + 0.12}]
    rect metal2 [expr {$xBulk - 0.145}] [expr {$yGuard + 0.02}] [expr {$xBulk + 0.145}] [expr {$yGuard + 0.65}]
    via23 $xBulk [expr {$yGuard + 0.5}]
    column $b $xBulk [expr {$yGuard + 0.5}]

    set rowTop [expr {max($rowTop, $yGuard + 0.7)}]
    set x [expr {$x + $halfWidth + 2.0}]
}

# Place the OTA and CMFB capacitors beside the row
set x [expr {$x + 2.0}]
foreach cap [concat $otaCaps $cmfbCaps] {
    lassign $cap name top bottom side
    set plate [expr {$side / 2.0 + 0.6}]
    set x [expr {$x + $plate}]
    place [capCell $side] $x 0
    set yTab [expr {$plate + 1.4}]

    # top plate: TopMetal1 tab, TopVia1 and a stack down to Metal3
    set xTop [expr {$x - 1.2}]
    rect metal6 [expr {$xTop - 0.82}] 0 [expr {$xTop + 0.82}] [expr {$yTab + 0.82}]
    square metal5 $xTop $yTab 0.6
    cut via5 $xTop $yTab 0.31
    cut via4 $xTop [expr {$yTab + 0.3}] 0.1
    rect metal4 [expr {$xTop - 0.15}] [expr {$yTab + 0.1}] [expr {$xTop + 0.15}] [expr {$yTab + 0.7}]
    cut via3 $xTop [expr {$yTab + 0.5}] 0.1
    column $top $xTop [expr {$yTab + 0.5}]

    # bottom plate: Metal5 tab and a stack down to Metal3
    set xBottom [expr {$x + $plate - 0.45}]
    rect metal5 [expr {$xBottom - 0.3}] 0 [expr {$xBottom + 0.3}] [expr {$yTab + 0.3}]
    cut via4 $xBottom [expr {$yTab}] 0.1
    rect metal4 [expr {$xBottom - 0.15}] [expr {$yTab - 0.2}] [expr {$xBottom + 0.15}] [expr {$yTab + 0.4}]
    cut via3 $xBottom [expr {$yTab + 0.2}] 0.1
    column $bottom $xBottom [expr {$yTab + 0.2}]

    set rowTop [expr {max($rowTop, $yTab + 1.0)}]
    set x [expr {$x + $plate + 2.0}]
}
set rowRight $x

# Route the channel: one Metal3 column per pin, one Metal4 trunk per net
puts "ca_core: routing [llength [dict keys $columns]] nets in the channel"
set channelBase [expr {$rowTop + 1.5}]
set nets [lsort [dict keys $columns]]
set arrayVssColumn [expr {$rowRight + 3.0}]
set arrayLeft [expr {$rowRight + 10.0}]
dict lappend columns VSS [list $arrayVssColumn none]
set trunkY {}
set index 0
foreach net $nets {
    set y [expr {$channelBase + $index * 0.6}]
    dict set trunkY $net $y
    set xs {}
    foreach point [dict get $columns $net] {
        lassign $point xc yc
        lappend xs $xc
        if {$yc ne "none"} {
            rect metal3 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
        }
        cut via3 $xc $y 0.1
    }
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    incr index
}

# Deal the array units outward from the centre in point-symmetric pairs
set positions {P {} N {}}
for {set i 1} {$i <= 12} {incr i} {
    for {set j 1} {$j <= 12} {incr j} {
        set side [lindex $arrayPattern [expr {$i - 1}]]
        set distance [expr {($i - 6.5) ** 2 + ($j - 6.5) ** 2}]
        set pair [expr {min($i * 100 + $j, (13 - $i) * 100 + (13 - $j))}]
        dict lappend positions $side [list $distance $pair $i $j]
    }
}
set assignment {}
foreach side {P N} deal [list $dealP $dealN] {
    set sorted [lsort -real -index 0 [lsort -integer -index 1 [dict get $positions $side]]]
    set k 0
    foreach {net count} $deal {
        for {set n 0} {$n < $count} {incr n} {
            lassign [lindex $sorted $k] -> -> i j
            dict set assignment $i,$j $net
            incr k
        }
    }
}

# Place the array beside the channel, ring units as dummies
puts "ca_core: placing the 14 x 14 capacitor array"
set arrayBottom -5.0
proc unitX {i} { global arrayLeft arrayPitch; expr {$arrayLeft + $i * $arrayPitch} }
proc unitY {j} { global arrayBottom arrayPitch; expr {$arrayBottom + $j * $arrayPitch} }
proc trackY {j net} {
    global trackNets
    expr {[unitY $j] - 1.25 + [lsearch -exact $trackNets $net] * 0.5}
}
set spineX {}
foreach net $trackNets k {0 1 2 3 4 5} {
    dict set spineX $net [expr {$arrayLeft - 3.0 - $k * 0.6}]
}
set plateHalf [expr {$unitSide / 2.0 + 0.6}]
set trackEnd {}

for {set i 0} {$i <= 13} {incr i} {
    for {set j 0} {$j <= 13} {incr j} {
        set xu [unitX $i]
        set yu [unitY $j]
        if {$i == 0 || $i == 13 || $j == 0 || $j == 13} {
            set net VSS
            place $unitCell $xu $yu
        } else {
            set net [dict get $assignment $i,$j]
            if {$net eq "spare"} {
                # spare sites keep the bottom plate without a MIM, tied to VSS
                set net VSS
                square metal5 $xu $yu $plateHalf
            } else {
                place $unitCell $xu $yu
            }
        }
        cut via4 [expr {$xu - $plateHalf + 0.3}] [trackY $j $net] 0.1
        dict set trackEnd $j,$net [expr {$xu - $plateHalf + 0.6}]
    }
}

# Bottom-plate tracks on Metal4 and spines on Metal3
set spineLeft [tcl::mathfunc::min {*}[dict values $spineX]]
for {set j 0} {$j <= 13} {incr j} {
    foreach net $trackNets {
        set y [trackY $j $net]
        set end [expr {[dict exists $trackEnd $j,$net] ? [dict get $trackEnd $j,$net] : [dict get $spineX $net] + 0.6}]
        rect metal4 [expr {$spineLeft - 0.2}] [expr {$y - 0.12}] $end [expr {$y + 0.12}]
        cut via3 [dict get $spineX $net] $y 0.1
    }
}
foreach net $trackNets {
    set xs [dict get $spineX $net]
    rect metal3 [expr {$xs - 0.15}] [expr {[trackY 0 $net] - 0.15}] [expr {$xs + 0.15}] [expr {[trackY 13 $net] + 0.15}]
    if {$net ne "VSS"} { pin $net metal3 $xs [expr {[trackY 13 $net]}] }
}

# Tie the array's VSS spine to the channel trunk
set vssTrunk [dict get $trunkY VSS]
set xs [dict get $spineX VSS]
set yStrap [expr {[unitY 0] - 2.2}]
rect metal3 [expr {$xs - 0.15}] [expr {$yStrap - 0.15}] [expr {$xs + 0.15}] [trackY 0 VSS]
rect metal3 [expr {$arrayVssColumn - 0.15}] [expr {$yStrap - 0.15}] [expr {$arrayVssColumn + 0.15}] [expr {$vssTrunk + 0.15}]
rect metal4 [expr {$arrayVssColumn - 0.15}] [expr {$yStrap - 0.15}] [expr {$xs + 0.15}] [expr {$yStrap + 0.15}]
cut via3 $xs $yStrap 0.1
cut via3 $arrayVssColumn $yStrap 0.1

# Dummy ring top plates on TopMetal1
set padHalf 0.82
rect metal6 [expr {[unitX 0] - $padHalf}] [expr {[unitY 0] - $padHalf}] [expr {[unitX 13] + $padHalf}] [expr {[unitY 0] + $padHalf}]
rect metal6 [expr {[unitX 0] - $padHalf}] [expr {[unitY 13] - $padHalf}] [expr {[unitX 13] + $padHalf}] [expr {[unitY 13] + $padHalf}]
rect metal6 [expr {[unitX 0] - $padHalf}] [unitY 0] [expr {[unitX 0] + $padHalf}] [unitY 13]
rect metal6 [expr {[unitX 13] - $padHalf}] [unitY 0] [expr {[unitX 13] + $padHalf}] [unitY 13]

# Tie the dummy ring to VSS below the corner unit
set xc [unitX 0]
set yc [expr {[unitY 0] - $plateHalf - 1.4}]
rect metal6 [expr {$xc - $padHalf}] [expr {$yc - $padHalf}] [expr {$xc + $padHalf}] [unitY 0]
square metal5 $xc $yc 0.6
cut via5 $xc $yc 0.31
rect metal5 [expr {$xs - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.6}] [expr {$yc + 0.3}]
cut via4 $xs $yc 0.1
square metal4 $xs $yc 0.2
cut via3 $xs $yc 0.1
rect metal3 [expr {$xs - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.15}] $yStrap

# Top plates: a TopMetal2 strip on each column and a bus over the ring row
# Each unit rises to TopMetal2 through its own TopVia2, because a TopMetal1 strip over the
# bottom plates' margins added 0.37 fF to every unit (5.5 fF to Cf).
foreach side {P N} net {SP SN} yBus [list [unitY 13] [unitY 0]] yEnd [list [unitY 1] [unitY 12]] {
    for {set i 1} {$i <= 12} {incr i} {
        if {[lindex $arrayPattern [expr {$i - 1}]] ne $side} continue
        set xu [unitX $i]
        rect metal7 [expr {$xu - 1.0}] [expr {min($yEnd, $yBus) - 1.0}] [expr {$xu + 1.0}] [expr {max($yEnd, $yBus) + 1.0}]
        for {set j 1} {$j <= 12} {incr j} {
            if {[dict get $assignment $i,$j] ne "spare"} { cut via6 $xu [unitY $j] 0.95 }
        }
    }
    rect metal7 [expr {[unitX 1] - 1.0}] [expr {$yBus - 1.0}] [expr {[unitX 12] + 1.0}] [expr {$yBus + 1.0}]
    pin $net metal7 [unitX 1] $yBus
}

# Label the ports on the channel trunks
foreach net {VDD VSS VCM VIP VIN CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL} {
    set points [dict get $columns $net]
    pin $net metal4 [lindex $points 0 0] [dict get $trunkY $net]
}

# Paint the cuts
foreach item $cuts {
    lassign $item layer xc yc half
    square $layer $xc $yc $half
}

# Write the layout
puts "ca_core: writing [pwd]/ca_core.gds"
writeall force
gds write ca_core.gds
quit -noprompt
