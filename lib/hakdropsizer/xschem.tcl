# xschem views of the cells and their testbenches, and batch netlisting.
# Every instance is connected by lab_pin labels placed on its pin positions,
# which are read from the symbol files, so the writers need no wires.
namespace eval ::hakdropsizer::xschem {
    variable version 3.4.7
    variable pitch_x 240
    variable pitch_y 160
    variable columns 6
}

# Installation folders
proc ::hakdropsizer::xschem::sharedir {} {
    if {[info exists ::env(XSCHEM_SHAREDIR)] && $::env(XSCHEM_SHAREDIR) ne {}} {
        return $::env(XSCHEM_SHAREDIR)
    }
    set program [lindex [auto_execok xschem] 0]
    if {$program eq {}} {
        error "xschem not found on PATH"
    }
    file normalize [file join [file dirname [file normalize $program]] .. share xschem]
}

proc ::hakdropsizer::xschem::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set, so the sky130 xschem library cannot be found"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set pdk $::env(PDK)
    }
    file join $::env(PDK_ROOT) $pdk libs.tech xschem
}

# Symbol file lookup
proc ::hakdropsizer::xschem::find_symbol {symbol} {
    if {[file isfile $symbol]} {
        return $symbol
    }
    set share [sharedir]
    foreach dir [list [file join $share xschem_library devices] \
            [file join $share xschem_library] [kitdir]] {
        set path [file join $dir $symbol]
        if {[file isfile $path]} {
            return $path
        }
    }
    error "symbol $symbol not found in the current folder, the xschem library or the kit"
}

