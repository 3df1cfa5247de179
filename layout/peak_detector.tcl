# peak_detector layout

set gds build/gds/peak_detector.gds
if {[info exists env(PEAK_DETECTOR_GDS)]} {set gds $env(PEAK_DETECTOR_GDS)}

# device sizes and counts
# Each follower and bleed entry is drawn as that many parallel units of its
# own size. Resistors are drawn as series segments of equal length, and the
# divider and filter need an even count so that their taps land on top.
set follower_w 8
set follower_l 20
set follower_units 1
set bleed_w 4
set bleed_l 10
set bleed_units {MB 2 MBD 4 MBR 6}
set bleed_rows 2
set kick_pmos_w 0.84
set kick_nmos_w 0.42
set kick_l 0.15
set divider_w 0.35
set divider_l 500
set divider_segments 10
set filter_w 0.35
set filter_l 1075
set filter_segments 20
set hold_cap_w 32
set hold_cap_l 32
set filter_cap_w 27
set filter_cap_l 27
set kick_cap_w 40
set kick_cap_l 40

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

# read a generated cell's bounding box in microns
proc extent {name} {
    load $name
    select top cell
    set result {}
    foreach value [box values] {lappend result [expr {$value * 0.005}]}
    return $result
}

# make one transistor unit of each kind with the kit generators
# A generated unit is centred on its gate, with the source and drain strips
# 0.145 um out from the gate edges.
foreach {kind device width length} [list \
    follower     nfet_01v8_lvt $follower_w   $follower_l \
    bleed        nfet_01v8     $bleed_w      $bleed_l \
    kick_pmos    pfet_01v8     $kick_pmos_w  $kick_l \
    kick_nmos    nfet_01v8     $kick_nmos_w  $kick_l \
] {
    set cell($kind) [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $width l $length nf 1 guard 0 topc 1 botc 0]
    lassign [extent $cell($kind)] left bottom right top
    set unit_pitch($kind) [expr {max($length + 0.9, 1.1)}]
    set strip($kind) [expr {$length / 2.0 + 0.145}]
    set unit_bottom($kind) $bottom
    set unit_top($kind) $top
    set pmos($kind) [string match *pmos $kind]
}

# make the resistor segments and the capacitors
set segment_l(divider) [expr {double($divider_l) / $divider_segments}]
set segment_l(filter) [expr {double($filter_l) / $filter_segments}]
foreach kind {divider filter} width [list $divider_w $filter_w] {
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    set cell($kind) [magic::gencell_makecell sky130::$device \
        w $width l $segment_l($kind) nx 1 m 1 guard 0]
    set segment_top($kind) [lindex [extent $cell($kind)] 3]
}
foreach kind {hold_cap filter_cap kick_cap} width [list $hold_cap_w $filter_cap_w $kick_cap_w] \
    length [list $hold_cap_l $filter_cap_l $kick_cap_l] {
    set cell($kind) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $width l $length nx 1 ny 1 guard 0]
    set cap_extent($kind) [extent $cell($kind)]
    set cap_width($kind) $width
}
puts "peak_detector: unit cells generated"

load peak_detector
box values 0 0 0 0

# order the tracks of a channel
# A VSS track keeps the coil nets apart from the held nodes above them.
set nets {VDD EN ENB COILP MID COILN VSS IBIAS END HOLD REF DET}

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
# The metal1 pad is pushed away from a short unit's other strip, which is
# only 0.21 um off, to give the 0.085 um enclosure on two adjacent edges.
proc via {x y side} {
    square via1 $x $y 0.26
    square metal1 [expr {$x + 0.03 * $side}] $y 0.32
}

set track_pitch 0.5
set y 0.0
set tracks {}
set devices 0
set dummies 0

# tie the well or substrate along a strip, and give its net and centre
proc tap {kind x0 x1 base} {
    global pmos
    if {$pmos($kind)} {
        lassign {VDD nsd nsc} net diffusion contact
    } else {
        lassign {VSS psd psc} net diffusion contact
    }
    set centre [expr {$base + 0.205}]
    rect $diffusion [expr {$x0 + 0.1}] $base [expr {$x1 - 0.1}] [expr {$base + 0.41}]
    rect $contact [expr {$x0 + 0.1}] [expr {$centre - 0.085}] [expr {$x1 - 0.1}] [expr {$centre + 0.085}]
    rect locali [expr {$x0 + 0.02}] [expr {$centre - 0.165}] [expr {$x1 - 0.02}] [expr {$centre + 0.165}]
    return [list $net $centre]
}

