# Our extraction of the whole regulator dldo: capacitance on every net,
# and Magic's resistance on the nets that carry the load current or the
# sensed voltage and on the controller's nets that span its rows.
#
# Magic's extresist only traces a net through the cell that holds its
# devices, so the controller is flattened first, its kit cells into it,
# and stands in for the drawn one under a copy of the top cell. The switch
# row and the capacitor are flattened into that copy, so that vin and vout
# are each traced as one network from the channel through the switch
# row's buses, the riser, the plates and the sense via to the comparator's
# input. The comparator stays a cell of its own: flattened too, vout was
# traced through the input pair's gate poly (about 740 ohm a gate), and
# three periods of the regulation bench had not ended after 32 minutes of
# CPU, against 75 s with the comparator kept whole (2026-12-23).
# The controller's row-spanning nets are traced in the flattened
# controller. ext2spice then writes one flat netlist with the resistor
# networks in place. The kit cells' inner nodes, which the flattening
# renames after their position, get back the names of the schematic's
# hierarchy, so that a bench's .ic reaches the same nodes on both
# netlists.
#
# Coupling capacitance between two signal nets is written as a capacitor
# from each net to vss. With the coupling kept, three periods of the
# regulation bench at tt and 1 mA had not ended after 16 minutes of CPU,
# against 102 s lumped and 65 s on the schematic (2026-12-23, before the
# switch row and the capacitor were flattened in). ext2spice marks each
# node's capacitance to the substrate "**FLOATING"; those are kept. On a
# net that extresist traced, the capacitors at extresist's new nodes
# repeat the coupling that ext2spice writes on the net's own node, and are
# left out, unless that node holds no capacitor (the delayed ready, whose
# own node extresist replaced by two of its own). Net by net this agrees
# with signoff's "c" extraction of dldo within 10% on 163 of 177 nets, and
# in total within 2% (a comparison of the two netlists, 2026-12-24; the
# extraction tests hold the total); before, with every substrate capacitor
# left out, the controller's row nets read 20 to 40% low.
namespace eval ::hakdropsizer::extraction {
    variable top_nets {vin vout}
    variable flattened {xswitches xcapacitor}
    variable supplies {vss vccd vin}
    variable controller_pattern {^(direction|delayed|direction\d+|clock\d+|enable\d+)$}
    variable stand_in dldo_controller_flat
    variable work_top dldo_rc
    variable scale 0.005
}

