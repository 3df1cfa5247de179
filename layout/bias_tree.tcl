# bias_tree layout

set gds build/gds/bias_tree.gds
if {[info exists env(BIAS_TREE_GDS)]} {set gds $env(BIAS_TREE_GDS)}

# unit sizes in um
set input_w 2
set input_l 20
set threshold_w 2
set threshold_l 20
set master_w 1
set master_l 2
set cascode_w 1
set cascode_l 1
set stack_w 2
set stack_l 2
set kick_w 0.42
set kick_l 1
set switch_w 0.42
set switch_l 0.15
set inverter_w 0.84
set inverter_l 0.15

# transistor groups: model, drain, gate, source, width, length, units
set devices [subst {
    MNI   nfet_01v8 N0          NG          VSS         $input_w     $input_l     8
    MNM0  nfet_01v8 N1          NG          VSS         $input_w     $input_l     1
    MNM1  nfet_01v8 N3          NG          VSS         $input_w     $input_l     1
    MNC   nfet_01v8 N2          NG          VSS         $input_w     $input_l     2
    MNIC  nfet_01v8 NG          IREF        N0          $cascode_w   $cascode_l   8
    MNMC0 nfet_01v8 PC          IREF        N1          $cascode_w   $cascode_l   1
    MNMC1 nfet_01v8 PCT         IREF        N3          $cascode_w   $cascode_l   1
    MNCC  nfet_01v8 ICMP        IREF        N2          $cascode_w   $cascode_l   2
    MPR   pfet_01v8 P5          PBT         VDD         $threshold_w $threshold_l 2
    MPD   pfet_01v8 P1          PBT         VDD         $threshold_w $threshold_l 2
    MPT   pfet_01v8 P2          PBT         VDD         $threshold_w $threshold_l 2
    MPRC  pfet_01v8 PBT         PCT         P5          $cascode_w   $cascode_l   2
    MPDC  pfet_01v8 IDET        PCT         P1          $cascode_w   $cascode_l   2
    MPTC  pfet_01v8 ITH         PCT         P2          $cascode_w   $cascode_l   2
    MPM   pfet_01v8 P0          PB          VDD         $master_w    $master_l    2
    MPS   pfet_01v8 P3          PB          VDD         $master_w    $master_l    2
    MPA   pfet_01v8 P4          PB          VDD         $master_w    $master_l    7
    MPK0  pfet_01v8 KICK        PB          VDD         $master_w    $master_l    1
    MPMC  pfet_01v8 PB          PC          P0          $cascode_w   $cascode_l   2
    MPSC  pfet_01v8 ISQ         PC          P3          $cascode_w   $cascode_l   2
    MPAC  pfet_01v8 NA          PC          P4          $cascode_w   $cascode_l   7
    MAC   nfet_01v8 NBIAS_ARRAY NA          A1          $stack_w     $stack_l     1
    MA0   nfet_01v8 A1          NBIAS_ARRAY A2          $stack_w     $stack_l     1
    MA1   nfet_01v8 A2          NBIAS_ARRAY VSS         $stack_w     $stack_l     1
    MKS0  nfet_01v8 KICK        NBIAS_ARRAY K1          $stack_w     $stack_l     1
    MKS1  nfet_01v8 K1          NBIAS_ARRAY K2          $stack_w     $stack_l     1
    MKS2  nfet_01v8 K2          NBIAS_ARRAY K3          $stack_w     $stack_l     1
    MKS3  nfet_01v8 K3          NBIAS_ARRAY VSS         $stack_w     $stack_l     1
    MKF   nfet_01v8 VDD         KICK        NBIAS_ARRAY $kick_w      $kick_l      1
    MIN   nfet_01v8 ENB         EN          VSS         $switch_w    $switch_l    1
    MEN0  nfet_01v8 IREF        ENB         VSS         $switch_w    $switch_l    1
    MEN2  nfet_01v8 NBIAS_ARRAY ENB         VSS         $switch_w    $switch_l    1
    MEN3  nfet_01v8 KICK        ENB         VSS         $switch_w    $switch_l    1
    MEN5  nfet_01v8 IDET        ENB         VSS         $switch_w    $switch_l    1
    MEN7  nfet_01v8 ISQ         ENB         VSS         $switch_w    $switch_l    1
    MIP   pfet_01v8 ENB         EN          VDD         $inverter_w  $inverter_l  1
    MEN1  pfet_01v8 PB          EN          VDD         $switch_w    $switch_l    1
    MEN4  pfet_01v8 ICMP        EN          VDD         $switch_w    $switch_l    1
    MEN6  pfet_01v8 PBT         EN          VDD         $switch_w    $switch_l    1
}]

