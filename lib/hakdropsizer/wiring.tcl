# The switch row's wiring resistance from its layout. Magic extracts the
# row with the resistance of its wires and contacts, ngspice solves that
# network with each unit replaced by a current source of the unit's share,
# and the mean drop on each side of a unit, per ampere, is the resistance
# that the sizing puts in series with each unit's source and drain.
namespace eval ::hakdropsizer::wiring {
    variable cell dldo_switches
}

proc ::hakdropsizer::wiring::path {kit} {
    variable cell
    file join [::hakdropsizer::views::view_dir $kit] ${cell}_wiring.tcl
}

# The measured wiring of a target's switch row: a dict of drain_ohm,
# source_ohm, the unit it was measured for and the source file, or an
# empty dict when the row has not been measured. A file that can't be
# read fails.
proc ::hakdropsizer::wiring::measured {kit {path {}}} {
    if {$path eq ""} {
        set path [path $kit]
    }
    if {![file exists $path]} {
        return {}
    }
    set values [::hakdropsizer::target::read_dict $path "switch row wiring"]
    foreach key {drain_ohm source_ohm w l} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]] || [dict get $values $key] < 0} {
            error "the switch row wiring $path gives no $key of 0 or more"
        }
    }
    dict set values path $path
    return $values
}

# The target with its switch sizing's wiring taken from the measurement,
# the estimate kept beside it
proc ::hakdropsizer::wiring::sizing_spec {spec kit {path {}}} {
    set estimate [dict get $spec switch wire_ohm]
    dict set spec switch wire_estimate_ohm $estimate
    set values [measured $kit $path]
    if {[dict size $values]} {
        dict set spec switch wire_ohm [dict get $values drain_ohm]
        dict set spec switch wire_source_ohm [dict get $values source_ohm]
        dict set spec switch wire_source [file tail [dict get $values path]]
    } else {
        dict set spec switch wire_source_ohm 0
        dict set spec switch wire_source estimate
    }
    return $spec
}

# Magic's extraction of a laid-out cell with its wires' resistance, as a
# flat SPICE netlist in folder
proc ::hakdropsizer::wiring::extract {kit gds name folder} {
    if {![file readable $gds]} {
        error "there is no layout at $gds: run hakdropsizer layout first"
    }
    file delete -force $folder
    file mkdir $folder
    set lines [list "gds read [file normalize $gds]" "load $name" "select top cell" \
        "extract do resistance" "extract all" "ext2sim labels on" "ext2sim" \
        "extresist tolerance 10" "extresist all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" "ext2spice -o $name.spice" "quit -noprompt"]
    set script [file join $folder extract.tcl]
    ::hakdropsizer::views::write_file $script [join $lines \n]\n
    set status [catch {
        exec sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '[dict get $kit magicrc]' extract.tcl > extract.log 2>&1 < /dev/null"
    } message]
    set netlist [file join $folder $name.spice]
    if {$status || ![file exists $netlist]} {
        error "Magic did not extract $gds with resistance (see [file join $folder extract.log]): $message"
    }
    set text [::hakdropsizer::views::read_text $netlist]
    if {![regexp -line -nocase {^r\S*\s} $text]} {
        error "Magic's extraction of $gds in $netlist holds no resistor"
    }
    return $netlist
}

