# Command line
namespace eval ::hakdropsizer::cli {
    variable usage {usage: hakdropsizer COMMAND [SPEC]
  size [--only PART] [SPEC] characterise and size the comparator and the unit switch (PART
                           comparator or switch sizes one and keeps the other); writes
                           build/NAME/sizing.tcl and sizing.rpt
  predict [SPEC]           the loop predictor's table per corner; writes build/NAME/prediction.rpt
  thesis-loop NAME VALUE ...
                           the thesis's loop (Section 5.2, Figure 30) on given inputs, for any
                           target: fclk, unit_current, units, load, step_load, step_period,
                           periods, window, dv_over_i, esr, capacitance (SI units), and
                           start_code if wanted; prints the steady ripple, the peak or valley
                           after the load step and the settling time
  sizing-test [SPEC]       a fresh run of the sized switch array at every corner and temperature
  models [--cells LIST] [SPEC]
                           the model check: one operating point of every device size of the
                           netlists at tt, ss and ff and three temperatures, without
                           ng_nomodcheck, beside the kit's separate corner files (LIST adds
                           kit cells); writes build/NAME/models.rpt
  compare-models BENCH CORNER [SPEC]
                           the register_timing or dropout bench at one corner with the kit's
                           combined library and with its separate corner files
  compare-codes RUN RUN [SPEC]
                           two regulation runs' codes at the start of each period, bit by bit
                           (RUN: a run folder or a signoff sim output folder of one run)
  decisions RUN [SPEC]     a regulation run's decisions as a case for the Verilog model: the code
                           at each period start and VOUT less VREF at its decision (RUN: a run
                           folder or a signoff sim output folder of one run)
  datasheet --table T --values V --prediction P --pending F --config C --run TEXT
            [--stretch FOLDER --stretch-run TEXT] [-o OUT]
                           the datasheet from a signoff run's spec/table.md and spec/values.csv,
                           the predictor's prediction.rpt, signoff/pending and the configuration,
                           its figures named as those of run TEXT, with the stretch rows at every
                           corner from the run logs in the --out FOLDER of a signoff sim of the
                           regulation bench with -D stretch=all; prints it, or writes OUT
  datasheet-compare FILE FILE
                           two datasheets' specification rows: exits 1 where a row is in one
                           only, its limit or status differs, or its worst figure moved by more
                           than 1% of the larger of its limits and the figure
  reference                the reference run of the cost accounting; writes build/reference_cpu_s
  run-times [SPEC]         the stretches of the last signoff run (build/signoff/NAME) from its
                           folders' file times, the longest serial chain, and the wall time of
                           make test scaled to slower reference runs (build/costs, tests/ci_runs)
  views [SPEC]             write the xschem schematics, symbols and benches, and their netlists
  layout [--only comparator] [SPEC]
                           run the generated Magic scripts; writes the GDS of the comparator, the
                           controller, the switch row, the capacitor and the whole regulator dldo
                           in build/NAME, our extraction of dldo (dldo_extracted.spice) and the
                           floorplan report (--only comparator draws the comparator alone)
  wiring [SPEC]            the switch row's wiring resistance per unit from Magic's resistance
                           extraction of its layout; writes sky130/dldo_switches_wiring.tcl, which
                           the sizing reads in place of its estimate
  bench comparator_noise   the noise bench, as signoff's command (reads SIGNOFF_* variables)
  bench regulation [--stretch CORNERS] [--solver NAME] [--bubble BITS] [--entry NAME]
                           the whole regulator's regulation bench, as signoff's command; the steps
                           at CORNERS (comma list, all or none; tt by default), solver shunt_bypass
                           (the default), shunt, plain, bypass, sparse or a trial of the list, BITS
                           off below the start code, the start from the
                           predictor's entry NAME (reset, light, heavy; worst by default); its post
                           step runs the loop predictor on the run's own inputs
  bench dropout [--solver NAME]
                           the dropout bench (every switch on, the load ramped), likewise
  bench startup [--solver NAME]
                           the start-up bench (rst_n from a mixed code, the climb), likewise
  bench register_timing [--solver NAME]
                           the register's setup margin and its gated rows: the pair code turning
                           down and a step up and two down at each row boundary, likewise (shunt
                           by default)
  centroid [SPEC|FILE.ext] the centroid check of the input quad, on Magic's flat extraction
                           of build/NAME/dldo_comparator.gds or on a given .ext file
SPEC is a target file under specs/; without one the embedded sky130 target is used.}
}

