# The model check. Every device size that our netlists hold gets one
# operating point at full gate drive at tt, ss and ff and three
# temperatures, without ng_nomodcheck, once from the kit's library as our
# decks read it and once from the kit's separate corner files. A parameter
# error of BSIM4's check fails; a current that is higher at ss or lower at
# ff than at tt, or far from the separate files, is marked for a look.
namespace eval ::hakdropsizer::modelcheck {
    variable processes {tt ss ff}
    variable tolerance 0.25
}

# The cards of a SPICE text, continuation lines joined, comments dropped
proc ::hakdropsizer::modelcheck::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "a continuation line with no card before it: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# A SPICE number with its scale suffix
proc ::hakdropsizer::modelcheck::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is no number"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# A card as {name words parameters}: the words before the first
# name=value, and the name=value pairs, with quoted and braced expressions
# blanked so that their spaces split nothing
proc ::hakdropsizer::modelcheck::split_card {card} {
    regsub -all {'[^']*'} $card {''} plain
    regsub -all {\{[^\}]*\}} $plain {{}} plain
    regsub -all {\s*=\s*} $plain {=} plain
    set words {}
    set parameters {}
    foreach word [regexp -all -inline {\S+} $plain] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {![dict size $parameters]} {
            lappend words $word
        }
    }
    list [lindex $words 0] $words $parameters
}

# Subcircuit definitions and top-level cards of some netlists:
# {definitions {name cards} tops {path cards}}
proc ::hakdropsizer::modelcheck::read_netlists {paths} {
    set definitions {}
    set tops {}
    foreach path $paths {
        if {![file readable $path]} {
            error "the netlist $path can't be read"
        }
        set inside ""
        set top {}
        set control 0
        foreach card [cards [::hakdropsizer::views::read_text $path]] {
            set words [regexp -all -inline {\S+} $card]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".control"} {
                set control 1
            } elseif {$keyword eq ".endc"} {
                set control 0
            } elseif {$control} {
                continue
            } elseif {$keyword eq ".subckt"} {
                if {$inside ne "" || [llength $words] < 2} {
                    error "the netlist $path has a garbled .subckt: $card"
                }
                set inside [string tolower [lindex $words 1]]
                set body {}
            } elseif {$keyword eq ".ends"} {
                if {$inside eq ""} {
                    error "the netlist $path has an .ends with no .subckt"
                }
                if {![dict exists $definitions $inside]} {
                    dict set definitions $inside $body
                }
                set inside ""
            } elseif {$inside ne ""} {
                lappend body $card
            } else {
                lappend top $card
            }
        }
        if {$inside ne ""} {
            error "the subcircuit $inside in $path has no .ends"
        }
        dict set tops $path $top
    }
    dict create definitions $definitions tops $tops
}

# Every distinct kit device of some netlists, kit cells read from the kit's
# cell netlist: a dict of key {model w l nf kind cells}, W and L in um
proc ::hakdropsizer::modelcheck::devices {kit paths {extra_cells {}}} {
    set read [read_netlists $paths]
    set definitions [dict get $read definitions]
    set prefix [dict get $kit device_prefix]
    set cell_prefix [string tolower [dict get $kit stdcells prefix]]
    set found {}
    set queue {}
    dict for {path top} [dict get $read tops] {
        lappend queue [list [file rootname [file tail $path]] $top]
    }
    dict for {name body} $definitions {
        lappend queue [list $name $body]
    }
    foreach cell $extra_cells {
        lappend queue [list $cell [list "xextra $cell_prefix$cell"]]
    }
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item owner body
        foreach card $body {
            if {[regexp -nocase {^\.(include|lib)\s} $card]} {
                error "'$card' in $owner reads another file, which the model check does not follow"
            }
            if {[string index $card 0] eq "."} {
                continue
            }
            lassign [split_card $card] name words parameters
            set target [lindex $words end]
            set first [string tolower [string index $name 0]]
            if {[string match -nocase $prefix* $target]} {
                set found [add_device $found $target $parameters $owner $card]
            } elseif {$first ne "x"} {
                continue
            } elseif {[dict exists $definitions [string tolower $target]]} {
                continue
            } elseif {[string match $cell_prefix* [string tolower $target]]} {
                set cell [string range $target [string length $cell_prefix] end]
                if {$cell ni $seen} {
                    lappend seen $cell
                    set subckt [::hakdropsizer::stdcells::subckt $kit $cell]
                    set cell_cards [lrange [cards [dict get $subckt text]] 1 end-1]
                    lappend queue [list $cell $cell_cards]
                }
            } else {
                error "'$card' names the subcircuit $target, which no netlist defines and the kit does not have"
            }
        }
    }
    if {![dict size $found]} {
        error "the netlists [join $paths {, }] hold no device of the kit"
    }
    return $found
}