# The controller's nets that carry resistance: the direction, the delayed
# ready and each row's direction, gated clock and enable
proc ::hakdropsizer::extraction::controller_nets {controller} {
    variable controller_pattern
    set nets {}
    foreach instance [dict get $controller instances] {
        dict for {pin net} [dict get $instance pins] {
            if {[regexp $controller_pattern $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        error "extraction: the controller has no net of the direction, the delayed ready, the row clocks or enables"
    }
    lsort -dictionary $nets
}

# The Magic script: the flattened controller, the top cell drawn again over
# it, hierarchical extraction, resistance per cell, one flat netlist
proc ::hakdropsizer::extraction::script {cell plan nets build folder} {
    variable top_nets
    variable flattened
    variable stand_in
    variable work_top
    set lines [list "# extraction of [dict get $cell name], written by hakdropsizer" "if \{\[catch \{" \
        [list cd [file normalize $folder]] [list addpath [file normalize $build]] "snap internal" "drc off" \
        "load dldo_controller -silent" "flatten $stand_in" "load $work_top -silent" "box values 0 0 0 0"]
    lappend lines {*}[::hakdropsizer::layout_top::drawing $cell $plan [dict create dldo_controller $stand_in]]
    foreach instance $flattened {
        lappend lines "select cell $instance" "flatten -doinplace"
    }
    lappend lines "select top cell" [list extract path [file normalize $folder]] "extract all"
    set traced [dict create $stand_in $nets $work_top $top_nets]
    dict for {name names} $traced {
        lappend lines "load $name -silent" "select top cell" "ext2sim labels on" "ext2sim" "extresist tolerance 1"
        foreach net $names {
            lappend lines "extresist include $net"
        }
        lappend lines "extresist all"
    }
    lappend lines "load $work_top -silent" "select top cell" "ext2spice format ngspice" "ext2spice cthresh 0" \
        "ext2spice rthresh 0" "ext2spice subcircuit top on" "ext2spice hierarchy off" "ext2spice extresist on" \
        "ext2spice -o $work_top.spice" "\} message\]\} \{" "    puts stderr \"hakdropsizer extraction error: \$message\"" \
        "    exit 1" "\}" "quit -noprompt"
    return "[join $lines \n]\n"
}

# Flat names of the kit cells' inner nodes after the controller is
# flattened, mapped to the schematic's hierarchical names. Magic names an
# unlabelled node a_X_Y# after its lowest, leftmost point; the kit cells
# stand unrotated, so that point only moves by the cell's offset.
proc ::hakdropsizer::extraction::kit_names {kit controller_plan} {
    variable scale
    set prefix [dict get $kit stdcells prefix]
    set names [dict create]
    set nodes [dict create]
    dict for {row content} [dict get $controller_plan rows] {
        set y [dict get $controller_plan row_y $row]
        foreach member [dict get $content instances] {
            lassign $member instance macro x
            if {![string match ${prefix}* $macro]} {
                error "extraction: $instance is $macro, which is no kit cell"
            }
            set short [string range $macro [string length $prefix] end]
            if {![dict exists $nodes $short]} {
                set found {}
                foreach device [dict get [::hakdropsizer::stdcells::subckt $kit $short] devices] {
                    foreach node [lrange $device 1 4] {
                        if {[regexp {^a_(\d+)_(\d+)#$} $node] && $node ni $found} {
                            lappend found $node
                        }
                    }
                }
                dict set nodes $short $found
            }
            set dx [expr {round($x / $scale)}]
            set dy [expr {round($y / $scale)}]
            foreach node [dict get $nodes $short] {
                regexp {^a_(\d+)_(\d+)#$} $node -> nx ny
                set flat "xcontroller/a_[expr {$nx + $dx}]_[expr {$ny + $dy}]#"
                # a point that two nodes share names neither for sure
                if {[dict exists $names $flat]} {
                    dict set names $flat {}
                } else {
                    dict set names $flat "xcontroller.$instance.$node"
                }
            }
        }
    }
    dict filter $names value ?*
}

# The netlist with the schematic's names: the kit cells' inner nodes by
# kit_names, every other hierarchical name with dots, and the subcircuit
# named as the cell. Returns the text and the count of renamed kit nodes.
proc ::hakdropsizer::extraction::rename {text names name} {
    variable work_top
    variable supplies
    if {![regexp -line "^\\.subckt $work_top\\s" $text]} {
        error "extraction: the netlist holds no subcircuit $work_top"
    }
    if {![regexp -line {^\.ends} $text]} {
        error "extraction: the netlist has no .ends"
    }
    # The nets whose own node holds a capacitor: their capacitors on
    # extresist's nodes repeat the coupling that ext2spice writes on the
    # net's own node
    set rooted [dict create]
    foreach line [split $text \n] {
        if {[regexp {^[Cc]} $line]} {
            foreach node [lrange [regexp -all -inline {\S+} $line] 1 2] {
                if {$node eq [net_of $node]} {
                    dict set rooted $node 1
                }
            }
        }
    }

    set lines {}
    set renamed 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s} $line]} {
            set line [regsub "^\\.subckt $work_top" $line ".subckt $name"]
        } elseif {[regexp {^[XRCxrc]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[regexp {^[Cc]} $line]} {
                if {[llength $words] >= 4 && [lindex $words 3] in {0 0.0}} {
                    continue
                }
                if {[string match {*\$ \*\*FLOATING*} $line]} {
                    set node [lindex $words 1]
                    if {$node ne [net_of $node] && [dict exists $rooted [net_of $node]]} {
                        continue
                    }
                    set words [lrange $words 0 3]
                }
            }
            set out {}
            foreach word $words {
                if {[dict exists $names $word]} {
                    set word [dict get $names $word]
                    incr renamed
                } elseif {[string first / $word] >= 0 && [string first = $word] < 0} {
                    set word [string map {/ .} $word]
                }
                lappend out $word
            }
            lassign $out device first second value
            if {[regexp {^[Cc]} $device] && [llength $out] == 4 && $first ni $supplies && $second ni $supplies} {
                lappend lines "${device}a $first vss $value" "${device}b $second vss $value"
                continue
            }
            set line [join $out " "]
        }
        lappend lines $line
    }
    list [join $lines \n] $renamed
}

# The net that a node of extresist's belongs to: its name without the
# .nN or .tN that extresist adds
proc ::hakdropsizer::extraction::net_of {node} {
    regsub {\.[nt]\d+$} $node {}
}

# Count of resistors per net, of capacitors, and the total capacitance in
# F, from a flat netlist
proc ::hakdropsizer::extraction::summary {text} {
    set resistors [dict create]
    set capacitors 0
    set total 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^[Rr]} {
                if {[llength $words] < 4 || ![string is double -strict [lindex $words 3]]} {
                    error "extraction: a resistor line can't be read: $line"
                }
                foreach node [lrange $words 1 2] {
                    dict incr resistors [net_of $node]
                }
            }
            {^[Cc]} {
                if {[llength $words] < 4} {
                    error "extraction: a capacitor line can't be read: $line"
                }
                set value [::hakdropsizer::extraction::farads [lindex $words 3]]
                incr capacitors
                set total [expr {$total + $value}]
            }
        }
    }
    dict create resistors $resistors capacitors $capacitors capacitance $total
}

