# hakdropsizer: sizes a comparator-based digital LDO and writes its views
package require Tcl 8.6
package require json
package require math::statistics

namespace eval ::hakdropsizer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
}

foreach part {target ngspice modelcheck stats circuit comparator switches predictor outputmodel xschem layout layout_cells layout_controller layout_switches layout_capacitor layout_top extraction extraction_check wiring stdcells controller capacitor regulator regulation runprediction dropout startup register_timing verilog_model views benches centroid runtimes datasheet cli} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide hakdropsizer $::hakdropsizer::version