# resistors: ends, total length in um and straight segments
# Every segment adds its contact heads to the resistance, so the segments
# are kept few and long. Each count is even, which puts both ends on top.
set resistor_w 0.35
set resistors {
    RN  IREF        NG  75  2
    RA  NBIAS_ARRAY NA  200 4
    RP  PC          PB  600 8
    RPT PCT         PBT 600 8
}

# MIM on NBIAS_ARRAY, width and length in um
set cap_w 70
set cap_l 70

# paint in microns
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# read a loaded cell's extent in um
proc extent {} {
    select top cell
    lmap value [box values] {expr {$value * 0.005}}
}

# make one unit cell for every transistor size
# A generated unit is centred on its gate, with the source and drain strips
# 0.145 um out from the gate edges.
foreach {name model drain gate source width length units} $devices {
    set kind $model/$width/$length
    set slot($name) [list $kind $drain $gate $source]
    set count($name) $units
    if {[info exists cell($kind)]} continue
    set cell($kind) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $length nf 1 guard 0 topc 1 botc 0]
    load $cell($kind)
    lassign [extent] left bottom right top
    set pitch($kind) [expr {$length + 0.95}]
    set strip($kind) [expr {$length / 2.0 + 0.145}]
    set unit_bottom($kind) $bottom
    set unit_top($kind) $top
    set pmos($kind) [string match p* $model]
}

# make the resistor segments and the MIM
set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $resistor_w]]
foreach {name from to length segments} $resistors {
    if {$segments % 2} {error "$name needs an even number of segments"}
    set cell($name) [magic::gencell_makecell sky130::$device \
        w $resistor_w l [expr {double($length) / $segments}] nx 1 m 1 guard 0]
    load $cell($name)
    set segment_height($name) [expr {2 * [lindex [extent] 3]}]
}
set cell(cap) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_w l $cap_l nx 1 ny 1]
load $cell(cap)
set cap_extent [extent]
puts "bias_tree: device cells generated"

load bias_tree
box values 0 0 0 0

# order the tracks of a channel
set nets {VDD VSS IREF EN ENB NG N0 N1 N2 N3 PC PB P0 P3 P4 PCT PBT P5 P1 P2 IDET ITH ICMP ISQ
    NBIAS_ARRAY NA A1 A2 KICK K1 K2 K3}
set ports {VDD VSS IREF EN NBIAS_ARRAY IDET ICMP ITH ISQ}

proc ordered {used} {
    global nets
    set result {}
    foreach net $nets {
        if {$net in $used} {lappend result $net}
    }
    return $result
}

# run a metal1 stub from a unit's strip or gate contact
proc stub {x from to} {
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
}

# drop a via1 onto a metal2 track
# The metal1 pad is pushed away from the unit's other strip, which is only
# 0.21 um off at the shortest gate, to give the 0.085 um enclosure on two
# adjacent edges.
proc via {x y side} {
    square via1 $x $y 0.26
    square metal1 [expr {$x + 0.03 * $side}] $y 0.32
}

set track_pitch 0.5
set y 0.0
set tracks {}
set plates {}
set keepout {}
set transistors 0
set dummies 0
set segments_drawn 0

# give each net of a channel a track level, from the bottom up
proc channel {used level {name track_y}} {
    global track_pitch
    upvar $name track_y
    foreach net [ordered $used] {
        set track_y($net) $level
        set level [expr {$level + $track_pitch}]
    }
    return $level
}

# lay a channel's tracks over the reach of their vias
# Tracks are stretched on to their straps once the straps are placed.
proc lay {reach {name track_y}} {
    global tracks
    upvar $name track_y
    dict for {net points} $reach {
        lappend tracks [list $net $track_y($net) \
            [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {[tcl::mathfunc::max {*}$points] + 0.3}]]
    }
}