# The resistor network of an extracted row as a deck: each unit replaced
# by a current source of its share from its source to its drain, the ports
# held, and the voltage of every unit's drain and source printed. Nodes
# are renamed, because the extraction's names hold dots.
proc ::hakdropsizer::wiring::network_deck {spec kit netlist name each} {
    set text [string map {"\n+" " "} [::hakdropsizer::views::read_text $netlist]]
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "the netlist $netlist has no subcircuit $name"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    set nodes [dict create 0 0]
    foreach port $ports {
        dict set nodes $port $port
    }
    set rename [list apply {{nodes_name node} {
        upvar 1 $nodes_name nodes
        if {![dict exists $nodes $node]} {
            dict set nodes $node n[dict size $nodes]
        }
        dict get $nodes $node
    }}]
    set vin [dict get $spec vin]
    set vout [dict get $spec switch vout_min]
    set deck [list "* resistor network of $name, each unit a current source of $each A" "vvin vin 0 $vin" "vvout vout 0 $vout"]
    foreach port $ports {
        if {[regexp {^gate\d+$} $port]} {
            lappend deck "v$port $port 0 0"
        } elseif {$port ni {vin vout}} {
            error "the switch row's netlist $netlist has a port $port that is neither vin, vout nor a gate"
        }
    }
    set units 0
    set resistors 0
    set terminals {}
    foreach line [lrange $lines $start+1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [string index [lindex $words 0] 0]]
        if {[string match -nocase .ends* [lindex $words 0]]} {
            break
        }
        switch -- $first {
            x {
                lassign $words instance drain gate source body model
                if {$model ne [dict get $kit pfet]} {
                    error "the extracted row $netlist holds $instance of $model, not a unit switch"
                }
                lappend deck "i$units [{*}$rename nodes $source] [{*}$rename nodes $drain] dc $each"
                lappend terminals [list [{*}$rename nodes $drain] [{*}$rename nodes $source]]
                incr units
            }
            r {
                lassign $words instance a b value
                if {![string is double -strict $value] || $value <= 0} {
                    error "the extracted row $netlist has a resistor $instance of '$value'"
                }
                lappend deck "r$resistors [{*}$rename nodes $a] [{*}$rename nodes $b] $value"
                incr resistors
            }
            c {
            }
            default {
                error "the extracted row $netlist has a line that is no device, resistor or capacitor: $line"
            }
        }
    }
    if {!$units || !$resistors} {
        error "the extracted row $netlist holds $units units and $resistors resistors"
    }
    lappend deck .control op
    set index 0
    foreach pair $terminals {
        lassign $pair drain source
        lappend deck "let drain$index = v($drain)" "let source$index = v($source)" "print drain$index source$index"
        incr index
    }
    lappend deck .endc .end
    list [join $deck \n] $units
}

# The mean drop from vin to each unit's source and from its drain to vout
# per ampere of the unit's current, with every unit carrying the sizing's
# current at its weakest corner
proc ::hakdropsizer::wiring::measure {spec kit unit netlist name} {
    set each [expr {[dict get $unit weakest_ua] * 1e-6}]
    lassign [network_deck $spec $kit $netlist $name $each] deck units
    set wanted {}
    for {set k 0} {$k < $units} {incr k} {
        lappend wanted drain$k source$k
    }
    set outcome [::hakdropsizer::ngspice::run switch-row-wiring $deck $wanted]
    set vin [dict get $spec vin]
    set vout [dict get $spec switch vout_min]
    set drains {}
    set sources {}
    for {set k 0} {$k < $units} {incr k} {
        lappend drains [expr {([dict get $outcome figures drain$k] - $vout) / $each}]
        lappend sources [expr {($vin - [dict get $outcome figures source$k]) / $each}]
    }
    dict create units $units current $each cpu_s [dict get $outcome cpu_s] \
        drain_ohm [expr {[::tcl::mathop::+ {*}$drains] / $units}] source_ohm [expr {[::tcl::mathop::+ {*}$sources] / $units}] \
        drain_worst [tcl::mathfunc::max {*}$drains] source_worst [tcl::mathfunc::max {*}$sources]
}

# The hand figure of each side of a unit from the drawn row: the unit's
# diffusion contact, its cuts counted along the drawn contact at the
# kit's cut size and spacing; the li1 over it, as a strip of the contact's
# length and width that takes its current evenly along its length and
# gives it up at one end (R / 3); and its share of its bus, whose layers
# are in parallel at their sheet resistance and which is fed at both ends,
# so that with equal currents along it the mean drop is I R / 12 and each
# unit's share is units R / 12. The mcons, vias and stubs are left out.
proc ::hakdropsizer::wiring::hand {kit row units mag} {
    set sheet [dict get $kit sheet_ohm]
    lassign [dict get $kit diffusion_contact] layer contact_ohm cut spacing
    set length [contact_length $mag $layer]
    set cuts [expr {int(floor(($length + $spacing) / ($cut + $spacing) + 1e-9))}]
    if {$cuts < 1} {
        error "the drawn $layer of $length um in $mag holds no cut"
    }
    set strip [expr {[dict get $sheet li] * $length / $cut / 3.0}]
    set result [dict create contact_ohm [expr {$contact_ohm / $cuts}] li_ohm $strip cuts $cuts contact_um $length]
    foreach {side bus_name} {drain vout source vin} {
        set bus [dict get $row buses $bus_name]
        set conductance 0.0
        foreach bus_layer [dict get $bus layers] {
            if {![dict exists $sheet $bus_layer]} {
                error "the kit table gives no sheet resistance of $bus_layer"
            }
            set conductance [expr {$conductance + 1.0 / [dict get $sheet $bus_layer]}]
        }
        set resistance [expr {[dict get $bus length] / [dict get $bus width] / $conductance}]
        dict set result ${bus_name}_bus_ohm $resistance
        dict set result ${side}_ohm [expr {$contact_ohm / $cuts + $strip + $units * $resistance / 12.0}]
    }
    return $result
}