# A SPICE value with an optional scale suffix, in its base unit
proc ::hakdropsizer::extraction::farads {value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnum])?$} $value -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
    }
    error "extraction: the value '$value' can't be read"
}

# Our extraction of the top cell, written to build/NAME/dldo_extracted.spice
proc ::hakdropsizer::extraction::run {spec kit controller controller_plan top top_plan build} {
    variable work_top
    set folder [file join $build extraction]
    file delete -force $folder
    file mkdir $folder
    set nets [controller_nets $controller]
    set path [file join $folder extract.tcl]
    ::hakdropsizer::views::write_file $path [script $top $top_plan $nets $build $folder]
    set failed [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile [dict get $kit magicrc] [file normalize $path] < /dev/null 2>@1
    } output]
    set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
    set raw [file join $folder $work_top.spice]
    if {$failed || [string match "*hakdropsizer extraction error*" $output] || ![file exists $raw]} {
        error "Magic failed on the extraction of [dict get $top name] in $folder:\n$tail"
    }
    lassign [rename [::hakdropsizer::views::read_text $raw] [kit_names $kit $controller_plan] [dict get $top name]] text renamed
    set figures [summary $text]

    # every flip-flop's inner nodes, which the benches' start state sets
    set flop [dict get $kit stdcells flop cell]
    dict for {row content} [dict get $controller_plan rows] {
        foreach member [dict get $content instances] {
            lassign $member instance macro
            if {$macro ne "[dict get $kit stdcells prefix]$flop"} {
                continue
            }
            foreach node [dict keys [::hakdropsizer::stdcells::state_nodes $kit $flop [dict get $kit stdcells flop stored] 1]] {
                if {[string match a_* $node] && [string first " xcontroller.$instance.$node " " [string map {\n " "} $text] "] < 0} {
                    error "extraction: the inner node $node of $instance has no name of the schematic in the netlist"
                }
            }
        }
    }
    set traced [dict get $figures resistors]
    foreach net [concat {vin vout} [lmap net $nets {string cat xcontroller. $net}]] {
        if {![dict exists $traced $net]} {
            error "extraction: Magic traced no resistance on $net"
        }
    }
    set header "* [dict get $top name], extracted by hakdropsizer layout with Magic: resistance on vin, vout and the controller's [join $nets {, }]; capacitance on every net, coupling lumped to vss\n"
    set target [file join $build dldo_extracted.spice]
    ::hakdropsizer::views::write_file $target $header$text
    dict set figures renamed $renamed
    dict set figures path $target
    return $figures
}