# tie the well or substrate along a strip, and give its centre
proc tap {pmos x0 x1 base} {
    if {$pmos} {
        lassign {nsd nsc} diffusion contact
    } else {
        lassign {psd psc} diffusion contact
    }
    set centre [expr {$base + 0.205}]
    rect $diffusion [expr {$x0 + 0.1}] $base [expr {$x1 - 0.1}] [expr {$base + 0.41}]
    rect $contact [expr {$x0 + 0.1}] [expr {$centre - 0.085}] [expr {$x1 - 0.1}] [expr {$centre + 0.085}]
    rect locali [expr {$x0 + 0.02}] [expr {$centre - 0.165}] [expr {$x1 - 0.02}] [expr {$centre + 0.165}]
    return $centre
}

# measure a row of slots
proc span {slots} {
    global pitch
    set width 0.0
    foreach slot $slots {set width [expr {$width + $pitch([lindex $slot 0])}]}
    return $width
}

# draw one row: tap strip, source and drain tracks, units, gate tracks
# A slot is the unit kind and the drain, gate and source net of one unit.
# Units of one row share a polarity, and their well or substrate is tied
# to VDD or VSS.
proc row {x0 slots} {
    global cell pitch strip unit_bottom unit_top pmos y track_pitch transistors dummies

    set p $pmos([lindex $slots 0 0])
    set tap_net [expr {$p ? "VDD" : "VSS"}]
    set x1 [expr {$x0 + [span $slots]}]
    set base $y
    set tap_y [tap $p $x0 $x1 $base]

    # give the source and drain tracks their levels
    set used [list $tap_net]
    foreach slot $slots {lappend used [lindex $slot 1] [lindex $slot 3]}
    set level [channel $used [expr {$base + 0.86}]]

    # place the units clear of the tap, with their strips down over the tracks
    set x $x0
    set reach {}
    set gates {}
    set gate_level 0.0
    foreach slot $slots {
        lassign $slot kind drain gate source
        set centre [expr {$x + $pitch($kind) / 2.0}]
        set unit_y [expr {max($level - $track_pitch + 0.45, $base + 0.71 - $unit_bottom($kind))}]
        box values 0 0 0 0
        getcell $cell($kind) child 0 0 parent [um $centre] [um $unit_y]
        incr transistors
        if {$drain eq $tap_net && $gate eq $tap_net && $source eq $tap_net} {incr dummies}
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$centre + $side * $strip($kind)}]
            set end [expr {$track_y($net) - 0.13}]
            if {$net eq $tap_net} {
                set end [expr {$tap_y - 0.145}]
                square mcon $xs $tap_y 0.17
            }
            stub $xs $end $unit_y
            via $xs $track_y($net) $side
            dict lappend reach $net $xs
        }
        set gate_top [expr {$unit_y + $unit_top($kind)}]
        lappend gates [list $centre $gate_top $gate]
        set gate_level [expr {max($gate_level, $gate_top + 0.45)}]
        set x [expr {$x + $pitch($kind)}]
    }
    lay $reach

    # lay the gate tracks and bring each gate up to its own
    set used {}
    foreach slot $slots {lappend used [lindex $slot 2]}
    set level [channel $used $gate_level]
    set reach {}
    foreach item $gates {
        lassign $item xg gate_top net
        stub $xg [expr {$gate_top - 0.1}] [expr {$track_y($net) + 0.13}]
        via $xg $track_y($net) 0
        dict lappend reach $net $xg
    }
    lay $reach

    # run the n-well up to the next row, so the wells of stacked rows merge
    set y [expr {$level - $track_pitch + 0.45}]
    if {$p} {
        rect nwell [expr {$x0 - 0.2}] [expr {$base - 0.2}] [expr {$x1 + 0.2}] $y
    }
    puts [format "bias_tree: row of %d units drawn at x = %.1f, %.1f by %.1f um" [llength $slots] \
        $x0 [expr {$x1 - $x0}] [expr {$y - $base}]]
    return $x1
}

