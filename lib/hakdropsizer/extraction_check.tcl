# Checks of our extraction of the whole regulator dldo. The resistance of
# the load path and of the sense path is solved by ngspice on the extracted
# resistor network and figured by hand from the drawn wires, and the total
# capacitance is set against signoff's own extraction of the same cell.
namespace eval ::hakdropsizer::extraction_check {
    # an unsolvable network still ends in ngspice, through gmin or source
    # stepping or a transient op point, so these lines void a solve
    variable unsolved {(?i)singular matrix|stepping failed|transient op started}
}

# A SPICE resistance with an optional scale suffix, in ohm
proc ::hakdropsizer::extraction_check::ohms {value} {
    set scales {m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[mkg])?$} $value -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
    }
    error "extraction_check: the resistance '$value' can't be read"
}

# The resistors of a flat netlist, each {from to ohm}
proc ::hakdropsizer::extraction_check::resistors {text} {
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp {^[Rr]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || [catch {ohms [lindex $words 3]} value] || $value <= 0} {
            error "extraction_check: a resistor line can't be read: $line"
        }
        lappend found [list [lindex $words 1] [lindex $words 2] $value]
    }
    if {![llength $found]} {
        error "extraction_check: the netlist holds no resistor"
    }
    return $found
}

# The nodes of a net on the resistors: the net's own name and its
# NET.nK and NET.tK nodes
proc ::hakdropsizer::extraction_check::net_nodes {resistors net} {
    set nodes {}
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {[on_net $node $net] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {![llength $nodes]} {
        error "extraction_check: no resistor of the netlist lies on the net $net"
    }
    lsort -dictionary $nodes
}

proc ::hakdropsizer::extraction_check::on_net {node net} {
    expr {$node eq $net || ([regexp {^(.*)\.[nt]\d+$} $node -> base] && $base eq $net)}
}

# The devices of a flat netlist, each the list of its words
proc ::hakdropsizer::extraction_check::devices {text} {
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp {^[Xx]} $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# The drain nodes of the unit switches: the pfets of the unit's model and
# width whose source and bulk lie on the vin network
proc ::hakdropsizer::extraction_check::drain_nodes {text model width count} {
    set drains {}
    foreach words [devices $text] {
        if {[llength $words] >= 6 && [lindex $words 5] eq $model && [on_net [lindex $words 3] vin] && [on_net [lindex $words 4] vin]
                && [lsearch -exact [lrange $words 6 end] w=$width] >= 0 && [lindex $words 1] ni $drains} {
            lappend drains [lindex $words 1]
        }
    }
    if {[llength $drains] != $count} {
        error "extraction_check: the netlist has [llength $drains] drain nodes of $model switches of W $width on vin, not $count"
    }
    lsort -dictionary $drains
}

# The gate nodes of the comparator's inn devices: the extracted devices
# with the channel that the comparator's schematic gives them, whose
# gates must all lie on the vout network. Returns the nodes and the
# devices' W and L.
proc ::hakdropsizer::extraction_check::sense_nodes {text schematic {instance xcomparator} {port inn} {net vout}} {
    set channels {}
    set count 0
    foreach words [devices $schematic] {
        if {[llength $words] >= 5 && [lindex $words 2] eq $port} {
            set channel [lsort [list [lindex $words 1] [lindex $words 3]]]
            if {$channel ni $channels} {
                lappend channels $channel
            }
            incr count
        }
    }
    if {[llength $channels] != 1} {
        error "extraction_check: the comparator's schematic has [llength $channels] channels of devices with the gate $port, not one"
    }
    set wanted [lmap node [lindex $channels 0] {string cat $instance . $node}]
    set gates {}
    set sizes {}
    foreach words [devices $text] {
        if {[llength $words] >= 5 && [lsort [list [lindex $words 1] [lindex $words 3]]] eq $wanted} {
            if {![on_net [lindex $words 2] $net]} {
                error "extraction_check: the extracted device [lindex $words 0] from [join $wanted { to }] has its gate on [lindex $words 2], off the $net network"
            }
            lappend gates [lindex $words 2]
            foreach word [lrange $words 5 end] {
                if {[regexp {^([wl])=(\S+)$} $word -> key value]} {
                    dict set sizes $key $value
                }
            }
        }
    }
    if {[llength $gates] != $count} {
        error "extraction_check: the netlist has [llength $gates] devices from [join $wanted { to }], against $count of the schematic"
    }
    list [lsort -dictionary -unique $gates] $sizes
}

# The top plates of the MIM units
proc ::hakdropsizer::extraction_check::plate_nodes {text model count} {
    set plates {}
    foreach words [devices $text] {
        if {[lsearch -exact $words $model] == 3 && [lindex $words 1] ni $plates} {
            lappend plates [lindex $words 1]
        }
    }
    if {[llength $plates] != $count} {
        error "extraction_check: the netlist has [llength $plates] top plates of $model, not $count"
    }
    lsort -dictionary $plates
}

# The resistance between two sets of nodes of a resistor network, each
# set taken as one node: ngspice drives 1 A from the first set into the
# second, which is ground. Only the resistors joined to the first set
# stay, so that no part floats.
proc ::hakdropsizer::extraction_check::solve {resistors from to name} {
    variable unsolved
    if {![llength $from] || ![llength $to]} {
        error "extraction_check: the $name check has an empty set of nodes"
    }
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    foreach node [concat $from $to] {
        if {![dict exists $neighbours $node]} {
            error "extraction_check: the node $node of the $name check is on no resistor"
        }
    }
    foreach node $from {
        if {$node in $to} {
            error "extraction_check: the node $node of the $name check is at both ends"
        }
    }

    # nodes reached from the first set
    set reached [dict create]
    set queue $from
    foreach node $from {
        dict set reached $node 1
    }
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    if {![llength [lmap node $to {expr {[dict exists $reached $node] ? $node : [continue]}}]]} {
        error "extraction_check: no resistor path joins [lindex $from 0] to [lindex $to 0] in the $name check"
    }

    # deck nodes: the first set is a, the second ground, the rest numbered
    set names [dict create]
    foreach node $from {
        dict set names $node a
    }
    foreach node $to {
        dict set names $node 0
    }
    set deck [list "* resistance of $name from [lindex $from 0] to [lindex $to 0], 1 A driven" "iprobe 0 a dc 1"]
    set count 0
    foreach resistor $resistors {
        lassign $resistor a b value
        if {![dict exists $reached $a]} {
            continue
        }
        foreach node [list $a $b] {
            if {![dict exists $names $node]} {
                dict set names $node n[dict size $names]
            }
        }
        if {[dict get $names $a] eq [dict get $names $b]} {
            continue
        }
        lappend deck "r$count [dict get $names $a] [dict get $names $b] $value"
        incr count
    }
    lappend deck .control op "let ohm = v(a)" "print ohm" .endc .end
    if {[catch {::hakdropsizer::ngspice::run extraction-check-$name [join $deck \n] {ohm}} outcome]} {
        error "extraction_check: ngspice did not solve the $name network: $outcome"
    }
    if {[regexp -line -- $unsolved [dict get $outcome log] line]} {
        error "extraction_check: the $name network has no DC solution ($line)"
    }
    set value [dict get $outcome figures ohm]
    if {$value <= 0 || $value > 1e9} {
        error "extraction_check: the $name network solved to $value ohm"
    }
    return $value
}

# The two paths of the flat netlist, their nodes and resistance. switch
# is {model width count} of the unit switches, plate {model count} of the
# capacitor's units.
#   load: from the top port vout, the label on the capacitor's bus at the
#     top of the riser, to every unit switch's drain, taken as one node
#   sense: from the gates of the comparator's inn devices, taken as one
#     node, to every MIM unit's top plate, taken as one node
proc ::hakdropsizer::extraction_check::paths {text schematic switch plate} {
    set network [resistors $text]
    set drains [drain_nodes $text {*}$switch]
    lassign [sense_nodes $text $schematic] gates sizes
    set plates [plate_nodes $text {*}$plate]
    set result [dict create]
    dict set result load [dict create from vout to $drains ohm [solve $network vout $drains load]]
    dict set result sense [dict create from $gates to $plates ohm [solve $network $gates $plates sense] gate $sizes]
    return $result
}

# The Magic tech file beside the kit's magicrc
proc ::hakdropsizer::extraction_check::tech_path {kit} {
    set magicrc [dict get $kit magicrc]
    file join [file dirname $magicrc] [dict get $kit pdk].tech
}

# The tech file's sheet resistance of met3 and met4 and each via's
# resistance per cut, from the default variant of its extract section
# (milliohm), and the cut, spacing and border of each via from the
# squares rule of its first cifoutput style
proc ::hakdropsizer::extraction_check::tech {path} {
    if {![file readable $path]} {
        error "extraction_check: the Magic tech file $path can't be read"
    }
    set text [::hakdropsizer::views::read_text $path]
    set section {}
    set variant 1
    set style {}
    set unit {}
    set aliases [dict create]
    set sheets [dict create]
    set contacts [dict create]
    set squares [dict create]
    set layer {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$section eq ""} {
            if {$key in {types extract cifoutput}} {
                set section $key
            }
            continue
        }
        if {$key eq "end"} {
            set section {}
            continue
        }
        switch -- $section {
            types {
                if {[llength $words] == 2} {
                    foreach name [split [lindex $words 1] ,] {
                        dict set aliases $name [split [lindex $words 1] ,]
                    }
                }
            }
            extract {
                if {$key eq "variants"} {
                    set variant [expr {[lsearch -exact [split [lindex $words 1] ,] ()] >= 0 || [lindex $words 1] eq "*"}]
                } elseif {$variant && $key eq "resist" && [regexp {/(metal\d)$} [lindex $words 1] -> plane] && ![dict exists $sheets $plane]} {
                    dict set sheets $plane [lindex $words 2]
                } elseif {$variant && $key eq "resist" && [lindex $words 1] eq "(allpolynonres)/active" && ![dict exists $sheets poly]} {
                    dict set sheets poly [lindex $words 2]
                } elseif {$variant && $key eq "contact" && [llength $words] == 3} {
                    foreach name [split [lindex $words 1] ,] {
                        if {![dict exists $contacts $name]} {
                            dict set contacts $name [lindex $words 2]
                        }
                    }
                }
            }
            cifoutput {
                if {$key eq "style"} {
                    if {$style ne ""} {
                        set section done
                    }
                    set style [lindex $words 1]
                } elseif {$key eq "scalefactor"} {
                    set unit [expr {"nanometers" in $words ? 0.001 : "angstroms" in $words ? 0.0001 : 0.01}]
                } elseif {$key eq "layer"} {
                    set layer [lindex $words 1]
                } elseif {$key eq "templayer"} {
                    set layer {}
                } elseif {$key in {squares squares-grid} && [llength $words] == 4} {
                    dict set squares $layer [lrange $words 1 3]
                }
            }
        }
    }

    set figures [dict create path $path]
    foreach {name plane} {m3 metal3 m4 metal4 poly poly} {
        if {![dict exists $sheets $plane] || ![string is double -strict [dict get $sheets $plane]]} {
            error "extraction_check: the Magic tech file $path gives no sheet resistance of $plane"
        }
        dict set figures ${name}_sheet [expr {[dict get $sheets $plane] / 1000.0}]
    }
    if {$unit eq ""} {
        error "extraction_check: the Magic tech file $path gives no scalefactor of its cifoutput"
    }
    foreach {via layer} {via2 VIA2 via3 VIA3} {
        if {![dict exists $aliases $via]} {
            error "extraction_check: the Magic tech file $path has no type $via"
        }
        set per_cut {}
        foreach name [dict get $aliases $via] {
            if {[dict exists $contacts $name]} {
                set per_cut [dict get $contacts $name]
            }
        }
        if {![string is double -strict $per_cut]} {
            error "extraction_check: the Magic tech file $path gives no resistance of $via"
        }
        if {![dict exists $squares $layer] || ![string is double -strict [join [dict get $squares $layer] ""]]} {
            error "extraction_check: the Magic tech file $path gives no cut size of $layer"
        }
        lassign [dict get $squares $layer] border cut spacing
        dict set figures $via [dict create ohm [expr {$per_cut / 1000.0}] border [expr {$border * $unit}] \
            cut [expr {$cut * $unit}] spacing [expr {$spacing * $unit}]]
    }
    return $figures
}

# Cuts that a via rect holds: along each side, as many as fit inside the
# border at the cut size and spacing
proc ::hakdropsizer::extraction_check::cuts {rect via} {
    lassign $rect x1 y1 x2 y2
    set count 1
    foreach side [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set along [expr {int(floor(($side - 2 * [dict get $via border] + [dict get $via spacing]) / ([dict get $via cut] + [dict get $via spacing]) + 1e-9))}]
        set count [expr {$count * max($along, 0)}]
    }
    if {$count < 1} {
        error "extraction_check: the via [join $rect { }] holds no cut"
    }
    return $count
}

proc ::hakdropsizer::extraction_check::inside {rect outer} {
    lassign $rect x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$x1 >= $ox1 - 1e-6 && $y1 >= $oy1 - 1e-6 && $x2 <= $ox2 + 1e-6 && $y2 <= $oy2 + 1e-6}
}

