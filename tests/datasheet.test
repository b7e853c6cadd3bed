# The datasheet written from a signoff run's tables, the prediction and the open items
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::testing::root tests fixtures datasheet ci-2525cc8]
set cases [file join $::testing::root tests cases datasheet]
set ci_run "CI run of 2525cc8 (2026-12-24)"

# The options of the small case, with any of them replaced
proc small {args} {
    set options [dict create --table [file join $::cases small_table.md] --values [file join $::cases small_values.csv] \
        --prediction [file join $::cases small_prediction.rpt] --pending [file join $::cases small_pending] \
        --config [file join $::cases small.toml] --run "test run"]
    concat [dict merge $options $args]
}

# A case file with one string replaced, written to a scratch folder
proc changed {folder name from to} {
    set channel [open [file join $::cases $name] rb]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$name holds no '$from'"
    }
    set path [file join $folder $name]
    set channel [open $path wb]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# The cells of a row of a list-table whose first cell is given
proc cells {text first} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $first"]
    if {$start < 0} {
        error "no row $first"
    }
    set found [list $first]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^     - ?(.*)$} $line -> cell]} {
            break
        }
        lappend found $cell
    }
    return $found
}

test datasheet-document "the datasheet written from the CI run's fixtures is doc/datasheet.rst byte for byte" -body {
    set folder [::testing::scratch datasheet-document]
    set written [file join $folder datasheet.rst]
    ::hakdropsizer::datasheet::command --table [file join $fixtures table.md] --values [file join $fixtures values.csv] \
        --prediction [file join $fixtures prediction.rpt] --pending [file join $::testing::root signoff pending] \
        --config [file join $::testing::root signoff dldo_sky130.toml] --run $ci_run \
        --stretch [file join $::testing::root tests fixtures datasheet stretch-2026-12-24] \
        --stretch-run "stretch run of 2026-12-24 (signoff sim -D stretch=all)" -o $written
    set texts {}
    foreach path [list $written [file join $::testing::root doc datasheet.rst]] {
        set channel [open $path rb]
        lappend texts [read $channel]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1] ? "same" : "differs"}
} -result same

test datasheet-values-missing-row "a row of the table without values fails" -body {
    set folder [::testing::scratch datasheet-missing-row]
    set values [changed $folder small_values.csv "ripple,tt iload=0.0005,21.39,mV,layout\r\nripple,ss_hot iload=0.0005,40.02,mV,layout\r\nripple,ff_cold iload=0.0005,11.502,mV,layout\r\n" ""]
    ::testing::message {::hakdropsizer::datasheet::command {*}[small --values $values]}
} -result "the table's row ripple has no figure in the values"

