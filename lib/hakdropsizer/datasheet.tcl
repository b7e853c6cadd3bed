# The datasheet of the regulator, written from the tables that a signoff
# run leaves (spec/table.md and spec/values.csv), the loop predictor's
# table, the configuration and signoff/pending. Every figure is taken from
# those files as it stands, and any line that a reader can't parse stops
# the command, so that no figure is dropped without a word.
namespace eval ::hakdropsizer::datasheet {
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable table_rule {|---|---|---|---|---|---|---|---|}
    variable values_header {row,where,value,unit,netlist}
    variable statuses {met missed {met (stretch)} {missed (stretch)}}
    variable prediction_header {load_ma ripple_mv at_-1% at_+1% design_mv error_mv vout_min entry start}
    # prefix of our own pending keys
    variable project hakdropsizer
    # pending reason words in a status
    variable reason_words 6
    # bench rows beside the predictor
    variable bench_rows {load max_load ripple ripple error vout_error}
    # pins of dldo
    variable pin_descriptions {
        vin   "input supply, the sources and n-wells of the unit switches"
        vccd  "supply of the comparator and the controller"
        vss   "ground of the comparator, the controller and the MIM bottom plates"
        vref  "reference that VOUT follows, from a low-impedance source. The comparator draws charge from it\
            at every rising clock edge. A resistive reference must be decoupled at the pin; undecoupled, its\
            dip shifts the trip point and the mean VOUT error leaves the specification's limit."
        vout  "regulated output, the switch drains and the MIM top plates"
        clk   "clock of the comparator, whose decision clocks the register"
        rst_n "active-low reset, which holds every unit switch off while low. Hold it low until vccd is up,\
            because the register has no power-on preset."
    }
}

# Readers

proc ::hakdropsizer::datasheet::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {string trimright $line \r}]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

proc ::hakdropsizer::datasheet::garbled {what path number line {why {}}} {
    set message "line $number of $what $path can't be parsed"
    if {$why ne ""} {
        append message " ($why)"
    }
    error "$message: $line"
}

proc ::hakdropsizer::datasheet::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The limit text of signoff's table from a row's min and max (empty where unset)
proc ::hakdropsizer::datasheet::limit_text {min max} {
    set words {}
    if {$min ne ""} {
        lappend words [format "at least %.7g" $min]
    }
    if {$max ne ""} {
        lappend words [format "at most %.7g" $max]
    }
    expr {[llength $words] ? [join $words ", "] : "no limit"}
}

# spec/table.md: a list of dicts of about, limit, worst, unit, where,
# least, greatest and status, in the table's order
proc ::hakdropsizer::datasheet::read_table {path} {
    variable table_header
    variable table_rule
    variable statuses
    set what "the table"
    set lines [read_lines $path $what]
    if {[lindex $lines 0] ne $table_header || [lindex $lines 1] ne $table_rule} {
        error "$what $path does not begin with signoff's header: $table_header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            garbled $what $path $number $line "not a table row"
        }
        set cells [lmap cell [split [string map {\\| \x01} $inner] |] {string map {\x01 |} [string trim $cell]}]
        if {[llength $cells] != 8} {
            garbled $what $path $number $line "[llength $cells] cells, not 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {$about eq ""} {
            garbled $what $path $number $line "no row text"
        }
        if {![regexp {^(at least \S+|at most \S+|at least \S+, at most \S+|no limit)$} $limit]} {
            garbled $what $path $number $line "the limit '$limit'"
        }
        foreach figure [list $worst $least $greatest] {
            if {![is_number $figure]} {
                garbled $what $path $number $line "the figure '$figure'"
            }
        }
        if {$status ni $statuses} {
            garbled $what $path $number $line "the status '$status'"
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where \
            least $least greatest $greatest status $status]
    }
    if {![llength $rows]} {
        error "$what $path holds no row"
    }
    return $rows
}

