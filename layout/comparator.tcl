# comparator layout

set gds build/gds/comparator.gds
if {[info exists env(COMPARATOR_GDS)]} {set gds $env(COMPARATOR_GDS)}

# device sizes: model, drain, gate, source, total width, length, fingers
set devices {
    MIP  pfet_01v8 DP    INP   TAIL 300  0.7  12
    MIM  pfet_01v8 DM    ITH   TAIL 300  0.7  12
    MDP  nfet_01v8 DP    DP    VSS  2    16   1
    MDM  nfet_01v8 DM    DM    VSS  2    16   1
    MNP  nfet_01v8 Y     DP    VSS  2    16   1
    MNM  nfet_01v8 X     DM    VSS  2    16   1
    MNB  nfet_01v8 NB    NB    VSS  1.5  12   1
    MNO  nfet_01v8 OUT   NB    VSS  1.5  12   1
    MPY  pfet_01v8 Y     Y     VDD  3    12   1
    MPX  pfet_01v8 X     Y     VDD  3    12   1
    MPB  pfet_01v8 IBIAS IBIAS VDD  4    2    1
    MPT  pfet_01v8 TAIL  IBIAS VDD  4    2    1
    MPN  pfet_01v8 NB    IBIAS VDD  1    2    1
    MPR  pfet_01v8 RDY   IBIAS VDD  0.42 5    1
    MPS  pfet_01v8 IBIAS EN    VDD  0.42 0.15 1
    MENP pfet_01v8 ENB   EN    VDD  0.84 0.15 1
    MPK  pfet_01v8 X     HOLDB VDD  0.42 0.15 1
    MPO  pfet_01v8 OUT   X     VDD  0.42 0.5  1
    MBP  pfet_01v8 HOLDB HOLD  VDD  0.42 0.5  1
    MHP  pfet_01v8 HOLD  RDY   VDD  0.42 2    1
    MENN nfet_01v8 ENB   EN    VSS  0.42 0.15 1
    MNT  nfet_01v8 TAIL  ENB   VSS  0.42 0.15 1
    MNR  nfet_01v8 RDY   ENB   VSS  0.42 0.15 1
    MNH  nfet_01v8 OUT   HOLD  VSS  0.42 0.15 1
    MHN  nfet_01v8 HOLD  RDY   VSS  0.42 2    1
    MBN  nfet_01v8 HOLDB HOLD  VSS  0.42 0.5  1
}

# RTH: width, total length and segments; MIMs: width and length
set rth_width 0.35
set rth_length 270
set rth_segments 10
set cth_size {27 27}
set crdy_size {16 16}

# paint in microns
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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
foreach {name model drain gate source width length fingers} $devices {
    set finger [expr {double($width) / $fingers}]
    set kind $model/$finger/$length
    set unit($name) $kind
    set slot($name) [list $kind $drain $gate $source]
    set count($name) $fingers
    if {[info exists cell($kind)]} continue

    # leave the strips of wide units in local interconnect
    # Full metal1 strips couple DP, DM and X to their neighbours, and every
    # femtofarad on X slows the comparator, so each stub lands on the end of
    # its strip nearest the tracks through a contact of its own.
    set bare($kind) [expr {$finger >= 1}]
    set cover [expr {$bare($kind) ? 0 : 100}]
    set cell($kind) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $finger l $length nf 1 guard 0 topc 1 botc 0 viasrc $cover viadrn $cover]
    load $cell($kind)
    lassign [extent] left bottom right top
    set pitch($kind) [expr {$length + 0.95}]
    set strip($kind) [expr {$length / 2.0 + 0.145}]
    set unit_bottom($kind) $bottom
    set unit_top($kind) $top
    set pmos($kind) [string match p* $model]
    select area [expr {$pmos($kind) ? "pdiffc" : "ndiffc"}]
    set strip_end($kind) [expr {[lindex [select bbox] 1] * 0.005 + 0.185}]
}
if {$count(MIP) != $count(MIM) || $unit(MIP) ne $unit(MIM)} {error "MIP and MIM differ"}