proc ::hakdropsizer::modelcheck::add_device {found model parameters owner card} {
    set size {}
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "'$card' gives no [string toupper $key]"
        }
        if {[catch {spice_number [dict get $parameters $key]} value] || $value <= 0} {
            error "'$card' gives [string toupper $key] as '[dict get $parameters $key]', which is no size"
        }
        dict set size $key [format %.6g $value]
    }
    set nf 1
    if {[dict exists $parameters nf]} {
        set nf [dict get $parameters nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "'$card' gives nf as '$nf', which is no finger count"
        }
    }
    set lower [string tolower $model]
    if {[string match *nfet* $lower]} {
        set kind nfet
    } elseif {[string match *pfet* $lower]} {
        set kind pfet
    } elseif {[string match *cap* $lower] || [string match *res* $lower]} {
        set kind passive
    } else {
        error "'$card' names the device $model, which the model check has no bias for"
    }
    set key [list $lower [dict get $size w] [dict get $size l] $nf]
    if {![dict exists $found $key]} {
        dict set found $key [dict create model $lower w [dict get $size w] l [dict get $size l] nf $nf kind $kind cells {}]
    }
    if {$owner ni [dict get $found $key cells]} {
        dict set found $key cells [list {*}[dict get $found $key cells] $owner]
    }
    return $found
}

# One operating point of some devices: each transistor at full gate drive
# with its own drain source, each capacitor or resistor across the supply
proc ::hakdropsizer::modelcheck::deck {title model_lines temp vdd devices indices} {
    set lines [list "* $title" {*}$model_lines ".temp $temp" "vhigh high 0 $vdd"]
    set prints {}
    foreach index $indices {
        set device [lindex $devices $index]
        set sizes "w=[dict get $device w] l=[dict get $device l]"
        if {[dict get $device nf] != 1} {
            append sizes " nf=[dict get $device nf]"
        }
        switch [dict get $device kind] {
            nfet {
                lappend lines "vd$index d$index 0 $vdd" "xcheck$index d$index high 0 0 [dict get $device model] $sizes"
                lappend prints $index
            }
            pfet {
                lappend lines "vd$index d$index 0 0" "xcheck$index d$index 0 high high [dict get $device model] $sizes"
                lappend prints $index
            }
            passive {
                lappend lines "xcheck$index high 0 [dict get $device model] $sizes"
            }
        }
    }
    lappend lines .control op
    foreach index $prints {
        lappend lines "let on$index = abs(i(vd$index))" "print on$index"
    }
    lappend lines .endc .end
    join $lines \n
}

# What a check run's log says: {error index reasons} when BSIM4's check
# stopped on one device, or {currents {index amperes ...}}
proc ::hakdropsizer::modelcheck::read_run {log status devices indices folder} {
    if {[regexp {parameter checking for\s+model\s+(\S+)\s+of device instance\s+(\S+)} $log -> model instance]} {
        if {![regexp -nocase {(?:^|\.)xcheck([0-9]+)(?:\.|$)} $instance -> index] || $index ni $indices} {
            error "the model check run $folder stopped on the instance $instance, which is none of its devices"
        }
        set reasons [lmap {- line} [regexp -all -line -inline {^\s*Fatal:\s*(.*?)\s*$} $log] {set line}]
        if {![llength $reasons]} {
            error "the model check run $folder stopped on $instance without saying which parameter failed"
        }
        return [list error $index $reasons]
    }
    if {[regexp -line {^\s*Fatal.*$} $log line]} {
        error "the model check run $folder printed '[string trim $line]', which names no device"
    }
    set errors [::hakdropsizer::ngspice::errors $log]
    if {[llength $errors]} {
        error "the model check run $folder failed: [join $errors {; }]"
    }
    if {$status != 0} {
        error "the model check run $folder failed: exit status $status"
    }
    set results [::hakdropsizer::ngspice::parse $log]
    set wanted [lmap index $indices {
        expr {[dict get [lindex $devices $index] kind] eq "passive" ? [continue] : "on$index"}
    }]
    set figures [::hakdropsizer::ngspice::figures $results $wanted $folder]
    set currents {}
    foreach name $wanted {
        dict set currents [string range $name 2 end] [dict get $figures $name]
    }
    list currents $currents
}

