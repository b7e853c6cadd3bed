# Sizing of the unit switch. One deck per process corner sweeps VOUT from
# 0 V to VIN on a grid of unit sizes, each unit behind its share of the
# wiring, at every temperature of the kit. A size qualifies when the units
# carry the margin times the maximum load at the VOUT limit at its weakest
# corner and temperature; the loop predictor then ranks the sizes that do by
# their worst ripple over the corners.
namespace eval ::hakdropsizer::switches {}

proc ::hakdropsizer::switches::um {value} {
    format %.3f $value
}

# Unit sizes of the grid, {w l} in um
proc ::hakdropsizer::switches::grid {kit spec} {
    set switch [dict get $spec switch]
    set wmin [expr {2 * [dict get $kit wmin]}]
    set step [dict get $switch width_step]
    set count [expr {int(floor(([dict get $switch width_max] - $wmin) / $step + 1e-9)) + 1}]
    if {$count < 1} {
        error "spec [dict get $spec path]: switch.width_max lies below twice the kit's minimum width ($wmin um)"
    }
    set sizes {}
    foreach l [dict get $switch lengths] {
        if {$l < [dict get $kit lmin]} {
            error "spec [dict get $spec path]: switch length $l um lies below the kit's minimum ([dict get $kit lmin] um)"
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend sizes [list [um [expr {$wmin + $k * $step}]] [um $l]]
        }
    }
    return $sizes
}

proc ::hakdropsizer::switches::table_name {temperature} {
    return "iv_[string map {- m} $temperature].txt"
}

# One unit k on its wiring: a resistor at its drain and, once the row is
# laid out, one at its source, both in ohm from the sizing's switch entry
proc ::hakdropsizer::switches::unit_lines {kit switch k w l out} {
    set source vin
    set lines {}
    if {[dict exists $switch wire_source_ohm] && [dict get $switch wire_source_ohm] > 0} {
        set source s$k
        lappend lines "rs$k vin s$k [dict get $switch wire_source_ohm]"
    }
    lappend lines "x$k d$k g $source vin [dict get $kit pfet] w=$w l=$l nf=1" "r$k d$k $out [dict get $switch wire_ohm]"
}

# One deck per process corner: every size of the grid on its own wiring
# resistor and current meter, VOUT swept at each temperature in turn
proc ::hakdropsizer::switches::sweep_deck {kit spec sizes process} {
    set switch [dict get $spec switch]
    set vin [dict get $spec vin]
    set lines [list "* unit switch sweeps of [dict get $kit pfet] at $process"]
    lappend lines {*}[::hakdropsizer::target::model_lines $kit $process]
    lappend lines "vin vin 0 $vin" "vout vout 0 0" "vg g 0 0"
    set k 0
    foreach size $sizes {
        incr k
        lassign $size w l
        lappend lines {*}[unit_lines $kit $switch $k $w $l m$k] "vm$k m$k vout 0"
    }
    set meters [lmap k [lseq 1 $k] {string cat "i(vm$k)"}]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach temperature [dict get $kit temperatures] {
        incr index
        lappend lines "option temp = $temperature" \
            "dc vout 0 $vin [dict get $switch sweep_step]" \
            "wrdata [table_name $temperature] $meters" \
            "let rows$index = length(v(vout))" "print rows$index" "destroy all"
    }
    lappend lines .endc .end
    join $lines \n
}

# Tcl 8.6 has no lseq
proc ::hakdropsizer::switches::lseq {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}