# draw one row: tap strip, source and drain tracks, units, gate tracks
# A slot is the drain, gate and source net of one unit.
proc row {kind x0 slots} {
    global cell unit_pitch strip unit_bottom unit_top pmos y tracks track_pitch devices dummies

    set pitch $unit_pitch($kind)
    set x1 [expr {$x0 + [llength $slots] * $pitch}]
    set base $y
    lassign [tap $kind $x0 $x1 $base] tap_net tap_y

    # lay the source and drain tracks
    set used [list $tap_net]
    foreach slot $slots {lappend used [lindex $slot 0] [lindex $slot 2]}
    set level [expr {$base + 0.86}]
    foreach net [ordered $used] {
        set track_y($net) $level
        lappend tracks [list $net $level $x0 $x1]
        set level [expr {$level + $track_pitch}]
    }

    # place the units clear of the tap, with their strips down over the tracks
    set unit_y [expr {max($level - $track_pitch + 0.45, $base + 0.71 - $unit_bottom($kind))}]
    set x [expr {$x0 + $pitch / 2.0}]
    foreach slot $slots {
        lassign $slot drain gate source
        box values 0 0 0 0
        getcell $cell($kind) child 0 0 parent [um $x] [um $unit_y]
        incr devices
        if {$drain eq $gate && $gate eq $source} {incr dummies}
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$x + $side * $strip($kind)}]
            set end [expr {$track_y($net) - 0.13}]
            if {$net eq $tap_net} {
                set end [expr {$tap_y - 0.145}]
                square mcon $xs $tap_y 0.17
            }
            stub $xs $end $unit_y
            via $xs $track_y($net) $side
        }
        set x [expr {$x + $pitch}]
    }

    # lay the gate tracks and bring each gate up to its own
    set used {}
    foreach slot $slots {lappend used [lindex $slot 1]}
    set level [expr {$unit_y + $unit_top($kind) + 0.45}]
    foreach net [ordered $used] {
        set track_y($net) $level
        lappend tracks [list $net $level $x0 $x1]
        set level [expr {$level + $track_pitch}]
    }
    set x [expr {$x0 + $pitch / 2.0}]
    foreach slot $slots {
        set net [lindex $slot 1]
        stub $x [expr {$unit_y + $unit_top($kind) - 0.1}] [expr {$track_y($net) + 0.13}]
        via $x $track_y($net) 0
        set x [expr {$x + $pitch}]
    }

    set y [expr {$level - $track_pitch + 0.45}]
    if {$pmos($kind)} {
        rect nwell [expr {$x0 - 0.2}] [expr {$base - 0.2}] [expr {$x1 + 0.2}] $y
    }
    return $x1
}

# fill a grid of units in common centroid, with a dummy at each row end
# Slots are taken in point-symmetric pairs from the centre outwards, and
# every pair goes to the owner furthest behind its share. An owner with an
# odd count takes the centre slot of an odd grid, and two such owners split
# the first pair of an even one.
proc centroid {rows units} {
    set total 0
    set odd {}
    foreach {owner count} $units {
        incr total $count
        if {$count % 2} {lappend odd $owner}
    }
    if {$total % $rows} {error "$total units do not fill $rows rows"}
    set cols [expr {$total / $rows}]

    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirror_r [expr {$rows - 1 - $r}]
            set mirror_c [expr {$cols - 1 - $c}]
            if {$r * $cols + $c < $mirror_r * $cols + $mirror_c} {
                set dr [expr {$r - ($rows - 1) / 2.0}]
                set dc [expr {$c - ($cols - 1) / 2.0}]
                lappend pairs [list [expr {$dr * $dr + $dc * $dc}] $r $c $mirror_r $mirror_c]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # seed the centre with the odd owners
    foreach {owner count} $units {set left($owner) [expr {$count / 2}]}
    if {$total % 2} {
        if {[llength $odd] != 1} {error "an odd grid needs exactly one odd owner"}
        set grid([expr {$rows / 2}],[expr {$cols / 2}]) [lindex $odd 0]
    } elseif {[llength $odd] == 2} {
        lassign [lindex $pairs 0] distance r c mirror_r mirror_c
        set grid($r,$c) [lindex $odd 0]
        set grid($mirror_r,$mirror_c) [lindex $odd 1]
        set pairs [lrange $pairs 1 end]
    } elseif {[llength $odd] != 0} {
        error "an even grid needs none or two odd owners"
    }

    # share out the other pairs
    set shares 0
    foreach {owner count} $units {
        set taken($owner) 0
        incr shares $left($owner)
    }
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set lag -1.0
        foreach {owner count} $units {
            set behind [expr {double($left($owner)) * $step / $shares - $taken($owner)}]
            if {$behind > $lag} {
                set best $owner
                set lag $behind
            }
        }
        incr taken($best)
        lassign $pair distance r c mirror_r mirror_c
        set grid($r,$c) $best
        set grid($mirror_r,$mirror_c) $best
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set line dummy
        for {set c 0} {$c < $cols} {incr c} {lappend line $grid($r,$c)}
        lappend line dummy
        lappend result $line
    }
    return $result
}

