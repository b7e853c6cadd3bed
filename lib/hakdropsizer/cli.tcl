# Command line
namespace eval ::hakdropsizer::cli {
    variable usage {usage: hakdropsizer COMMAND [SPEC]
  size [SPEC]              characterise and size the comparator; writes build/NAME/sizing.tcl
  views [SPEC]             write the xschem schematic, symbol and benches, and their netlists
  layout [SPEC]            run the generated Magic script; writes build/NAME/dldo_comparator.gds
  bench comparator_noise   the noise bench, as signoff's command (reads SIGNOFF_* variables)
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
            views {
                ::hakdropsizer::views::write {*}[::hakdropsizer::target::load {*}$argv]
            }
            layout {
                ::hakdropsizer::views::layout {*}[::hakdropsizer::target::load {*}$argv]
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
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set started [clock milliseconds]
    set result [::hakdropsizer::comparator::size $kit $spec]
    set folder [::hakdropsizer::target::build_dir $spec]
    set sizing [dict create spec [dict get $spec name] kit [dict get $kit name] \
        comparator [dict get $result chosen size] \
        comparator_estimate [dict remove [dict get $result chosen] size] \
        matching [dict get $result study]]
    ::hakdropsizer::views::write_file [file join $folder sizing.tcl] \
        "# Written by hakdropsizer size from [file tail [dict get $spec path]]\n[list dict create {*}$sizing]\n"
    set text [::hakdropsizer::views::sizing_report $spec $kit $result]
    ::hakdropsizer::views::write_file [file join $folder sizing.rpt] $text
    puts -nonewline $text
    puts "sizing written to [file join $folder sizing.tcl] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}