# list the slots of named groups, unit by unit
proc slots {names} {
    global slot count
    set result {}
    foreach name $names {
        for {set k 0} {$k < $count($name)} {incr k} {lappend result $slot($name)}
    }
    return $result
}

# order a mirror's units in one row in common centroid, with a dummy at each end
# Slots are filled in mirrored pairs from the centre out, each pair going to
# the group furthest behind its share. Two groups with an odd count split
# the centre pair, and a lone one takes the centre slot of an odd row.
proc centroid {names} {
    global count
    set total 0
    set odd {}
    set shares 0
    foreach name $names {
        incr total $count($name)
        if {$count($name) % 2} {lappend odd $name}
        set left($name) [expr {$count($name) / 2}]
        set taken($name) 0
        incr shares $left($name)
    }
    set half [expr {$total / 2}]

    # seed the centre with the odd groups
    if {$total % 2} {
        if {[llength $odd] != 1} {error "an odd row needs exactly one odd group"}
        set line($half) [lindex $odd 0]
        set inner [expr {$half - 1}]
    } elseif {[llength $odd] == 2} {
        set line([expr {$half - 1}]) [lindex $odd 0]
        set line($half) [lindex $odd 1]
        set inner [expr {$half - 2}]
    } elseif {[llength $odd] == 0} {
        set inner [expr {$half - 1}]
    } else {
        error "an even row needs none or two odd groups"
    }

    # share out the other pairs
    set step 0
    for {set k $inner} {$k >= 0} {incr k -1} {
        incr step
        set best ""
        set lag -1.0
        foreach name $names {
            set behind [expr {double($left($name)) * $step / $shares - $taken($name)}]
            if {$behind > $lag} {
                set best $name
                set lag $behind
            }
        }
        incr taken($best)
        set line($k) $best
        set line([expr {$total - 1 - $k}]) $best
    }

    set result {}
    for {set k 0} {$k < $total} {incr k} {lappend result $line($k)}
    return $result
}

# draw a mirror row from its centroid order, a dummy tied to the rail at each end
proc mirror {x0 order} {
    global slot pmos
    set kind [lindex $slot([lindex $order 0]) 0]
    set rail [expr {$pmos($kind) ? "VDD" : "VSS"}]
    set dummy [list $kind $rail $rail $rail]
    set line [list $dummy]
    foreach name $order {lappend line $slot($name)}
    lappend line $dummy
    puts "bias_tree: mirror order [join $order { }]"
    return [row $x0 $line]
}

# draw the cascodes of a mirror in its order, centred on the mirror row
proc cascodes {left right order cascode_of} {
    global slot
    set line {}
    foreach name $order {
        set cascode [dict get $cascode_of $name]
        if {$cascode ne ""} {lappend line $slot($cascode)}
    }
    set x0 [expr {($left + $right - [span $line]) / 2.0}]
    return [list $x0 [row $x0 $line]]
}

set x0 0.0
set gap 2.5

# draw the NMOS input mirror, then its cascodes and the NMOS switches and stacks
set input_order [centroid {MNI MNM0 MNM1 MNC}]
set input_right [mirror $x0 $input_order]
set input_vss 0.0
foreach track $tracks {
    if {[lindex $track 0] eq "VSS"} {set input_vss [expr {max($input_vss, [lindex $track 1])}]}
}
set input_top $y
set right [lindex [cascodes $x0 $input_right $input_order {MNI MNIC MNM0 MNMC0 MNM1 MNMC1 MNC MNCC}] 1]
set right [expr {max($right, [row $x0 [slots {MIN MEN0 MEN5 MEN7 MEN3 MEN2 MKF MKS0 MKS1 MKS2 MKS3 MA1 MA0 MAC}]])}]
set y [expr {$y + 1.0}]
puts "bias_tree: NMOS rows drawn"

# draw the PMOS mirrors, each with its cascodes, and the PMOS switches
set threshold_order [centroid {MPR MPT MPD}]
set threshold_right [mirror $x0 $threshold_order]
set right [expr {max($right, $threshold_right)}]
cascodes $x0 $threshold_right $threshold_order {MPR MPRC MPT MPTC MPD MPDC}
set master_order [centroid {MPA MPK0 MPM MPS}]
set master_right [mirror $x0 $master_order]
lassign [cascodes $x0 $master_right $master_order {MPM MPMC MPS MPSC MPA MPAC MPK0 ""}] cascode_left
row $cascode_left [slots {MIP MEN1 MEN4 MEN6}]
puts "bias_tree: PMOS rows drawn"