# draw a block of rows, mapping each owner to its drain, gate and source
proc block {kind x0 grid mapping} {
    global y
    foreach line $grid {
        set slots {}
        foreach owner $line {lappend slots [dict get $mapping $owner]}
        set x1 [row $kind $x0 $slots]
        set y [expr {$y + 0.5}]
    }
    puts [format "peak_detector: %s rows drawn, %s" $kind [join $grid " / "]]
    return $x1
}

set x0 0.0

# draw the kick inverters
set right [row kick_pmos $x0 {{ENB EN VDD} {END ENB VDD}}]
set y [expr {$y + 0.5}]
set right [expr {max($right, [row kick_nmos $x0 {{ENB EN VSS} {END ENB VSS}}])}]
set y [expr {$y + 1.0}]

# draw the bleed units in common centroid
set mapping {dummy {VSS VSS VSS} MB {IBIAS IBIAS VSS} MBD {HOLD IBIAS VSS} MBR {REF IBIAS VSS}}
set right [expr {max($right, [block bleed $x0 [centroid $bleed_rows $bleed_units] $mapping])}]
set y [expr {$y + 0.5}]

# draw the followers in one row, the replica between the two coil followers
# Mirrored halves keep the three centroids together for an even unit count.
set half {}
for {set k 0} {$k < $follower_units / 2} {incr k} {lappend half MFP MFR MFN}
set line [concat dummy $half]
if {$follower_units % 2} {lappend line MFP MFR MFN}
set line [concat $line [lreverse $half] dummy]
set mapping {dummy {VSS VSS VSS} MFP {VDD COILP HOLD} MFN {VDD COILN HOLD} MFR {VDD MID REF}}
set right [expr {max($right, [block follower $x0 [list $line] $mapping])}]
set rows_top $y

# draw a resistor string as a serpentine of segments
# Nodes name the junctions from the first segment's top end to the last
# segment's free end, "" for an inner bridge. Only top junctions carry a
# named net, and each of those is given back with its x for a stub.
set segment_pitch 1.0
set taps {}
proc serpentine {kind x0 nodes} {
    global cell segment_top segment_pitch taps devices
    set count [expr {[llength $nodes] - 1}]

    # stand every segment on y = 0
    set centre $segment_top($kind)
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $segment_pitch}]
        box values 0 0 0 0
        getcell $cell($kind) child 0 0 parent [um $x] [um $centre]
        incr devices
    }

    # bridge the junctions at alternate ends and collect the taps
    set high [expr {2 * $centre - 1.08}]
    set low 1.08
    for {set j 0} {$j <= $count} {incr j} {
        set x [expr {$x0 + min($j, $count - 1) * $segment_pitch}]
        set on_top [expr {$j % 2 == 0}]
        if {$j > 0 && $j < $count} {
            set head [expr {$on_top ? $high : $low}]
            rect metal1 [expr {$x - $segment_pitch - 0.125}] [expr {$head - 0.35}] \
                [expr {$x + 0.125}] [expr {$head + 0.35}]
        }
        set net [lindex $nodes $j]
        if {$net eq ""} continue
        if {!$on_top} {error "$kind tap $net falls on a bottom end"}
        lappend taps [list $net $x [expr {$high - 0.35}]]
    }
    return [expr {$x0 + $count * $segment_pitch}]
}

# place the divider and the filter resistor right of the rows
# The divider runs from COILP through MID to COILN as one serpentine, so
# RDP and RDN sit side by side and mirror each other about MID.
set nodes [list COILP]
for {set k 1} {$k < $divider_segments} {incr k} {lappend nodes ""}
lappend nodes MID
for {set k 1} {$k < $divider_segments} {incr k} {lappend nodes ""}
lappend nodes COILN
set next [serpentine divider [expr {$right + 2.5}] $nodes]
set nodes [list DET]
for {set k 1} {$k < $filter_segments} {incr k} {lappend nodes ""}
lappend nodes HOLD
serpentine filter [expr {$next + 0.5}] $nodes
set resistor_top [expr {2 * max($segment_top(divider), $segment_top(filter))}]
puts [format "peak_detector: %d divider and %d filter segments drawn" \
    [expr {2 * $divider_segments}] $filter_segments]