proc ::hakdropsizer::extraction_check::centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# The rects of a layer of the plan for which a test holds
proc ::hakdropsizer::extraction_check::pick {plan layer test what} {
    set found [lmap rect [dict get $plan paint $layer] {expr {[apply [list rect $test] $rect] ? $rect : [continue]}}]
    if {![llength $found]} {
        error "extraction_check: the floorplan draws no $what on $layer"
    }
    return $found
}

# The hand figure of the load path from the drawn wires: the met2 band
# from the switch row's left end to the centre of the via stack, at its
# width; the via2 and via3 arrays of the stack as cuts in parallel; and the
# met4 riser from the stack's centre to the foot of the vout label on the
# capacitor's bus, at its width. Metal around the vias and the current's
# spread over the stack are left out.
proc ::hakdropsizer::extraction_check::hand_load {kit plan tech} {
    set label {}
    foreach entry [dict get $plan labels] {
        if {[lindex $entry 0] eq "vout"} {
            set label [lrange $entry 2 end]
        }
    }
    if {![llength $label]} {
        error "extraction_check: the floorplan has no vout label"
    }
    lassign $label lx1 ly1 lx2 ly2
    set risers [pick $plan m4 [format {lassign $rect x1 y1 x2 y2; expr {abs($x1 - %s) < 1e-6 && abs($x2 - %s) < 1e-6 && $y1 < %s}} $lx1 $lx2 $ly1] "vout riser"]
    set riser [lindex [lsort -real -index 1 $risers] 0]
    lassign $riser rx1 ry1 rx2 ry2
    set below [list $rx1 $ry1 $rx2 $ly1]
    set via2 [lindex [pick $plan via2 [format {::hakdropsizer::extraction_check::inside $rect {%s}} $below] "via2 under the riser"] 0]
    set via3 [lindex [pick $plan via3 [format {::hakdropsizer::extraction_check::inside $rect {%s}} $below] "via3 under the riser"] 0]
    set row_x [lindex [dict get $plan switches] 0]
    set band [lindex [pick $plan m2 [format {expr {[::hakdropsizer::extraction_check::inside {%s} $rect] && [lindex $rect 2] >= %s}} $via2 $row_x] "met2 band from the switch row to the riser"] 0]
    lassign $band bx1 by1 bx2 by2
    lassign [centre $via2] stack_x stack_y

    set m2_sheet [dict get $kit sheet_ohm m2]
    set m2 [expr {($row_x - $stack_x) / ($by2 - $by1) * $m2_sheet}]
    set via2_cuts [cuts $via2 [dict get $tech via2]]
    set via3_cuts [cuts $via3 [dict get $tech via3]]
    set m4 [expr {($ly1 - $stack_y) / ($rx2 - $rx1) * [dict get $tech m4_sheet]}]
    set result [dict create m2_ohm $m2 via2_cuts $via2_cuts via2_ohm [expr {double([dict get $tech via2 ohm]) / $via2_cuts}] \
        via3_cuts $via3_cuts via3_ohm [expr {double([dict get $tech via3 ohm]) / $via3_cuts}] m4_ohm $m4]
    dict set result ohm [expr {$m2 + [dict get $result via2_ohm] + [dict get $result via3_ohm] + $m4}]
    return $result
}

