# Routing check on the final layout
read_db $::env(FLOW_ODB)

# Find a member's island in the caller's union-find array
proc island_of {parents_name member} {
  upvar 1 $parents_name parents
  while {$parents($member) != $member} {
    set parents($member) $parents($parents($member))
    set member $parents($member)
  }
  return $member
}

# Join two members' islands
proc join_islands {parents_name a b} {
  upvar 1 $parents_name parents
  set a [island_of parents $a]
  set b [island_of parents $b]
  if {$a != $b} { set parents($a) $b }
}

# Test two boxes, {layer x0 y0 x1 y1 ...}, for touching on one layer
proc touching {a b} {
  lassign $a layer_a x0 y0 x1 y1
  lassign $b layer_b u0 v0 u1 v1
  expr {$layer_a eq $layer_b && $x0 <= $u1 && $u0 <= $x1 && $y0 <= $v1 && $v0 <= $y1}
}

# List a net's wire as {layer x0 y0 x1 y1 piece}, each via's boxes sharing one piece
proc wire_boxes {wire} {
  set boxes {}
  set piece 0
  set paths [odb::dbWirePathItr]
  $paths begin $wire
  set path [odb::dbWirePath]
  set step [odb::dbWirePathShape]
  while {[$paths getNextPath $path]} {
    while {[$paths getNextShape $step]} {
      set shape [$step cget -shape]
      incr piece
      if {[$shape isVia]} {
        set via [$shape getTechVia]
        if {$via eq "NULL"} { set via [$shape getVia] }
        lassign [$shape getViaXY] x y
        foreach box [$via getBoxes] {
          lappend boxes [list [[$box getTechLayer] getName] [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}] \
                           [expr {[$box xMax] + $x}] [expr {[$box yMax] + $y}] $piece]
        }
      } else {
        lappend boxes [list [[$shape getTechLayer] getName] [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax] $piece]
      }
    }
  }
  return $boxes
}

# List each pin of a net as {name {{layer x0 y0 x1 y1} ...}}
proc net_pins {net} {
  set pins {}
  foreach iterm [$net getITerms] {
    set shapes {}
    foreach geometry [$iterm getGeometries] {
      lassign $geometry layer rect
      lappend shapes [list [$layer getName] [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }
    lappend pins [list "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]" $shapes]
  }
  foreach bterm [$net getBTerms] {
    set shapes {}
    foreach bpin [$bterm getBPins] {
      foreach box [$bpin getBoxes] {
        lappend shapes [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
    lappend pins [list [$bterm getName] $shapes]
  }
  return $pins
}

# Name the pins outside the island that joins the most pins (every pin when none joins two)
proc unjoined_pins {boxes pins} {
  set count [llength $boxes]
  for {set k 0} {$k < $count + [llength $pins]} {incr k} { set parents($k) $k }

  # join the boxes of one via, then boxes that touch on one layer
  for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      set a [lindex $boxes $i]
      set b [lindex $boxes $j]
      if {[lindex $a 5] == [lindex $b 5] || [touching $a $b]} { join_islands parents $i $j }
    }
  }

  # join each pin to every box that touches one of its shapes
  set k $count
  foreach pin $pins {
    foreach shape [lindex $pin 1] {
      for {set i 0} {$i < $count} {incr i} {
        if {[touching $shape [lindex $boxes $i]]} { join_islands parents $k $i }
      }
    }
    incr k
  }

  # find the island with the most pins
  set main ""
  set most 1
  for {set k 0} {$k < [llength $pins]} {incr k} {
    set island [island_of parents [expr {$count + $k}]]
    dict incr members $island
    if {[dict get $members $island] > $most} {
      set most [dict get $members $island]
      set main $island
    }
  }
  set off {}
  for {set k 0} {$k < [llength $pins]} {incr k} {
    if {[island_of parents [expr {$count + $k}]] ne $main} { lappend off [lindex $pins $k 0] }
  }
  return $off
}

# Count signal nets with two or more pins that the wire does not join into one island
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [net_pins $net]
  if {[llength $pins] < 2} continue
  set wire [$net getWire]
  set boxes [expr {$wire eq "NULL" ? {} : [wire_boxes $wire]}]
  set off [unjoined_pins $boxes $pins]
  if {$off ne ""} {
    puts "unrouted: [$net getName] (pins off its wire: [join $off {, }])"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# Antenna rules on the routed nets
check_antennas -verbose