# lay the channel under the capacitors
set y [expr {max($rows_top, $resistor_top) + 0.5}]
set channel_nets {COILP MID COILN DET HOLD REF VSS IBIAS END}
foreach net [ordered $channel_nets] {
    set channel_y($net) $y
    set channel_reach($net) $x0
    set y [expr {$y + $track_pitch}]
}

# bring the resistor taps up to the channel
foreach item $taps {
    lassign $item net x from
    stub $x $from [expr {$channel_y($net) + 0.13}]
    via $x $channel_y($net) 0
    set channel_reach($net) [expr {max($channel_reach($net), $x + 0.2)}]
}

# place the capacitors and drop their plates onto the channel
# The top plate leaves through a metal4 tab that lands on metal3 1.5 um
# below the bottom plate, clear of its 1.2 um spacing to other metal3.
set cap_bottom [expr {$y + 2.0}]
set x [expr {$x0 + 1.0}]
foreach kind {hold_cap hold_cap filter_cap kick_cap} top {HOLD REF DET IBIAS} bottom {VSS VSS VSS END} {
    lassign $cap_extent($kind) cap_left cap_low cap_right cap_high
    set cap_y [expr {$cap_bottom - $cap_low}]
    set cap_x [expr {$x - $cap_left}]
    box values 0 0 0 0
    getcell $cell($kind) child 0 0 parent [um $cap_x] [um $cap_y]
    incr devices

    set tab [expr {$x + 0.2 + $cap_width($kind) / 2.0}]
    rect metal4 [expr {$tab - 0.3}] [expr {$cap_bottom - 2.1}] [expr {$tab + 0.3}] [expr {$cap_bottom + 1.0}]
    square via3 $tab [expr {$cap_bottom - 1.8}] 0.32
    rect metal3 [expr {$tab - 0.3}] [expr {$channel_y($top) - 0.2}] [expr {$tab + 0.3}] [expr {$cap_bottom - 1.5}]
    square via2 $tab $channel_y($top) 0.28
    set channel_reach($top) [expr {max($channel_reach($top), $tab + 0.2)}]

    set tab [expr {$x + 1.0}]
    rect metal3 [expr {$tab - 0.3}] [expr {$channel_y($bottom) - 0.2}] [expr {$tab + 0.3}] $cap_bottom
    square via2 $tab $channel_y($bottom) 0.28
    set channel_reach($bottom) [expr {max($channel_reach($bottom), $tab + 0.2)}]

    set x [expr {$x + $cap_right - $cap_left + 1.5}]
}
puts [format "peak_detector: capacitors placed, %.1f um wide" [expr {$x - $x0}]]
foreach net [ordered $channel_nets] {
    lappend tracks [list $net $channel_y($net) $x0 $channel_reach($net)]
}

# find the span of every net's tracks
foreach track $tracks {
    lassign $track net level left right
    if {![info exists low($net)]} {
        set low($net) $level
        set high($net) $level
    }
    set low($net) [expr {min($low($net), $level)}]
    set high($net) [expr {max($high($net), $level)}]
}

# place the metal3 straps left of the block, sharing a column where spans do not overlap
set columns {}
set by_low {}
foreach net $nets {lappend by_low [list $net $low($net)]}
foreach item [lsort -real -index 1 $by_low] {
    set net [lindex $item 0]
    set column 0
    foreach top $columns {
        if {$top < $low($net) - 1.0} break
        incr column
    }
    if {$column == [llength $columns]} {
        lappend columns $high($net)
    } else {
        lset columns $column $high($net)
    }
    set strap($net) [expr {$x0 - 1.0 - 0.8 * $column}]
}
foreach net $nets {
    rect metal3 [expr {$strap($net) - 0.2}] [expr {$low($net) - 0.35}] [expr {$strap($net) + 0.2}] [expr {$high($net) + 0.35}]
}

# run every track out to its strap
foreach track $tracks {
    lassign $track net level left right
    set left [expr {min($left, $strap($net) - 0.2)}]
    set right [expr {max($right, $strap($net) + 0.2)}]
    rect metal2 $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
    square via2 $strap($net) $level 0.28
}
puts "peak_detector: [llength $tracks] tracks strapped"

# label the ports on their straps
set index 1
foreach net {VDD VSS EN COILP COILN IBIAS DET REF} {
    set middle [expr {($low($net) + $high($net)) / 2.0}]
    rect metal3 [expr {$strap($net) - 0.2}] $middle [expr {$strap($net) + 0.2}] [expr {$middle + 0.4}]
    label $net c metal3
    port make $index
    incr index
}
puts "peak_detector: $devices devices drawn, $dummies of them dummies"

# write the GDS
file mkdir [file dirname $gds]
gds write $gds
puts "peak_detector: wrote $gds"
quit -noprompt