# The hand figure of the sense path from the drawn wires: the met2 stub
# from the centre of the comparator's inn label to the via2, the via2, the
# met3 run to the via3 and the via3, which lands on the capacitor's met4
# bridge, and the gate poly of the inn devices in parallel. gate is
# {count w l} of those devices. Each gate is contacted at one end and
# taken as a node at the middle of its channel, half its width of poly
# at its length. comparator is the comparator's geometry (mag_geometry).
proc ::hakdropsizer::extraction_check::hand_sense {kit plan comparator tech gate} {
    if {![dict exists $comparator labels inn]} {
        error "extraction_check: the comparator's layout has no label inn"
    }
    lassign [dict get $plan comparator] cx cy
    lassign [dict get $comparator labels inn] - x1 y1 x2 y2
    set label [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
    lassign [centre $label] label_x label_y
    set stub [lindex [pick $plan m2 [format {expr {[::hakdropsizer::extraction_check::inside {%s} $rect] && [lindex $rect 2] > %s}} $label [lindex $label 2]] "met2 stub from inn"] 0]
    lassign $stub sx1 sy1 sx2 sy2
    set via2 [lindex [pick $plan via2 [format {lassign [::hakdropsizer::extraction_check::centre $rect] x y; expr {$x > %s && $x < %s && $y > %s && $y < %s}} $sx1 $sx2 $sy1 $sy2] "via2 on the inn stub"] 0]
    lassign [centre $via2] via2_x via2_y
    set runs [pick $plan m3 [format {::hakdropsizer::extraction_check::inside {%s} $rect} $via2] "met3 from the inn via2"]
    # the longest, not the pad around the via2
    set run [lindex $runs 0]
    foreach rect $runs {
        if {[lindex $rect 2] - [lindex $rect 0] > [lindex $run 2] - [lindex $run 0]} {
            set run $rect
        }
    }
    lassign $run mx1 my1 mx2 my2
    set via3 [lindex [pick $plan via3 [format {lassign [::hakdropsizer::extraction_check::centre $rect] x y; expr {$x > %s && $x < %s && $y > %s && $y < %s}} $mx1 $mx2 $my1 $my2] "via3 on the inn met3"] 0]
    lassign [centre $via3] via3_x via3_y

    set m2 [expr {abs($via2_x - $label_x) / ($sy2 - $sy1) * [dict get $kit sheet_ohm m2]}]
    set m3 [expr {abs($via2_x - $via3_x) / ($my2 - $my1) * [dict get $tech m3_sheet]}]
    set via2_cuts [cuts $via2 [dict get $tech via2]]
    set via3_cuts [cuts $via3 [dict get $tech via3]]
    set result [dict create m2_ohm $m2 via2_cuts $via2_cuts via2_ohm [expr {double([dict get $tech via2 ohm]) / $via2_cuts}] \
        m3_ohm $m3 via3_cuts $via3_cuts via3_ohm [expr {double([dict get $tech via3 ohm]) / $via3_cuts}]]
    lassign $gate count width length
    dict set result poly_ohm [expr {$width / 2.0 / $length * [dict get $tech poly_sheet] / $count}]
    dict set result ohm [expr {$m2 + [dict get $result via2_ohm] + $m3 + [dict get $result via3_ohm] + [dict get $result poly_ohm]}]
    return $result
}

# Total capacitance of a netlist file, in F, counted as our extraction
# writes it: a coupling capacitor between two nets that are no supply
# once on each net, and a node's capacitance to the substrate (which
# Magic marks floating) once
proc ::hakdropsizer::extraction_check::netlist_capacitance {path} {
    set supplies $::hakdropsizer::extraction::supplies
    if {![file readable $path]} {
        error "extraction_check: the netlist $path can't be read"
    }
    set total 0.0
    set count 0
    foreach line [split [string map {"\n+" " "} [::hakdropsizer::views::read_text $path]] \n] {
        if {![regexp {^[Cc]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || [catch {::hakdropsizer::extraction::farads [lindex $words 3]} value]} {
            error "extraction_check: a capacitor line of $path can't be read: $line"
        }
        if {[lindex $words 1] ni $supplies && [lindex $words 2] ni $supplies} {
            set value [expr {2 * $value}]
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {!$count || $total <= 0} {
        error "extraction_check: the netlist $path holds no capacitance"
    }
    return $total
}

# Our extraction's total capacitance against signoff's of the same cell
proc ::hakdropsizer::extraction_check::capacitance {text path} {
    set ours [dict get [::hakdropsizer::extraction::summary $text] capacitance]
    if {$ours <= 0} {
        error "extraction_check: our extraction holds no capacitance"
    }
    set theirs [netlist_capacitance $path]
    dict create ours $ours signoff $theirs ratio [expr {$ours / $theirs}] path $path
}

proc ::hakdropsizer::extraction_check::capacitance_report {figures} {
    format "capacitance: our extraction %.3f pF, signoff's extraction (%s) %.3f pF, ratio %.3f" \
        [expr {[dict get $figures ours] * 1e12}] [file tail [dict get $figures path]] \
        [expr {[dict get $figures signoff] * 1e12}] [dict get $figures ratio]
}

# signoff's own extraction of a cell. The sign-off files and the built
# files of build are copied to folder, and the cell's "extracted" entry is
# taken out of the copied configuration, because with it signoff hands
# back our own netlist. Returns the path of the netlist.
proc ::hakdropsizer::extraction_check::signoff_netlist {root config build cell folder} {
    set build [file normalize $build]
    set root [file normalize $root]
    if {[string first $root/ $build] != 0} {
        error "extraction_check: the build folder $build is not inside $root"
    }
    if {![file readable [file join $root $config]]} {
        error "extraction_check: the sign-off configuration [file join $root $config] can't be read"
    }
    set relative [string range $build [string length $root/] end]
    file delete -force $folder
    file mkdir [file join $folder $relative]
    file copy [file join $root signoff] [file join $folder signoff]
    foreach path [glob -nocomplain -type f -directory $build *] {
        file copy $path [file join $folder $relative]
    }

    # the cell's block with its built layout and without an extracted entry
    set copied [file join $folder $config]
    set blocks [regexp -all -inline -indices -line {^\[\[.*$} [::hakdropsizer::views::read_text $copied]]
    set text [::hakdropsizer::views::read_text $copied]
    set starts [lmap span $blocks {lindex $span 0}]
    lappend starts [string length $text]
    set out [string range $text 0 [lindex $starts 0]-1]
    set seen 0
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set block [string range $text [lindex $starts $k] [lindex $starts $k+1]-1]
        if {[regexp -line {^\[\[cell\]\]} $block] && [regexp -line "^name\\s*=\\s*\"$cell\"\\s*$" $block]} {
            set block [regsub -all -line {^extracted\s*=.*\n} $block {}]
            set block [regsub -line {^layout\s*=.*$} $block "layout = \"$relative/$cell.gds\""]
            set seen 1
        }
        append out $block
    }
    if {!$seen} {
        error "extraction_check: the sign-off configuration $config has no cell $cell"
    }
    ::hakdropsizer::views::write_file $copied $out

    set status [catch {
        exec sh -c "cd '$folder' && exec signoff extract '$config' '$cell' -j 1 --out build/signoff --to build/extracted > extract.log 2>&1 < /dev/null"
    } message]
    set netlist [file join $folder build extracted $cell.spice]
    if {$status || ![file exists $netlist]} {
        error "extraction_check: signoff did not extract $cell (see [file join $folder extract.log]): $message"
    }
    return $netlist
}
