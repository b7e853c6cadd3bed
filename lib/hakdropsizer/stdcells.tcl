# The kit's standard cells as SPICE: reading a cell's subcircuit, and the
# storage nodes that a start state must set inside a flip-flop
namespace eval ::hakdropsizer::stdcells {}

# A cell's subcircuit from the kit's netlist: {pins {...} devices {{name d g s b model} ...}}
proc ::hakdropsizer::stdcells::subckt {kit cell} {
    variable texts
    set cells [dict get $kit stdcells]
    set path [dict get $cells spice]
    if {![info exists texts($path)]} {
        if {![file readable $path]} {
            error "the kit's cell netlist $path can't be read"
        }
        set channel [open $path]
        set texts($path) [string map {"\n+" " "} [read $channel]]
        close $channel
    }
    set name [dict get $cells prefix]$cell
    set text $texts($path)
    set pattern "^\\.subckt\[ \t\]+[string map {. \\.} $name]\[ \t\]+(\[^\n\]*)\n"
    if {![regexp -nocase -lineanchor -indices -- $pattern $text whole pins]} {
        error "the kit's cell netlist $path has no subcircuit $name"
    }
    set pins [string range $text {*}$pins]
    set start [expr {[lindex $whole 1] + 1}]
    set end [string first "\n.ends" $text $start]
    if {$end < 0} {
        error "the subcircuit $name in $path has no .ends"
    }
    set body [string range $text $start $end]
    set raw [string range $text [lindex $whole 0] [expr {$end + 6}]]
    set devices {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {[regexp -nocase {^x} [lindex $words 0]] && [llength $words] >= 6 && [string match *fet* [lindex $words 5]]} {
            lappend devices [lrange $words 0 5]
        }
    }
    dict create pins [regexp -all -inline {\S+} $pins] devices $devices text $raw
}

# The subcircuits of the kit cells that a controller uses, as one SPICE text
proc ::hakdropsizer::stdcells::library {kit controller} {
    set cells [lsort -unique [lmap instance [dict get $controller instances] {dict get $instance cell}]]
    set texts [lmap cell $cells {dict get [subckt $kit $cell] text}]
    return "* [dict get $kit stdcells library] cells of [dict get $controller name], taken from the kit's netlist\n[join $texts \n]\n"
}

# The input of the static inverter that drives a node, or "" when none does
proc ::hakdropsizer::stdcells::inverter_input {devices node low high} {
    set gates {}
    foreach device $devices {
        lassign $device name d g s b model
        set ends [lsort [list $d $s]]
        if {[string match *nfet* $model] && $ends eq [lsort [list $node $low]]} {
            dict lappend gates $g n
        } elseif {[string match *pfet* $model] && $ends eq [lsort [list $node $high]]} {
            dict lappend gates $g p
        }
    }
    dict for {gate kinds} $gates {
        if {"n" in $kinds && "p" in $kinds} {
            return $gate
        }
    }
    return ""
}

# Nodes of a flip-flop that hold its state, with their levels (0 or 1)
# when the output pin is at level: the output, back through the static
# inverters that drive it to the storage node, and the outputs of every
# inverter that the storage node drives
proc ::hakdropsizer::stdcells::state_nodes {kit cell pin level} {
    lassign [dict get $kit stdcells rails] low high
    set devices [dict get [subckt $kit $cell] devices]
    set levels [dict create $pin $level]
    set node $pin
    set count 0
    while {[set input [inverter_input $devices $node $low $high]] ne ""} {
        if {[dict exists $levels $input] || [incr count] > 8} {
            error "the inverters that drive $pin of $cell form a loop"
        }
        set level [expr {1 - $level}]
        dict set levels $input $level
        set node $input
    }
    if {$node eq $pin} {
        error "no static inverter drives $pin of $cell, so its storage node is unknown"
    }
    foreach device $devices {
        lassign $device name d g s b model
        if {$g ne $node} {
            continue
        }
        foreach out [list $d $s] {
            if {$out ni [list $low $high] && ![dict exists $levels $out] && [inverter_input $devices $out $low $high] eq $node} {
                dict set levels $out [expr {1 - $level}]
            }
        }
    }
    return $levels
}

# Nodes inside a cell that follow an input pin through static inverters
proc ::hakdropsizer::stdcells::follower_nodes {kit cell pin} {
    lassign [dict get $kit stdcells rails] low high
    set devices [dict get [subckt $kit $cell] devices]
    set found {}
    set front [list $pin]
    while {[llength $front]} {
        set next {}
        foreach device $devices {
            lassign $device name d g s b model
            if {$g ni $front} {
                continue
            }
            foreach out [list $d $s] {
                if {$out ni [list $low $high] && $out ni $found && $out ne $pin
                        && [inverter_input $devices $out $low $high] eq $g} {
                    lappend found $out
                    lappend next $out
                }
            }
        }
        set front $next
    }
    return $found
}

# Nets of a cell that are not its pins
proc ::hakdropsizer::stdcells::internal_nets {kit cell} {
    set subckt [subckt $kit $cell]
    set nets {}
    foreach device [dict get $subckt devices] {
        foreach net [lrange $device 1 3] {
            if {$net ni [dict get $subckt pins] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}