# The most common length of the drawn contacts of a layer in a .mag file
proc ::hakdropsizer::wiring::contact_length {mag layer} {
    if {![file readable $mag]} {
        error "the layout $mag can't be read"
    }
    set text [::hakdropsizer::views::read_text $mag]
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set counts [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section eq $layer}]
            continue
        }
        if {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set length [format %.3f [expr {max($x2 - $x1, $y2 - $y1) * $scale}]]
            dict incr counts $length
        }
    }
    if {![dict size $counts]} {
        error "the layout $mag draws no $layer"
    }
    lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0
}

# The whole measurement of a target's switch row, written to its view
# folder for the sizing
proc ::hakdropsizer::wiring::command {spec kit} {
    variable cell
    set unit [::hakdropsizer::views::sizing $spec switch]
    set build [::hakdropsizer::target::build_dir $spec]
    set folder [file join $build wiring]
    set started [clock milliseconds]
    set netlist [extract $kit [file join $build $cell.gds] $cell $folder]
    set extract_s [expr {([clock milliseconds] - $started) / 1000.0}]
    set result [measure $spec $kit $unit $netlist $cell]

    # the hand figure from the row that the layout drew
    set controller [::hakdropsizer::controller::cell $spec $kit]
    set switches [::hakdropsizer::regulator::switches $spec $kit $unit]
    set units [dict get $unit units]
    set pitch [::hakdropsizer::layout_controller::pitch $kit $controller]
    set order [::hakdropsizer::layout_switches::interleave $units [dict get $controller rows]]
    set row [::hakdropsizer::layout_switches::floorplan $kit $switches $pitch $order]
    set estimate [hand $kit $row $units [file join $build $cell.mag]]

    set text [format "# Written by hakdropsizer wiring from Magic's resistance extraction of %s.gds\n" $cell]
    append text [list dict create drain_ohm [format %.2f [dict get $result drain_ohm]] source_ohm [format %.2f [dict get $result source_ohm]] \
        w [dict get $unit w] l [dict get $unit l] \
        hand_drain_ohm [format %.2f [dict get $estimate drain_ohm]] hand_source_ohm [format %.2f [dict get $estimate source_ohm]]]\n
    # an unchanged measurement keeps its file's time, so that make does not
    # size the unit again
    if {![file exists [path $kit]] || [::hakdropsizer::views::read_text [path $kit]] ne $text} {
        ::hakdropsizer::views::write_file [path $kit] $text
    }
    set lines [list "Wiring of the switch row $cell (W [dict get $unit w] um L [dict get $unit l] um)"]
    lappend lines [format "  Magic's resistance extraction in %.1f s; its network solved with %d units of %.3f uA each in %.1f s of ngspice CPU" \
        $extract_s [dict get $result units] [expr {[dict get $result current] * 1e6}] [dict get $result cpu_s]]
    lappend lines [format "  %-8s %-10s %-10s %-10s" side mean_ohm worst_ohm hand_ohm]
    foreach side {source drain} {
        lappend lines [format "  %-8s %-10.2f %-10.2f %-10.2f" $side [dict get $result ${side}_ohm] [dict get $result ${side}_worst] [dict get $estimate ${side}_ohm]]
    }
    lappend lines [format "  by hand: %d cuts of the diffusion contact along %.3f um, %.2f ohm a side, and %.2f ohm of li1 over it; vin bus %.3f ohm and vout bus %.3f ohm end to end" \
        [dict get $estimate cuts] [dict get $estimate contact_um] [dict get $estimate contact_ohm] [dict get $estimate li_ohm] \
        [dict get $estimate vin_bus_ohm] [dict get $estimate vout_bus_ohm]]
    lappend lines "  the sizing's estimate was [dict get $spec switch wire_ohm] ohm at the drain; written to [path $kit]"
    join $lines \n
}