# A table that wrdata wrote: {v {volts} currents {{column} ...}}. A missing
# file, a header that does not name the meters in order, a row of the wrong
# length, a value that is no number, or a row count other than the one the
# run printed fails.
proc ::hakdropsizer::switches::read_table {path columns rows} {
    if {![file readable $path]} {
        error "I-V table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split [string trim $text] \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {![llength $lines]} {
        error "I-V table $path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set wanted [list v-sweep {*}[lmap k [lseq 1 $columns] {string cat "i(vm$k)"}]]
    if {[llength $header] != [llength $wanted]} {
        error "I-V table $path has a header of [llength $header] names, not [llength $wanted]"
    }
    if {$header ne $wanted} {
        error "I-V table $path does not name the meters i(vm1) to i(vm$columns) in order"
    }
    set volts {}
    set currents [lrepeat $columns {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns + 1} {
            error "I-V table $path line $number holds [llength $values] values, not [expr {$columns + 1}]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "I-V table $path line $number holds '$value', which is not a number"
            }
        }
        lappend volts [lindex $values 0]
        for {set k 0} {$k < $columns} {incr k} {
            lset currents $k end+1 [lindex $values $k+1]
        }
    }
    if {[llength $volts] != $rows} {
        error "I-V table $path holds [llength $volts] rows, but the run swept $rows points"
    }
    for {set k 1} {$k < [llength $volts]} {incr k} {
        if {[lindex $volts $k] <= [lindex $volts $k-1]} {
            error "I-V table $path: the sweep does not rise at line [expr {$k + 2}]"
        }
    }
    dict create v $volts currents $currents
}

# Current of a table {v i} at a voltage, linear between points; a voltage
# outside the sweep fails
proc ::hakdropsizer::switches::current_at {table volts} {
    set v [dict get $table v]
    set i [dict get $table i]
    set last [expr {[llength $v] - 1}]
    if {$last < 1 || $volts < [lindex $v 0] - 1e-9 || $volts > [lindex $v end] + 1e-9} {
        error "VOUT $volts V lies outside the I-V table ([lindex $v 0] to [lindex $v end] V)"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $v $middle] <= $volts} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v0 [lindex $v $low]
    set v1 [lindex $v $high]
    set i0 [lindex $i $low]
    set i1 [lindex $i $high]
    expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}
}

# Sweeps of the grid at every process corner and temperature:
# {sizes {{w l} ...} points {{process temperature} ...} tables {point {size-index {v i}}}}
proc ::hakdropsizer::switches::characterise {kit spec} {
    set sizes [grid $kit $spec]
    set temperatures [dict get $kit temperatures]
    set jobs {}
    foreach process [dict get $kit processes] {
        lappend jobs [list [dict get $spec name]-switch-$process [sweep_deck $kit $spec $sizes $process] \
            [lmap k [lseq 1 [llength $temperatures]] {string cat rows$k}]]
    }
    set outcomes [::hakdropsizer::ngspice::pool $jobs]
    set tables {}
    set points {}
    foreach process [dict get $kit processes] outcome $outcomes {
        set folder [file join [::hakdropsizer::ngspice::runs_dir] [dict get $spec name]-switch-$process]
        set index 0
        foreach temperature $temperatures {
            incr index
            set rows [expr {round([dict get $outcome figures rows$index])}]
            set table [read_table [file join $folder [table_name $temperature]] [llength $sizes] $rows]
            set point [list $process $temperature]
            lappend points $point
            set k 0
            foreach column [dict get $table currents] {
                dict set tables $point $k [dict create v [dict get $table v] i $column]
                incr k
            }
        }
    }
    dict create sizes $sizes points $points tables $tables
}

# The least current at VOUT of one size's tables {point table}, and where:
# {point current}
proc ::hakdropsizer::switches::weakest {tables volts} {
    set found {}
    dict for {point table} $tables {
        set current [current_at $table $volts]
        if {![llength $found] || $current < [lindex $found 1]} {
            set found [list $point $current]
        }
    }
    if {![llength $found]} {
        error "no I-V table to search for the weakest point"
    }
    return $found
}

# Sizes whose units carry the margin times the maximum load at the VOUT
# limit at their weakest point, each with that point; the first few widths
# of each length are kept as candidates
proc ::hakdropsizer::switches::qualifying {characterisation spec} {
    set switch [dict get $spec switch]
    set needed [expr {[dict get $switch margin] * [dict get $spec iload_max] / [dict get $switch units]}]
    set kept {}
    set taken {}
    set k 0
    foreach size [dict get $characterisation sizes] {
        set tables {}
        foreach point [dict get $characterisation points] {
            dict set tables $point [dict get $characterisation tables $point $k]
        }
        incr k
        lassign [weakest $tables [dict get $switch vout_min]] point current
        lassign $size w l
        if {$current < $needed} {
            continue
        }
        if {[dict exists $taken $l] && [dict get $taken $l] >= [dict get $switch widths_per_length]} {
            continue
        }
        dict incr taken $l
        lappend kept [dict create w $w l $l index [expr {$k - 1}] weakest $point current $current tables $tables]
    }
    return $kept
}

