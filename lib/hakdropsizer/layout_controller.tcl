# Magic layout of the controller
#
# The slices sit in rows of kit cells, a tap, the mux and the flop in each
# slice, and the control cells in a row of their own below them. Every pin
# is reached by a met2 stub straight up from a contact on the pin to a met1
# track in the channel above its row, so that met1 runs only along the
# channels and met2 only across them. Nets that join rows run in a spine of
# met2 columns left of the rows, and each register output leaves upwards in
# a met2 column of its own, one quarter of a slice apart, so that the
# outputs of the four rows line up with the switch row's gates.
namespace eval ::hakdropsizer::layout_controller {
    # met1 tracks and met2 columns: width, spacing and pitch
    variable wire 0.26
    variable space 0.14
    variable track 0.40
    variable column 0.40
    variable spine 0.46
    # a pin's contact: the mcon, and the met1 pad that also holds the via1
    variable mcon 0.17
    variable pad_x 0.26
    variable pad_y 0.34
    # power straps at both ends of the rows
    variable strap 0.60
    # no point of a cell further than this from a tap, in um
    variable tap_reach 14.0
}

# The kit cells of the controller and the tap and fill cells, from the kit
# table's stdcells
proc ::hakdropsizer::layout_controller::kit_cells {kit cell} {
    set cells [dict get $kit stdcells]
    foreach key {lef tap fill} {
        if {![dict exists $cells $key]} {
            error "the kit table's stdcells has no $key entry, which the controller's layout needs"
        }
    }
    set prefix [dict get $cells prefix]
    set names [list $prefix[dict get $cells tap]]
    foreach fill [dict get $cells fill] {
        lappend names $prefix$fill
    }
    foreach instance [dict get $cell instances] {
        lappend names $prefix[dict get $instance cell]
    }
    set macros [::hakdropsizer::layout_cells::lef_macros [dict get $cells lef] [lsort -unique $names]]
    dict create prefix $prefix macros $macros tap $prefix[dict get $cells tap] \
        fill [lmap fill [dict get $cells fill] {string cat $prefix $fill}] \
        power [dict get $cells power] rails [dict get $cells rails]
}

# Placement: the slices of each row in bit order from the left, each a tap,
# its mux and its flop, a tap at the row's end, and the control cells in
# the row below with a tap wherever the next cell would end further than
# the reach from the last one. Returns the rows, each a dict of its
# instances {name cell x} and its width; row "control" first.
proc ::hakdropsizer::layout_controller::placement {kit cell library} {
    variable tap_reach
    set macros [dict get $library macros]
    set prefix [dict get $library prefix]
    set tap [dict get $library tap]
    set tap_width [dict get $macros $tap width]
    set instances [dict create]
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        if {[dict exists $instances $name]} {
            error "the controller has two instances named $name"
        }
        dict set instances $name $instance
    }

    # slice rows
    set rows [dict get $cell rows]
    set units [dict size [dict filter $instances key xflop*]]
    if {$units == 0 || $units % $rows} {
        error "the controller's $units flops do not fill $rows rows"
    }
    set slices [expr {$units / $rows}]
    set placed [dict create]
    set taps 0
    set layout [dict create]
    set slice_width {}
    for {set row 0} {$row < $rows} {incr row} {
        set x 0.0
        set members {}
        for {set slice 0} {$slice < $slices} {incr slice} {
            set bit [expr {$row * $slices + $slice}]
            lappend members [list tap[incr taps] $tap $x]
            set x [expr {$x + $tap_width}]
            foreach kind {mux flop} {
                set name x$kind$bit
                if {![dict exists $instances $name]} {
                    error "the controller has no instance $name for slice $bit"
                }
                set macro $prefix[dict get $instances $name cell]
                lappend members [list $name $macro $x]
                dict set placed $name $row
                set x [expr {$x + [dict get $macros $macro width]}]
            }
            if {$slice == 0} {
                set slice_width [expr {$x - 0.0}]
            }
        }
        lappend members [list tap[incr taps] $tap $x]
        dict set layout $row [dict create instances $members width [expr {$x + $tap_width}]]
    }

    # control row, in the controller's own order
    set x 0.0
    set members [list [list tap[incr taps] $tap 0.0]]
    set last [expr {$x + $tap_width}]
    set x $last
    dict for {name instance} $instances {
        if {[dict exists $placed $name]} {
            continue
        }
        if {[regexp {^x(mux|flop)\d+$} $name]} {
            error "the controller's $name lies outside its slice rows"
        }
        set macro $prefix[dict get $instance cell]
        set width [dict get $macros $macro width]
        if {$width > $tap_reach} {
            error "the kit cell $macro is wider than the tap reach of $tap_reach um"
        }
        if {$x + $width - $last > $tap_reach} {
            lappend members [list tap[incr taps] $tap $x]
            set x [expr {$x + $tap_width}]
            set last $x
        }
        lappend members [list $name $macro $x]
        dict set placed $name control
        set x [expr {$x + $width}]
    }
    lappend members [list tap[incr taps] $tap $x]
    set layout [dict merge [dict create control [dict create instances $members width [expr {$x + $tap_width}]]] $layout]

    # every instance once
    foreach name [dict keys $instances] {
        if {![dict exists $placed $name]} {
            error "the controller's $name was not placed"
        }
    }
    dict create rows $layout slices $slices slice_width $slice_width row_count $rows
}

