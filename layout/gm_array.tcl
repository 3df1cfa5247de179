# gm_array layout

set gds build/gds/gm_array.gds
if {[info exists env(GM_ARRAY_GDS)]} {set gds $env(GM_ARRAY_GDS)}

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

# make one unit cell of each kind with the kit generators
# A generated unit is centred on its gate, with the source and drain strips
# 0.145 um out from the gate edges. Box values come in 5 nm internal units.
foreach {kind device width length pitch} {
    npair   nfet_01v8_lvt 12   0.15 1.1
    ppair   pfet_01v8     25.2 0.15 1.1
    tail    nfet_01v8     2    2    2.9
    lswitch nfet_01v8_lvt 2    0.5  1.45
    nswitch nfet_01v8     0.42 0.15 1.1
    pswitch pfet_01v8     0.84 0.15 1.1
} {
    set cell($kind) [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $width l $length nf 1 guard 0 topc 1 botc 0]
    load $cell($kind)
    select top cell
    lassign [box values] left bottom right top
    set unit_pitch($kind) $pitch
    set strip($kind) [expr {$length / 2.0 + 0.145}]
    set unit_bottom($kind) [expr {$bottom * 0.005}]
    set unit_top($kind) [expr {$top * 0.005}]
    set pmos($kind) [string match p* $kind]
    set gate_w($kind) $width
    set gate_l($kind) $length
}
puts "gm_array: unit cells generated"

load gm_array
box values 0 0 0 0

# order the tracks of a channel
# COILP and COILN are kept apart by a supply track, to hold down their coupling.
set nets {COILP VDD VSS COILN}
foreach prefix {TAIL GATE} {
    for {set k 0} {$k < 6} {incr k} {lappend nets $prefix$k}
}
lappend nets NBIAS_ARRAY
foreach prefix {CODE CODEB} {
    for {set k 0} {$k < 6} {incr k} {lappend nets $prefix$k}
}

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
# 0.21 um off, to give the 0.085 um enclosure on two adjacent edges.
proc via {x y side} {
    square via1 $x $y 0.26
    square metal1 [expr {$x + 0.03 * $side}] $y 0.32
}

set track_pitch 0.5
set y 0.0
set tracks {}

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

# lay a dummy gate stripe with no diffusion under it
# It gives the row's end unit the poly neighbour of an inner one, and is
# no device, so it costs nothing in a run of the extracted netlist.
proc dummy_poly {kind x unit_y} {
    global gate_w gate_l
    rect poly [expr {$x - $gate_l($kind) / 2.0}] [expr {$unit_y - $gate_w($kind) / 2.0 - 0.13}] \
        [expr {$x + $gate_l($kind) / 2.0}] [expr {$unit_y + $gate_w($kind) / 2.0 + 0.13}]
}

# draw one row: tap strip, source and drain tracks, units, gate tracks
# A slot is the drain, gate and source net of one unit, or poly for a dummy stripe.
proc row {kind x0 slots} {
    global cell unit_pitch strip unit_bottom unit_top pmos y tracks track_pitch

    set pitch $unit_pitch($kind)
    set x1 [expr {$x0 + [llength $slots] * $pitch}]
    set base $y
    lassign [tap $kind $x0 $x1 $base] tap_net tap_y

    # lay the source and drain tracks
    set used [list $tap_net]
    foreach slot $slots {
        if {$slot ne "poly"} {lappend used [lindex $slot 0] [lindex $slot 2]}
    }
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
        if {$slot eq "poly"} {
            dummy_poly $kind $x $unit_y
            set x [expr {$x + $pitch}]
            continue
        }
        lassign $slot drain gate source
        box values 0 0 0 0
        getcell $cell($kind) child 0 0 parent [um $x] [um $unit_y]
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
    foreach slot $slots {
        if {$slot ne "poly"} {lappend used [lindex $slot 1]}
    }
    set level [expr {$unit_y + $unit_top($kind) + 0.45}]
    foreach net [ordered $used] {
        set track_y($net) $level
        lappend tracks [list $net $level $x0 $x1]
        set level [expr {$level + $track_pitch}]
    }
    set x [expr {$x0 + $pitch / 2.0}]
    foreach slot $slots {
        if {$slot eq "poly"} {
            set x [expr {$x + $pitch}]
            continue
        }
        set net [lindex $slot 1]
        stub $x [expr {$unit_y + $unit_top($kind) - 0.1}] [expr {$track_y($net) + 0.13}]
        via $x $track_y($net) 0
        set x [expr {$x + $pitch}]
    }

    # run the n-well up to the next row, so the wells of a block merge
    set y [expr {$level - $track_pitch + 0.45}]
    if {$pmos($kind)} {
        rect nwell [expr {$x0 - 0.2}] [expr {$base - 0.2}] [expr {$x1 + 0.2}] $y
    }
}

