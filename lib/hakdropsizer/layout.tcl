# Magic layout of the comparator
#
# The input units, dummies and gate capacitors form the bottom row, the
# NMOS tail, latch and inverter devices the middle row, and the PMOS devices
# the top row in the n-well, each device from the kit's Magic generator and
# each NMOS and PMOS group inside its own guard ring. Vertical met1 stubs
# join the device contacts to horizontal met2 tracks in the channels between
# the rows, and four met1 lanes carry the integration and latch nodes up
# through the rows.
namespace eval ::hakdropsizer::layout {
    # met1 stub and lane width, equal to the via1 size
    variable wire 0.26
    # met1 and met2 spacing
    variable space 0.14
    # stub centres closer than this must be on one net
    variable reach 0.40
    # track pitch with stubs from one side, and from both sides
    variable single 0.40
    variable mixed 0.50
    # row extent to the nearest track
    variable gap 0.45
    # outermost feature to a guard ring's centre line
    variable margin 0.45
}

# Round to the kit's 5 nm grid
proc ::hakdropsizer::layout::snap {value} {
    expr {round($value / 0.005) * 0.005}
}

proc ::hakdropsizer::layout::um {value} {
    format %.3fum [snap $value]
}

# Round up to 10 nm, so that halves stay on the grid
proc ::hakdropsizer::layout::ceil10 {value} {
    expr {ceil(round($value * 1000.0) / 10.0) / 100.0}
}

# The extents of one generated device about its gate centre. A gate on the
# "up" side has its contact above the channel and its source and drain
# contacts wired downwards, and the reverse for "down".
proc ::hakdropsizer::layout::shape {type w l side} {
    # pfet contact moved out by 5 nm so that the generator's centring
    # offset lands on the grid
    set contact [expr {$type eq "n" ? 0.275 : 0.325}]
    set pad [expr {$w / 2.0 + $contact}]
    set far [expr {$pad + 0.165}]
    set near [expr {$w / 2.0 + 0.13}]
    if {$side eq "up"} {
        set top $far
        set bottom $near
    } else {
        set top $near
        set bottom $far
    }
    dict create contact $contact pad $pad top $top bottom $bottom \
        stripe [expr {$l / 2.0 + 0.145}] half [expr {$l / 2.0 + 0.29}]
}

# Track levels of one channel. Each item is {net x kind}: "below" and
# "above" are stubs that end on the net's track from that side, "via" is a
# lane that passes and connects, "through" one that passes. The groups of
# nets take levels upwards in their order, and the nets of one group share
# a level where their spans keep apart. A stub from above must end above
# any stub of another net from below at its place.
proc ::hakdropsizer::layout::levels {channel items groups extents} {
    variable reach
    variable space

    # spans of the connected nets
    set spans [dict create]
    foreach item $items {
        lassign $item net x kind
        if {$kind eq "through"} {
            continue
        }
        set low [expr {$x - 0.18}]
        set high [expr {$x + 0.18}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set spans $net [list $low $high]
    }
    dict for {net extent} $extents {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            lassign $extent extent_low extent_high
            dict set spans $net [list [expr {min($low, $extent_low)}] [expr {max($high, $extent_high)}]]
        }
    }

    # levels by groups
    set level [dict create]
    set next 0
    foreach group $groups {
        set first $next
        foreach net $group {
            if {![dict exists $spans $net]} {
                continue
            }
            lassign [dict get $spans $net] low high
            set index $first
            while 1 {
                set clash 0
                dict for {other other_index} $level {
                    lassign [dict get $spans $other] other_low other_high
                    if {$other_index == $index && $low < $other_high + $space && $other_low < $high + $space} {
                        set clash 1
                    }
                }
                if {!$clash} {
                    break
                }
                incr index
            }
            dict set level $net $index
            set next [expr {max($next, $index + 1)}]
        }
    }
    foreach net [dict keys $spans] {
        if {![dict exists $level $net]} {
            error "layout: channel $channel has no track for $net"
        }
    }

    # stubs that meet
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] net_i x_i kind_i
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] net_j x_j kind_j
            if {$net_i eq $net_j || abs($x_i - $x_j) >= $reach - 1e-6} {
                continue
            }
            if {$kind_i eq "below" && $kind_j eq "above"} {
                set fits [expr {[dict get $level $net_i] < [dict get $level $net_j]}]
            } elseif {$kind_i eq "above" && $kind_j eq "below"} {
                set fits [expr {[dict get $level $net_j] < [dict get $level $net_i]}]
            } else {
                set fits 0
            }
            if {!$fits} {
                error "layout: in channel $channel the $kind_i wire of $net_i at x=$x_i meets the $kind_j wire of $net_j at x=$x_j"
            }
        }
    }
    list $level $spans
}