# Pin name to position of a symbol, in symbol coordinates
proc ::hakdropsizer::xschem::pins {symbol} {
    set channel [open [find_symbol $symbol]]
    set text [read $channel]
    close $channel

    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)} $line -> x1 y1 x2 y2 props]
                && [regexp {(?:^|\s)name=(\S+)} $props -> name]} {
            dict set pins $name [list [coordinate [expr {($x1 + $x2) / 2.0}]] \
                [coordinate [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    return $pins
}

# Coordinates are written as integers when they are whole
proc ::hakdropsizer::xschem::coordinate {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

# One attribute as name=value, quoted when the value has blanks or quotes
proc ::hakdropsizer::xschem::attribute {name value} {
    if {$value eq {} || [regexp {[\s"'\\=]} $value]} {
        set value "\"[string map {\\ \\\\ \" \\\"} $value]\""
    }
    return "$name=$value"
}

# Text inside the braces of a record; xschem reads \ { } as escapes there
proc ::hakdropsizer::xschem::braced {text} {
    string map {\\ \\\\ \{ \\\{ \} \\\}} $text
}

proc ::hakdropsizer::xschem::header {command type} {
    variable version
    set lines [list "v \{xschem version=$version file_version=1.2" \
        "* [braced [string map {\n " "} "Written by $command"]]" "\}"]
    lappend lines "G \{\}" "K \{[braced $type]\}" "V \{\}" "S \{\}" "E \{\}"
    return $lines
}

# A component record
proc ::hakdropsizer::xschem::component {symbol x y rotation flip attributes} {
    set props {}
    dict for {name value} $attributes {
        lappend props [attribute $name $value]
    }
    format "C \{%s\} %s %s %s %s \{%s\}" [braced $symbol] $x $y $rotation $flip \
        [braced [join $props]]
}

# A net label on a pin, with its text facing away from the instance
proc ::hakdropsizer::xschem::label {name net x y outward} {
    set flip [expr {$outward eq "left" ? 0 : 1}]
    component devices/lab_pin.sym $x $y 0 $flip [dict create name $name lab $net]
}

# Labels on every connected pin of an instance placed at x y. Pin names
# are matched without regard to case when there is no exact match.
proc ::hakdropsizer::xschem::labels {counter symbol pins connections x y} {
    upvar 1 $counter index
    set lines {}
    dict for {pin net} $connections {
        if {![dict exists $pins $pin]} {
            set matches [lsearch -all -inline -exact -nocase [dict keys $pins] $pin]
            if {[llength $matches] != 1} {
                error "symbol $symbol has no pin $pin (its pins are [dict keys $pins])"
            }
            set pin [lindex $matches 0]
        }
        lassign [dict get $pins $pin] pin_x pin_y
        set outward [expr {$pin_x < 0 ? "left" : "right"}]
        lappend lines [label l[incr index] $net [coordinate [expr {$x + $pin_x}]] \
            [coordinate [expr {$y + $pin_y}]] $outward]
    }
    return $lines
}

# Schematic of a cell: ports down the left, devices on a grid with the
# pfets in the upper rows
proc ::hakdropsizer::xschem::schematic {kit cell command} {
    variable pitch_x
    variable pitch_y
    variable columns

    set lines [header $command {}]
    lappend lines [format "T \{%s\} 0 -80 0 0 0.6 0.6 \{\}" [braced [dict get $cell name]]]

    # Ports
    set row 0
    dict for {port direction} [dict get $cell ports] {
        switch -- $direction {
            in {set symbol devices/ipin.sym}
            out {set symbol devices/opin.sym}
            inout {set symbol devices/iopin.sym}
            default {error "port $port has unknown direction $direction"}
        }
        lappend lines [component $symbol 60 [expr {$row * 40}] 0 0 \
            [dict create name p[incr row] lab $port]]
    }

    # Devices, in the order of the cell so that the netlist keeps it
    set symbols [dict create \
        [dict get $kit pfet] [dict get $kit pfet_symbol] \
        [dict get $kit nfet] [dict get $kit nfet_symbol]]
    set symbol_pins [dict map {model symbol} $symbols {pins $symbol}]
    set counts [dict map {model symbol} $symbols {expr 0}]
    foreach device [dict get $cell devices] {
        set model [dict get $device model]
        if {![dict exists $symbols $model]} {
            error "device [dict get $device name] has model $model, which has no symbol in the kit"
        }
        dict incr counts $model
    }
    set top 0
    set tops {}
    dict for {model count} $counts {
        dict set tops $model $top
        if {$count > 0} {
            set top [expr {$top + (($count - 1) / $columns + 1) * $pitch_y + 40}]
        }
    }

    set index 0
    set counts [dict map {model symbol} $symbols {expr 0}]
    foreach device [dict get $cell devices] {
        set model [dict get $device model]
        set symbol [dict get $symbols $model]
        set pins [dict get $symbol_pins $model]
        set count [dict get $counts $model]
        dict incr counts $model
        set x [expr {300 + ($count % $columns) * $pitch_x}]
        set y [expr {[dict get $tops $model] + ($count / $columns) * $pitch_y}]

        # The kit symbols prefix the model with their library folder and
        # the name with spiceprefix, so both prefixes are left out here.
        set name [dict get $device name]
        set prefix [expr {[string match X* $name] ? "X" : ""}]
        set attributes [dict create name [string range $name [string length $prefix] end] \
            W [dict get $device w] L [dict get $device l] nf 1 mult 1 \
            model [regsub "^[file tail [file dirname $symbol]]__" $model {}] \
            spiceprefix $prefix]
        lappend lines [component $symbol $x $y 0 0 $attributes]

        set connections {}
        foreach pin [dict keys $pins] {
            dict set connections $pin [dict get $device [string tolower $pin]]
        }
        lappend lines {*}[labels index $symbol $pins $connections $x $y]
    }
    return [join $lines \n]\n
}

# Symbol of a cell: inputs on the left, outputs on the right, the ground
# supply at the bottom and any other inout port at the top
proc ::hakdropsizer::xschem::symbol {cell command} {
    set sides [dict create left {} right {} top {} bottom {}]
    dict for {port direction} [dict get $cell ports] {
        switch -- $direction {
            in {set side left}
            out {set side right}
            default {
                set side [expr {[regexp -nocase {^(v?ss|v?gnd|vnb|0$)} $port] ? "bottom" : "top"}]
            }
        }
        dict lappend sides $side $port
    }

    # Box
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set columns [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]], 3)}]
    set half_height [expr {($rows + 1) * 10}]
    set half_width [expr {($columns + 1) * 20}]

    # default_schematic=ignore stops xschem from netlisting the cell schematic
    # into every testbench, which includes the cell netlist itself instead.
    set format "@name @pinlist @symname"
    set lines [header $command "type=subcircuit\nformat=\"$format\"\ntemplate=\"name=x1\"\ndefault_schematic=ignore\n"]
    set shapes {}
    foreach {x1 y1 x2 y2} [list -$half_width -$half_height $half_width -$half_height \
            $half_width -$half_height $half_width $half_height \
            -$half_width $half_height $half_width $half_height \
            -$half_width -$half_height -$half_width $half_height] {
        lappend shapes [format "L 4 %d %d %d %d \{\}" $x1 $y1 $x2 $y2]
    }

    # Pins in port order, so that @pinlist follows the ports
    set pins {}
    set texts {}
    dict for {port direction} [dict get $cell ports] {
        foreach side {left right top bottom} {
            set position [lsearch -exact [dict get $sides $side] $port]
            if {$position >= 0} break
        }
        set count [llength [dict get $sides $side]]
        set offset [expr {($position * 2 - $count + 1) * ($side in {left right} ? 10 : 20)}]
        switch -- $side {
            left {
                set x [expr {-$half_width - 20}]
                set y $offset
                lappend shapes [format "L 4 %d %d %d %d \{\}" $x $y -$half_width $y]
                lappend texts [format "T \{%s\} %d %d 0 0 0.2 0.2 \{\}" $port [expr {-$half_width + 5}] [expr {$y - 6}]]
            }
            right {
                set x [expr {$half_width + 20}]
                set y $offset
                lappend shapes [format "L 4 %d %d %d %d \{\}" $half_width $y $x $y]
                lappend texts [format "T \{%s\} %d %d 0 1 0.2 0.2 \{\}" $port [expr {$half_width - 5}] [expr {$y - 6}]]
            }
            top {
                set x $offset
                set y [expr {-$half_height - 20}]
                lappend shapes [format "L 4 %d %d %d %d \{\}" $x $y $x -$half_height]
                lappend texts [format "T \{%s\} %d %d 0 0 0.2 0.2 \{\}" $port [expr {$x - 8}] [expr {-$half_height + 3}]]
            }
            bottom {
                set x $offset
                set y [expr {$half_height + 20}]
                lappend shapes [format "L 4 %d %d %d %d \{\}" $x $half_height $x $y]
                lappend texts [format "T \{%s\} %d %d 0 0 0.2 0.2 \{\}" $port [expr {$x - 8}] [expr {$half_height - 15}]]
            }
        }
        lappend pins [format "B 5 %s %s %s %s \{name=%s dir=%s\}" \
            [coordinate [expr {$x - 2.5}]] [coordinate [expr {$y - 2.5}]] \
            [coordinate [expr {$x + 2.5}]] [coordinate [expr {$y + 2.5}]] $port $direction]
    }

    # Records in the order xschem saves them
    lappend lines {*}$shapes {*}$pins {*}$texts
    lappend lines [format "T \{@symname\} %d %d 0 0 0.25 0.25 \{\}" -$half_width [expr {$half_height + 25}]]
    lappend lines [format "T \{@name\} %d %d 0 0 0.25 0.25 \{\}" -$half_width [expr {-$half_height - 40}]]
    return [join $lines \n]\n
}

# Testbench: instances in a row, each pin tied to its net by a label, and
# the ngspice code in a code_shown element under them
proc ::hakdropsizer::xschem::testbench {name command body} {
    set lines [header $command {}]
    lappend lines [format "T \{%s\} 0 -200 0 0 0.6 0.6 \{\}" [braced $name]]

    set index 0
    set x 0
    foreach instance [dict get $body instances] {
        set symbol [dict get $instance symbol]
        set pins [pins $symbol]

        # A symbol given as a file is referred to by its name alone, so it
        # must sit next to the testbench, where netlist looks for it.
        if {[file isfile $symbol]} {
            set symbol [file tail $symbol]
        }

        set left 0
        set right 0
        foreach {pin position} $pins {
            set left [expr {min($left, [lindex $position 0])}]
            set right [expr {max($right, [lindex $position 0])}]
        }
        set x [expr {$x - $left + 100}]

        set attributes [dict create name [dict get $instance name]]
        dict for {key value} $instance {
            if {$key ni {symbol name pins}} {
                dict set attributes $key $value
            }
        }
        lappend lines [component $symbol $x 0 0 0 $attributes]
        lappend lines {*}[labels index $symbol $pins [dict get $instance pins] $x 0]
        set x [expr {$x + $right + 100}]
    }

    if {[dict exists $body code]} {
        lappend lines [component devices/code_shown.sym 0 160 0 0 \
            [dict create name NGSPICE only_toplevel true value [dict get $body code]]]
    }
    return [join $lines \n]\n
}

# Netlists a schematic with xschem in batch mode. A schematic with port
# pins is a cell and is written as a .subckt named after the file.
proc ::hakdropsizer::xschem::netlist {sch_path out_path} {
    set sch_path [file normalize $sch_path]
    set out_path [file normalize $out_path]
    if {![file isfile $sch_path]} {
        error "schematic $sch_path not found"
    }
    set channel [open $sch_path]
    set text [read $channel]
    close $channel
    set subckt [regexp -line {^C \{(devices/)?i?[io]pin\.sym\}} $text]

    set rcfile [file join [kitdir] xschemrc]
    if {![file isfile $rcfile]} {
        error "xschem rc file $rcfile not found"
    }

    # xschem exits without a netlist when the user folder is missing
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # Runs started in the same second collide on the disk undo buffer, so
    # the undo buffer is kept in memory. The kit rc also opens a TCP port
    # for bespice, which parallel runs would fight over.
    set setup [list "set undo_type memory" "set bespice_listen_port {}" \
        [list append XSCHEM_LIBRARY_PATH :[file dirname $sch_path]] \
        "set top_is_subckt $subckt" "set lvs_netlist 0"]

    file mkdir [file dirname $out_path]
    file delete $out_path
    set status [catch {
        exec [lindex [auto_execok xschem] 0] -n -s -q -x -r --rcfile $rcfile \
            --tcl [join $setup "; "] -o [file dirname $out_path] -N [file tail $out_path] \
            $sch_path </dev/null 2>@1
    } output options]

    # xschem exits with 10 after ERC messages, which are expected in a
    # testbench whose sources sit in its code block, and it writes a
    # missing symbol as a comment, so that comment is checked for.
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] class pid code
        if {$class ne "CHILDSTATUS"} {
            set code -1
        }
    }
    if {$code ni {0 10} || ![file isfile $out_path]} {
        error "xschem could not netlist $sch_path to $out_path (exit $code):\n$output"
    }
    set channel [open $out_path]
    set missing [regexp -all -inline -line {^\*.*IS MISSING.*$} [read $channel]]
    close $channel
    if {[llength $missing] > 0} {
        error "xschem netlisted $sch_path to $out_path with symbols missing:\n[join $missing \n]"
    }
    return $out_path
}

# Schematic of a cell built from symbols: ports down the left, then each
# instance at its own place with a label on every connected pin. An
# instance is a dict of symbol, x, y, attributes and connections (pin to net).
proc ::hakdropsizer::xschem::cell_schematic {name ports instances command} {
    set lines [header $command {}]
    lappend lines [format "T \{%s\} 0 -120 0 0 0.6 0.6 \{\}" [braced $name]]

    # Ports
    set row 0
    dict for {port direction} $ports {
        switch -- $direction {
            in {set symbol devices/ipin.sym}
            out {set symbol devices/opin.sym}
            inout {set symbol devices/iopin.sym}
            default {error "port $port has unknown direction $direction"}
        }
        lappend lines [component $symbol -200 [expr {$row * 40}] 0 0 \
            [dict create name p[incr row] lab $port]]
    }

    # Instances
    set symbol_pins [dict create]
    set index 0
    foreach instance $instances {
        set symbol [dict get $instance symbol]
        if {![dict exists $symbol_pins $symbol]} {
            dict set symbol_pins $symbol [pins $symbol]
        }
        set pins [dict get $symbol_pins $symbol]
        set x [dict get $instance x]
        set y [dict get $instance y]
        set reference [expr {[file isfile $symbol] ? [file tail $symbol] : $symbol}]
        lappend lines [component $reference $x $y 0 0 [dict get $instance attributes]]
        lappend lines {*}[labels index $symbol $pins [dict get $instance connections] $x $y]
    }
    return [join $lines \n]\n
}