# fill a grid in common centroid with a dummy at each row end
# Rows above and below a block get no dummies, because every dummy device is
# simulated in every run of the extracted netlist.
# Slots are taken in point-symmetric pairs from the centre outwards, so an
# owner of whole pairs is centred exactly. A grid with a centre slot gives it
# to the one owner in first, and otherwise the first pair is split between
# the two owners in first. Each pair of splits is split the same way next,
# for owners of one unit a side. Every later pair goes to the owner furthest
# behind its share. Stagger takes the left and right pairs of each distance
# in turn, which spreads the tail's large segments, but would gather the
# pair's A and B units into halves.
proc centroid {rows cols first shares {stagger 0} {splits {}}} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirror_r [expr {$rows - 1 - $r}]
            set mirror_c [expr {$cols - 1 - $c}]
            if {$r * $cols + $c < $mirror_r * $cols + $mirror_c} {
                set dr [expr {$r - ($rows - 1) / 2.0}]
                set dc [expr {$c - ($cols - 1) / 2.0}]
                set distance [expr {4 * $dr * $dr + $dc * $dc}]
                if {$stagger} {
                    set distance [expr {$distance + 0.01 * $dc * (int(abs($dc)) % 2 ? 1 : -1)}]
                }
                lappend pairs [list $distance $r $c $mirror_r $mirror_c]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # seed the centre
    if {$rows * $cols % 2} {
        set grid([expr {$rows / 2}],[expr {$cols / 2}]) $first
    } else {
        lassign [lindex $pairs 0] distance r c mirror_r mirror_c
        set grid($r,$c) [lindex $first 0]
        set grid($mirror_r,$mirror_c) [lindex $first 1]
        set pairs [lrange $pairs 1 end]
    }
    foreach split $splits {
        lassign [lindex $pairs 0] distance r c mirror_r mirror_c
        set grid($r,$c) [lindex $split 0]
        set grid($mirror_r,$mirror_c) [lindex $split 1]
        set pairs [lrange $pairs 1 end]
    }

    # share out the other pairs
    set total 0
    foreach {owner share} $shares {
        set taken($owner) 0
        incr total $share
    }
    if {$total != [llength $pairs]} {error "shares fill $total of [llength $pairs] pairs"}
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set lag -1.0
        foreach {owner share} $shares {
            set behind [expr {double($share) * $step / $total - $taken($owner)}]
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
    global y unit_pitch pmos tracks
    set start $y
    foreach line $grid {
        set slots {}
        foreach owner $line {lappend slots [dict get $mapping $owner]}
        row $kind $x0 $slots
    }
    set width [expr {[llength [lindex $grid 0]] * $unit_pitch($kind)}]

    # close a PMOS block with one more well tap
    # The top row's fingers reach over 15 um from the tap below them (LU.3),
    # so this tap is strapped to VDD through a track of its own.
    if {$pmos($kind)} {
        set x1 [expr {$x0 + $width}]
        lassign [tap $kind $x0 $x1 $y] net centre
        rect mcon [expr {$x0 + 0.1}] [expr {$centre - 0.085}] [expr {$x1 - 0.1}] [expr {$centre + 0.085}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$centre - 0.17}] [expr {$x1 - 0.1}] [expr {$centre + 0.17}]
        for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 2.0}]} {
            via $x $centre 0
        }
        lappend tracks [list $net $centre $x0 $x1]
        rect nwell [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.61}]
        set y [expr {$y + 0.61}]
    }
    puts [format "gm_array: %s block drawn, %d by %d units, %.1f by %.1f um" $kind \
        [llength $grid] [llength [lindex $grid 0]] $width [expr {$y - $start}]]
    set y [expr {$y + 1.0}]
}