# Distance from every placed kit cell to the nearest tap in its row, the
# greatest over the rows, in um. The furthest point of a cell lies at one
# of its ends or midway between two taps.
proc ::hakdropsizer::layout_controller::tap_distance {rows library} {
    set macros [dict get $library macros]
    set tap [dict get $library tap]
    set worst 0.0
    dict for {row content} $rows {
        set taps {}
        foreach member [dict get $content instances] {
            lassign $member name macro x
            if {$macro eq $tap} {
                lappend taps [list $x [expr {$x + [dict get $macros $macro width]}]]
            }
        }
        if {![llength $taps]} {
            error "row $row has no tap"
        }
        set taps [lsort -real -index 0 $taps]
        foreach member [dict get $content instances] {
            lassign $member name macro x
            if {$macro eq $tap} {
                continue
            }
            set right [expr {$x + [dict get $macros $macro width]}]
            set points [list $x $right]
            foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
                set middle [expr {([lindex $a 1] + [lindex $b 0]) / 2.0}]
                if {$middle > $x && $middle < $right} {
                    lappend points $middle
                }
            }
            foreach point $points {
                set nearest {}
                foreach span $taps {
                    lassign $span low high
                    set distance [expr {$point < $low ? $low - $point : $point > $high ? $point - $high : 0.0}]
                    if {$nearest eq "" || $distance < $nearest} {
                        set nearest $distance
                    }
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    return $worst
}

# Fail where a cell lies further than the reach from every tap
proc ::hakdropsizer::layout_controller::check_taps {rows library} {
    variable tap_reach
    set distance [tap_distance $rows $library]
    if {$distance > $tap_reach + 1e-9} {
        error [format "a cell of the controller lies %.3f um from its nearest tap, more than %.1f um" $distance $tap_reach]
    }
    return $distance
}

# The nets of a placed instance's pins, by the kit cell's pin names;
# power pins take the rails
proc ::hakdropsizer::layout_controller::pin_nets {cell} {
    set nets [dict create]
    foreach instance [dict get $cell instances] {
        dict set nets [dict get $instance name] [dict get $instance pins]
    }
    return $nets
}

# Rectangles of one layer of a macro placed at x on a row at y 0
proc ::hakdropsizer::layout_controller::moved {rects x} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2
    }
}

# Gap between two rectangles (0 where they touch or overlap)
proc ::hakdropsizer::layout_controller::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    expr {hypot($dx, $dy)}
}

proc ::hakdropsizer::layout_controller::pad {x y width height} {
    list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Whether a square lies wholly on a pin's rectangles, which do not overlap
proc ::hakdropsizer::layout_controller::covered {rects square} {
    lassign $square sx1 sy1 sx2 sy2
    set area 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set dx [expr {min($x2, $sx2) - max($x1, $sx1)}]
        set dy [expr {min($y2, $sy2) - max($y1, $sy1)}]
        if {$dx > 0 && $dy > 0} {
            set area [expr {$area + $dx * $dy}]
        }
    }
    expr {$area >= ($sx2 - $sx1) * ($sy2 - $sy1) - 1e-9}
}