# The largest extent of a row's devices about the row's centre line
proc ::hakdropsizer::layout::extent {plan row key} {
    set most 0.0
    dict for {name placed} $plan {
        if {[dict get $placed row] == $row} {
            set most [expr {max($most, [dict get $placed shape $key])}]
        }
    }
    return $most
}

proc ::hakdropsizer::layout::track_y {tracks base channel net} {
    set index [dict get $tracks $channel level $net]
    expr {[dict get $base $channel] + $index * [dict get $tracks $channel pitch]}
}

# A via1 at x y with its met1 pad along the stub and met2 pad along the track
proc ::hakdropsizer::layout::via {paint net x y} {
    dict lappend paint via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    dict lappend paint m1 [list [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}] $net]
    dict lappend paint m2 [list [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]]
    return $paint
}

# Fillers between met1 rectangles {x1 y1 x2 y2 net} of one net that face
# each other closer than the spacing rule
proc ::hakdropsizer::layout::bridges {rects} {
    variable space
    set fill {}
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2 net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2 other
            if {$other ne $net} {
                continue
            }
            set dx [expr {max($ax1, $bx1) - min($ax2, $bx2)}]
            set dy [expr {max($ay1, $by1) - min($ay2, $by2)}]
            if {$dx >= $space - 1e-6 || $dy >= $space - 1e-6 || ($dx <= 1e-6 && $dy <= 1e-6)} {
                continue
            }
            if {$dx > 1e-6 && $dy > 1e-6} {
                error "layout: met1 of $net meets itself corner to corner near x=$ax1 y=$ay1"
            }
            if {$dx > 1e-6} {
                lappend fill [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] $net]
            } else {
                lappend fill [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] $net]
            }
        }
    }
    return $fill
}

# Vias in one line that come closer than their spacing rule become one
# via area, which Magic fills with an array of cuts
proc ::hakdropsizer::layout::merge {rects} {
    set merged {}
    set current {}
    foreach rect [lsort -real -index 1 [lsort -real -index 0 $rects]] {
        lassign $rect x1 y1 x2 y2
        if {[llength $current] && abs([lindex $current 1] - $y1) < 1e-6
                && abs([lindex $current 3] - $y2) < 1e-6 && $x1 - [lindex $current 2] < 0.06 + 1e-6} {
            lset current 2 [expr {max([lindex $current 2], $x2)}]
            continue
        }
        if {[llength $current]} {
            lappend merged $current
        }
        set current $rect
    }
    if {[llength $current]} {
        lappend merged $current
    }
    return $merged
}