test datasheet-values-unparsed "a line of the values that can't be parsed fails: an open quote, a missing field, a value that is no number" -body {
    set folder [::testing::scratch datasheet-values-unparsed]
    lmap {from to} {
        {area,"dldo, bounding box",} {area,"dldo, bounding box,}
        {max_load,ss_hot,1.2897,mA,layout} {max_load,ss_hot,1.2897,mA}
        {max_load,ss_hot,1.2897,} {max_load,ss_hot,1.28.97,}
    } {
        ::testing::message {::hakdropsizer::datasheet::read_values [changed $folder small_values.csv $from $to]}
    }
} -match glob -result {{line 18 of the values * can't be parsed (a quoted field does not end): area,"dldo, bounding box,58367.2596,um2,layout} {line 15 of the values * can't be parsed (4 fields, not 5): max_load,ss_hot,1.2897,mA} {line 15 of the values * can't be parsed (the value '1.28.97'): *}}

test datasheet-values-quoted "a quoted field holds commas and doubled quotes" -body {
    ::hakdropsizer::datasheet::csv_fields {comparator_offset,"tt, sigma of 40 samples",1.7,"a ""b""",}
} -result {comparator_offset {tt, sigma of 40 samples} 1.7 {a "b"} {}}

test datasheet-table-unparsed "a line of the table that can't be parsed fails: a cell short, a status that is none of signoff's, no table row" -body {
    set folder [::testing::scratch datasheet-table-unparsed]
    lmap {from to} {
        {| at least 1 | 1.2897 | mA |} {| at least 1 | 1.2897 |}
        {| met (stretch) |} {| passed |}
        {| missed |} {| missed}
    } {
        ::testing::message {::hakdropsizer::datasheet::read_table [changed $folder small_table.md $from $to]}
    }
} -match glob -result {{line 5 of the table * can't be parsed (7 cells, not 8): *} {line 7 of the table * can't be parsed (the status 'passed'): *} {line 4 of the table * can't be parsed (not a table row): *}}

test datasheet-prediction-unparsed "a line of the prediction that can't be parsed fails, in a corner's table or outside it" -body {
    set folder [::testing::scratch datasheet-prediction-unparsed]
    lmap {from to} {
        {0.500     19.11      20.50} {0.500     19.11      n/a}
        "\nCorner ff_cold:" "\nCorners ff_cold:"
    } {
        ::testing::message {::hakdropsizer::datasheet::read_prediction [changed $folder small_prediction.rpt $from $to]}
    }
} -match glob -result {{line 14 of the prediction * can't be parsed (not a row of *): *} {line 17 of the prediction * can't be parsed (not a section of the predictor's report): Corners ff_cold: *}}

test datasheet-prediction-rows "the CI run's prediction holds the maximum load and the rows at 0.1, 0.5 and 1 mA of every corner" -body {
    set prediction [::hakdropsizer::datasheet::read_prediction [file join $fixtures prediction.rpt]]
    list [dict keys $prediction] [dict get $prediction ss_hot max_load_ma] \
        [::hakdropsizer::datasheet::prediction_row $prediction ff_hot 0.5] \
        [::testing::message {::hakdropsizer::datasheet::prediction_row $prediction tt 1.2}]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} 1.279 {ripple_mv 22.99 design_mv 22.99 error_mv 2.68 vout_min 1.4851} {the prediction holds no row at 1.2 mA at corner tt}}

test datasheet-pending-unparsed "a row of the open items without its reason fails; comments and blank lines are skipped" -body {
    set folder [::testing::scratch datasheet-pending-unparsed]
    list [llength [::hakdropsizer::datasheet::read_pending [file join $cases small_pending]]] \
        [::testing::message {::hakdropsizer::datasheet::read_pending [changed $folder small_pending "the regulator has no LEF view yet" ""]}]
} -match glob -result {3 {line 5 of the open items * can't be parsed (*): hakdropsizer:part:lef*}}

test datasheet-missing-input "a missing input file fails, whichever it is" -body {
    set missing [file join [::testing::scratch datasheet-missing-input] none]
    lmap option {--table --values --prediction --pending --config} {
        ::testing::message {::hakdropsizer::datasheet::command {*}[small $option $missing]}
    }
} -match glob -result {{the table */none is missing} {the values */none is missing} {the prediction */none is missing} {the open items */none is missing} {the configuration */none is missing}}

test datasheet-worst-max "a max-only limit: the greatest figure, in either order" -body {
    list [::hakdropsizer::datasheet::worst {{30 a} {35 b}} {} 40] [::hakdropsizer::datasheet::worst {{35 b} {30 a}} {} 40]
} -result {{35 b} {35 b}}

test datasheet-worst-min "a min-only limit: the least figure, in either order" -body {
    list [::hakdropsizer::datasheet::worst {{1.2 a} {1.5 b}} 1 {}] [::hakdropsizer::datasheet::worst {{1.5 b} {1.2 a}} 1 {}]
} -result {{1.2 a} {1.2 a}}

test datasheet-worst-two-sided "a two-sided limit: the figure nearer either bound, in either order, though another is larger" -body {
    list [::hakdropsizer::datasheet::worst {{-15 a} {12 b}} -20 20] [::hakdropsizer::datasheet::worst {{12 b} {-15 a}} -20 20]
} -result {{-15 a} {-15 a}}

test datasheet-worst-ties "of equal margins the first is kept, and a figure past its limit is chosen" -body {
    list [::hakdropsizer::datasheet::worst {{10 a} {-10 b}} -20 20] [::hakdropsizer::datasheet::worst {{-10 b} {10 a}} -20 20] \
        [::hakdropsizer::datasheet::worst {{39.99 a} {40.02 b}} {} 40] [::hakdropsizer::datasheet::margin 40.02 {} 40]
} -result {{10 a} {-10 b} {40.02 b} -0.020000000000003126}

test datasheet-figure "figures keep the significant digits of values.csv" -body {
    lmap text {64.0 -6.18743e-05 1.7457865795218015 58367.2596 0.0 19.0 1500.0 0.089 60000} {
        ::hakdropsizer::datasheet::figure $text
    }
} -result {64 -6.18743e-05 1.7457865795218015 58367.2596 0 19 1500 0.089 60000}

test datasheet-status "a row that the table calls missed is printed missed, and one in the open items open, never met" -body {
    set text [::hakdropsizer::datasheet::command {*}[small]]
    list [lindex [cells $text ``ripple``] end] [lindex [cells $text ``max_load``] end] \
        [lindex [cells $text ``undershoot``] end] [lindex [cells $text ``area``] end] \
        [lrange [cells $text ``ripple``] 3 5] [lrange [cells $text ``vout_error``] 3 5]
} -result {missed {open (held open here although the table ...)} {open (missed: 1450 mV on our extraction ...)} {met (stretch)} {40.02 mV {ss_hot iload=0.0005}} {-15 mV {ss_hot iload=0.0001}}}

test datasheet-pending-open "every row of the open items is listed as the file gives it, open" -body {
    set text [::hakdropsizer::datasheet::command {*}[small]]
    lmap key {small:spec:max_load hakdropsizer:stretch:undershoot hakdropsizer:part:lef} {
        cells $text ``$key``
    }
} -result {{``small:spec:max_load`` {held open here although the table calls it met} open} {``hakdropsizer:stretch:undershoot`` {missed: 1450 mV on our extraction after the step from 0.1 to 1 mA at tt, against 100 mV} open} {``hakdropsizer:part:lef`` {the regulator has no LEF view yet} open}}

test datasheet-rows-joined "rows follow the table, an about with a bar and a quoted place included" -body {
    set text [::hakdropsizer::datasheet::command {*}[small]]
    list [regexp -all -inline {   \* - ``[a-z_]+``} [lindex [split $text \n] 0][string range $text [string first Specification $text] [string first "Loop prediction" $text]]] \
        [lrange [cells $text ``area``] 1 5]
} -result {{{   * - ``vout_error``} {   * - ``ripple``} {   * - ``max_load``} {   * - ``undershoot``} {   * - ``area``}} {{bounding box \| whole regulator} {at most 60000} 58367.2596 um2 {dldo, bounding box}}}

test datasheet-values-unknown-row "a name in the values that is no row of the configuration fails" -body {
    set folder [::testing::scratch datasheet-unknown-row]
    set values [changed $folder small_values.csv "max_load,tt," "max_load_tt,tt,"]
    ::testing::message {::hakdropsizer::datasheet::command {*}[small --values $values]}
} -result "the values name max_load_tt, which is no \[\[spec\]\] row of the configuration"

test datasheet-values-unit "a unit in the values that differs from the table's fails" -body {
    set folder [::testing::scratch datasheet-values-unit]
    set values [changed $folder small_values.csv "max_load,ff_cold,1.5944,mA," "max_load,ff_cold,1.5944,A,"]
    ::testing::message {::hakdropsizer::datasheet::command {*}[small --values $values]}
} -result "the values give max_load at ff_cold in A, the table in mA"

test datasheet-table-unknown-about "a row of the table whose text matches no row of the configuration fails" -body {
    set folder [::testing::scratch datasheet-unknown-about]
    set table [changed $folder small_table.md "| peak-to-peak VOUT over" "| peak-to-peak VOUT across"]
    ::testing::message {::hakdropsizer::datasheet::command {*}[small --table $table]}
} -result {the table's row "peak-to-peak VOUT across the same 32-period window" is no [[spec]] row of the configuration}

test datasheet-pin-description "a pin of the symbol without a description fails" -body {
    set inputs [::hakdropsizer::datasheet::gather [dict create table [file join $cases small_table.md] \
        values [file join $cases small_values.csv] prediction [file join $cases small_prediction.rpt] \
        pending [file join $cases small_pending] config [file join $cases small.toml] run "test run" \
        symbol [file join $cases extra_pin.sym]]]
    ::testing::message {::hakdropsizer::datasheet::render $inputs}
} -result "the pin vbias of extra_pin has no description in the datasheet's generator"

test datasheet-options "an unknown option, a missing option and an option without its value fail" -body {
    list [::testing::message {::hakdropsizer::datasheet::command {*}[small] --title x}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[dict remove [small] --run]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small] -o}]
} -result {{unknown option '--title'; the options are --table, --values, --prediction, --pending, --config, --run, --stretch, --stretch-run, -o} {--run is required} {-o needs a value}}

# The committed datasheet with one line of a row changed: the row's cell
# at offset (1 description, 3 worst, 7 status) set to a text, or the cell
# dropped where the text is empty
proc sheet_with {name row offset text} {
    set lines [split [::hakdropsizer::views::read_text [file join $::testing::root doc datasheet.rst]] \n]
    set index [expr {[lsearch -exact $lines "   * - ``$row``"] + $offset}]
    if {$text eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index "     - $text"]
    }
    ::testing::write [file join [::testing::scratch datasheet-compare-$name] datasheet.rst] [join $lines \n]
}

set committed [file join $::testing::root doc datasheet.rst]

test datasheet-compare-same "the committed datasheet agrees with itself" -body {
    ::hakdropsizer::datasheet::compare $committed $committed
} -result {}

test datasheet-compare-share "a worst figure 0.401 mV from 22.861 mV under a 40 mV limit parts, 0.399 mV does not, in both orders" -body {
    set past [sheet_with past ripple 3 23.262]
    set within [sheet_with within ripple 3 23.26]
    list [llength [::hakdropsizer::datasheet::compare $committed $past]] [llength [::hakdropsizer::datasheet::compare $past $committed]] \
        [llength [::hakdropsizer::datasheet::compare $committed $within]] [llength [::hakdropsizer::datasheet::compare $within $committed]] \
        [lindex [::hakdropsizer::datasheet::compare $committed $past] 0]
} -result {1 1 0 0 {ripple: worst 22.861 against 23.262, more than 1% of 40 apart}}

test datasheet-compare-status "another status parts the datasheets" -body {
    ::hakdropsizer::datasheet::compare $committed [sheet_with status iq 7 missed]
} -result {{iq: status 'met' against 'missed'}}

test datasheet-compare-row "a row in one datasheet only parts them" -body {
    set text [::hakdropsizer::views::read_text $committed]
    set path [::testing::write [file join [::testing::scratch datasheet-compare-row] datasheet.rst] \
        [string map {"``area``" "``area_total``"} $text]]
    lsort [::hakdropsizer::datasheet::compare $committed $path]
} -match glob -result {{area: only in */doc/datasheet.rst} {area_total: only in */datasheet-compare-row/datasheet.rst}}

test datasheet-compare-garbled "a row with a cell missing, a worst figure that is no number, no Specification section and a missing file fail" -body {
    set none [::testing::write [file join [::testing::scratch datasheet-compare-none] datasheet.rst] "Pins\n----\n"]
    list [::testing::message {::hakdropsizer::datasheet::compare $committed [sheet_with cell iq 1 {}]}] \
        [::testing::message {::hakdropsizer::datasheet::compare $committed [sheet_with word iq 3 low]}] \
        [::testing::message {::hakdropsizer::datasheet::compare $committed $none}] \
        [::testing::message {::hakdropsizer::datasheet::compare $committed [file join [::testing::scratch datasheet-compare-missing] datasheet.rst]}]
} -match glob -result {{line * of datasheet */datasheet-compare-cell/datasheet.rst can't be parsed (the row iq has 7 cells, not 8): *} {line * of datasheet */datasheet-compare-word/datasheet.rst can't be parsed (the worst figure of iq is 'low', no number): *} {the datasheet */datasheet-compare-none/datasheet.rst has no Specification section} {datasheet */datasheet-compare-missing/datasheet.rst is missing}}

test datasheet-stretch "a stretch run's figures of the stretch rows land at their corners beside the sign-off's tt, and a corner that neither ran says so" -body {
    set text [::hakdropsizer::datasheet::command {*}[small --stretch [file join $cases stretch_run] --stretch-run "stretch run"]]
    set section [string range $text [string first "Stretch rows at every corner" $text] [string first "Loop prediction" $text]]
    list [cells $section ``undershoot``] [regexp -all {``vout_error``|``ripple``} $section] \
        [string match "*tt, and the stretch run measured them*" [join [split $section \n] " "]]
} -result {{``undershoot`` {at most 100} mV 1449.66 1450.25 {not run}} 0 1}

# A copy of the small stretch run with one file replaced (none where the
# text is empty)
proc stretch_with {name file text} {
    set folder [file join [::testing::scratch datasheet-stretch-$name] run]
    file copy [file join $::cases stretch_run] $folder
    set path [file join $folder spec regulation ss_hot_iload_0.0001 $file]
    file delete $path
    if {$text ne ""} {
        ::testing::write $path $text
    }
    return $folder
}

test datasheet-stretch-errors "a stretch run without its name, one of no stretch row, a garbled figure, a missing header or log, a header with no place and a folder with no run fail" -body {
    set options {--stretch-run "stretch run"}
    list [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [file join $cases stretch_run]]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [stretch_with none command.log "ripple_mv = 19\n"] {*}$options]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [stretch_with garbled command.log "undershoot_mv = 1450.2x\n"] {*}$options]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [stretch_with no-log command.log ""] {*}$options]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [stretch_with no-header header.spice ""] {*}$options]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [stretch_with no-place header.spice ".temp 125\n"] {*}$options]}] \
        [::testing::message {::hakdropsizer::datasheet::command {*}[small --stretch [::testing::scratch datasheet-stretch-empty] {*}$options]}]
} -match glob -result {{--stretch and --stretch-run go together} {the stretch run holds no figure of a stretch row} {line 1 of the log */command.log can't be parsed (the figure '1450.2x'): undershoot_mv = 1450.2x} {the log */command.log is missing} {the header */header.spice is missing} {line 1 of the header */header.spice can't be parsed (no place): .temp 125} {the runs */datasheet-stretch-empty hold no run folder spec/BENCH/RUN}}