# make RTH with a dummy segment at each end, and the MIMs
# RTH is split into equal straight segments, which LVS adds back up in series.
if {$rth_segments % 2} {error "RTH needs an even number of segments"}
set cell(rth) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $rth_width l [expr {double($rth_length) / $rth_segments}] nx [expr {$rth_segments + 2}] guard 0]
load $cell(rth)
set rth_extent [extent]
foreach {name size} [list cth $cth_size crdy $crdy_size] {
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [lindex $size 0] l [lindex $size 1] nx 1 ny 1]
    load $cell($name)
    set cap_extent($name) [extent]
}
puts "comparator: device cells generated"

load comparator
box values 0 0 0 0

# order the tracks of a channel
set nets {VDD VSS DP TAIL DM INP ITH INM NB IBIAS EN ENB RDY HOLD HOLDB OUT Y X}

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

# map a height within the current row, measured from its tap edge
proc at {d} {
    global row_base row_top row_flip
    expr {$row_flip ? $row_top - $d : $row_base + $d}
}

# draw one row: tap strip, near tracks, units, far tracks
# A slot is the unit kind, the drain, gate and source net of one unit, and
# whether the unit is turned over. A unit's strips reach the near tracks by
# the tap and its gate the far ones, or the other way round when turned.
# Units of one row share a polarity, and sit in the tap net's well. A
# flipped row has its tap on top.
proc row {x0 slots {tap_net ""} {flip 0}} {
    global cell pitch strip strip_end unit_bottom unit_top pmos bare y track_pitch tracks row_base row_top row_flip

    set is_pmos $pmos([lindex $slots 0 0])
    if {$tap_net eq ""} {set tap_net [expr {$is_pmos ? "VDD" : "VSS"}]}
    set x1 $x0
    foreach slot $slots {set x1 [expr {$x1 + $pitch([lindex $slot 0])}]}

    # give the tracks their levels, up from the tap
    set near [list $tap_net]
    set far {}
    foreach slot $slots {
        lassign $slot kind drain gate source turned
        if {$turned eq ""} {
            lappend near $drain $source
            lappend far $gate
        } else {
            lappend near $gate
            lappend far $drain $source
        }
    }
    set unit_level [expr {[channel $near 0.86 near_level] - $track_pitch + 0.45}]
    set far_base 0.0
    set index 0
    foreach slot $slots {
        lassign $slot kind drain gate source turned
        lassign [list [expr {-$unit_bottom($kind)}] $unit_top($kind)] inner outer
        if {$turned ne ""} {lassign [list $outer $inner] inner outer}
        set unit_d($index) [expr {max($unit_level, 0.71 + $inner)}]
        set far_base [expr {max($far_base, $unit_d($index) + $outer + 0.45)}]
        incr index
    }
    set height [expr {[channel $far $far_base far_level] - $track_pitch + 0.45}]
    set row_base $y
    set row_top [expr {$y + $height}]
    set row_flip $flip

    set tap_y [tap $is_pmos $x0 $x1 [expr {min([at 0], [at 0.41])}]]

    # place the units, and run their strips and gates to the tracks
    set x $x0
    set index 0
    set reach(near) {}
    set reach(far) {}
    foreach slot $slots {
        lassign $slot kind drain gate source turned
        set centre [expr {$x + $pitch($kind) / 2.0}]
        set unit_y [at $unit_d($index)]
        set turn [expr {$turned ne ""}]
        box values 0 0 0 0
        getcell $cell($kind) [expr {$flip != $turn ? "v" : "0"}] child 0 0 parent [um $centre] [um $unit_y]
        set strips [expr {$turn ? "far" : "near"}]
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$centre + $side * $strip($kind)}]
            if {$turn} {
                set level $far_level($net)
                set end [at [expr {$level + 0.13}]]
            } elseif {$net eq $tap_net} {
                set level $near_level($net)
                set end [at 0.06]
                square mcon $xs $tap_y 0.17
            } else {
                set level $near_level($net)
                set end [at [expr {$level - 0.13}]]
            }
            if {$bare($kind)} {
                set landing [at [expr {$unit_d($index) + ($turn ? -1 : 1) * $strip_end($kind)}]]
                square mcon $xs $landing 0.17
                stub $xs [expr {min($end, $landing - 0.145)}] [expr {max($end, $landing + 0.145)}]
            } else {
                stub $xs $end $unit_y
            }
            via $xs [at $level] $side
            dict lappend reach($strips) $net $xs
        }
        if {$turn} {
            set level $near_level($gate)
            set from [expr {$unit_d($index) - $unit_top($kind) + 0.1}]
            set to [expr {$level - 0.13}]
            dict lappend reach(near) $gate $centre
        } else {
            set level $far_level($gate)
            set from [expr {$unit_d($index) + $unit_top($kind) - 0.1}]
            set to [expr {$level + 0.13}]
            dict lappend reach(far) $gate $centre
        }
        stub $centre [at $from] [at $to]
        via $centre [at $level] 0
        set x [expr {$x + $pitch($kind)}]
        incr index
    }
    foreach side {near far} {
        dict for {net points} $reach($side) {
            lappend tracks [list $net [at [set ${side}_level($net)]] \
                [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {[tcl::mathfunc::max {*}$points] + 0.3}]]
        }
    }

    # run the n-well over the whole row, so the wells of stacked rows merge
    if {$is_pmos} {
        rect nwell [expr {$x0 - 0.2}] [expr {$flip ? $row_base : $row_base - 0.2}] \
            [expr {$x1 + 0.2}] [expr {$flip ? $row_top + 0.2 : $row_top}]
    }
    set y $row_top
    puts [format "comparator: row of %d units drawn, %.1f by %.1f um" [llength $slots] \
        [expr {$x1 - $x0}] $height]
    return $x1
}