# draw a resistor as a serpentine of segments standing on base
# Junctions alternate between the top and bottom ends, and the two free
# ends, both on top, are given back with their x for a stub.
set segment_pitch 1.0
set taps {}
proc serpentine {name x0 base from to segments} {
    global cell segment_height segment_pitch taps segments_drawn

    set height $segment_height($name)
    for {set k 0} {$k < $segments} {incr k} {
        box values 0 0 0 0
        getcell $cell($name) child 0 0 parent [um [expr {$x0 + $k * $segment_pitch}]] \
            [um [expr {$base + $height / 2.0}]]
        incr segments_drawn
    }

    # bridge the junctions at alternate ends
    set high [expr {$base + $height - 1.08}]
    set low [expr {$base + 1.08}]
    for {set j 1} {$j < $segments} {incr j} {
        set x [expr {$x0 + $j * $segment_pitch}]
        set head [expr {$j % 2 ? $low : $high}]
        rect metal1 [expr {$x - $segment_pitch - 0.125}] [expr {$head - 0.35}] \
            [expr {$x + 0.125}] [expr {$head + 0.35}]
    }
    lappend taps [list $from $x0 [expr {$high - 0.35}]]
    lappend taps [list $to [expr {$x0 + ($segments - 1) * $segment_pitch}] [expr {$high - 0.35}]]
    return [expr {$x0 + $segments * $segment_pitch + 0.5}]
}

# place the resistors right of the rows, above the input mirror
set bank_left [expr {$right + $gap}]
set bank_base [expr {$input_top + 1.0}]
set x $bank_left
set bank_top $bank_base
foreach {name from to length segments} $resistors {
    set x [serpentine $name $x $bank_base $from $to $segments]
    set bank_top [expr {max($bank_top, $bank_base + $segment_height($name))}]
}
set bank_right [expr {$x - 0.5}]
puts [format "bias_tree: %d resistor segments drawn, %.1f by %.1f um" $segments_drawn \
    [expr {$bank_right - $bank_left}] [expr {$bank_top - $bank_base}]]

# lay the resistor channel over the segments and bring the ends up to it
channel [lmap item $taps {lindex $item 0}] [expr {$bank_top + 0.5}] bank_y
set reach {}
foreach item $taps {
    lassign $item net x from
    stub $x $from [expr {$bank_y($net) + 0.13}]
    via $x $bank_y($net) 0
    dict lappend reach $net $x
}
lay $reach bank_y

# place the MIM right of the resistors and hang its bottom plate on the input row's VSS
# Via2 must stay 0.1 um off the MIM layer, so a metal3 tab is drawn down
# from the plate's lower edge and the vias sit on the tab.
lassign $cap_extent left bottom right_edge top
set cap_left [expr {$bank_right + $gap}]
if {$cap_left + 3.0 > $input_right} {error "the MIM's tab misses the input row's VSS track"}
set cap_x [expr {$cap_left - $left}]
set cap_y [expr {$bank_base - $bottom}]
box values 0 0 0 0
getcell $cell(cap) child 0 0 parent [um $cap_x] [um $cap_y]
set cap_right [expr {$cap_x + $right_edge}]
rect metal3 [expr {$cap_left + 1.0}] [expr {$input_vss - 0.2}] [expr {$cap_left + 3.0}] [expr {$bank_base + 0.1}]
foreach x [list [expr {$cap_left + 1.5}] [expr {$cap_left + 2.5}]] {
    square via2 $x $input_vss 0.28
}
lappend keepout [list $cap_left [expr {$input_vss - 0.5}] [expr {$cap_right + 1.5}] [expr {$cap_y + $top}]]
lappend plates [list NBIAS_ARRAY $cap_y [expr {$cap_left + 1.5}]]
puts [format "bias_tree: MIM placed at x = %.1f" $cap_left]

