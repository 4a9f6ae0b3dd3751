# ca_core layout

drc off
set root [file normalize [file join [file dirname [info script]] ..]]

# Build in build/layout, or in the folder that CA_CORE_DIR names for a trial
set buildDir $root/build/layout
if {[info exists ::env(CA_CORE_DIR)]} { set buildDir [file normalize $::env(CA_CORE_DIR)] }
file mkdir $buildDir
cd $buildDir

# Start from empty cells, because load would reopen a .mag left by an earlier run
proc newCell {name} {
    file delete -force $name.mag
    load $name -silent
}

# Placement order of the row, left to right
# The CMFB and its capacitors sit at the far end, so that its clocks stay away from the
# input pair, which is placed last, against the capacitor array. Each matched pair is split
# into halves placed A B B A, and the tail sits between the halves of the input pair.
set rowOrder {
    cmfb.xcap cmfb.xcan cmfb.xcbp cmfb.xcbn
    cmfb.xi1p cmfb.xi1n cmfb.xi2p cmfb.xi2n cmfb.xg1a cmfb.xg1b cmfb.xg1c cmfb.xg1d cmfb.xi3p cmfb.xi3n
    cmfb.xs1n cmfb.xs1p cmfb.xs2n cmfb.xs2p cmfb.xs3n cmfb.xs3p cmfb.xs4n cmfb.xs4p cmfb.xs5n cmfb.xs5p
    cmfb.xs6n cmfb.xs6p cmfb.xs7n cmfb.xs7p cmfb.xs8n cmfb.xs8p cmfb.xs9n cmfb.xs9p
    cmfb.xs10n cmfb.xs10p cmfb.xs11n cmfb.xs11p cmfb.xs12n cmfb.xs12p
    ota.xcg1 ota.xcg2
    ota.xmb1 ota.xml1 ota.xml2 ota.xmb2
    ota.xm9/a ota.xm10/a ota.xm10/b ota.xm9/b
    ota.xm7/a ota.xm8/a ota.xm8/b ota.xm7/b
    ota.xm5/a ota.xm6/a ota.xm6/b ota.xm5/b
    ota.xm3/a ota.xm4/a ota.xm4/b ota.xm3/b
    ota.xm1c/a ota.xm2c/a ota.xm2c/b ota.xm1c/b
    ota.xm1/a ota.xm2/a ota.xm0 ota.xm2/b ota.xm1/b
}
set splitDevices {ota.xm1 ota.xm2 ota.xm1c ota.xm2c ota.xm3 ota.xm4 ota.xm5 ota.xm6 ota.xm7 ota.xm8 ota.xm9 ota.xm10}

# Channel tracks from the row upward, grouped by function
# VSS shields part the clocks from the bias lines, the OTA's inner nodes from the outputs, and
# the outputs from the sense pair. Each sense node runs on one track with the OTA gate that the
# level above joins to it, and five shields part the two so that their via stacks fit.
set trackOrder {
    P1 P2 WAKE cmfb_p1b cmfb_p2b cmfb_nwp2 cmfb_wp2 cmfb_gm
    cmfb_ap cmfb_an cmfb_bt cmfb_cp cmfb_cn cmfb_dt
    VSS
    VCM VCMFB VBN VBNC VBP VBPC VCTL
    VDD
    ota_g1 ota_g2 ota_x1 ota_x2 ota_f1 ota_f2 ota_c1 ota_c2 ota_ts
    VSS
    CAP CAN
    VSS
    SN
    VSS VSS VSS VSS VSS
    SP
    VSS
}
set senseGate {SP VIP SN VIN}

# Capacitor array
# Columns of P (SP) and N (SN) units: the centroid of either side is the array's centre, and a
# half turn of the array maps every P column onto an N column.
set arrayPattern {P N P N N N P P P N P N}
set arrayPitch 5.0

# The unit is drawn at 2.50 um (9.78 fF) so that, with about 0.23 fF from its own top-plate
# metal to its bottom plate, it is 10 fF in the extraction
set unitSide 2.50

# Bottom-plate nets of the P side, dealt from the array centre outward
# The N side is the P side turned by half a turn, so that every unit of one side has its image
# on the other.
set dealP {TP 2 FBP 15 EXB 50 dummy 5}
set partner {TP TN TN TP FBP FBN FBN FBP EXB EXB dummy dummy}

# Bottom-plate tracks under each row, bottom to top
# The order is the same read from either end with P and N exchanged, and a track runs the whole
# row wherever it or its partner has a unit, so that the half turn maps all metal of one side
# onto the other's.
set trackNets {FBP VSS TP EXB TN VSS FBN}
set trackPitch 0.5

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