# close a well with one more tap, strapped to its net through a track
# Long fingers reach over 15 um from the tap below them (LU.3).
proc close_well {x0 x1 net} {
    global y tracks
    set centre [tap 1 $x0 $x1 $y]
    rect mcon [expr {$x0 + 0.1}] [expr {$centre - 0.085}] [expr {$x1 - 0.1}] [expr {$centre + 0.085}]
    rect metal1 [expr {$x0 + 0.03}] [expr {$centre - 0.17}] [expr {$x1 - 0.03}] [expr {$centre + 0.17}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 2.0}]} {
        via $x $centre 0
    }
    lappend tracks [list $net $centre $x0 $x1]
    rect nwell [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.61}]
    set y [expr {$y + 0.61}]
}

# list the slots of a row of named devices, finger by finger
# A leading minus puts a device's drain on its left, and a leading caret
# turns it over, with its gate down by the tap.
proc slots {names} {
    global slot count
    set result {}
    foreach name $names {
        set device [string trimleft $name -^]
        lassign $slot($device) kind drain gate source
        if {[string first - $name] >= 0} {lassign [list $source $drain] drain source}
        set entry [list $kind $drain $gate $source]
        if {[string first ^ $name] >= 0} {lappend entry turned}
        for {set k 0} {$k < $count($device)} {incr k} {lappend result $entry}
    }
    return $result
}

# find the drain strip of a device in a row of named devices
proc drain_x {names target} {
    global unit pitch strip count
    set x 0.0
    foreach name $names {
        set device [string trimleft $name -^]
        set kind $unit($device)
        if {$device eq $target} {
            set side [expr {[string first - $name] >= 0 ? -1 : 1}]
            return [expr {$x + $pitch($kind) / 2.0 + $side * $strip($kind)}]
        }
        set x [expr {$x + $count($device) * $pitch($kind)}]
    }
    error "$target is not in $names"
}

# hang a MIM's bottom plate on a VSS track below it
# Via2 must stay 0.1 um off the MIM layer, so a metal3 tab is drawn down
# from the plate's lower edge and the vias sit on the tab.
proc cap_tab {x_left bottom level} {
    global tracks
    rect metal3 [expr {$x_left + 1.0}] [expr {$level - 0.2}] [expr {$x_left + 3.0}] [expr {$bottom + 0.1}]
    foreach x [list [expr {$x_left + 1.5}] [expr {$x_left + 2.5}]] {
        square via2 $x $level 0.28
    }
    lappend tracks [list VSS $level [expr {$x_left + 1.0}] [expr {$x_left + 3.0}]]
}