# The outcome {corner ripple_mv} of the largest ripple
proc ::hakdropsizer::switches::largest_ripple {outcomes} {
    if {![llength $outcomes]} {
        error "no predicted ripple to take the largest of"
    }
    set worst [lindex $outcomes 0]
    foreach outcome [lrange $outcomes 1 end] {
        if {[dict get $outcome ripple_mv] > [dict get $worst ripple_mv]} {
            set worst $outcome
        }
    }
    return $worst
}

# The candidate with the lowest worst ripple; a tie goes to the smaller gate area
proc ::hakdropsizer::switches::choose {candidates} {
    if {![llength $candidates]} {
        error "no unit size of the grid carries the margin at its weakest point"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        set ripple [dict get $candidate ripple_mv]
        set least [dict get $best ripple_mv]
        if {$ripple < $least || ($ripple == $least &&
                [dict get $candidate w] * [dict get $candidate l] < [dict get $best w] * [dict get $best l])} {
            set best $candidate
        }
    }
    return $best
}

# Size the unit: sweeps, the qualifying sizes, their predicted worst ripple
# at the ripple row's load over the corners and over +-1% of the map, so
# that a size does not win on a limit-cycle mode that a 1% error of the
# unit table would lose, and the choice
proc ::hakdropsizer::switches::size {kit spec} {
    set characterisation [characterise $kit $spec]
    set candidates [qualifying $characterisation $spec]
    set loop [::hakdropsizer::predictor::loop_parameters $spec]
    set load [dict get $spec loop ripple_load]
    set light [dict get $spec loop light_load]
    set heavy [dict get $spec iload_max]
    set ranked {}
    foreach candidate $candidates {
        set outcomes {}
        foreach corner $::hakdropsizer::target::corners {
            set map [::hakdropsizer::predictor::corner_map $candidate $corner]
            foreach scale {1.0 0.99 1.01} {
                set outcome [::hakdropsizer::predictor::worst_entry [dict replace $loop scale $scale] $map $load $light $heavy]
                lappend outcomes [dict create corner [lindex $corner 0] ripple_mv [dict get $outcome ripple_mv]]
            }
        }
        set worst [largest_ripple $outcomes]
        lappend ranked [dict replace $candidate ripple_mv [dict get $worst ripple_mv] ripple_corner [dict get $worst corner]]
    }
    set chosen [choose $ranked]
    set switch [dict get $spec switch]
    set units [dict get $switch units]
    set needed [expr {[dict get $switch margin] * [dict get $spec iload_max]}]
    dict set chosen array_ma [expr {$units * [dict get $chosen current] * 1e3}]
    dict set chosen margin [expr {$units * [dict get $chosen current] / [dict get $spec iload_max]}]
    dict set chosen units_needed [expr {int(ceil($needed / [dict get $chosen current] - 1e-9))}]
    dict create candidates [lmap row $ranked {dict remove $row tables}] chosen $chosen
}

# The sizing result that the views and the predictor take
proc ::hakdropsizer::switches::result {spec chosen} {
    set switch [dict get $spec switch]
    set estimate [expr {[dict exists $switch wire_estimate_ohm] ? [dict get $switch wire_estimate_ohm] : [dict get $switch wire_ohm]}]
    set source [expr {[dict exists $switch wire_source] ? [dict get $switch wire_source] : "estimate"}]
    dict create w [dict get $chosen w] l [dict get $chosen l] wire_ohm [dict get $switch wire_ohm] \
        wire_source_ohm [expr {[dict exists $switch wire_source_ohm] ? [dict get $switch wire_source_ohm] : 0}] \
        wire_estimate_ohm $estimate wire_source $source \
        units [dict get $switch units] margin [dict get $switch margin] vout_min [dict get $switch vout_min] \
        weakest [dict get $chosen weakest] weakest_ua [expr {[dict get $chosen current] * 1e6}] \
        array_ma [dict get $chosen array_ma] ripple_mv [dict get $chosen ripple_mv] \
        ripple_corner [dict get $chosen ripple_corner] units_needed [dict get $chosen units_needed] \
        tables [dict get $chosen tables]
}