# find the span of every net's tracks and plate routes
foreach track [concat $tracks $plates] {
    lassign $track net level
    if {![info exists low($net)]} {
        set low($net) $level
        set high($net) $level
        set extents($net) {}
        set levels($net) 0
    }
    set low($net) [expr {min($low($net), $level)}]
    set high($net) [expr {max($high($net), $level)}]
    incr levels($net)
    if {[llength $track] == 4} {lappend extents($net) [lrange $track 2 3]}
}

# place the port straps left of the rows, sharing a column where spans do not overlap
set columns {}
set by_low {}
foreach net $ports {lappend by_low [list $net $low($net)]}
foreach item [lsort -real -index 1 $by_low] {
    set net [lindex $item 0]
    set column 0
    foreach column_top $columns {
        if {$column_top < $low($net) - 1.0} break
        incr column
    }
    if {$column == [llength $columns]} {
        lappend columns $high($net)
    } else {
        lset columns $column $high($net)
    }
    set strap($net) [expr {$x0 - 1.0 - 0.8 * $column}]
}

# place every other net's strap where its tracks need the least stretch
# Straps whose spans overlap keep 0.8 um apart, and all keep clear of the
# MIM. A net on a single track needs no strap.
proc clear {x net} {
    global strap low high keepout
    set bottom [expr {$low($net) - 0.35}]
    set top [expr {$high($net) + 0.35}]
    foreach other [array names strap] {
        if {$low($other) - 0.35 < $top + 0.3 && $high($other) + 0.35 > $bottom - 0.3
                && abs($strap($other) - $x) < 0.8} {return 0}
    }
    foreach area $keepout {
        lassign $area x1 y1 x2 y2
        if {$x + 0.5 > $x1 && $x - 0.5 < $x2 && $top + 0.3 > $y1 && $bottom - 0.3 < $y2} {return 0}
    }
    return 1
}
set internal {}
foreach net $nets {
    if {$net ni $ports && [info exists levels($net)] && $levels($net) > 1} {
        lappend internal [list $net [expr {$high($net) - $low($net)}]]
    }
}
foreach item [lsort -real -index 1 $internal] {
    set net [lindex $item 0]
    set best ""
    for {set x [expr {$x0 + 0.5}]} {$x < $bank_right} {set x [expr {$x + 0.1}]} {
        set stretch 0.0
        foreach extent $extents($net) {
            lassign $extent left right
            set stretch [expr {$stretch + max(0, $left - $x) + max(0, $x - $right)}]
        }
        if {($best eq "" || $stretch < $best - 1e-6) && [clear $x $net]} {
            set best $stretch
            set strap($net) $x
        }
    }
    if {$best eq ""} {error "no room for the $net strap"}
}
foreach net [array names strap] {
    rect metal3 [expr {$strap($net) - 0.2}] [expr {$low($net) - 0.35}] [expr {$strap($net) + 0.2}] [expr {$high($net) + 0.35}]
}

# run every track on to its strap
foreach track $tracks {
    lassign $track net level left right
    if {[info exists strap($net)]} {
        set left [expr {min($left, $strap($net) - 0.3)}]
        set right [expr {max($right, $strap($net) + 0.3)}]
        square via2 $strap($net) $level 0.28
    }
    rect metal2 $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
}

# bring the MIM's top plate over to its strap on metal4
foreach plate $plates {
    lassign $plate net level right
    rect metal4 [expr {$strap($net) - 0.3}] [expr {$level - 0.5}] $right [expr {$level + 0.5}]
    square via3 $strap($net) $level 0.32
}
puts "bias_tree: [llength $tracks] tracks and [array size strap] straps drawn"

# label the ports on their straps
set index 1
foreach net $ports {
    set middle [expr {($low($net) + $high($net)) / 2.0}]
    rect metal3 [expr {$strap($net) - 0.2}] $middle [expr {$strap($net) + 0.2}] [expr {$middle + 0.4}]
    label $net c metal3
    port make $index
    incr index
}
puts "bias_tree: $transistors transistors drawn, $dummies of them dummies,\
    $segments_drawn resistor segments and one MIM"

# write the GDS
file mkdir [file dirname $gds]
gds write $gds
puts "bias_tree: wrote $gds"
quit -noprompt