# Contacts of one row's pins. Each signal pin gets a point where an mcon
# fits inside its li1 (or a via1 inside its met1), whose met1 pad clears
# every other met1 shape of the row, and whose met2 column clears every
# column taken by another pin. With a period, the row repeats and columns
# are compared modulo the period. Returns {instance pin} to {net x y layer
# pad}, the pad a rectangle of met1.
proc ::hakdropsizer::layout_controller::contacts {row library nets {period {}}} {
    variable space
    variable column
    variable mcon
    variable pad_x
    variable pad_y
    set macros [dict get $library macros]
    set power [dict get $library power]

    # met1 of the row, with its owner
    set metal {}
    set pins {}
    foreach member [dict get $row instances] {
        lassign $member name macro x
        set macro_pins [dict get $macros $macro pins]
        dict for {pin layers} $macro_pins {
            foreach layer [dict keys $layers] {
                if {$layer eq "met1"} {
                    foreach rect [moved [dict get $layers met1] $x] {
                        lappend metal [list $rect $name $pin]
                    }
                }
            }
            if {[dict exists $power $pin] || ![dict exists $nets $name]} {
                continue
            }
            if {![dict exists $nets $name $pin]} {
                error "the kit cell $macro of $name has a pin $pin that the schematic leaves open"
            }
            lappend pins [list $name $pin [dict get $nets $name $pin] $macro $x]
        }
        if {[dict exists $macros $macro obstructions met1]} {
            foreach rect [moved [dict get $macros $macro obstructions met1] $x] {
                lappend metal [list $rect $name ""]
            }
        }
    }
    if {$period ne ""} {
        set copies {}
        foreach shape $metal {
            foreach shift [list -$period $period] {
                lappend copies [list [lindex [moved [list [lindex $shape 0]] $shift] 0] "" ""]
            }
        }
        set metal [concat $metal $copies]
    }

    # candidates of every pin: at each column over the pin, the contact
    # nearest the row's middle height whose pad clears the met1 around
    set candidates [dict create]
    foreach entry $pins {
        lassign $entry name pin net macro x
        set layers [dict get $macros $macro pins $pin]
        set found {}
        foreach layer {li1 met1} {
            if {![dict exists $layers $layer]} {
                continue
            }
            set half [expr {$layer eq "li1" ? $mcon / 2.0 : 0.075}]
            set shapes [moved [dict get $layers $layer] $x]
            set bx1 [tcl::mathfunc::min {*}[lmap rect $shapes {lindex $rect 0}]]
            set by1 [tcl::mathfunc::min {*}[lmap rect $shapes {lindex $rect 1}]]
            set bx2 [tcl::mathfunc::max {*}[lmap rect $shapes {lindex $rect 2}]]
            set by2 [tcl::mathfunc::max {*}[lmap rect $shapes {lindex $rect 3}]]
            set near {}
            foreach shape $metal {
                lassign $shape other owner other_pin
                if {$owner eq $name && $other_pin eq $pin} {
                    continue
                }
                if {[gap [list $bx1 $by1 $bx2 $by2] $other] < 0.6} {
                    lappend near $other
                }
            }
            set step [expr {$bx2 - $bx1 < 0.6 ? 0.005 : 0.01}]
            set heights {}
            for {set cy [expr {ceil(($by1 + $half) / 0.005 - 1e-6) * 0.005}]} {$cy <= $by2 - $half + 1e-9} {set cy [expr {$cy + 0.005}]} {
                lappend heights [expr {round($cy / 0.005) * 0.005}]
            }
            set heights [lsort -command [list apply {{a b} {
                set da [expr {abs($a - 1.36)}]
                set db [expr {abs($b - 1.36)}]
                expr {$da < $db - 1e-9 ? -1 : $da > $db + 1e-9 ? 1 : 0}
            }}] $heights]
            for {set cx [expr {ceil(($bx1 + $half) / 0.005 - 1e-6) * 0.005}]} {$cx <= $bx2 - $half + 1e-9} {set cx [expr {$cx + $step}]} {
                set cx [expr {round($cx / 0.005) * 0.005}]
                set done 0
                foreach cy $heights {
                    if {![covered $shapes [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]]} {
                        continue
                    }
                    foreach {width height} [list $pad_x $pad_y $pad_y $pad_x] {
                        set px1 [expr {$cx - $width / 2.0}]
                        set py1 [expr {$cy - $height / 2.0}]
                        set px2 [expr {$cx + $width / 2.0}]
                        set py2 [expr {$cy + $height / 2.0}]
                        set clear 1
                        foreach other $near {
                            lassign $other ox1 oy1 ox2 oy2
                            set dx [expr {max(0.0, max($px1, $ox1) - min($px2, $ox2))}]
                            set dy [expr {max(0.0, max($py1, $oy1) - min($py2, $oy2))}]
                            if {$dx * $dx + $dy * $dy < ($space - 1e-9) * ($space - 1e-9)} {
                                set clear 0
                                break
                            }
                        }
                        if {$clear} {
                            lappend found [list $cx $cy $layer [list $px1 $py1 $px2 $py2]]
                            set done 1
                            break
                        }
                    }
                    if {$done} {
                        break
                    }
                }
            }
        }
        if {![llength $found]} {
            error "the pin $pin of $name ($macro) has no contact clear of the row's met1"
        }
        dict set candidates [list $name $pin] [dict create net $net found $found]
    }

    # fewest columns first, each at the candidate furthest from the columns
    # taken, then nearest its pin's middle height
    set order [lsort -command [list apply {{candidates a b} {
        set na [llength [lsort -unique [lmap c [dict get $candidates $a found] {lindex $c 0}]]]
        set nb [llength [lsort -unique [lmap c [dict get $candidates $b found] {lindex $c 0}]]]
        expr {$na < $nb ? -1 : $na > $nb ? 1 : [string compare $a $b]}
    }} $candidates] [dict keys $candidates]]
    set taken {}
    set pads {}
    set chosen [dict create]
    foreach key $order {
        set best {}
        set best_score {}
        foreach candidate [dict get $candidates $key found] {
            lassign $candidate cx cy layer pad
            set room 1.0
            foreach other $taken {
                set distance [expr {abs($cx - $other)}]
                if {$period ne ""} {
                    set distance [expr {min($distance, abs($period - fmod($distance, $period)), fmod($distance, $period))}]
                }
                set room [expr {min($room, $distance)}]
            }
            if {$room < $column - 1e-9} {
                continue
            }
            set clear 1
            foreach other $pads {
                foreach shift [expr {$period eq "" ? {0.0} : [list 0.0 -$period $period]}] {
                    if {[gap $pad [lindex [moved [list $other] $shift] 0]] < $space - 1e-9} {
                        set clear 0
                    }
                }
            }
            if {!$clear} {
                continue
            }
            set score [expr {$room - 0.01 * abs($cy - 1.36)}]
            if {$best_score eq "" || $score > $best_score + 1e-9} {
                set best $candidate
                set best_score $score
            }
        }
        if {$best eq ""} {
            error "the pin [lindex $key 1] of [lindex $key 0] has no contact whose met2 column clears the others"
        }
        lassign $best cx cy layer pad
        lappend taken $cx
        lappend pads $pad
        dict set chosen $key [list [dict get $candidates $key net] $cx $cy $layer $pad]
    }
    return $chosen
}