# The points of the check: {library section temp} for both libraries
proc ::hakdropsizer::modelcheck::points {kit} {
    variable processes
    set points {}
    foreach library {combined separate} {
        foreach section $processes {
            foreach temp [dict get $kit temperatures] {
                lappend points [list $library $section $temp]
            }
        }
    }
    return $points
}

# The kit table with its models taken from one library
proc ::hakdropsizer::modelcheck::library_kit {kit library} {
    if {$library eq "separate"} {
        return [dict replace $kit models [dict get $kit separate_models]]
    }
    return $kit
}

proc ::hakdropsizer::modelcheck::library_lines {kit library section} {
    ::hakdropsizer::target::model_lines [library_kit $kit $library] $section
}

# Runs the check: every point, without ng_nomodcheck. A device that BSIM4's
# check stops on is noted and taken out, and the point runs again, at most
# once per device. The devices with an error at a point then run there once
# more with the check off, so that the table shows what a deck with
# ng_nomodcheck computes for them. Returns {devices points currents errors}.
proc ::hakdropsizer::modelcheck::run {kit devices {prefix models}} {
    set init [lsearch -all -inline -not -exact $::hakdropsizer::ngspice::init "set ng_nomodcheck"]
    set vdd [dict get $kit vdd]
    set all {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        lappend all $index
    }
    set currents {}
    set errors {}
    set open {}
    foreach point [points $kit] {
        dict set open $point $all
    }
    set rounds 0
    while {[dict size $open]} {
        if {[incr rounds] > [llength $devices] + 1} {
            error "the model check found more errors than devices"
        }
        set jobs {}
        set names {}
        dict for {point indices} $open {
            lassign $point library section temp
            set name $prefix-$library-$section-$temp
            lappend names $name
            lappend jobs [list $name [deck "model check, $library library, $section at $temp C" \
                [library_lines $kit $library $section] $temp $vdd $devices $indices] {} [dict create init $init raw 1]]
        }
        set next {}
        foreach {point indices} $open outcome [::hakdropsizer::ngspice::pool $jobs] name $names {
            set read [read_run [dict get $outcome log] [dict get $outcome status] $devices $indices \
                [file join [::hakdropsizer::ngspice::runs_dir] $name]]
            if {[lindex $read 0] eq "error"} {
                lassign $read - index reasons
                dict set errors $point $index $reasons
                set left [lsearch -all -inline -exact -not $indices $index]
                if {[llength $left]} {
                    dict set next $point $left
                }
            } else {
                dict for {index amperes} [lindex $read 1] {
                    dict set currents $point $index $amperes
                }
            }
        }
        set open $next
    }

    # the devices with an error, with the check off
    set jobs {}
    set failed {}
    dict for {point found} $errors {
        lassign $point library section temp
        set indices [dict keys $found]
        lappend failed $point $indices
        lappend jobs [list $prefix-unchecked-$library-$section-$temp [deck "unchecked, $library library, $section at $temp C" \
            [library_lines $kit $library $section] $temp $vdd $devices $indices] {}]
    }
    foreach {point indices} $failed outcome [::hakdropsizer::ngspice::pool $jobs] {
        foreach index $indices {
            if {[dict get [lindex $devices $index] kind] ne "passive"} {
                dict set currents $point $index [dict get [::hakdropsizer::ngspice::figures [dict get $outcome results] on$index $point] on$index]
            }
        }
    }
    dict create devices $devices points [points $kit] currents $currents errors $errors
}

# Marks of one device from its currents {section,temp amperes} in both
# libraries: a corner order that is wrong at one temperature, and every
# point more than the tolerance from the separate file
proc ::hakdropsizer::modelcheck::marks {combined separate temperatures} {
    variable processes
    variable tolerance
    set found {}
    foreach temp $temperatures {
        foreach section $processes {
            foreach table [list $combined $separate] {
                if {![dict exists $table $section,$temp] || ![positive [dict get $table $section,$temp]]} {
                    error "no current at $section $temp C to compare"
                }
            }
        }
        set typical [dict get $combined tt,$temp]
        if {[dict get $combined ss,$temp] > $typical} {
            lappend found "ss above tt at $temp C"
        }
        if {[dict get $combined ff,$temp] < $typical} {
            lappend found "ff below tt at $temp C"
        }
    }
    foreach section $processes {
        foreach temp $temperatures {
            set deviation [deviation $combined $separate $section,$temp]
            if {abs($deviation) > $tolerance} {
                lappend found [format "%+.0f%% from the separate file at %s %s C" [expr {100 * $deviation}] $section $temp]
            }
        }
    }
    return $found
}