# The fields of one line of a CSV file, with quoted fields that may hold
# commas and doubled quotes
proc ::hakdropsizer::datasheet::csv_fields {line} {
    set fields {}
    set length [string length $line]
    set i 0
    while 1 {
        if {[string index $line $i] eq "\""} {
            set field ""
            incr i
            while 1 {
                set close [string first \" $line $i]
                if {$close < 0} {
                    error "a quoted field does not end"
                }
                append field [string range $line $i $close-1]
                set i [expr {$close + 1}]
                if {[string index $line $i] ne "\""} {
                    break
                }
                append field \"
                incr i
            }
            lappend fields $field
            if {$i == $length} {
                break
            }
            if {[string index $line $i] ne ","} {
                error "text after a quoted field"
            }
            incr i
            continue
        }
        set comma [string first , $line $i]
        set end [expr {$comma < 0 ? $length : $comma}]
        set field [string range $line $i $end-1]
        if {[string first \" $field] >= 0} {
            error "a quote inside an unquoted field"
        }
        lappend fields $field
        if {$comma < 0} {
            break
        }
        set i [expr {$comma + 1}]
    }
    return $fields
}

# spec/values.csv: a list of dicts of row, where, value, unit and netlist,
# in the file's order
proc ::hakdropsizer::datasheet::read_values {path} {
    variable values_header
    set what "the values"
    set lines [read_lines $path $what]
    if {[lindex $lines 0] ne $values_header} {
        error "$what $path does not begin with signoff's header: $values_header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields]} {
            garbled $what $path $number $line $fields
        }
        if {[llength $fields] != 5} {
            garbled $what $path $number $line "[llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row] || $where eq "" || $netlist eq ""} {
            garbled $what $path $number $line "no place, no netlist or a row name that is not a name"
        }
        if {![is_number $value]} {
            garbled $what $path $number $line "the value '$value'"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {![llength $values]} {
        error "$what $path holds no value"
    }
    return $values
}

# One TOML value at the start of text: {{type value} rest}, type string,
# number, boolean, array (a list of typed values) or table (a dict of them).
# Only the single-line forms that the configuration uses are read.
proc ::hakdropsizer::datasheet::toml_value {text} {
    set text [string trimleft $text " \t"]
    set first [string index $text 0]
    if {$first eq "\""} {
        set value ""
        set i 1
        while 1 {
            set char [string index $text $i]
            if {$char eq ""} {
                error "a string does not end"
            }
            if {$char eq "\""} {
                return [list [list string $value] [string range $text $i+1 end]]
            }
            if {$char eq "\\"} {
                set next [string index $text $i+1]
                switch -- $next {
                    \" - \\ {append value $next; incr i 2}
                    n {append value \n; incr i 2}
                    t {append value \t; incr i 2}
                    r {append value \r; incr i 2}
                    u {
                        set hex [string range $text $i+2 $i+5]
                        if {![regexp {^[0-9A-Fa-f]{4}$} $hex]} {
                            error "a bad \\u escape"
                        }
                        append value [format %c [scan $hex %x]]
                        incr i 6
                    }
                    default {error "an unknown escape \\$next"}
                }
                continue
            }
            append value $char
            incr i
        }
    }
    if {$first eq "'"} {
        set close [string first ' $text 1]
        if {$close < 0} {
            error "a string does not end"
        }
        return [list [list string [string range $text 1 $close-1]] [string range $text $close+1 end]]
    }
    if {$first eq "\["} {
        set items {}
        set rest [string range $text 1 end]
        while 1 {
            set rest [string trimleft $rest " \t"]
            if {[string index $rest 0] eq "\]"} {
                return [list [list array $items] [string range $rest 1 end]]
            }
            lassign [toml_value $rest] item rest
            lappend items $item
            set rest [string trimleft $rest " \t"]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\]"} {
                error "an array does not end"
            }
        }
    }
    if {$first eq "\{"} {
        set entries {}
        set rest [string trimleft [string range $text 1 end] " \t"]
        if {[string index $rest 0] eq "\}"} {
            return [list [list table $entries] [string range $rest 1 end]]
        }
        while 1 {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                error "an inline table entry is not KEY = VALUE"
            }
            lassign [toml_value $rest] item rest
            dict set entries $key $item
            set rest [string trimleft $rest " \t"]
            if {[string index $rest 0] eq "\}"} {
                return [list [list table $entries] [string range $rest 1 end]]
            }
            if {[string index $rest 0] ne ","} {
                error "an inline table does not end"
            }
            set rest [string range $rest 1 end]
        }
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [list boolean $word] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9_]+)?)(.*)$} $text -> number - - rest]} {
        return [list [list number [string map {_ {}} $number]] $rest]
    }
    error "a value that is not a string, number, boolean, array or inline table"
}

# The tables of one TOML file: a list of {header entries}, where header
# is {} for the top level, {table NAME} or {array NAME}
proc ::hakdropsizer::datasheet::read_toml {path} {
    set what "the configuration"
    set tables [list [list {} {}]]
    set number 0
    foreach line [read_lines $path $what] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match #* $trimmed]} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            lappend tables [list [list array $name] {}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            lappend tables [list [list table $name] {}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $trimmed -> key text]} {
            garbled $what $path $number $line "not a table header or KEY = VALUE"
        }
        if {[catch {toml_value $text} parsed]} {
            garbled $what $path $number $line $parsed
        }
        lassign $parsed value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            garbled $what $path $number $line "text after the value"
        }
        lassign [lindex $tables end] header entries
        if {[dict exists $entries $key]} {
            garbled $what $path $number $line "$key is set twice in one table"
        }
        dict set entries $key $value
        lset tables end [list $header $entries]
    }
    return $tables
}

# A key of a TOML table as a plain value, checked for its type; absent
# gives the default, or fails where there is none
proc ::hakdropsizer::datasheet::toml_key {entries key type where args} {
    if {![dict exists $entries $key]} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        error "$where has no $key"
    }
    lassign [dict get $entries $key] found value
    if {$found ne $type} {
        error "$where: $key is a $found, not a $type"
    }
    return $value
}

# The tables of a configuration file and of the files that it includes,
# appended to read (a list of {path tables}) with the included files first
proc ::hakdropsizer::datasheet::read_config {path parents read} {
    if {$path in $parents} {
        error "the configuration $path includes itself"
    }
    if {[lsearch -exact -index 0 $read $path] >= 0} {
        return $read
    }
    set tables [read_toml $path]
    set top [lindex $tables 0 1]
    set included {}
    if {[dict exists $top include]} {
        lassign [dict get $top include] type value
        if {$type eq "string"} {
            set value [list [list string $value]]
        } elseif {$type ne "array"} {
            error "the configuration $path includes a $type, not a file name"
        }
        foreach item $value {
            lassign $item type name
            if {$type ne "string"} {
                error "the configuration $path includes a $type, not a file name"
            }
            lappend included $name
        }
    }
    foreach name $included {
        # signoff reads includes from the project's root, where it runs
        set other [file normalize [file join $::hakdropsizer::root $name]]
        if {![file isfile $other]} {
            error "the file $name that the configuration $path includes is missing"
        }
        set read [read_config $other [list {*}$parents $path] $read]
    }
    lappend read [list $path $tables]
}