# Tracks of one channel by the left-edge rule: connections {net x} to a
# dict of net to {track low high}, and the number of tracks
proc ::hakdropsizer::layout_controller::tracks {connections} {
    variable space
    set spans [dict create]
    foreach connection $connections {
        lassign $connection net x
        set low [expr {$x - 0.18}]
        set high [expr {$x + 0.18}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set spans $net [list $low $high]
    }
    set ends {}
    set result [dict create]
    foreach net [lsort -command [list apply {{spans a b} {
        set la [lindex [dict get $spans $a] 0]
        set lb [lindex [dict get $spans $b] 0]
        expr {$la < $lb ? -1 : $la > $lb ? 1 : [string compare $a $b]}
    }} $spans] [dict keys $spans]] {
        lassign [dict get $spans $net] low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $space > $low - 1e-9} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set result $net [list $index $low $high]
    }
    list $result [llength $ends]
}

# The output columns' pitch, a quarter of the slice for four rows, which
# the switch row takes as its unit pitch
proc ::hakdropsizer::layout_controller::pitch {kit cell} {
    set library [kit_cells $kit $cell]
    set floor [placement $kit $cell $library]
    expr {[dict get $floor slice_width] / [dict get $floor row_count]}
}

# The whole plan: placement, contacts, channels, spine and output columns,
# with every shape by layer. Coordinates in um, x 0 at the rows' left end
# and y 0 at the control row's bottom.
proc ::hakdropsizer::layout_controller::plan {kit cell} {
    variable wire
    variable space
    variable track
    variable column
    variable spine
    variable strap
    variable mcon

    set library [kit_cells $kit $cell]
    set macros [dict get $library macros]
    set floor [placement $kit $cell $library]
    set rows [dict get $floor rows]
    check_taps $rows $library
    set slices [dict get $floor slices]
    set row_count [dict get $floor row_count]
    set period [dict get $floor slice_width]
    set nets [pin_nets $cell]
    set height [dict get $macros [dict get $library tap] height]
    set quarter [expr {$period / $row_count}]

    # contacts: one slice planned for every slice, and the control row
    set first [dict create instances [lrange [dict get $rows 0 instances] 0 2] width $period]
    set template [contacts $first $library $nets $period]
    set offsets {}
    dict for {key contact} $template {
        lassign $contact net cx cy layer
        lappend offsets $cx
    }

    # output columns: one offset for which each row's column clears every
    # contact column of a slice, a quarter slice apart
    set offset {}
    for {set step 0} {$step * 0.005 < $period} {incr step} {
        set candidate [expr {$step * 0.005}]
        set clear 1
        for {set row 0} {$row < $row_count && $clear} {incr row} {
            set position [expr {fmod($candidate + $row * $quarter, $period)}]
            foreach other $offsets {
                set distance [expr {abs($position - $other)}]
                set distance [expr {min($distance, $period - $distance)}]
                if {$distance < $column + 0.1 - 1e-9} {
                    set clear 0
                    break
                }
            }
        }
        if {$clear} {
            set offset $candidate
            break
        }
    }
    if {$offset eq ""} {
        error "no output column clears the slice's contacts at every quarter of the slice"
    }

    # contacts of every row
    set row_contacts [dict create]
    dict for {row content} $rows {
        if {$row eq "control"} {
            dict set row_contacts $row [contacts $content $library $nets]
            continue
        }
        set all [dict create]
        foreach member [dict get $content instances] {
            lassign $member name macro x
            if {![regexp {^x(mux|flop)(\d+)$} $name -> kind bit]} {
                continue
            }
            set slice [expr {$bit % $slices}]
            set template_name x${kind}[expr {$bit - $slice}]
            dict for {key contact} $template {
                lassign $key template_instance pin
                if {$template_instance ne "x${kind}0"} {
                    continue
                }
                lassign $contact net cx cy layer pad
                if {![dict exists $nets $name $pin]} {
                    error "the controller's $name has no pin $pin"
                }
                set shift [expr {$slice * $period}]
                dict set all [list $name $pin] [list [dict get $nets $name $pin] [expr {$cx + $shift}] $cy $layer \
                    [lindex [moved [list $pad] $shift] 0]]
            }
        }
        dict set row_contacts $row $all
    }

    # channel connections, and the rows each net reaches
    set channels [dict create]
    set reach [dict create]
    dict for {row contacts} $row_contacts {
        dict set channels $row {}
        dict for {key contact} $contacts {
            lassign $contact net cx cy layer
            dict lappend channels $row [list $net $cx]
            if {![dict exists $reach $net] || $row ni [dict get $reach $net]} {
                dict lappend reach $net $row
            }
        }
    }

    # spine: a column for each net in more than one channel, the outputs'
    # columns, and the ports that leave at the left
    set order [dict keys $rows]
    set spine_nets {}
    dict for {net places} $reach {
        if {[llength $places] > 1} {
            lappend spine_nets $net
        }
    }
    set spine_nets [lsort -dictionary $spine_nets]
    set spine_x [dict create]
    set index 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {-0.6 - $index * $spine}]
        foreach row [dict get $reach $net] {
            dict lappend channels $row [list $net [dict get $spine_x $net]]
        }
        incr index
    }
    set spine_left [expr {-0.6 - ($index - 1) * $spine - $wire / 2.0}]
    set left [expr {$spine_left - 2.0 * $space - 2.0 * $strap - 0.5}]

    # output columns and the ports at the left
    set ports [dict get $cell ports]
    set outputs [dict create]
    dict for {port direction} $ports {
        if {$direction ne "out"} {
            continue
        }
        set row {}
        set bit {}
        dict for {name pins} $nets {
            if {[regexp {^xflop(\d+)$} $name -> flop_bit] && $port in [dict values $pins]} {
                set bit $flop_bit
                set row [expr {$flop_bit / $slices}]
            }
        }
        if {$bit eq ""} {
            error "the controller's output $port comes from no flop"
        }
        set x [expr {($bit % $slices) * $period + $offset + $row * $quarter}]
        dict set outputs $port [list $row $x]
        dict lappend channels $row [list $port $x]
    }
    set left_ports {}
    dict for {port direction} $ports {
        if {$direction ne "in"} {
            continue
        }
        if {[dict exists $spine_x $port]} {
            continue
        }
        if {![dict exists $reach $port]} {
            error "the controller's input $port reaches no pin"
        }
        lappend left_ports $port
        dict lappend channels [lindex [dict get $reach $port] 0] [list $port [expr {$left + 0.18}]]
    }

    # rows and channels from the bottom up
    set rail [expr {0.24}]
    set y 0.0
    set row_y [dict create]
    set channel_tracks [dict create]
    set track_y [dict create]
    foreach row $order {
        dict set row_y $row $y
        lassign [tracks [dict get $channels $row]] assigned count
        dict set channel_tracks $row $assigned
        set base [expr {$y + $height + $rail + $space + $wire / 2.0}]
        dict for {net entry} $assigned {
            dict set track_y $row $net [expr {$base + [lindex $entry 0] * $track}]
        }
        set top [expr {$base + ($count - 1) * $track + $wire / 2.0}]
        set y [expr {ceil(($top + $space + $rail) / 0.01 - 1e-6) * 0.01}]
    }
    set cell_top [expr {$y - $rail}]

    # shapes
    set paint [dict create li {} m1 {} m2 {} mcon {} via1 {}]
    set half [expr {$wire / 2.0}]

    # pin contacts and their stubs
    dict for {row contacts} $row_contacts {
        set base_y [dict get $row_y $row]
        dict for {key contact} $contacts {
            lassign $contact net cx cy layer pad
            set cy [expr {$cy + $base_y}]
            set ty [dict get $track_y $row $net]
            if {$layer eq "li1"} {
                dict lappend paint mcon [pad $cx $cy $mcon $mcon]
            }
            lassign $pad x1 y1 x2 y2
            dict lappend paint m1 [list $x1 [expr {$y1 + $base_y}] $x2 [expr {$y2 + $base_y}]]
            dict lappend paint via1 [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
            dict lappend paint m2 [list [expr {$cx - $half}] [expr {$cy - 0.18}] [expr {$cx + $half}] [expr {$ty + 0.18}]]
            dict lappend paint via1 [list [expr {$cx - $half}] [expr {$ty - $half}] [expr {$cx + $half}] [expr {$ty + $half}]]
        }
    }

    # tracks; every inner net is named on its first track, so that the
    # extraction keeps the schematic's names
    set names [dict create]
    dict for {row assigned} $channel_tracks {
        dict for {net entry} $assigned {
            lassign $entry index low high
            set ty [dict get $track_y $row $net]
            dict lappend paint m1 [list $low [expr {$ty - $half}] $high [expr {$ty + $half}]]
            if {![dict exists $ports $net] && ![dict exists $names $net]} {
                dict set names $net [list $net m1 $low [expr {$ty - $half}] [expr {$low + 0.3}] [expr {$ty + $half}]]
            }
        }
    }

    # spine columns, with a via at each channel that the net reaches
    dict for {net x} $spine_x {
        set levels [lmap row [dict get $reach $net] {dict get $track_y $row $net}]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        dict lappend paint m2 [list [expr {$x - $half}] [expr {$low - 0.18}] [expr {$x + $half}] [expr {$high + 0.18}]]
        foreach level $levels {
            dict lappend paint via1 [list [expr {$x - $half}] [expr {$level - $half}] [expr {$x + $half}] [expr {$level + $half}]]
        }
    }

    # output columns up to the top edge
    set labels {}
    dict for {port entry} $outputs {
        lassign $entry row x
        set ty [dict get $track_y $row $port]
        dict lappend paint m2 [list [expr {$x - $half}] [expr {$ty - 0.18}] [expr {$x + $half}] $cell_top]
        dict lappend paint via1 [list [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]]
        lappend labels [list $port m2 [expr {$x - $half}] [expr {$cell_top - 0.3}] [expr {$x + $half}] $cell_top]
    }
    foreach port $left_ports {
        set row [lindex [dict get $reach $port] 0]
        set ty [dict get $track_y $row $port]
        lappend labels [list $port m1 $left [expr {$ty - $half}] [expr {$left + 0.3}] [expr {$ty + $half}]]
    }
    dict for {net x} $spine_x {
        if {[dict exists $ports $net]} {
            set row [lindex [dict get $reach $net] 0]
            set ty [dict get $track_y $row $net]
            lappend labels [list $net m2 [expr {$x - $half}] [expr {$ty + 0.18}] [expr {$x + $half}] [expr {$ty + 0.48}]]
        }
    }

    # rails out to the straps at both ends, and the straps
    set widest 0.0
    dict for {row content} $rows {
        set widest [expr {max($widest, [dict get $content width])}]
    }
    lassign [dict get $library rails] ground_rail power_rail
    set ground_net [dict get $library power $ground_rail]
    set power_net [dict get $library power $power_rail]
    set straps [dict create \
        $ground_net [list [expr {$left}] [expr {$widest + 2.0 * $space + $strap}]] \
        $power_net [list [expr {$left + $strap + $space * 2.0}] [expr {$widest + $space}]]]
    set bottom [expr {-$rail}]
    foreach net [list $ground_net $power_net] {
        foreach strap_x [dict get $straps $net] {
            dict lappend paint m2 [list $strap_x $bottom [expr {$strap_x + $strap}] $cell_top]
        }
    }
    dict for {row base_y} $row_y {
        set row_width [dict get $rows $row width]
        foreach net [list $ground_net $power_net] rail_y [list $base_y [expr {$base_y + $height}]] {
            lassign [dict get $straps $net] strap_left strap_right
            dict lappend paint m1 [list $strap_left [expr {$rail_y - $rail}] 0.0 [expr {$rail_y + $rail}]]
            dict lappend paint m1 [list $row_width [expr {$rail_y - $rail}] [expr {$strap_right + $strap}] [expr {$rail_y + $rail}]]
            foreach strap_x [list $strap_left $strap_right] {
                dict lappend paint via1 [list [expr {$strap_x + 0.05}] [expr {$rail_y - 0.17}] [expr {$strap_x + $strap - 0.05}] [expr {$rail_y + 0.17}]]
            }
        }
    }
    foreach net [list $ground_net $power_net] {
        set strap_x [lindex [dict get $straps $net] 0]
        lappend labels [list $net m2 $strap_x [expr {$cell_top - 0.6}] [expr {$strap_x + $strap}] $cell_top]
    }

    dict create rows $rows row_y $row_y paint $paint labels $labels names [dict values $names] outputs $outputs \
        spine $spine_x offset $offset period $period quarter $quarter left $left top $cell_top \
        right [expr {[lindex [dict get $straps $ground_net] 1] + $strap}] \
        tap_distance [tap_distance $rows $library] library $library contacts $row_contacts
}