# place a MIM with its lower left corner given, and note its metal3
proc mim {name left_x bottom_y} {
    global cell cap_extent keepout
    lassign $cap_extent($name) left bottom right top
    set x [expr {$left_x - $left}]
    set y [expr {$bottom_y - $bottom}]
    box values 0 0 0 0
    getcell $cell($name) child 0 0 parent [um $x] [um $y]
    lappend keepout [list $left_x [expr {$bottom_y - 2.0}] [expr {$x + $right + 1.5}] [expr {$y + $top}]]
    return [list $x $y [expr {$y + $top}]]
}

set x0 0.0
set gap 1.5

# draw the NMOS mirrors and switches
foreach names {{MDM MDP} {MNH -MNO MNB MHN MBN MENN MNT MNR}} {
    row $x0 [slots $names]
}

# draw the X mirrors, with MNM's drain right under MPX's
# The NMOS row is flipped, so the high-impedance node X reaches across
# the two taps alone.
set nmos_row {-MNM -MNP}
set pmos_row {MPK ^MPO -MPX MPY}
set shift [expr {[drain_x $pmos_row MPX] - [drain_x $nmos_row MNM]}]
row [expr {$x0 + max(0, $shift)}] [slots $nmos_row] VSS 1
set vss_level [at 0.86]
set y [expr {$y + 0.6}]
set pmos_base $y
set right [row [expr {$x0 - min(0, $shift)}] [slots $pmos_row]]
puts "comparator: NMOS rows drawn"

# draw the other PMOS mirrors and switches
set right [expr {max($right, [row $x0 [slots {MPN MPB MPT MPR MPS MENP MBP MHP}]])}]

# hang CRDY beside the PMOS rows on the X row's VSS track
set crdy_left [expr {$right + $gap}]
lassign [mim crdy $crdy_left $pmos_base] crdy_x crdy_y crdy_top
cap_tab $crdy_left $pmos_base $vss_level
lappend plates [list RDY $crdy_y [expr {$crdy_left + 1.5}]]
set y [expr {max($y, $crdy_top) + $gap}]
puts "comparator: PMOS rows and CRDY drawn"

# draw the input pair, ABBA by finger with a dummy at each end
# The pair sits in a well of its own, tied to TAIL at both ends. Every
# other finger is mirrored, so that neighbours share a net at each
# boundary, and each device has as many fingers facing either way.
set fingers [expr {2 * $count(MIP)}]
set line [list [list $unit(MIP) TAIL TAIL TAIL]]
for {set k 0} {$k < $fingers} {incr k} {
    set place [expr {$k < $fingers / 2 ? $k : $fingers - 1 - $k}]
    set name [lindex {MIP MIM MIM MIP} [expr {$place % 4}]]
    lappend line [lindex [slots [expr {$k % 2 ? $name : "-$name"}]] 0]
}
lappend line [lindex $line 0]
set pair_right [row $x0 $line TAIL]
close_well $x0 $pair_right TAIL
set y [expr {$y + 1.0}]
puts "comparator: input pair drawn"

# draw RTH over its own channel, with CTH beside it
# Segment 1 and the last segment end on the channel, the others are
# linked in series at alternate ends, and each dummy is shorted to VSS.
lassign $rth_extent left bottom right_edge top
set segment_pitch [expr {($right_edge - $left - $rth_width) / ($rth_segments + 1)}]
set rth_x [expr {$x0 + 0.5 - $left}]
set level [channel {VSS ITH INM} [expr {$y + 0.3}] rth_track]
set rth_y [expr {$level - $track_pitch + 0.45 - $bottom}]
box values 0 0 0 0
getcell $cell(rth) child 0 0 parent [um $rth_x] [um $rth_y]
set low_pad [expr {$rth_y + $bottom + 0.03}]
set high_pad [expr {$rth_y + $top - 0.03}]
for {set k 0} {$k <= $rth_segments + 1} {incr k} {
    set xs($k) [expr {$rth_x + $left + $rth_width / 2.0 + $k * $segment_pitch}]
}
for {set k 1} {$k < $rth_segments} {incr k} {
    set next [expr {$k + 1}]
    if {$k % 2} {
        rect metal1 [expr {$xs($k) - 0.125}] [expr {$high_pad - 0.45}] [expr {$xs($next) + 0.125}] $high_pad
    } else {
        rect metal1 [expr {$xs($k) - 0.125}] $low_pad [expr {$xs($next) + 0.125}] [expr {$low_pad + 0.45}]
    }
}
set last [expr {$rth_segments + 1}]
foreach k [list 0 $last] {
    rect metal1 [expr {$xs($k) - 0.125}] $low_pad [expr {$xs($k) + 0.125}] $high_pad
}
foreach k [list 0 1 $rth_segments $last] net {VSS INM ITH VSS} {
    stub $xs($k) [expr {$rth_track($net) - 0.13}] [expr {$low_pad + 0.45}]
    via $xs($k) $rth_track($net) 0
}
foreach net {VSS INM ITH} ends [list [list 0 $last] {1 1} [list $rth_segments $rth_segments]] {
    lassign $ends from to
    lappend tracks [list $net $rth_track($net) [expr {$xs($from) - 0.3}] [expr {$xs($to) + 0.3}]]
}