# The [[spec]] and [[corner]] tables of the configuration files and of
# the files that they include, the included ones first as signoff reads
# them: a dict of specs (name about min max unit), corners (name process
# vdd temp res cap) and sources, the files read in that order
proc ::hakdropsizer::datasheet::read_specs {config_paths} {
    set read {}
    foreach path $config_paths {
        set read [read_config [file normalize $path] {} $read]
    }
    set specs {}
    set corners {}
    foreach file $read {
        lassign $file path tables
        set index 0
        foreach table $tables {
            lassign $table header entries
            lassign $header kind name
            if {$kind ne "array" || $name ni {spec corner}} {
                continue
            }
            incr index
            set where "\[\[$name\]\] number $index of $path"
            if {$name eq "spec"} {
                set row [toml_key $entries name string $where]
                set where "\[\[spec\]\] $row of $path"
                set spec [dict create name $row about [toml_key $entries about string $where ""] \
                    min [toml_key $entries min number $where ""] max [toml_key $entries max number $where ""] \
                    unit [toml_key $entries unit string $where ""] figure [toml_key $entries figure string $where ""]]
                if {$row in [lmap other $specs {dict get $other name}]} {
                    error "the configuration names the \[\[spec\]\] row $row twice"
                }
                lappend specs $spec
            } else {
                set corner [toml_key $entries name string $where]
                set where "\[\[corner\]\] $corner of $path"
                # a configuration may name an included corner again, to add its files
                if {$corner in [lmap other $corners {dict get $other name}]} {
                    continue
                }
                lappend corners [dict create name $corner process [toml_key $entries process string $where] \
                    vdd [toml_key $entries vdd number $where] temp [toml_key $entries temp number $where] \
                    res [toml_key $entries res string $where typical] cap [toml_key $entries cap string $where typical]]
            }
        }
    }
    if {![llength $specs]} {
        error "the configuration [join $config_paths {, }] holds no \[\[spec\]\] row"
    }
    if {![llength $corners]} {
        error "the configuration [join $config_paths {, }] holds no \[\[corner\]\]"
    }
    dict create specs $specs corners $corners sources [lmap file $read {lindex $file 0}]
}

# The loop predictor's table: a dict by corner of max_load_ma and rows, a
# dict by load (mA, as printed) of ripple_mv, design_mv, error_mv and
# vout_min. Prose lines start at the margin and table lines are indented;
# every indented line must parse as a row of the table above it.
proc ::hakdropsizer::datasheet::read_prediction {path} {
    variable prediction_header
    set what "the prediction"
    set lines [read_lines $path $what]
    set number {(-?[0-9]+\.[0-9]+)}
    set patterns [list \
        {^Loop prediction of \S+, written by hakdropsizer predict$} \
        {^Tolerances against the benches: .+$} \
        {^Window [0-9]+ periods after .+$}]
    foreach pattern $patterns line [lrange $lines 0 2] index {1 2 3} {
        if {![regexp $pattern $line]} {
            garbled $what $path $index $line "not the predictor's heading"
        }
    }
    set corners {}
    set section {}
    set index 3
    foreach line [lrange $lines 3 end] {
        incr index
        if {$line eq ""} {
            set section {}
            continue
        }
        if {$section eq ""} {
            if {[regexp {^Corner (\S+): maximum load ([0-9.]+) mA \(every unit on, VOUT [0-9.]+ V\)$} $line -> corner load]} {
                if {[dict exists $corners $corner]} {
                    garbled $what $path $index $line "corner $corner twice"
                }
                dict set corners $corner [dict create max_load_ma $load rows {}]
                set section corner
            } elseif {[string match "design_mv, *" $line]} {
                set section note
            } elseif {[string match "The thesis's loop *" $line]} {
                set section thesis
            } elseif {[string match "Output model *" $line]} {
                set section model
            } else {
                garbled $what $path $index $line "not a section of the predictor's report"
            }
            continue
        }
        if {![string match {[ \t]*} $line]} {
            if {$section eq "corner"} {
                garbled $what $path $index $line "prose inside a corner's table"
            }
            continue
        }
        switch $section {
            corner {
                if {[join [regexp -all -inline {\S+} $line]] eq $prediction_header} {
                    continue
                }
                set pattern "^\\s+$number\\s+$number\\s+$number\\s+$number\\s+$number\\s+$number\\s+$number\\s+\\w+\\s+code \[0-9\]+, VOUT $number V$"
                if {![regexp $pattern $line -> load ripple - - design error vout_min]} {
                    garbled $what $path $index $line "not a row of load_ma, ripple_mv, at_-1%, at_+1%, design_mv, error_mv, vout_min, entry and start"
                }
                if {[dict exists $corners $corner rows $load]} {
                    garbled $what $path $index $line "load $load mA twice at $corner"
                }
                dict set corners $corner rows $load [dict create ripple_mv $ripple design_mv $design error_mv $error vout_min $vout_min]
            }
            thesis {
                if {[regexp {^\s+corner\s+unit_ua\s+ripple_mv\s+step_to_ma\s+valley_mv\s+settling_us\s*$} $line]} {
                    continue
                }
                if {![regexp "^\\s+\\S+\\s+$number\\s+$number\\s+$number\\s+$number\\s+($number|not settled)\\s*$" $line]} {
                    garbled $what $path $index $line "not a row of the thesis's loop"
                }
            }
            model {
                if {![regexp "^\\s+$number mA: R\\(s\\) = .+ ohm$" $line]} {
                    garbled $what $path $index $line "not a line of the output model"
                }
            }
            default {
                garbled $what $path $index $line "an indented line outside a table"
            }
        }
    }
    if {![dict size $corners]} {
        error "$what $path holds no corner"
    }
    dict for {corner table} $corners {
        if {![dict size [dict get $table rows]]} {
            error "$what $path holds no row at corner $corner"
        }
    }
    return $corners
}