proc ::hakdropsizer::cli::main {argv} {
    variable usage
    set argv [lassign $argv command]
    try {
        switch -- $command {
            size {
                size {*}$argv
            }
            predict {
                predict {*}$argv
            }
            thesis-loop {
                puts [::hakdropsizer::outputmodel::loop_report [::hakdropsizer::outputmodel::loop {*}$argv]]
            }
            sizing-test {
                lassign [::hakdropsizer::target::load {*}$argv] spec kit
                set outcome [::hakdropsizer::switches::sizing_test $kit $spec [::hakdropsizer::views::sizing $spec switch]]
                puts [dict get $outcome text]
                return [expr {[dict get $outcome passed] ? 0 : 1}]
            }
            models {
                set cells {}
                if {[lindex $argv 0] eq "--cells"} {
                    set argv [lassign $argv - cells]
                }
                set outcome [::hakdropsizer::modelcheck::command {*}[::hakdropsizer::target::load {*}$argv] $cells]
                puts [dict get $outcome text]
                puts [format "model check took %.1f s" [dict get $outcome seconds]]
                return [expr {[dict get $outcome passed] ? 0 : 1}]
            }
            compare-models {
                set argv [lassign $argv bench corner]
                lassign [::hakdropsizer::target::load {*}$argv] spec kit
                puts [::hakdropsizer::modelcheck::compare_report $bench $corner \
                    [::hakdropsizer::modelcheck::compare_bench $spec $kit $bench $corner]]
            }
            compare-codes {
                set argv [lassign $argv first second]
                lassign [::hakdropsizer::target::load {*}$argv] spec kit
                lassign [::hakdropsizer::regulation::code_report $spec $first $second] text same
                puts $text
                return [expr {$same ? 0 : 1}]
            }
            datasheet {
                puts -nonewline [::hakdropsizer::datasheet::command {*}$argv]
            }
            datasheet-compare {
                if {[llength $argv] != 2} {
                    error "datasheet-compare needs two datasheets"
                }
                set differences [::hakdropsizer::datasheet::compare {*}$argv]
                if {[llength $differences]} {
                    puts "the datasheets [join $argv { and }] part:\n[join $differences \n]"
                    return 1
                }
                puts "the datasheets [join $argv { and }] agree on every row's limit and status, and on its worst figure within 1%"
            }
            decisions {
                set argv [lassign $argv folder]
                if {$folder eq ""} {
                    error "decisions needs a run folder"
                }
                lassign [::hakdropsizer::target::load {*}$argv] spec kit
                puts -nonewline [::hakdropsizer::verilog_model::decisions $spec $folder]
            }
            views {
                ::hakdropsizer::views::write {*}[::hakdropsizer::target::load {*}$argv]
            }
            layout {
                set only {}
                if {[lindex $argv 0] eq "--only"} {
                    set argv [lassign $argv - only]
                    if {$only ne "comparator"} {
                        error "--only takes comparator, not '$only'"
                    }
                }
                ::hakdropsizer::views::layout {*}[::hakdropsizer::target::load {*}$argv] {} {} $only
            }
            wiring {
                puts [::hakdropsizer::wiring::command {*}[::hakdropsizer::target::load {*}$argv]]
            }
            run-times {
                puts [::hakdropsizer::runtimes::command {*}$argv]
            }
            reference {
                set outcome [::hakdropsizer::benches::reference]
                ::hakdropsizer::views::write_file [file join $::hakdropsizer::root build reference_cpu_s] [format %.2f [dict get $outcome cpu_s]]\n
                puts [format "reference run: %.2f s of CPU (one comparator_offset sample at tt on the schematic, one thread, seed 1; offset %.4f mV)" \
                    [dict get $outcome cpu_s] [dict get $outcome offset_mv]]
            }
            bench {
                ::hakdropsizer::benches::command {*}$argv
            }
            centroid {
                if {[llength $argv] == 1 && [string match *.ext [lindex $argv 0]]} {
                    set ext [lindex $argv 0]
                } else {
                    set ext [::hakdropsizer::views::extract_flat {*}[::hakdropsizer::target::load {*}$argv]]
                }
                puts [::hakdropsizer::centroid::report [::hakdropsizer::centroid::check_file $ext]]
            }
            help - -h - --help {
                puts $usage
            }
            default {
                puts stderr $usage
                return 2
            }
        }
    } on error {message options} {
        puts stderr "hakdropsizer $command: $message"
        if {[info exists ::env(HAKDROPSIZER_DEBUG)]} {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}

proc ::hakdropsizer::cli::size {args} {
    set parts {comparator switch}
    if {[lindex $args 0] eq "--only"} {
        set args [lassign $args - parts]
        if {$parts ni {comparator switch}} {
            error "--only takes comparator or switch, not '$parts'"
        }
    }
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set spec [::hakdropsizer::wiring::sizing_spec $spec $kit]
    set started [clock milliseconds]
    set folder [::hakdropsizer::target::build_dir $spec]
    set sizing [dict create spec [dict get $spec name] kit [dict get $kit name]]
    if {[llength $parts] == 1} {
        set other [lsearch -inline -not -exact {comparator switch} $parts]
        ::hakdropsizer::views::sizing $spec $other
        set sizing [::hakdropsizer::target::read_dict [file join $folder sizing.tcl] sizing]
    }
    if {"comparator" in $parts} {
        set result [::hakdropsizer::comparator::size $kit $spec]
        dict set sizing comparator [dict get $result chosen size]
        dict set sizing comparator_estimate [dict remove [dict get $result chosen] size]
        dict set sizing matching [dict get $result study]
        ::hakdropsizer::views::write_file [file join $folder sizing-comparator.rpt] \
            [::hakdropsizer::views::sizing_report $spec $kit $result]
    }
    if {"switch" in $parts} {
        set result [::hakdropsizer::switches::size $kit $spec]
        dict set sizing switch [::hakdropsizer::switches::result $spec [dict get $result chosen]]
        ::hakdropsizer::views::write_file [file join $folder sizing-switch.rpt] \
            [::hakdropsizer::switches::report $spec $kit $result]
    }
    ::hakdropsizer::views::write_file [file join $folder sizing.tcl] \
        "# Written by hakdropsizer size from [file tail [dict get $spec path]]\n[list dict create {*}$sizing]\n"
    set text {}
    foreach part {comparator switch} {
        set path [file join $folder sizing-$part.rpt]
        if {![file exists $path]} {
            error "there is no report of the $part sizing at $path: run hakdropsizer size"
        }
        set channel [open $path]
        append text [read $channel]
        close $channel
    }
    ::hakdropsizer::views::write_file [file join $folder sizing.rpt] $text
    puts -nonewline $text
    puts "sizing written to [file join $folder sizing.tcl] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# The predictor's table of the sized unit at every corner, saved with the sizing
proc ::hakdropsizer::cli::predict {args} {
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set started [clock milliseconds]
    set unit [::hakdropsizer::views::sizing $spec switch]
    set tables [::hakdropsizer::predictor::table $spec $unit]
    set text [::hakdropsizer::predictor::report $spec $tables]
    set folder [::hakdropsizer::target::build_dir $spec]
    ::hakdropsizer::views::write_file [file join $folder prediction.tcl] \
        "# Written by hakdropsizer predict from [file tail [dict get $spec path]]\n[list dict create {*}[concat {*}[lmap table $tables {list [dict get $table corner] $table}]]]\n"
    ::hakdropsizer::views::write_file [file join $folder prediction.rpt] $text\n
    puts $text
    puts "prediction written to [file join $folder prediction.rpt] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}