set cth_left [expr {$rth_x + $right_edge + $gap}]
lassign [mim cth $cth_left [expr {$rth_y + $bottom}]] cth_x cth_y
cap_tab $cth_left [expr {$rth_y + $bottom}] $rth_track(VSS)
lappend plates [list ITH $cth_y [expr {$cth_left + 1.5}]]
puts "comparator: RTH and CTH drawn"

# find the span of every net's tracks and plate routes
foreach track [concat $tracks $plates] {
    lassign $track net level
    if {![info exists low($net)]} {
        set low($net) $level
        set high($net) $level
        set extents($net) {}
    }
    set low($net) [expr {min($low($net), $level)}]
    set high($net) [expr {max($high($net), $level)}]
    if {[llength $track] == 4} {lappend extents($net) [lrange $track 2 3]}
}

# place the port straps left of the rows, sharing a column where spans do not overlap
set ports {VDD VSS EN INP INM IBIAS ITH OUT}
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
    set strap($net) [expr {$x0 - 1.0 - 1.2 * $column}]
}

# place every other net's strap over the rows, where its tracks need the least stretch
# Straps whose spans overlap keep 1.6 um apart, or 4 um from the X strap,
# whose every femtofarad adds about 60 ns to the delay at ss. All keep
# 1.4 um off the MIMs' plates (capm.11). A net with one track and no port
# needs no strap.
set quiet {X}
proc clear {x net} {
    global strap low high keepout quiet
    set bottom [expr {$low($net) - 0.35}]
    set top [expr {$high($net) + 0.35}]
    foreach other [array names strap] {
        if {$other eq $net} continue
        set spacing [expr {$net in $quiet || $other in $quiet ? 4.0 : 1.6}]
        if {$low($other) - 0.35 < $top + 0.3 && $high($other) + 0.35 > $bottom - 0.3
                && abs($strap($other) - $x) < $spacing} {return 0}
    }
    foreach area $keepout {
        lassign $area x1 y1 x2 y2
        if {$x + 1.8 > $x1 && $x - 1.8 < $x2 && $top + 1.6 > $y1 && $bottom - 1.6 < $y2} {return 0}
    }
    return 1
}
set internal {}
foreach net $nets {
    if {$net in $ports || [llength $extents($net)] < 2} continue
    lappend internal [list $net [expr {$net in $quiet ? -1 : $high($net) - $low($net)}]]
}
foreach item [lsort -real -index 1 $internal] {
    set net [lindex $item 0]
    set best ""
    for {set x [expr {$x0 + 0.5}]} {$x < $pair_right} {set x [expr {$x + 0.1}]} {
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

# draw the straps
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

# bring each MIM's top plate over to its strap on metal4
foreach plate $plates {
    lassign $plate net level right
    rect metal4 [expr {$strap($net) - 0.3}] [expr {$level - 0.5}] $right [expr {$level + 0.5}]
    square via3 $strap($net) $level 0.32
}
puts "comparator: [llength $tracks] tracks and [llength $plates] plates strapped"

# label the ports on their straps
set index 1
foreach net $ports {
    set middle [expr {($low($net) + $high($net)) / 2.0}]
    rect metal3 [expr {$strap($net) - 0.2}] $middle [expr {$strap($net) + 0.2}] [expr {$middle + 0.4}]
    label $net c metal3
    port make $index
    incr index
}

# write the GDS
file mkdir [file dirname $gds]
gds write $gds
puts "comparator: wrote $gds"
quit -noprompt