# The sizing report of the unit switch
proc ::hakdropsizer::switches::report {spec kit result} {
    set switch [dict get $spec switch]
    set chosen [dict get $result chosen]
    set needed [expr {[dict get $switch margin] * [dict get $spec iload_max] / [dict get $switch units]}]
    if {[dict exists $switch wire_source] && [dict get $switch wire_source] ne "estimate"} {
        set lines [list "" "Unit switch: one [dict get $kit pfet] per register bit, [dict get $switch units] units, each with [dict get $switch wire_source_ohm] ohm of wiring at its source and [dict get $switch wire_ohm] ohm at its drain"]
        lappend lines "  wiring measured on the switch row's layout ([dict get $switch wire_source]); the estimate before the layout was [dict get $switch wire_estimate_ohm] ohm at the drain"
    } else {
        set lines [list "" "Unit switch: one [dict get $kit pfet] per register bit, [dict get $switch units] units, [dict get $switch wire_ohm] ohm of wiring each (estimated, at the drain)"]
    }
    lappend lines "  DC sweeps of VOUT from 0 to [dict get $spec vin] V in [dict get $switch sweep_step] V steps at [join [dict get $kit processes] {, }], each at [join [dict get $kit temperatures] {, }] C in one session"
    lappend lines "  grid: L [join [dict get $switch lengths] {, }] um; W from [um [expr {2 * [dict get $kit wmin]}]] to [dict get $switch width_max] um in [dict get $switch width_step] um steps"
    lappend lines [format "  each unit must carry %s x %.3f mA / %d = %.3f uA at VOUT %s V at its weakest corner and temperature" \
        [dict get $switch margin] [expr {[dict get $spec iload_max] * 1e3}] [dict get $switch units] [expr {$needed * 1e6}] [dict get $switch vout_min]]
    lappend lines "" "Candidates: the first [dict get $switch widths_per_length] widths of each length that carry it, with the predicted worst ripple at [expr {[dict get $spec loop ripple_load] * 1e3}] mA over the corners and +-1% of the map"
    lappend lines [format "  %-7s %-7s %-12s %-12s %-11s %s" w_um l_um weakest weakest_ua ripple_mv corner]
    foreach row [dict get $result candidates] {
        lappend lines [format "  %-7s %-7s %-12s %-12.3f %-11.2f %s" [dict get $row w] [dict get $row l] \
            [join [dict get $row weakest] " "] [expr {[dict get $row current] * 1e6}] [dict get $row ripple_mv] [dict get $row ripple_corner]]
    }
    lappend lines "" [format "Chosen: W %s um L %s um, predicted worst ripple %.2f mV at %s" \
        [dict get $chosen w] [dict get $chosen l] [dict get $chosen ripple_mv] [dict get $chosen ripple_corner]]
    lappend lines "  unit current (uA) at VOUT [dict get $switch vout_min] V, wiring included:"
    lappend lines [format "  %-8s %s" corner [join [lmap temperature [dict get $kit temperatures] {format %-10s "$temperature C"}] ""]]
    foreach process [dict get $kit processes] {
        set cells {}
        foreach temperature [dict get $kit temperatures] {
            lappend cells [format %-10.3f [expr {[current_at [dict get $chosen tables [list $process $temperature]] [dict get $switch vout_min]] * 1e6}]]
        }
        lappend lines [format "  %-8s %s" $process [join $cells ""]]
    }
    lassign [dict get $chosen weakest] process temperature
    lappend lines [format "  weakest point %s %s C: %.3f uA a unit, %.3f mA for %d units, margin %.3f (needed %s); %d units would carry the margin" \
        $process $temperature [expr {[dict get $chosen current] * 1e6}] [dict get $chosen array_ma] [dict get $switch units] \
        [dict get $chosen margin] [dict get $switch margin] [dict get $chosen units_needed]]
    lappend lines ""
    join $lines \n
}