# A port's use in the controller's LEF: its supplies power and ground
proc ::hakdropsizer::layout_controller::port_use {port direction} {
    expr {$direction eq "inout" ? ($port eq "vss" ? "ground" : "power") : "signal"}
}

# The Magic script that places the kit cells, paints the wiring and labels
# the ports, and writes the .mag and GDS in outdir
proc ::hakdropsizer::layout_controller::script {kit cell plan outdir} {
    set name [dict get $cell name]
    set um ::hakdropsizer::layout::um
    set lines [list "# $name, written by hakdropsizer" "if \{\[catch \{" [list cd [file normalize $outdir]] \
        "snap internal" "drc off" "file delete -force $name.mag $name.gds" "load $name -silent" "box values 0 0 0 0"]

    # kit cells by reference
    dict for {row content} [dict get $plan rows] {
        set y [dict get $plan row_y $row]
        foreach member [dict get $content instances] {
            lassign $member instance macro x
            lappend lines "set instance \[getcell $macro child 0 0 parent [$um $x] [$um $y]\]" \
                "select cell \$instance" "identify $instance"
        }
    }
    lappend lines "select clear"

    # wiring
    set paint [dict get $plan paint]
    foreach layer {m1 m2} {
        foreach rect [dict get $paint $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]" "paint $layer"
        }
    }
    foreach layer {mcon via1} {
        foreach rect [dict get $paint $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]" "paint $layer"
        }
    }

    # ports, in the cell's port order, then the inner nets by name
    set placed [dict create]
    foreach label [dict get $plan labels] {
        dict set placed [lindex $label 0] [lrange $label 1 end]
    }
    lappend lines {*}[::hakdropsizer::layout_cells::label_lines $name [dict get $cell ports] $placed \
        ::hakdropsizer::layout_controller::port_use $um [dict get $plan names]]

    lappend lines {*}[::hakdropsizer::layout_cells::script_end $name]
    return "[join $lines \n]\n"
}