# Split the matched pairs for the common-centroid row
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
set capTable {}
foreach cap [concat $otaCaps $cmfbCaps] {
    dict set capTable [lindex $cap 0] [lrange $cap 1 end]
}

# Stop if the row leaves a device out, because LVS would only say that one is missing
foreach name [concat [dict keys $deviceTable] [dict keys $capTable]] {
    if {[lsearch -exact $rowOrder $name] < 0} { error "ca_core: $name has no place in the row" }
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
    if {[dict exists $capTable $name]} {
        capCell [lindex [dict get $capTable $name] 2]
    } else {
        lassign [dict get $deviceTable $name] model w l nf
        deviceCell $model [expr {double($w) / $nf}] $l $nf
    }
}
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

# Place the row and strap its pins
puts "ca_core: placing [llength $rowOrder] devices in the row"
set x 0.0
set rowTop 0.0
set lastKind cap
foreach name $rowOrder {
    set kind [expr {[dict exists $capTable $name] ? "cap" : "mos"}]
    if {$kind ne $lastKind} { set x [expr {$x + 2.0}] }
    set lastKind $kind

    if {$kind eq "cap"} {
        lassign [dict get $capTable $name] top bottom side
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
        continue
    }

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
set rowRight $x

# Lay out the channel: one Metal4 track per net, the VSS shields and the sense pair
puts "ca_core: routing [llength [dict keys $columns]] nets on [llength $trackOrder] tracks"
set channelBase [expr {$rowTop + 1.5}]
set channelPitch 0.6
set strapX [expr {$rowRight + 1.5}]
set routeX [expr {$rowRight + 8.0}]
set shieldRight [expr {$routeX + 4.5}]
set arrayLeft [expr {$routeX + 13.0}]

foreach net [dict keys $columns] {
    if {[lsearch -exact $trackOrder $net] < 0 && [lsearch -exact $senseGate $net] < 0} {
        error "ca_core: net $net has no channel track"
    }
}

proc columnSpan {nets} {
    global columns
    set xs {}
    foreach net $nets {
        foreach point [dict get $columns $net] { lappend xs [lindex $point 0] }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc trunk {x1 x2 y} {
    rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riseTo {net y} {
    global columns
    foreach point [dict get $columns $net] {
        lassign $point xc yc
        rect metal3 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
        cut via3 $xc $y 0.1
    }
}

# set the track heights and the spans of the signal tracks
set trackY {}
set spans {}
lassign [columnSpan {VIP VIN}] gateLeft gateRight
set senseLeft [expr {$gateLeft - 0.2}]
set senseJoin [expr {$gateRight + 0.6}]
foreach net $trackOrder index [lsearch -all $trackOrder *] {
    set y [expr {$channelBase + $index * $channelPitch}]
    lappend trackY $y
    if {$net in {SP SN}} {
        lappend spans [list $senseLeft $routeX]
    } elseif {$net eq "VSS"} {
        lappend spans {}
    } else {
        lappend spans [columnSpan $net]
    }
}
set mainVss [lsearch -exact $trackOrder VSS]
set senseShields [expr {[lsearch -exact $trackOrder SN] - 1}]

# draw the signal tracks, each sense track with the OTA gate up to the join and the sense node after it
foreach net $trackOrder y $trackY span $spans {
    if {$net eq "VSS"} continue
    lassign $span x1 x2
    if {$net in {SP SN}} {
        set gate [dict get $senseGate $net]
        trunk $senseLeft $senseJoin $y
        riseTo $gate $y
        trunk [expr {$senseJoin + 0.6}] [expr {$routeX + 0.2}] $y
        dict set trunkY $gate $y
    } else {
        trunk [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y
        riseTo $net $y
    }
    dict set trunkY $net $y
}

# Draw the VSS shields over both neighbours, each ending on a strap past the row
# The sense shields run on to the route to the array, and the first VSS track takes the pins.
set vssYs {}
for {set index 0} {$index < [llength $trackOrder]} {incr index} {
    if {[lindex $trackOrder $index] ne "VSS"} continue
    set y [lindex $trackY $index]
    lappend vssYs $y
    set xs [list $strapX]
    foreach step {-1 1} {
        set other [expr {$index + $step}]
        while {$other >= 0 && $other < [llength $trackOrder] && [lindex $trackOrder $other] eq "VSS"} {
            incr other $step
        }
        if {$other >= 0 && $other < [llength $trackOrder]} {
            lappend xs {*}[lindex $spans $other]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$index >= $senseShields} { set x2 $shieldRight }
    if {$index == $mainVss} {
        lassign [columnSpan VSS] pinLeft
        set x1 [expr {min($x1, $pinLeft - 0.2)}]
        riseTo VSS $y
        dict set trunkY VSS $y
        set mainVssLeft $x1
    } else {
        set x2 [expr {max($x2, $strapX + 0.2)}]
        trunk $x1 $x2 $y
    }
    cut via3 $strapX $y 0.1
}
rect metal3 [expr {$strapX - 0.15}] [expr {[lindex $vssYs 0] - 0.15}] [expr {$strapX + 0.15}] [expr {[lindex $vssYs end] + 0.15}]
set ySP [dict get $trunkY SP]
set ySN [dict get $trunkY SN]
set yMid [expr {($ySP + $ySN) / 2.0}]
set yMidShield [lindex $trackY [expr {([lsearch -exact $trackOrder SP] + [lsearch -exact $trackOrder SN]) / 2}]]
if {abs($yMidShield - $yMid) > 1e-6} { error "ca_core: no shield midway between SP and SN" }

# Deal the P units and turn them by half a turn for the N side
# Each unit takes the free P site nearest the centre, weighed against how far it moves its
# net's centroid off the centre. The Cf units of the two sides then share their centroid within
# 0.5 um, and the Ccc units within 1.2 um.
set free {}
for {set i 1} {$i <= 12} {incr i} {
    if {[lindex $arrayPattern [expr {$i - 1}]] ne "P"} continue
    for {set j 1} {$j <= 12} {incr j} { lappend free [list $i $j] }
}
set assignment {}
foreach {net count} $dealP {
    set sumX 0.0
    set sumY 0.0
    for {set n 1} {$n <= $count} {incr n} {
        set bestScore 1e9
        foreach site $free {
            lassign $site i j
            set offsetX [expr {$sumX + $i - $n * 6.5}]
            set offsetY [expr {$sumY + $j - $n * 6.5}]
            set score [expr {($i - 6.5) ** 2 + ($j - 6.5) ** 2 + $offsetX ** 2 + $offsetY ** 2 + 0.001 * ($i * 100 + $j)}]
            if {$score < $bestScore} {
                set bestScore $score
                set best $site
            }
        }
        lassign $best i j
        set sumX [expr {$sumX + $i}]
        set sumY [expr {$sumY + $j}]
        set free [lsearch -all -inline -not -exact $free $best]
        dict set assignment $i,$j $net
        dict set assignment [expr {13 - $i}],[expr {13 - $j}] [dict get $partner $net]
    }
}
if {[dict size $assignment] != 144} { error "ca_core: the deal fills [dict size $assignment] of 144 sites" }

# Centre the array on the sense pair, so that both routes to it have the same length
puts "ca_core: placing the 14 x 14 capacitor array"
set arrayBottom [expr {$yMid - 6.5 * $arrayPitch}]
proc unitX {i} { global arrayLeft arrayPitch; expr {$arrayLeft + $i * $arrayPitch} }
proc unitY {j} { global arrayBottom arrayPitch; expr {$arrayBottom + $j * $arrayPitch} }
proc trackY {j k} {
    global trackPitch
    expr {[unitY $j] + ($k - 3) * $trackPitch}
}
set spineX {}
foreach net {FBP TP EXB TN FBN VSS} k {0 1 2 3 4 5} {
    dict set spineX $net [expr {$arrayLeft - 3.0 - $k * 0.8}]
}
set plateHalf [expr {$unitSide / 2.0 + 0.6}]
set trackRight [expr {[unitX 13] + 1.25}]

# Place the units, with both plates of the ring and of the dealt dummies on VSS
set dummies {}
for {set i 0} {$i <= 13} {incr i} {
    for {set j 0} {$j <= 13} {incr j} {
        set xu [unitX $i]
        set yu [unitY $j]
        if {$i == 0 || $i == 13 || $j == 0 || $j == 13} {
            set net VSS
        } else {
            set net [dict get $assignment $i,$j]
            if {$net eq "dummy"} {
                set net VSS
                lappend dummies [list $i $j]
            }
        }
        place $unitCell $xu $yu
        cut via4 [expr {$xu - $plateHalf + 0.3}] [trackY $j [lsearch -exact $trackNets $net]] 0.1
    }
}

# List the rows that each bottom-plate net needs, the same for both nets of a pair
set trackRows [dict create VSS {0 1 2 3 4 5 6 7 8 9 10 11 12 13}]
dict for {site net} $assignment {
    lassign [split $site ,] i j
    if {$net eq "dummy"} continue
    foreach row [list $j [expr {13 - $j}]] {
        foreach name [list $net [dict get $partner $net]] {
            if {![dict exists $trackRows $name] || [lsearch -exact [dict get $trackRows $name] $row] < 0} {
                dict lappend trackRows $name $row
            }
        }
    }
}

# Draw the bottom-plate tracks on Metal4, each from its own spine to the far ring column
for {set j 0} {$j <= 13} {incr j} {
    foreach net $trackNets k {0 1 2 3 4 5 6} {
        if {[lsearch -exact [dict get $trackRows $net] $j] < 0} continue
        set xs [dict get $spineX $net]
        set y [trackY $j $k]
        rect metal4 [expr {$xs - 0.2}] [expr {$y - 0.12}] $trackRight [expr {$y + 0.12}]
        cut via3 $xs $y 0.1
    }
}

# Draw the spines on Metal3, and VSS on down to the ring's tie
set yTie [expr {[unitY 0] - $plateHalf - 1.4}]
foreach net {FBP TP EXB TN FBN} {
    set xs [dict get $spineX $net]
    set k [lsearch -exact $trackNets $net]
    set rows [lsort -integer [dict get $trackRows $net]]
    rect metal3 [expr {$xs - 0.15}] [expr {[trackY [lindex $rows 0] $k] - 0.15}] [expr {$xs + 0.15}] [expr {[trackY [lindex $rows end] $k] + 0.15}]
    pin $net metal3 $xs [trackY [lindex $rows end] $k]
}
set xs [dict get $spineX VSS]
rect metal3 [expr {$xs - 0.15}] [expr {$yTie - 0.15}] [expr {$xs + 0.15}] [expr {[trackY 13 5] + 0.15}]

# Tie the first channel VSS track to the VSS spine
set y [dict get $trunkY VSS]
trunk $mainVssLeft [expr {$xs + 0.2}] $y
cut via3 $xs $y 0.1

# Dummy ring top plates on TopMetal1
set padHalf 0.82
rect metal6 [expr {[unitX 0] - $padHalf}] [expr {[unitY 0] - $padHalf}] [expr {[unitX 13] + $padHalf}] [expr {[unitY 0] + $padHalf}]
rect metal6 [expr {[unitX 0] - $padHalf}] [expr {[unitY 13] - $padHalf}] [expr {[unitX 13] + $padHalf}] [expr {[unitY 13] + $padHalf}]
rect metal6 [expr {[unitX 0] - $padHalf}] [unitY 0] [expr {[unitX 0] + $padHalf}] [unitY 13]
rect metal6 [expr {[unitX 13] - $padHalf}] [unitY 0] [expr {[unitX 13] + $padHalf}] [unitY 13]

# Join each inner dummy's top plate to the nearer ring row
foreach site $dummies {
    lassign $site i j
    set ring [expr {$j <= 6 ? 0 : 13}]
    rect metal6 [expr {[unitX $i] - $padHalf}] [expr {min([unitY $j], [unitY $ring])}] [expr {[unitX $i] + $padHalf}] [expr {max([unitY $j], [unitY $ring])}]
}

# Tie the dummy ring to VSS below the corner unit
set xc [unitX 0]
rect metal6 [expr {$xc - $padHalf}] [expr {$yTie - $padHalf}] [expr {$xc + $padHalf}] [unitY 0]
square metal5 $xc $yTie 0.6
cut via5 $xc $yTie 0.31
rect metal5 [expr {$xs - 0.3}] [expr {$yTie - 0.3}] [expr {$xc + 0.6}] [expr {$yTie + 0.3}]
cut via4 $xs $yTie 0.1
square metal4 $xs $yTie 0.2
cut via3 $xs $yTie 0.1

# Top plates: a TopMetal2 strip on each column and a bus over the ring row
# Each unit rises to TopMetal2 through its own TopVia2, because a TopMetal1 strip over the
# bottom plates' margins added 0.37 fF to every unit (5.5 fF to Cf). Both buses run on over
# the ring corner to the route at routeX.
foreach side {P N} yBus [list [unitY 13] [unitY 0]] yEnd [list [unitY 1] [unitY 12]] {
    for {set i 1} {$i <= 12} {incr i} {
        if {[lindex $arrayPattern [expr {$i - 1}]] ne $side} continue
        set xu [unitX $i]
        rect metal7 [expr {$xu - 1.0}] [expr {min($yEnd, $yBus) - 1.0}] [expr {$xu + 1.0}] [expr {max($yEnd, $yBus) + 1.0}]
        for {set j 1} {$j <= 12} {incr j} {
            if {[dict get $assignment $i,$j] ne "dummy"} { cut via6 $xu [unitY $j] 0.95 }
        }
    }
    rect metal7 [expr {$routeX - 1.0}] [expr {$yBus - 1.0}] [expr {[unitX 12] + 1.0}] [expr {$yBus + 1.0}]
}

# Bring SP and SN down from their buses on TopMetal2 and stack them onto their tracks
# The routes are mirror images about the array's centre line, so both have the same length.
foreach net {SP SN} sign {1 -1} yBus [list [unitY 13] [unitY 0]] {
    set y [dict get $trunkY $net]
    set yStack [expr {$y + $sign * 0.5}]
    cut via4 $routeX $y 0.1
    rect metal5 [expr {$routeX - 0.6}] [expr {min($y - $sign * 0.3, $y + $sign * 0.9)}] [expr {$routeX + 0.6}] [expr {max($y - $sign * 0.3, $y + $sign * 0.9)}]
    cut via5 $routeX $yStack 0.31
    square metal6 $routeX $yStack 1.0
    cut via6 $routeX $yStack 0.95
    rect metal7 [expr {$routeX - 1.0}] [expr {min($yStack - $sign, $yBus)}] [expr {$routeX + 1.0}] [expr {max($yStack - $sign, $yBus)}]
}

# Shield both routes on TopMetal2 with VSS frames on either side
# The outer frame ties to the ring's corners, the inner one to the ring's column and to the
# midway shield of the channel.
set outerLeft [expr {$routeX - 4.0}]
set innerRight [expr {$routeX + 4.0}]
set ringX [unitX 0]
set outerTop [expr {[unitY 13] + 6.0}]
set outerBottom [expr {[unitY 0] - 6.0}]
set innerTop [expr {[unitY 13] - 4.0}]
set innerBottom [expr {[unitY 0] + 4.0}]
rect metal7 [expr {$outerLeft - 1.0}] [expr {$outerBottom - 1.0}] [expr {$outerLeft + 1.0}] [expr {$outerTop + 1.0}]
foreach y [list $outerTop $outerBottom] {
    rect metal7 [expr {$outerLeft - 1.0}] [expr {$y - 1.0}] [expr {$ringX + 1.0}] [expr {$y + 1.0}]
}
rect metal7 [expr {$innerRight - 1.0}] [expr {$innerBottom - 1.0}] [expr {$innerRight + 1.0}] [expr {$innerTop + 1.0}]
foreach y [list $innerTop $innerBottom] {
    rect metal7 [expr {$innerRight - 1.0}] [expr {$y - 1.0}] [expr {$ringX + 1.0}] [expr {$y + 1.0}]
}

# tie the frames down to the ring's TopMetal1
rect metal6 [expr {$ringX - 1.0}] [unitY 13] [expr {$ringX + 1.0}] [expr {$outerTop + 1.0}]
rect metal6 [expr {$ringX - 1.0}] [expr {$outerBottom - 1.0}] [expr {$ringX + 1.0}] [unitY 0]
foreach y [list $outerTop $outerBottom $innerTop $innerBottom] {
    square metal6 $ringX $y 1.0
    cut via6 $ringX $y 0.95
}

# tie the inner frame to the midway channel shield
cut via4 $innerRight $yMid 0.1
rect metal5 [expr {$innerRight - 0.6}] [expr {$yMid - 0.3}] [expr {$innerRight + 0.6}] [expr {$yMid + 0.9}]
cut via5 $innerRight [expr {$yMid + 0.5}] 0.31
square metal6 $innerRight [expr {$yMid + 0.5}] 1.0
cut via6 $innerRight [expr {$yMid + 0.5}] 0.95

# Label the ports
foreach net {VDD VSS VCM CAP CAN P1 P2 WAKE VBN VBNC VBP VBPC VCMFB VCTL} {
    set points [dict get $columns $net]
    pin $net metal4 [lindex $points 0 0] [dict get $trunkY $net]
}
foreach sense {SP SN} {
    set gate [dict get $senseGate $sense]
    pin $gate metal4 [expr {$senseJoin - 0.1}] [dict get $trunkY $gate]
    pin $sense metal4 [expr {$senseJoin + 0.7}] [dict get $trunkY $sense]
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