# The sizing test: a fresh run of the sized array, every unit its own
# instance on its own wiring resistor, at every process corner and
# temperature, against the margin times the maximum load at the VOUT limit.
# The sizing's own figure at its weakest point must agree within 0.5%.
proc ::hakdropsizer::switches::sizing_test {kit spec unit} {
    foreach key {w l wire_ohm units margin vout_min weakest weakest_ua} {
        if {![dict exists $unit $key]} {
            error "the switch sizing has no $key"
        }
    }
    set units [dict get $unit units]
    set temperatures [dict get $kit temperatures]
    set jobs {}
    foreach process [dict get $kit processes] {
        set lines [list "* sizing test: $units units of [dict get $kit pfet] at $process"]
        lappend lines {*}[::hakdropsizer::target::model_lines $kit $process] \
            "vin vin 0 [dict get $spec vin]" "vout vout 0 [dict get $unit vout_min]" "vg g 0 0"
        for {set k 1} {$k <= $units} {incr k} {
            lappend lines {*}[unit_lines $kit $unit $k [dict get $unit w] [dict get $unit l] vout]
        }
        lappend lines .control
        set index 0
        foreach temperature $temperatures {
            incr index
            lappend lines "option temp = $temperature" op "let array$index = -i(vin)" "print array$index" "destroy all"
        }
        lappend lines .endc .end
        lappend jobs [list [dict get $spec name]-sizing-test-$process [join $lines \n] \
            [lmap k [lseq 1 [llength $temperatures]] {string cat array$k}]]
    }
    set currents {}
    foreach process [dict get $kit processes] outcome [::hakdropsizer::ngspice::pool $jobs] {
        set index 0
        foreach temperature $temperatures {
            incr index
            lappend currents [list $process $temperature] [dict get $outcome figures array$index]
        }
    }
    judge_array $spec $unit $currents
}

# The verdict of the sizing test on the array currents {point current ...}
proc ::hakdropsizer::switches::judge_array {spec unit currents} {
    set units [dict get $unit units]
    set needed [expr {[dict get $unit margin] * [dict get $spec iload_max]}]
    set least {}
    set claimed {}
    set lines {}
    foreach {point current} $currents {
        if {![string is double -strict $current]} {
            error "the sizing test's array current at $point is '$current', not a number"
        }
        lappend lines [format "  %-4s %4s C: %.4f mA" {*}$point [expr {$current * 1e3}]]
        if {![llength $least] || $current < [lindex $least 1]} {
            set least [list $point $current]
        }
        if {$point eq [dict get $unit weakest]} {
            set claimed $current
        }
    }
    if {![llength $least]} {
        error "the sizing test has no array current"
    }
    lassign $least point current
    set passed [expr {$current >= $needed}]
    set why [format "%d units of W %s um L %s um carry %.4f mA at VOUT %s V at %s %s C, the least of every corner and temperature; the margin %s needs %.4f mA" \
        $units [dict get $unit w] [dict get $unit l] [expr {$current * 1e3}] [dict get $unit vout_min] {*}$point [dict get $unit margin] [expr {$needed * 1e3}]]
    if {$claimed eq ""} {
        set passed 0
        append why "; the sizing's weakest point [dict get $unit weakest] is not one of the kit's corners and temperatures"
    } elseif {abs($claimed / $units - [dict get $unit weakest_ua] * 1e-6) > 0.005 * $claimed / $units} {
        set passed 0
        append why [format "; the sizing gives %.3f uA a unit at its weakest point [dict get $unit weakest], the array %.3f uA" \
            [dict get $unit weakest_ua] [expr {$claimed / $units * 1e6}]]
    }
    dict create passed $passed current $current point $point currents $currents \
        text "sizing test [expr {$passed ? "PASSED" : "FAILED"}]: $why\n[join $lines \n]"
}