set x0 0.0

# draw the code inverters
set slots {}
for {set k 0} {$k < 6} {incr k} {lappend slots [list CODEB$k CODE$k VDD]}
row pswitch $x0 $slots
set y [expr {$y + 0.5}]

# draw the tail-gate switches, then the pull-downs
# Segments 4 and 5 take 2 and 4 switch units, in step with their tail gates.
set slots {}
foreach k {0 1 2 3 4 4 5 5 5 5} {lappend slots [list NBIAS_ARRAY CODE$k GATE$k]}
row lswitch $x0 $slots
set y [expr {$y + 0.5}]
set slots {}
for {set k 0} {$k < 6} {incr k} {
    lappend slots [list GATE$k CODEB$k VSS] [list CODEB$k CODE$k VSS]
}
row nswitch $x0 $slots
set y [expr {$y + 1.0}]
puts "gm_array: switch rows drawn"

# draw the tail mirrors, 63 units with segment 0 in the centre
# The tails set the segments' weights, so their row ends keep dummy devices.
set mapping {dummy {VSS VSS VSS}}
set shares {}
for {set k 0} {$k < 6} {incr k} {
    dict set mapping T$k [list TAIL$k GATE$k VSS]
    if {$k > 0} {lappend shares T$k [expr {1 << ($k - 1)}]}
}
block tail $x0 [centroid 9 7 T0 $shares 1] $mapping

# draw the NMOS pair, 32 fingers of 12 um a side
# Segments 0 and 1 take one finger a side, segment k 2^(k-1).
set mapping {dummy poly}
set shares {}
for {set k 0} {$k < 6} {incr k} {
    dict set mapping A$k [list COILP COILN TAIL$k]
    dict set mapping B$k [list COILN COILP TAIL$k]
    if {$k > 1} {lappend shares A$k [expr {1 << ($k - 2)}] B$k [expr {1 << ($k - 2)}]}
}
block npair $x0 [centroid 4 16 {A0 B0} $shares 0 {{A1 B1}}] $mapping

# draw the PMOS pair, 15 fingers of 25.2 um a side in one row
# Wider fingers would put their middle over 15 um from both well taps (LU.3).
set mapping {dummy poly A {COILP COILN VDD} B {COILN COILP VDD}}
block ppair $x0 [centroid 1 30 {A B} {A 7 B 7}] $mapping

# find the span and reach of every net's tracks
foreach track $tracks {
    lassign $track net level left right
    if {![info exists low($net)]} {
        set low($net) $level
        set high($net) $level
        set reach($net) $right
    }
    set low($net) [expr {min($low($net), $level)}]
    set high($net) [expr {max($high($net), $level)}]
    set reach($net) [expr {max($reach($net), $right)}]
}

# place the metal3 straps, one for each net
# The switch nets take the free space right of the switch rows. The others
# sit left of the array, sharing a column where their spans do not overlap.
set right_nets NBIAS_ARRAY
for {set k 0} {$k < 6} {incr k} {lappend right_nets CODE$k CODEB$k}
set right_edge 0.0
foreach net $right_nets {set right_edge [expr {max($right_edge, $reach($net))}]}
set right_column 0
set columns {}
set by_low {}
foreach net $nets {lappend by_low [list $net $low($net)]}
foreach item [lsort -real -index 1 $by_low] {
    set net [lindex $item 0]
    if {$net in $right_nets} {
        set strap($net) [expr {$right_edge + 1.0 + 0.8 * $right_column}]
        incr right_column
        continue
    }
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
puts "gm_array: [llength $tracks] tracks strapped"

# label the ports on their straps
set index 1
foreach net {VDD VSS COILP COILN NBIAS_ARRAY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5} {
    set middle [expr {($low($net) + $high($net)) / 2.0}]
    rect metal3 [expr {$strap($net) - 0.2}] $middle [expr {$strap($net) + 0.2}] [expr {$middle + 0.4}]
    label $net c metal3
    port make $index
    incr index
}

# write the GDS
file mkdir [file dirname $gds]
gds write $gds
puts "gm_array: wrote $gds"
quit -noprompt