# The row of one corner at a load in mA, which must stand in the table
proc ::hakdropsizer::datasheet::prediction_row {prediction corner load_ma} {
    if {![dict exists $prediction $corner]} {
        error "the prediction holds no corner $corner"
    }
    dict for {load row} [dict get $prediction $corner rows] {
        if {abs($load - $load_ma) < 1e-6} {
            return $row
        }
    }
    error "the prediction holds no row at [format %g $load_ma] mA at corner $corner"
}

# signoff/pending: a list of {key reason}, comments and blank lines skipped
proc ::hakdropsizer::datasheet::read_pending {path} {
    set what "the open items"
    set rows {}
    set number 0
    foreach line [read_lines $path $what] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^([^:\s]+:[^:\s]+(?::\S+)?)\s+(\S.*?)\s*$} $line -> key reason]} {
            garbled $what $path $number $line "not a key NAME:CHECK\[:ITEM\] and its reason"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# The pins of an xschem symbol in its order: a list of {name direction}
proc ::hakdropsizer::datasheet::read_pins {path} {
    set what "the symbol"
    set pins {}
    set number 0
    foreach line [read_lines $path $what] {
        incr number
        if {![string match "B 5 *" $line]} {
            continue
        }
        if {![regexp {^B 5( \S+){4} \{(.*)\}$} $line -> - attributes]
            || ![regexp {(?:^|\s)name=(\S+)} $attributes -> name]
            || ![regexp {(?:^|\s)dir=(in|out|inout)(?:\s|$)} $attributes -> direction]} {
            garbled $what $path $number $line "a pin without a name or a direction"
        }
        lappend pins [list $name $direction]
    }
    if {![llength $pins]} {
        error "$what $path holds no pin"
    }
    return $pins
}

# Figures

# The margin of a figure to its limits, negative past them
proc ::hakdropsizer::datasheet::margin {value min max} {
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    expr {[llength $margins] ? [::tcl::mathfunc::min {*}$margins] : 0}
}

# The figure of least margin to its limits (either may be empty), of a
# list of {value place}: {value place}. The first of equal margins is kept.
proc ::hakdropsizer::datasheet::worst {values min max} {
    if {![llength $values]} {
        error "there is no figure to choose from"
    }
    set chosen {}
    foreach pair $values {
        set margin [margin [lindex $pair 0] $min $max]
        if {![llength $chosen] || $margin < $least} {
            set chosen $pair
            set least $margin
        }
    }
    return $chosen
}

# A figure of values.csv with as many significant digits as it is written with
proc ::hakdropsizer::datasheet::figure {text} {
    if {![is_number $text]} {
        error "'$text' is not a number"
    }
    set mantissa [string trimleft [lindex [split [string tolower $text] e] 0] -+]
    if {[string first . $mantissa] >= 0} {
        # Python writes a whole float as 64.0, so zeros that end a fraction are no digits
        set mantissa [string trimright [string trimright $mantissa 0] .]
    }
    set digits [string length [string trimleft [string map {. {}} $mantissa] 0]]
    if {$digits == 0} {
        return 0
    }
    format %.*g $digits $text
}

# Text safe in a reStructuredText paragraph or table cell, shown as written
proc ::hakdropsizer::datasheet::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    regsub -all {_(?![A-Za-z0-9])} $text {\\_} text
    # a list marker, or a line of marks that would read as a title's rule
    if {[regexp {^([-+]\s|[0-9]+[.)]\s|\(\w+\)\s|#\.)} $text] || [regexp {^[[:punct:]]+$} $text]} {
        set text \\$text
    }
    return $text
}

proc ::hakdropsizer::datasheet::wrap {text {width 76}} {
    set lines {}
    set line {}
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    join $lines \n
}

# A list-table: widths, a header row and rows, each a list of cells
proc ::hakdropsizer::datasheet::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [list $header {*}$rows] {
        set prefix "   * - "
        foreach cell $row {
            lappend lines [string trimright "$prefix$cell"]
            set prefix "     - "
        }
    }
    join $lines \n
}

proc ::hakdropsizer::datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# Only * is special in a key of signoff/pending
proc ::hakdropsizer::datasheet::matches {pattern name} {
    set parts [lmap part [split $pattern *] {regsub -all {[][{}()*+?.\\^$|]} $part {\\&}}]
    regexp "^[join $parts .*]\$" $name
}

# The first row of signoff/pending that holds the spec row open:
# DESIGN:spec:NAME, or the project's own PROJECT:spec:NAME or
# PROJECT:stretch:NAME, with * as in signoff
proc ::hakdropsizer::datasheet::pending_row {pending design row} {
    variable project
    foreach entry $pending {
        lassign $entry key
        lassign [split $key :] name check
        set item [join [lrange [split $key :] 2 end] :]
        if {$item eq ""} {
            set item *
        }
        if {$check ni {spec stretch} || ![matches $item $row]} {
            continue
        }
        if {$name eq $project || ($check eq "spec" && [matches $name $design])} {
            return $entry
        }
    }
    return {}
}

proc ::hakdropsizer::datasheet::status {row pending design} {
    variable reason_words
    set entry [pending_row $pending $design [dict get $row name]]
    if {![llength $entry]} {
        return [dict get $row status]
    }
    set words [regexp -all -inline {\S+} [lindex $entry 1]]
    set shown [join [lrange $words 0 $reason_words-1] " "]
    if {[llength $words] > $reason_words} {
        append shown " ..."
    }
    return "open ($shown)"
}

# The worst figure of a row at one place, or at places of one corner and load
proc ::hakdropsizer::datasheet::bench_figure {rows name corner {load_ma {}}} {
    set row [dict get $rows $name]
    set found {}
    foreach pair [dict get $row values] {
        lassign $pair value where
        if {$load_ma eq ""} {
            set fits [expr {$where eq $corner}]
        } else {
            set fits [expr {[regexp {^(\S+) iload=(\S+)$} $where -> place load] && $place eq $corner
                && [is_number $load] && abs($load * 1e3 - $load_ma) < 1e-6}]
        }
        if {$fits} {
            lappend found $pair
        }
    }
    if {![llength $found]} {
        return ""
    }
    figure [lindex [worst $found [dict get $row min] [dict get $row max]] 0]
}

# The rows of the datasheet: table.md's rows in its order, each joined to
# its [[spec]] and its values, as a dict by name of about, limit, unit,
# status, min, max, values ({value where} pairs), worst and where. The
# status is signoff's verdict as the table gives it.
proc ::hakdropsizer::datasheet::join_rows {table values specs} {
    set unused [dict get $specs specs]
    set rows {}
    foreach line $table {
        set about [dict get $line about]
        set index -1
        set i 0
        foreach spec $unused {
            set text [expr {[dict get $spec about] ne "" ? [dict get $spec about] : [dict get $spec name]}]
            if {$text eq $about} {
                set index $i
                break
            }
            incr i
        }
        if {$index < 0} {
            error "the table's row \"$about\" is no \[\[spec\]\] row of the configuration"
        }
        set spec [lindex $unused $index]
        set unused [lreplace $unused $index $index]
        set name [dict get $spec name]
        if {[dict get $line unit] ne [dict get $spec unit]} {
            error "the table gives $name in [dict get $line unit], the configuration in [dict get $spec unit]"
        }
        set limit [limit_text [dict get $spec min] [dict get $spec max]]
        if {[dict get $line limit] ne $limit} {
            error "the table gives the limit of $name as \"[dict get $line limit]\", the configuration as \"$limit\""
        }
        dict set rows $name [dict merge $line [dict create name $name min [dict get $spec min] max [dict get $spec max]]]
    }
    if {[llength $unused]} {
        error "the table has no row for the \[\[spec\]\] rows [join [lmap spec $unused {dict get $spec name}] {, }]"
    }
    set figures {}
    foreach value $values {
        set name [dict get $value row]
        if {![dict exists $rows $name]} {
            error "the values name $name, which is no \[\[spec\]\] row of the configuration"
        }
        if {[dict get $value unit] ne [dict get $rows $name unit]} {
            error "the values give $name at [dict get $value where] in [dict get $value unit], the table in [dict get $rows $name unit]"
        }
        dict lappend figures $name [list [dict get $value value] [dict get $value where]]
    }
    dict for {name row} $rows {
        if {![dict exists $figures $name]} {
            error "the table's row $name has no figure in the values"
        }
        dict set rows $name values [dict get $figures $name]
        lassign [worst [dict get $figures $name] [dict get $row min] [dict get $row max]] value where
        dict set rows $name worst $value
        dict set rows $name where $where
    }
    return $rows
}

# The datasheet

# A path under the project's root as written from the root
proc ::hakdropsizer::datasheet::shown_path {path} {
    set path [file normalize $path]
    set root $::hakdropsizer::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Every input read: options table, values, prediction, pending, config
# and run, and symbol where another than the committed one is wanted
proc ::hakdropsizer::datasheet::gather {options} {
    set symbol [file join $::hakdropsizer::root sky130 dldo.sym]
    if {[dict exists $options symbol]} {
        set symbol [dict get $options symbol]
    }
    set specs [read_specs [list [dict get $options config]]]
    set rows [join_rows [read_table [dict get $options table]] [read_values [dict get $options values]] $specs]
    dict create \
        design [file rootname [file tail [dict get $options config]]] \
        cell [file rootname [file tail $symbol]] \
        rows $rows \
        corners [dict get $specs corners] \
        prediction [read_prediction [dict get $options prediction]] \
        pending [read_pending [dict get $options pending]] \
        pending_file [dict get $options pending] \
        configurations [dict get $specs sources] \
        pins [read_pins $symbol] \
        target [::hakdropsizer::target::load_spec [::hakdropsizer::target::default_spec]] \
        run [dict get $options run] \
        stretch [expr {[dict exists $options stretch] ? [read_runs [dict get $options stretch] $specs] : {}}] \
        stretch_run [expr {[dict exists $options stretch_run] ? [dict get $options stretch_run] : ""}] \
        sources [list [dict get $options table] [dict get $options values] [dict get $options prediction] \
            [dict get $options pending] {*}[dict get $specs sources] \
            {*}[expr {[dict exists $options stretch] ? [list [dict get $options stretch]] : {}}]]
}

# The comment that names the generator, the inputs and the run, and the
# paragraph on the block
proc ::hakdropsizer::datasheet::opening {inputs} {
    set target [dict get $inputs target]
    set sources [lmap path [dict get $inputs sources] {shown_path $path}]
    set said "Written by hakdropsizer datasheet from the figures of the [dict get $inputs run]:\
        [join [lrange $sources 0 end-1] {, }] and [lindex $sources end]"
    set conditions [conditions $target]
    list ".. [string map [list \n "\n   "] [wrap $said 73]]" \
        [heading "[dict get $target name] datasheet" =] \
        [wrap "``[dict get $inputs cell]`` is a comparator-based digital LDO on [dict get $target kit]. It holds\
            VOUT at VREF ([dict get $conditions vref] V) from VIN ([dict get $conditions vin] V) for loads of\
            [dict get $conditions loads] mA. Once a period of the [dict get $conditions clock] MHz clock a\
            StrongARM comparator compares VOUT with VREF, and the controller moves its\
            [dict get $target switch units]-unit thermometer register one code up or down, which turns one\
            unit switch on or off. The [dict get $conditions capacitance] pF MIM output capacitor holds VOUT\
            between the updates. The block is laid out whole, with the controller and the switch row under the\
            capacitor's plates, and signoff judges every row below on our extraction of that layout."]
}

# The target's conditions as printed
proc ::hakdropsizer::datasheet::conditions {target} {
    dict create \
        vin [format %g [dict get $target vin]] \
        vref [format %g [dict get $target vref]] \
        clock [format %g [expr {[dict get $target fclk] / 1e6}]] \
        capacitance [format %g [expr {[dict get $target cout] * 1e12}]] \
        loads [format "%g to %g" [expr {[dict get $target loop light_load] * 1e3}] [expr {[dict get $target iload_max] * 1e3}]]
}

proc ::hakdropsizer::datasheet::pins_section {inputs} {
    variable pin_descriptions
    set table {}
    foreach pin [dict get $inputs pins] {
        lassign $pin name direction
        if {![dict exists $pin_descriptions $name]} {
            error "the pin $name of [dict get $inputs cell] has no description in the datasheet's generator"
        }
        lappend table [list ``$name`` $direction [escape [dict get $pin_descriptions $name]]]
    }
    list [heading Pins -] [list_table {15 15 70} {Pin Direction Description} $table]
}

proc ::hakdropsizer::datasheet::conditions_section {inputs} {
    set conditions [conditions [dict get $inputs target]]
    set table {}
    foreach corner [dict get $inputs corners] {
        lappend table [list [escape [dict get $corner name]] [escape [dict get $corner process]] \
            [format %g [dict get $corner temp]] [format %g [dict get $corner vdd]] \
            [escape [dict get $corner res]] [escape [dict get $corner cap]]]
    }
    list [heading "Operating conditions" -] \
        [list_table {40 60} {Condition Value} [list \
            [list VIN "[dict get $conditions vin] V"] [list VREF "[dict get $conditions vref] V"] \
            [list "VREF source" "low impedance (every figure here is taken with an ideal\
                [dict get $conditions vref] V source)"] \
            [list "Clock (``clk``)" "[dict get $conditions clock] MHz"] \
            [list "Load current" "[dict get $conditions loads] mA"] \
            [list "Output capacitor" "[dict get $conditions capacitance] pF MIM"]]] \
        [wrap "signoff runs each row at the corners that it names, or else at every corner of the specification:"] \
        [list_table {20 16 16 16 16 16} {Corner Process "Temperature (C)" "VDD (V)" Resistors Capacitors} $table]
}

proc ::hakdropsizer::datasheet::spec_section {inputs} {
    set run [dict get $inputs run]
    set configurations [join [lmap path [dict get $inputs configurations] {string cat `` [shown_path $path] ``}] " and "]
    set table {}
    dict for {name row} [dict get $inputs rows] {
        lappend table [list ``$name`` [escape [dict get $row about]] [escape [dict get $row limit]] \
            [figure [dict get $row worst]] [escape [dict get $row unit]] [escape [dict get $row where]] \
            [escape $run] [escape [status $row [dict get $inputs pending] [dict get $inputs design]]]]
    }
    list [heading Specification -] \
        [wrap "Every ``\[\[spec\]\]`` row of $configurations, in signoff's order. Worst is the figure of least\
            margin to the limit over the row's runs, and Where is the run that gave it. Status is signoff's\
            verdict, except that a row that stands in ``[shown_path [dict get $inputs pending_file]]`` is open,\
            with the first words of its reason (Open items below). A stretch row gates nothing."] \
        [list_table {12 26 11 9 6 12 10 14} {Row Description Limit Worst Unit Where Run Status} $table]
}

# The predictor's figures per corner, and per corner and load, beside the
# benches' worst figures at the same places
proc ::hakdropsizer::datasheet::prediction_section {inputs} {
    variable bench_rows
    set target [dict get $inputs target]
    set rows [dict get $inputs rows]
    set prediction [dict get $inputs prediction]
    set load_row [dict get $bench_rows load]
    set ripple_row [dict get $bench_rows ripple]
    set error_row [dict get $bench_rows error]
    foreach name [list $load_row $ripple_row $error_row] {
        if {![dict exists $rows $name]} {
            error "the configuration has no row $name to set beside the loop predictor"
        }
    }
    set loads [lsort -real -unique [lmap key {{loop light_load} {loop ripple_load} iload_max} {
        expr {[dict get $target {*}$key] * 1e3}
    }]]
    set per_corner {}
    set per_load {}
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        if {![dict exists $prediction $name]} {
            error "the prediction holds no corner $name"
        }
        lappend per_corner [list [escape $name] [dict get $prediction $name max_load_ma] [bench_figure $rows $load_row $name]]
        foreach load $loads {
            set row [prediction_row $prediction $name $load]
            lappend per_load [list [escape $name] [format %.1f $load] [dict get $row design_mv] \
                [bench_figure $rows $ripple_row $name $load] [dict get $row error_mv] \
                [bench_figure $rows $error_row $name $load]]
        }
    }
    list [heading "Loop prediction" -] \
        [wrap "The loop predictor (``hakdropsizer predict``) gives per corner the maximum load with every unit on\
            and, at each load, the ripple to design for (the worse limit-cycle mode within the unit map's\
            uncertainty) and the mean error of VOUT. Beside them stand the worst bench figures of the same\
            corner and load from the [dict get $inputs run], of the rows ``$load_row``, ``$ripple_row`` and\
            ``$error_row``. A bench cell is empty where the row is not measured."] \
        [list_table {30 35 35} {Corner "Maximum load, predicted (mA)" "Maximum load, bench (mA)"} $per_corner] \
        [list_table {16 14 17 17 18 18} {Corner "Load (mA)" "Ripple, design (mV)" "Ripple, bench (mV)"
            "Mean error, predicted (mV)" "Mean error, bench (mV)"} $per_load]
}

proc ::hakdropsizer::datasheet::open_section {inputs} {
    set table [lmap entry [dict get $inputs pending] {
        lassign $entry key reason
        list ``$key`` [escape $reason] open
    }]
    list [heading "Open items" -] \
        [wrap "Every row of ``[shown_path [dict get $inputs pending_file]]`` is open, as the file gives it."] \
        [expr {[llength $table] ? [list_table {30 60 10} {Key Reason Status} $table] : "None."}]
}

# The figures of a signoff sim's runs (its output folder) as values of the
# configuration's rows: each run folder spec/BENCH/RUN gives its place in
# the first line of header.spice and its figures in the lines
# "name = number" of command.log. signoff's own values.csv leaves out a
# row that some runs of a sweep do not print, as the stretch rows are at
# the load that does not step.
proc ::hakdropsizer::datasheet::read_runs {folder specs} {
    set rows {}
    foreach spec [dict get $specs specs] {
        if {[dict get $spec figure] ne ""} {
            dict lappend rows [dict get $spec figure] $spec
        }
    }
    set runs [lsort [glob -nocomplain -types d -directory [file join $folder spec] */*]]
    if {![llength $runs]} {
        error "the runs $folder hold no run folder spec/BENCH/RUN"
    }
    set values {}
    foreach run $runs {
        set bench [file tail [file dirname $run]]
        set header [read_lines [file join $run header.spice] "the header"]
        if {![regexp {^\* (\S.*)$} [lindex $header 0] -> where]} {
            garbled "the header" [file join $run header.spice] 1 [lindex $header 0] "no place"
        }
        set log [file join $run command.log]
        set number 0
        foreach line [read_lines $log "the log"] {
            incr number
            if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
                continue
            }
            if {![is_number $value]} {
                garbled "the log" $log $number $line "the figure '$value'"
            }
            if {[dict exists $rows $bench.$name]} {
                foreach spec [dict get $rows $bench.$name] {
                    lappend values [dict create row [dict get $spec name] where $where value $value \
                        unit [dict get $spec unit] netlist layout]
                }
            }
        }
    }
    return $values
}

# The stretch rows that the sign-off measures at one corner, at every
# corner: the sign-off's figure where it has one, else the stretch run's;
# "not run" where neither has. Nothing without a stretch run.
proc ::hakdropsizer::datasheet::stretch_section {inputs} {
    set stretch [dict get $inputs stretch]
    if {![llength $stretch]} {
        return {}
    }
    set rows [dict get $inputs rows]
    set corners [lmap corner [dict get $inputs corners] {dict get $corner name}]
    set figures {}
    foreach value $stretch {
        set name [dict get $value row]
        if {![dict exists $rows $name] || ![string match "* (stretch)" [dict get $rows $name status]]} {
            continue
        }
        dict set figures $name [lindex [dict get $value where] 0] [figure [dict get $value value]]
    }
    if {![dict size $figures]} {
        error "the stretch run holds no figure of a stretch row"
    }
    set table {}
    dict for {name measured} $figures {
        set row [dict get $rows $name]
        foreach pair [dict get $row values] {
            lassign $pair value where
            dict set measured [lindex $where 0] [figure $value]
        }
        lappend table [list ``$name`` [escape [dict get $row limit]] [escape [dict get $row unit]] {*}[lmap corner $corners {
            expr {[dict exists $measured $corner] ? [dict get $measured $corner] : "not run"}
        }]]
    }
    set width [expr {(100 - 34) / [llength $corners]}]
    list [heading "Stretch rows at every corner" -] \
        [wrap "The stretch rows are judged at tt, and the [dict get $inputs stretch_run] measured them at the other\
            corners, with the load and VIN steps appended at every corner. Each figure at a corner where the\
            [dict get $inputs run] measured the row is that run's."] \
        [list_table "16 10 8 [lrepeat [llength $corners] $width]" [list Row Limit Unit {*}$corners] $table]
}

# The datasheet's text from the inputs that gather reads
proc ::hakdropsizer::datasheet::render {inputs} {
    set parts {}
    foreach section {opening pins_section conditions_section spec_section stretch_section prediction_section open_section} {
        lappend parts {*}[$section $inputs]
    }
    return [join $parts \n\n]\n
}

# hakdropsizer datasheet --table T --values V --prediction P --pending F
# --config C --run TEXT [-o OUT]: the text to print
proc ::hakdropsizer::datasheet::command {args} {
    set names {--table table --values values --prediction prediction --pending pending --config config --run run
        --stretch stretch --stretch-run stretch_run -o output}
    set options {}
    while {[llength $args]} {
        set args [lassign $args option]
        if {![dict exists $names $option]} {
            error "unknown option '$option'; the options are [join [dict keys $names] {, }]"
        }
        if {![llength $args]} {
            error "$option needs a value"
        }
        set key [dict get $names $option]
        if {[dict exists $options $key]} {
            error "$option is given twice"
        }
        set args [lassign $args value]
        dict set options $key $value
    }
    foreach {option key} $names {
        if {$key ni {output stretch stretch_run} && ![dict exists $options $key]} {
            error "$option is required"
        }
    }
    if {[dict exists $options stretch] != [dict exists $options stretch_run]} {
        error "--stretch and --stretch-run go together"
    }
    if {[string trim [dict get $options run]] eq ""} {
        error "--run names no run"
    }
    set text [render [gather $options]]
    if {![dict exists $options output]} {
        return $text
    }
    ::hakdropsizer::views::write_file [dict get $options output] $text
    return "datasheet written to [dict get $options output]\n"
}

# The rows of a datasheet's specification table: name to {limit worst status}
proc ::hakdropsizer::datasheet::read_sheet {path} {
    set lines [read_lines $path datasheet]
    set start [lsearch -exact $lines "Specification"]
    if {$start < 0} {
        error "the datasheet $path has no Specification section"
    }
    set rows [dict create]
    set cells {}
    set number [expr {$start + 1}]
    foreach line [concat [lrange $lines $start+1 end] {{}}] {
        incr number
        if {[llength $cells] && ![regexp {^     - ?(.*)$} $line -> cell]} {
            if {[llength $cells] != 8} {
                garbled datasheet $path $number $line "the row [lindex $cells 0] has [llength $cells] cells, not 8"
            }
            lassign $cells name - limit worst - - - status
            if {![is_number $worst]} {
                garbled datasheet $path $number $line "the worst figure of $name is '$worst', no number"
            }
            dict set rows $name [list $limit $worst $status]
            set cells {}
        }
        if {[regexp {^   \* - ``(\S+)``$} $line -> name]} {
            set cells [list $name]
        } elseif {[llength $cells]} {
            lappend cells $cell
        } elseif {$line eq "Loop prediction"} {
            break
        }
    }
    if {![dict size $rows]} {
        error "the datasheet $path has no rows in its Specification section"
    }
    return $rows
}

# The rows of two datasheets that part: a row in one only, another limit
# or status, or a worst figure that moved by more than the share given
# of the larger of its limits and the figure itself. Run-to-run
# differences of our extraction move figures in their last digits.
proc ::hakdropsizer::datasheet::compare {first second {share 0.01}} {
    set one [read_sheet $first]
    set two [read_sheet $second]
    set differences {}
    foreach name [lsort -unique [concat [dict keys $one] [dict keys $two]]] {
        if {![dict exists $one $name] || ![dict exists $two $name]} {
            lappend differences "$name: only in [expr {[dict exists $one $name] ? $first : $second}]"
            continue
        }
        lassign [dict get $one $name] limit worst status
        lassign [dict get $two $name] other_limit other_worst other_status
        if {$limit ne $other_limit} {
            lappend differences "$name: limit '$limit' against '$other_limit'"
        }
        if {$status ne $other_status} {
            lappend differences "$name: status '$status' against '$other_status'"
        }
        set scale [expr {max(abs($worst), abs($other_worst))}]
        foreach bound [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $limit] {
            set scale [expr {max($scale, abs($bound))}]
        }
        if {abs($worst - $other_worst) > $share * $scale} {
            lappend differences "$name: worst $worst against $other_worst, more than [format %g [expr {$share * 100}]]% of [format %g $scale] apart"
        }
    }
    return $differences
}