proc ::hakdropsizer::modelcheck::positive {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value] && $value > 0}
}

proc ::hakdropsizer::modelcheck::deviation {combined separate point} {
    expr {([dict get $combined $point] - [dict get $separate $point]) / double([dict get $separate $point])}
}

# The point furthest from the separate file: {point deviation}
proc ::hakdropsizer::modelcheck::worst_deviation {combined separate} {
    set worst {}
    set largest -1
    foreach point [lsort [dict keys $combined]] {
        if {![dict exists $separate $point] || ![positive [dict get $separate $point]] || ![positive [dict get $combined $point]]} {
            error "no current of both libraries at $point to compare"
        }
        set deviation [deviation $combined $separate $point]
        if {abs($deviation) > $largest} {
            set largest [expr {abs($deviation)}]
            set worst [list $point $deviation]
        }
    }
    if {![llength $worst]} {
        error "no currents to compare with the separate file"
    }
    return $worst
}

# One device's currents of one library: {section,temp amperes}
proc ::hakdropsizer::modelcheck::table_of {result index library} {
    set table {}
    foreach point [dict get $result points] {
        lassign $point point_library section temp
        if {$point_library eq $library && [dict exists $result currents $point $index]} {
            dict set table $section,$temp [dict get $result currents $point $index]
        }
    }
    return $table
}

# The report and the verdict: {text passed marked}, where marked holds
# {device marks} of every marked transistor
proc ::hakdropsizer::modelcheck::report {kit result title} {
    variable processes
    set devices [dict get $result devices]
    set temperatures [dict get $kit temperatures]
    set lines [list $title ""]
    set heading [format "%-30s %6s %6s %-9s" device W L library]
    foreach section $processes {
        foreach temp $temperatures {
            append heading [format " %8s" $section$temp]
        }
    }
    lappend lines "On-current in uA at |VGS| = |VDS| = [dict get $kit vdd] V; E: BSIM4's check stopped on it and the figure was read with the check off" \
        "" $heading
    set marked {}
    set index 0
    foreach device $devices {
        set name [string map [list [dict get $kit device_prefix] ""] [dict get $device model]]
        if {[dict get $device nf] != 1} {
            append name " nf=[dict get $device nf]"
        }
        foreach library {combined separate} {
            set row [format "%-30s %6s %6s %-9s" [expr {$library eq "combined" ? $name : ""}] \
                [expr {$library eq "combined" ? [dict get $device w] : ""}] [expr {$library eq "combined" ? [dict get $device l] : ""}] $library]
            foreach section $processes {
                foreach temp $temperatures {
                    set point [list $library $section $temp]
                    set flag [expr {[dict exists $result errors $point $index] ? "E" : " "}]
                    if {[dict get $device kind] eq "passive"} {
                        append row [format " %7s%s" - $flag]
                    } else {
                        append row [format " %7.1f%s" [expr {[dict get $result currents $point $index] * 1e6}] $flag]
                    }
                }
            }
            lappend lines [string trimright $row]
        }
        if {[dict get $device kind] ne "passive"} {
            set found [marks [table_of $result $index combined] [table_of $result $index separate] $temperatures]
            if {[llength $found]} {
                lappend marked [list $index $found]
            }
        }
        incr index
    }

    set failures {}
    dict for {point found} [dict get $result errors] {
        lassign $point library section temp
        dict for {index reasons} $found {
            set device [lindex $devices $index]
            lappend failures [format "%s W %s L %s, %s library, %s %s C: %s (in %s)" [dict get $device model] \
                [dict get $device w] [dict get $device l] $library $section $temp [join $reasons {; }] [join [dict get $device cells] {, }]]
        }
    }
    lappend lines ""
    if {[llength $marked]} {
        lappend lines "Marked (a finding to look at, not a failure):"
        foreach item $marked {
            lassign $item index found
            set device [lindex $devices $index]
            set worst [worst_deviation [table_of $result $index combined] [table_of $result $index separate]]
            lappend lines [format "  %s W %s L %s (in %s): %s; furthest from the separate file %+.0f%% at %s" \
                [dict get $device model] [dict get $device w] [dict get $device l] [join [dict get $device cells] {, }] \
                [join $found {, }] [expr {100 * [lindex $worst 1]}] "[string map {, " "} [lindex $worst 0]] C"]
        }
    } else {
        lappend lines "Marked: none"
    }
    if {[llength $failures]} {
        lappend lines "Model errors:" {*}[lmap failure $failures {string cat "  " $failure}] \
            "model check FAILED: [llength $failures] model errors"
    } else {
        lappend lines "model check passed: no model error at any of the [llength [dict get $result points]] points"
    }
    dict create text [join $lines \n] passed [expr {![llength $failures]}] marked $marked
}