# The Magic script that draws the comparator cell and writes its .mag and
# GDS in outdir. W and L come from the cell's device list, which the
# schematic shares, so size is not read here.
proc ::hakdropsizer::layout::comparator_script {kit cell size slots outdir} {
    variable wire
    variable single
    variable mixed
    variable gap
    variable margin
    variable space
    variable reach

    set nfet [dict get $kit nfet]
    set pfet [dict get $kit pfet]

    # devices by name
    set devices [dict create]
    foreach device [dict get $cell devices] {
        dict set devices [dict get $device name] $device
    }
    foreach name [dict keys $devices] {
        set device [dict get $devices $name]
        foreach key {w l} {
            set value [dict get $device $key]
            if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                error "layout: $key of $name is $value um; the layout needs W and L on a 10 nm grid"
            }
        }
    }

    # floorplan of the left half and the centre: row, side of the gate
    # contact, and the nets of the gate and of the left and right contacts;
    # the input units have the drain on the left
    set plan [dict create \
        XDL   {row 0 side down gate vss  left vss   right vss} \
        XA1   {row 0 side down gate inp  left intp  right tail} \
        XB1   {row 0 side down gate inn  left intn  right tail} \
        XCIP  {row 0 side up   gate intp left vss   right vss} \
        XTAIL {row 1 side up   gate clk  left tail  right vss} \
        XLNP  {row 1 side up   gate latn left latp  right intp} \
        XINPN {row 1 side down gate latp left vss   right outp} \
        XPIP  {row 2 side down gate clk  left vccd  right intp} \
        XPLP  {row 2 side down gate clk  left vccd  right latp} \
        XLPP  {row 2 side down gate latn left vccd  right latp} \
        XINPP {row 2 side up   gate latp left vccd  right outp}]
    set mirror_names {XLNP XLNN XINPN XINNN XPIP XPIN XPLP XPLN XLPP XLPN XINPP XINNP XCIP XCIN}
    set mirror_nets {intp intn intn intp latp latn latn latp outp outn outn outp inp inn inn inp}
    foreach {name twin} $mirror_names {
        dict set plan $twin [dict create row [dict get $plan $name row] \
            side [dict get $plan $name side] \
            gate [string map $mirror_nets [dict get $plan $name gate]] \
            left [string map $mirror_nets [dict get $plan $name right]] \
            right [string map $mirror_nets [dict get $plan $name left]]]
    }
    foreach {name twin} {XA1 XA2 XB1 XB2 XDL XDR} {
        dict set plan $twin [dict get $plan $name]
    }

    # every device of the cell, once, with the planned nets
    if {[lsort [dict keys $plan]] ne [lsort [dict keys $devices]]} {
        error "layout: the comparator's devices differ from the floorplan ([lsort [dict keys $devices]])"
    }
    dict for {name placed} $plan {
        set device [dict get $devices $name]
        set type [expr {[dict get $device model] eq $nfet ? "n" : "p"}]
        set planned [lsort [list [dict get $placed left] [dict get $placed right]]]
        set drawn [lsort [list [dict get $device d] [dict get $device s]]]
        set body [expr {$type eq "n" ? "vss" : "vccd"}]
        set row [dict get $placed row]
        if {$planned ne $drawn || [dict get $device g] ne [dict get $placed gate]
                || [dict get $device b] ne $body || ($type eq "n") != ($row < 2)
                || [dict get $device model] ni [list $nfet $pfet]
                || ($row == 0 && [dict get $placed left] ne [dict get $device d])} {
            error "layout: $name ([dict get $device model] [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]) no longer fits the floorplan"
        }
        dict set plan $name type $type
        dict set plan $name w [dict get $device w]
        dict set plan $name l [dict get $device l]
        dict set plan $name model [dict get $device model]
        dict set plan $name shape [shape $type [dict get $device w] [dict get $device l] [dict get $placed side]]
    }

    # input units in their slots
    set units {XDL XA1 XB1 XB2 XA2 XDR}
    if {[lsort [dict keys $slots]] ne [lsort $units]} {
        error "layout: slots must name exactly $units"
    }
    set used {}
    foreach name $units {
        set slot [dict get $slots $name]
        if {![string is integer -strict $slot] || $slot in $used} {
            error "layout: slot $slot of $name is not a free integer slot"
        }
        lappend used $slot
    }

    # unit pitch: a lane between two slots clears the units' stubs, and
    # the latch devices clear the tail device and the lanes
    set in_l [dict get $plan XA1 l]
    set tail_l [dict get $plan XTAIL l]
    set latch_l [dict get $plan XLNP l]
    set pitch [ceil10 [expr {max($in_l + 1.09, $tail_l + 0.85, $latch_l + 0.69)}]]
    set axis [expr {2.5 * $pitch}]
    foreach name $units {
        dict set plan $name x [expr {[dict get $slots $name] * $pitch}]
    }
    set reserve [expr {[dict get $plan XA1 shape half] + 0.27}]
    dict set plan XCIP x [expr {[tcl::mathfunc::min {*}$used] * $pitch - $reserve - [dict get $plan XCIP shape half]}]
    dict set plan XCIN x [expr {[tcl::mathfunc::max {*}$used] * $pitch + $reserve + [dict get $plan XCIN shape half]}]

    # row 1 about the axis, whose tail contact sits between two slots
    dict set plan XTAIL x [expr {$axis + [dict get $plan XTAIL shape stripe]}]
    set latch_offset [expr {$pitch + [dict get $plan XLNP shape stripe]}]
    set lane_int [expr {2.0 * $pitch}]
    set lane_lat [expr {$lane_int + $reach}]
    set lane_clear [expr {$lane_lat + $reach}]

    # row 2: each latch PMOS above its NMOS twin, so that their gates meet
    # on one line, and the precharge devices in the room left around it
    # and the lanes
    set offsets [dict create XLNP $latch_offset XLPP $latch_offset]
    set taken [list $latch_offset [dict get $plan XLPP shape half]]
    set offset 0.0
    foreach name {XPIP XPLP} {
        set half [dict get $plan $name shape half]
        set l [dict get $plan $name l]
        set offset [expr {max($offset, $half + $space)}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach lane [list $lane_int $lane_lat] {
                if {abs($offset - $lane) < $l / 2.0 + 0.545 - 1e-6} {
                    set offset [expr {$lane + $l / 2.0 + 0.545}]
                    set moved 1
                }
            }
            foreach {centre other} $taken {
                if {abs($offset - $centre) < $half + 0.27 + $other - 1e-6} {
                    set offset [expr {$centre + $other + 0.27 + $half}]
                    set moved 1
                }
            }
        }
        set offset [snap $offset]
        dict set offsets $name $offset
        lappend taken $offset $half
    }

    # inverter column outside both rows, outputs on one line through both
    set column $lane_clear
    set half [dict get $plan XINPP shape half]
    foreach {centre other} $taken {
        set column [expr {max($column, $centre + $other + 0.27 + $half - [dict get $plan XINPP shape stripe])}]
    }
    foreach name {XINPN XINPP} {
        dict set offsets $name [expr {$column + [dict get $plan $name shape stripe]}]
    }
    dict for {name offset} $offsets {
        set twin [dict get [dict create {*}$mirror_names] $name]
        dict set plan $name x [expr {$axis - $offset}]
        dict set plan $twin x [expr {$axis + $offset}]
    }
    set lanes [list intp [expr {$axis - $lane_int}] latp [expr {$axis - $lane_lat}] \
        intn [expr {$axis + $lane_int}] latn [expr {$axis + $lane_lat}]]

    # stubs: contacts toward the channel above or below their row, supply
    # contacts to a guard ring of their net there
    set channel_above {0 b 1 d 2 e}
    set channel_below {0 a 1 b 2 d}
    set ring_above {1 nmos_top 2 pmos_top}
    set ring_below {0 nmos_bottom 2 pmos_bottom}
    set stubs {}
    dict for {name placed} $plan {
        set x [dict get $placed x]
        set row [dict get $placed row]
        set side [dict get $placed side]
        set stripe [dict get $placed shape stripe]
        if {$name in {XDL XDR}} {
            continue
        }
        if {$side eq "up"} {
            set gate_channel [dict get $channel_above $row]
            set gate_kind below
            set pins_channel [dict get $channel_below $row]
            set pins_kind above
            set pins_ring [expr {[dict exists $ring_below $row] ? [dict get $ring_below $row] : ""}]
        } else {
            set gate_channel [dict get $channel_below $row]
            set gate_kind above
            set pins_channel [dict get $channel_above $row]
            set pins_kind below
            set pins_ring [expr {[dict exists $ring_above $row] ? [dict get $ring_above $row] : ""}]
        }
        lappend stubs [list $name gate [dict get $placed gate] $x $gate_channel $gate_kind ""]
        foreach {which sign} {left -1 right 1} {
            set net [dict get $placed $which]
            set ring [expr {($net eq "vss" && [string match nmos* $pins_ring])
                || ($net eq "vccd" && [string match pmos* $pins_ring]) ? $pins_ring : ""}]
            lappend stubs [list $name $which $net [expr {$x + $sign * $stripe}] $pins_channel $pins_kind $ring]
        }
    }

    # channel items
    set items [dict create a {} b {} d {} e {}]
    foreach stub $stubs {
        lassign $stub name which net x channel kind ring
        if {$ring eq ""} {
            dict lappend items $channel [list $net $x $kind]
        } elseif {$ring in {nmos_bottom pmos_top}} {
            dict lappend items $channel [list $net $x through]
        }
    }
    foreach {net x} $lanes {
        dict lappend items b [list $net $x above]
        dict lappend items d [list $net $x [expr {[string match lat* $net] ? "via" : "through"}]]
        dict lappend items e [list $net $x below]
    }

    # horizontal extents of both wells, and the cell's edges
    set nmos_low 1e9
    set nmos_high -1e9
    set pmos_low 1e9
    set pmos_high -1e9
    dict for {name placed} $plan {
        set low [expr {[dict get $placed x] - [dict get $placed shape half]}]
        set high [expr {[dict get $placed x] + [dict get $placed shape half]}]
        if {[dict get $placed type] eq "n"} {
            set nmos_low [expr {min($nmos_low, $low)}]
            set nmos_high [expr {max($nmos_high, $high)}]
        } else {
            set pmos_low [expr {min($pmos_low, $low)}]
            set pmos_high [expr {max($pmos_high, $high)}]
        }
    }
    foreach {net x} $lanes {
        foreach which {nmos pmos} {
            set ${which}_low [expr {min([set ${which}_low], $x - $wire / 2.0)}]
            set ${which}_high [expr {max([set ${which}_high], $x + $wire / 2.0)}]
        }
    }
    set nmos_ring_left [expr {$axis - [ceil10 [expr {$axis - $nmos_low + $margin}]]}]
    set nmos_ring_right [expr {$axis + [ceil10 [expr {$nmos_high + $margin - $axis}]]}]
    set pmos_ring_left [expr {$axis - [ceil10 [expr {$axis - $pmos_low + $margin}]]}]
    set pmos_ring_right [expr {$axis + [ceil10 [expr {$pmos_high + $margin - $axis}]]}]
    set edge_left [expr {min($nmos_ring_left, $pmos_ring_left) - 0.265}]
    set edge_right [expr {max($nmos_ring_right, $pmos_ring_right) + 0.265}]

    # track levels
    # A second track of one net (the twin) gives the two nets of a pair the
    # same neighbours: vss on either side of the input nets, tail on
    # either side of the integration nets and clk on either side of the
    # latch nets.
    set channels {
        a {single {inp inn} {inp left inn right} {vss above inn}}
        b {mixed {tail intp intn vss {latp latn}} {vss both} {tail above intn}}
        d {mixed {latp latn {clk outp outn}} {outp left outn right} {clk below latp}}
        e {single {{latp latn} {intp intn}} {} {}}
    }
    set tracks [dict create]
    foreach {channel spec} $channels {
        lassign $spec kind groups extended twin
        set extents [dict create]
        foreach {net where} $extended {
            if {$net eq "vss"} {
                dict set extents $net [list [expr {$nmos_ring_left - 0.18}] [expr {$nmos_ring_right + 0.18}]]
            } elseif {$where eq "left"} {
                dict set extents $net [list $edge_left $edge_left]
            } else {
                dict set extents $net [list $edge_right $edge_right]
            }
        }
        lassign [levels $channel [dict get $items $channel] $groups $extents] level spans
        set count 0
        dict for {net index} $level {
            set count [expr {max($count, $index + 1)}]
        }
        if {[llength $twin]} {
            lassign $twin net where anchor
            set index [expr {[dict get $level $anchor] + ($where eq "above" ? 1 : 0)}]
            dict for {other other_index} $level {
                if {$other_index >= $index} {
                    dict set level $other [expr {$other_index + 1}]
                }
            }
            incr count
            if {$net eq "vss"} {
                set span [list [expr {$nmos_ring_left - 0.18}] [expr {$nmos_ring_right + 0.18}]]
            } else {
                set span [dict get $spans $net]
            }
            set twin [list $net $index {*}$span]
        }
        dict set tracks $channel [dict create level $level spans $spans count $count twin $twin \
            pitch [expr {$kind eq "single" ? $single : $mixed}]]
    }

    # rows, channels and rings from the bottom up
    set row_y(0) 0.0
    set span_a [expr {([dict get $tracks a count] - 1) * [dict get $tracks a pitch]}]
    set base [dict create a [expr {-[extent $plan 0 bottom] - $gap - $span_a}]]
    set nmos_ring_bottom [expr {[dict get $base a] - 0.5}]
    dict set base b [expr {[extent $plan 0 top] + $gap}]
    set top_b [expr {[dict get $base b] + ([dict get $tracks b count] - 1) * [dict get $tracks b pitch]}]
    set row_y(1) [expr {$top_b + $gap + [extent $plan 1 bottom]}]
    set nmos_ring_top [expr {$row_y(1) + [extent $plan 1 top] + $gap}]
    dict set base d [expr {$nmos_ring_top + 0.5}]
    set top_d [expr {[dict get $base d] + ([dict get $tracks d count] - 1) * [dict get $tracks d pitch]}]
    set pmos_ring_bottom [expr {$top_d + 0.5}]
    set row_y(2) [expr {$pmos_ring_bottom + 0.5 + [extent $plan 2 bottom]}]
    dict set base e [expr {$row_y(2) + [extent $plan 2 top] + $gap}]
    set top_e [expr {[dict get $base e] + ([dict get $tracks e count] - 1) * [dict get $tracks e pitch]}]
    set pmos_ring_top [expr {$top_e + 0.5}]
    foreach name {nmos_ring_bottom nmos_ring_top pmos_ring_bottom pmos_ring_top} {
        set $name [expr {round([set $name] * 100.0) / 100.0}]
    }
    set ring_y(nmos_bottom) $nmos_ring_bottom
    set ring_y(nmos_top) $nmos_ring_top
    set ring_y(pmos_top) $pmos_ring_top
    set ring_y(pmos_bottom) $pmos_ring_bottom

    # shapes by layer, painted in this order
    set paint [dict create li {} m1 {} m2 {} mcon {} via1 {}]
    set half_wire [expr {$wire / 2.0}]

    # device stubs to their tracks or ring edges; the rings with a met1
    # strip need no contact of their own
    foreach stub $stubs {
        lassign $stub name which net x channel kind ring
        set y [set row_y([dict get $plan $name row])]
        if {$which eq "gate"} {
            set sign [expr {[dict get $plan $name side] eq "up" ? 1 : -1}]
            set y [expr {$y + $sign * [dict get $plan $name shape pad]}]
        }
        if {$ring in {nmos_top pmos_bottom}} {
            set end $ring_y($ring)
            dict lappend paint mcon [list [expr {$x - 0.085}] [expr {$end - 0.085}] [expr {$x + 0.085}] [expr {$end + 0.085}]]
            set end [expr {$end + ($end > $y ? 0.145 : -0.145)}]
        } elseif {$ring ne ""} {
            set end $ring_y($ring)
        } else {
            set end [track_y $tracks $base $channel $net]
            set paint [via $paint $net $x $end]
        }
        dict lappend paint m1 [list [expr {$x - $half_wire}] [expr {min($y, $end)}] [expr {$x + $half_wire}] [expr {max($y, $end)}] $net]
    }

    # lanes from the input channel to the PMOS channel
    foreach {net x} $lanes {
        set low [track_y $tracks $base b $net]
        set high [track_y $tracks $base e $net]
        dict lappend paint m1 [list [expr {$x - $half_wire}] $low [expr {$x + $half_wire}] $high $net]
        set paint [via $paint $net $x $low]
        set paint [via $paint $net $x $high]
        if {[string match lat* $net]} {
            set paint [via $paint $net $x [track_y $tracks $base d $net]]
        }
    }

    # tracks
    foreach channel {a b d e} {
        dict for {net span} [dict get $tracks $channel spans] {
            lassign $span low high
            set y [track_y $tracks $base $channel $net]
            dict lappend paint m2 [list $low [expr {$y - $half_wire}] $high [expr {$y + $half_wire}]]
            if {$net eq "vss"} {
                set paint [via $paint $net $nmos_ring_left $y]
                set paint [via $paint $net $nmos_ring_right $y]
            }
        }

        # the twin joins the stubs of its net that cross it
        set twin [dict get $tracks $channel twin]
        if {[llength $twin]} {
            lassign $twin net index low high
            set y [expr {[dict get $base $channel] + $index * [dict get $tracks $channel pitch]}]
            dict lappend paint m2 [list $low [expr {$y - $half_wire}] $high [expr {$y + $half_wire}]]
            if {$net eq "vss"} {
                set paint [via $paint $net $nmos_ring_left $y]
                set paint [via $paint $net $nmos_ring_right $y]
            } else {
                set main [dict get $tracks $channel level $net]
                foreach item [dict get $items $channel] {
                    lassign $item other x kind
                    if {$other eq $net && (($kind eq "below" && $main > $index) || ($kind eq "above" && $main < $index))} {
                        set paint [via $paint $net $x $y]
                    }
                }
            }
        }
    }

    # close the narrow gaps between wires of one net
    dict set paint m1 [concat [dict get $paint m1] [bridges [dict get $paint m1]]]

    # dummies: gate, drain and source tied in li1 to the ring below, and
    # the gate contact's met1 grown to the minimum area
    foreach name {XDL XDR} {
        set x [dict get $plan $name x]
        set stripe [dict get $plan $name shape stripe]
        set w [dict get $plan $name w]
        set pad [expr {-[dict get $plan $name shape pad]}]
        dict lappend paint li \
            [list [expr {$x - $stripe - 0.085}] [expr {$pad - 0.085}] [expr {$x + $stripe + 0.085}] [expr {$pad + 0.085}]] \
            [list [expr {$x - $stripe - 0.085}] [expr {$pad - 0.085}] [expr {$x - $stripe + 0.085}] [expr {-$w / 2.0}]] \
            [list [expr {$x + $stripe - 0.085}] [expr {$pad - 0.085}] [expr {$x + $stripe + 0.085}] [expr {-$w / 2.0}]] \
            [list [expr {$x - 0.085}] $nmos_ring_bottom [expr {$x + 0.085}] $pad]
        dict lappend paint m1 [list [expr {$x - 0.13}] [expr {$pad - 0.3}] [expr {$x + 0.13}] $pad vss]
    }

    # port labels, in the cell's port order
    set labels [dict create]
    set y [track_y $tracks $base a inp]
    dict set labels inp [list m2 $edge_left [expr {$y - $half_wire}] [expr {$edge_left + $wire}] [expr {$y + $half_wire}]]
    set y [track_y $tracks $base a inn]
    dict set labels inn [list m2 [expr {$edge_right - $wire}] [expr {$y - $half_wire}] $edge_right [expr {$y + $half_wire}]]
    set y [track_y $tracks $base d outp]
    dict set labels outp [list m2 $edge_left [expr {$y - $half_wire}] [expr {$edge_left + $wire}] [expr {$y + $half_wire}]]
    set y [track_y $tracks $base d outn]
    dict set labels outn [list m2 [expr {$edge_right - $wire}] [expr {$y - $half_wire}] $edge_right [expr {$y + $half_wire}]]
    set y [track_y $tracks $base d clk]
    dict set labels clk [list m2 [expr {$axis - $half_wire}] [expr {$y - $half_wire}] [expr {$axis + $half_wire}] [expr {$y + $half_wire}]]
    dict set labels vss [list m1 [expr {$axis - 0.1}] [expr {$nmos_ring_bottom - 0.1}] [expr {$axis + 0.1}] [expr {$nmos_ring_bottom + 0.1}]]
    dict set labels vccd [list m1 [expr {$axis - 0.1}] [expr {$pmos_ring_top - 0.1}] [expr {$axis + 0.1}] [expr {$pmos_ring_top + 0.1}]]

    # the Magic script
    set name [dict get $cell name]
    set lines {}
    lappend lines "# $name, written by hakdropsizer"
    lappend lines "if \{\[catch \{"
    lappend lines [list cd [file normalize $outdir]]
    lappend lines "snap internal" "drc off"
    lappend lines "file delete -force $name.mag $name.gds"
    lappend lines "load $name -silent"
    lappend lines "box values 0 0 0 0"

    # devices, flattened into the cell
    dict for {device placed} $plan {
        set generator [expr {[dict get $placed type] eq "n" ? [dict get $kit nfet] : [dict get $kit pfet]}]
        set up [expr {[dict get $placed side] eq "up"}]
        set parameters [list w [dict get $placed w] l [dict get $placed l] m 1 nf 1 guard 0 \
            topc $up botc [expr {!$up}] viasrc 100 viadrn 100 viagate 100 \
            diffcov 100 polycov 100 gate_to_polycont [dict get $placed shape contact]]
        set origin [expr {[set row_y([dict get $placed row])] + ([dict get $placed shape top] - [dict get $placed shape bottom]) / 2.0}]
        lappend lines "# $device"
        lappend lines "set cell \[magic::gencell_makecell sky130::$generator $parameters\]"
        lappend lines "set instance \[getcell \$cell child 0 0 parent [um [dict get $placed x]] [um $origin]\]"
        lappend lines "flatten -doinplace \$instance"
    }

    # guard rings
    lappend lines "tech unlock *"
    foreach {ring left right bottom top diff contact sub sides} [list \
        p $nmos_ring_left $nmos_ring_right $nmos_ring_bottom $nmos_ring_top psd psc psub {viagb viagl viagr} \
        n $pmos_ring_left $pmos_ring_right $pmos_ring_bottom $pmos_ring_top nsd nsc nwell {viagt viagl viagr}] {
        set x [expr {($left + $right) / 2.0}]
        set y [expr {($bottom + $top) / 2.0}]

        # met1 strips stop 0.4 um short of the corners, where they would meet
        set vias {viagb 0 viagt 0 viagl 0 viagr 0}
        foreach side $sides {
            set length [expr {$side in {viagb viagt} ? $right - $left : $top - $bottom}]
            dict set vias $side [format %.1f [expr {100.0 * ($length - 0.97) / ($length - 0.17)}]]
        }
        lappend lines "box values [um $x] [um $y] [um $x] [um $y]"
        lappend lines "sky130::guard_ring [format %.3f [expr {$right - $left}]] [format %.3f [expr {$top - $bottom}]] \[dict merge \$sky130::ruleset {plus_diff_type $diff plus_contact_type $contact sub_type $sub full_metal 1 $vias}\]"
    }
    # the guard ring procedure leaves its own box as the cell's boundary
    lappend lines "tech revert" "property FIXED_BBOX {}"

    # wiring
    foreach layer {li m1 m2} {
        foreach rect [dict get $paint $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" "paint $layer"
        }
    }
    foreach rect [dict get $paint mcon] {
        lassign $rect x1 y1 x2 y2
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" "paint mcon"
    }
    foreach rect [merge [dict get $paint via1]] {
        lassign $rect x1 y1 x2 y2
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" "paint via1"
    }

    # ports
    set index 0
    foreach {port direction} [dict get $cell ports] {
        incr index
        lassign [dict get $labels $port] layer x1 y1 x2 y2
        set use [expr {$port eq "vss" ? "ground" : $port eq "vccd" ? "power" : "signal"}]
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
            "label $port c $layer" "port make $index" "port class [expr {$direction eq "inout" ? "inout" : $direction eq "in" ? "input" : "output"}]" "port use $use"
    }

    # inner nets named as in the schematic, for probes on the extraction
    foreach {channel net} {b tail b intp b intn d latp d latn} {
        lassign [dict get $tracks $channel spans $net] low high
        set x [expr {($low + $high) / 2.0}]
        set y [track_y $tracks $base $channel $net]
        lappend lines "box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]" \
            "label $net c m2"
    }

    lappend lines {*}[::hakdropsizer::layout_cells::script_end $name]
    return "[join $lines \n]\n"
}