# The netlists that we and signoff simulate, from the build folder
proc ::hakdropsizer::modelcheck::netlists {spec} {
    set build [::hakdropsizer::target::build_dir $spec]
    set paths {}
    foreach name {dldo_comparator comparator_offset comparator_noise comparator_noise_static dldo regulation dropout startup register_timing} {
        set path [file join $build $name.spice]
        if {![file exists $path]} {
            error "the netlist $path is missing: run hakdropsizer views"
        }
        lappend paths $path
    }
    return $paths
}

# Devices by model, then L, W and finger count
proc ::hakdropsizer::modelcheck::order {a b} {
    set order [string compare [dict get $a model] [dict get $b model]]
    foreach key {l w nf} {
        if {!$order} {
            set order [expr {[dict get $a $key] < [dict get $b $key] ? -1 : [dict get $a $key] > [dict get $b $key] ? 1 : 0}]
        }
    }
    return $order
}

# The command: the design's netlists and any kit cells named besides
proc ::hakdropsizer::modelcheck::command {spec kit {cells {}}} {
    set paths [netlists $spec]
    set devices [lsort -command ::hakdropsizer::modelcheck::order [dict values [devices $kit $paths $cells]]]
    set started [clock milliseconds]
    set result [run $kit $devices]
    set title [format "Model check of %s: %d device sizes of %d netlists%s, one operating point each at tt, ss and ff and %s C, without ng_nomodcheck" \
        [dict get $spec name] [llength $devices] [llength $paths] \
        [expr {[llength $cells] ? " and the kit cells [join $cells {, }]" : ""}] [join [dict get $kit temperatures] {, }]]
    set outcome [report $kit $result $title]
    set folder [::hakdropsizer::target::build_dir $spec]
    set name [expr {[llength $cells] ? "models-cells.rpt" : "models.rpt"}]
    ::hakdropsizer::views::write_file [file join $folder $name] "[dict get $outcome text]\n"
    dict set outcome seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $outcome
}

# A bench at one corner with both libraries, for a size that the check
# marked in its paths: {combined figures separate figures cpu_s}. Both
# headers are our own, with the passives at nominal.
proc ::hakdropsizer::modelcheck::compare_bench {spec kit bench corner} {
    if {$bench ni {register_timing dropout}} {
        error "no bench '$bench' to run with both libraries (there are register_timing and dropout)"
    }
    set triple [lsearch -inline -index 0 $::hakdropsizer::target::corners $corner]
    if {$triple eq ""} {
        error "no corner '$corner' (there are [join [lmap item $::hakdropsizer::target::corners {lindex $item 0}] {, }])"
    }
    lassign $triple - section temp
    set vdd [dict get $kit vdd]
    set netlist [file join [::hakdropsizer::target::build_dir $spec] dldo.spice]
    set outcome [dict create cpu_s 0.0]
    foreach library {combined separate} {
        set header [file join [::hakdropsizer::ngspice::runs_dir] $bench-$corner-$library.header.spice]
        ::hakdropsizer::views::write_file $header \
            "[::hakdropsizer::benches::header [library_kit $kit $library] $section $temp $vdd 1]\n"
        set run [::hakdropsizer::${bench}::run $spec $kit $corner $header $netlist $vdd $bench-$corner-$library]
        dict set outcome $library [dict get $run figures]
        dict set outcome cpu_s [expr {[dict get $outcome cpu_s] + [dict get $run cpu_s]}]
    }
    return $outcome
}

proc ::hakdropsizer::modelcheck::compare_report {bench corner outcome} {
    set lines [list "$bench at $corner with the kit's combined library and with its separate corner files" \
        [format "%-26s %12s %12s %12s" figure combined separate change]]
    dict for {name value} [dict get $outcome combined] {
        set other [dict get $outcome separate $name]
        lappend lines [format "%-26s %12.6g %12.6g %+12.6g" $name $value $other [expr {$other - $value}]]
    }
    lappend lines [format "%.1f s of CPU" [dict get $outcome cpu_s]]
    join $lines \n
}
