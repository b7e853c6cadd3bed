# The model check: how it reads netlists and logs, its marks, and its runs
# on small netlists, the kit's failing pfet_01v8_hvt bin among them
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set cases [file join $::testing::root tests cases modelcheck]
set temperatures [dict get $kit temperatures]

# A library's currents {section,temp amperes}: tt 100 uA, ss 80 and ff 120
# at every temperature, with overrides {section,temp factor}
proc currents {{factors {}}} {
    set table {}
    foreach {section base} {tt 100e-6 ss 80e-6 ff 120e-6} {
        foreach temp $::temperatures {
            set factor [expr {[dict exists $factors $section,$temp] ? [dict get $factors $section,$temp] : 1.0}]
            dict set table $section,$temp [expr {$base * $factor}]
        }
    }
    return $table
}

proc device_rows {path} {
    lmap device [dict values [::hakdropsizer::modelcheck::devices $::kit [list $path]]] {
        list [string map {sky130_fd_pr__ ""} [dict get $device model]] [dict get $device w] [dict get $device l] [dict get $device cells]
    }
}

# Marks
test models-marks-none "a sound order with the separate file's own figures is not marked" -body {
    ::hakdropsizer::modelcheck::marks [currents] [currents] $temperatures
} -result {}

test models-marks-ss-above "an ss current just above tt is marked and one just below is not" -body {
    list [::hakdropsizer::modelcheck::marks [currents {ss,27 1.2501}] [currents {ss,27 1.2501}] $temperatures] \
        [::hakdropsizer::modelcheck::marks [currents {ss,27 1.2499}] [currents {ss,27 1.2499}] $temperatures]
} -result {{{ss above tt at 27 C}} {}}

test models-marks-ff-below "an ff current just below tt is marked and one just above is not" -body {
    list [::hakdropsizer::modelcheck::marks [currents {ff,125 0.8332}] [currents {ff,125 0.8332}] $temperatures] \
        [::hakdropsizer::modelcheck::marks [currents {ff,125 0.8334}] [currents {ff,125 0.8334}] $temperatures]
} -result {{{ff below tt at 125 C}} {}}

test models-marks-tolerance "26% from the separate file is marked, 24% is not, on either side" -body {
    lmap factor {1.26 1.24 0.74 0.76} {
        ::hakdropsizer::modelcheck::marks [currents [list ss,-40 [expr {0.8 * $factor}]]] [currents {ss,-40 0.8}] $temperatures
    }
} -result {{{+26% from the separate file at ss -40 C}} {} {{-26% from the separate file at ss -40 C}} {}}

test models-worst-orders "the point furthest from the separate file is found in either order" -body {
    lmap pair [list [::hakdropsizer::modelcheck::worst_deviation [currents {tt,27 1.3 ff,125 0.6}] [currents]] \
        [::hakdropsizer::modelcheck::worst_deviation [currents {tt,27 1.4 ff,125 0.7}] [currents]]] {
        format "%s %.3f" {*}$pair
    }
} -result {{ff,125 -0.400} {tt,27 0.400}}

test models-worst-garbled "a point that only one library has fails the search for the furthest" -body {
    set table [currents]
    dict unset table ss,27
    ::testing::message {::hakdropsizer::modelcheck::worst_deviation [currents] $table}
} -result {no current of both libraries at ss,27 to compare}

test models-marks-missing "a missing current fails" -body {
    set table [currents]
    dict unset table ff,-40
    ::testing::message {::hakdropsizer::modelcheck::marks $table [currents] $temperatures}
} -result {no current at ff -40 C to compare}

test models-marks-garbled "a current that is no number or not positive fails" -body {
    list [::testing::message {::hakdropsizer::modelcheck::marks [dict replace [currents] tt,27 nan] [currents] $temperatures}] \
        [::testing::message {::hakdropsizer::modelcheck::marks [currents] [dict replace [currents] ss,125 0] $temperatures}]
} -result {{no current at tt 27 C to compare} {no current at ss 125 C to compare}}

# Netlists
test models-devices-continuation "a device's sizes on a continuation line, quoted expressions beside them" -body {
    device_rows [file join $cases sound.spice]
} -result {{nfet_01v8 0.42 0.15 sound}}

test models-devices-kit-cell "a kit cell's devices come from the kit's netlist; sources and control lines are left alone" -body {
    lsort [device_rows [file join $cases with_cell.spice]]
} -result {{nfet_01v8 0.42 0.15 dlygate4sd3_1} {nfet_01v8 0.42 0.5 dlygate4sd3_1} {nfet_01v8 0.65 0.15 dlygate4sd3_1} {pfet_01v8_hvt 0.42 0.15 dlygate4sd3_1} {pfet_01v8_hvt 0.42 0.5 dlygate4sd3_1} {pfet_01v8_hvt 1 0.15 dlygate4sd3_1}}

test models-devices-missing "a missing netlist fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::devices $kit [list [file join $cases nothing.spice]]}
} -match glob -result {the netlist */nothing.spice can't be read}

test models-devices-garbled "a width that is no number fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::devices $kit [list [file join $cases garbled_width.spice]]}
} -result {'XN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.4x2' gives W as '0.4x2', which is no size}

test models-devices-unknown "an instance of a subcircuit that is nowhere defined fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::devices $kit [list [file join $cases unknown_cell.spice]]}
} -result {'x1 a y vss nosuchcell' names the subcircuit nosuchcell, which no netlist defines and the kit does not have}

test models-devices-none "a netlist without a device of the kit fails" -body {
    set path [::testing::write [file join [::testing::scratch models-none] empty.spice] "* nothing\nV1 a 0 1\nR1 a 0 1k\n"]
    ::testing::message {::hakdropsizer::modelcheck::devices $kit [list $path]}
} -match glob -result {the netlists */empty.spice hold no device of the kit}

test models-devices-include "a netlist that reads another file fails, since the check would not see its devices" -body {
    set path [::testing::write [file join [::testing::scratch models-include] include.spice] ".include other.spice\nx1 a b sound\n"]
    ::testing::message {::hakdropsizer::modelcheck::devices $kit [list $path]}
} -result {'.include other.spice' in include reads another file, which the model check does not follow}

test models-number "SPICE numbers with their suffixes, and one that is garbled" -body {
    list [::hakdropsizer::modelcheck::spice_number 420000u] [::hakdropsizer::modelcheck::spice_number 1e+06u] \
        [::hakdropsizer::modelcheck::spice_number 0.800] [::testing::message {::hakdropsizer::modelcheck::spice_number 0.4.2}]
} -result {0.42 1.0 0.8 {'0.4.2' is no number}}

# Logs
set two [list [dict create model sky130_fd_pr__pfet_01v8_hvt w 0.42 l 0.5 nf 1 kind pfet cells x] \
    [dict create model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 kind nfet cells x]]
set stopped "Checking parameters for BSIM 4.5 model xcheck0:phighvt_model.45\nFatal: Dsub = -0.0586198 is negative.\nWarning: A2 = 1.1991 is larger than 1.\nFatal error: detected during BSIM4v5.5.0 parameter checking for \n    model xcheck0:phighvt_model.45 of device instance m.xcheck0.msky130_fd_pr__pfet_01v8_hvt\n\nop simulation(s) aborted\nError: incomplete or empty netlist\n"

test models-log-stopped "a log in which BSIM4's check stopped names the device and the failed parameters" -body {
    ::hakdropsizer::modelcheck::read_run $stopped 0 $two {0 1} run
} -result {error 0 {{Dsub = -0.0586198 is negative.}}}

test models-log-foreign "a stop on an instance that is none of the run's devices fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::read_run $stopped 0 $two {1} run}
} -result {the model check run run stopped on the instance m.xcheck0.msky130_fd_pr__pfet_01v8_hvt, which is none of its devices}

test models-log-fatal-unnamed "a fatal line that names no device fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::read_run "Fatal: something else\n" 0 $two {0 1} run}
} -result {the model check run run printed 'Fatal: something else', which names no device}

test models-log-error "an ngspice error without a stop fails" -body {
    ::testing::message {::hakdropsizer::modelcheck::read_run "Error: unknown subckt: xcheck1\non0 = 1e-5\non1 = 2e-4\n" 0 $two {0 1} run}
} -result {the model check run run failed: Error: unknown subckt: xcheck1}

test models-log-currents "a clean log gives every transistor's current, and one that lacks one fails" -body {
    list [::hakdropsizer::modelcheck::read_run "on0 = 1.5e-05\non1 = 2.0e-04\n" 0 $two {0 1} run] \
        [::testing::message {::hakdropsizer::modelcheck::read_run "on0 = 1.5e-05\n" 0 $two {0 1} run}]
} -result {{currents {0 1.5e-05 1 2.0e-04}} {ngspice run run printed no figure on1}}

# Runs: every point of both libraries, without ng_nomodcheck
test models-run-long-hvt "the pfet_01v8_hvt bin of W 0.42 and L 0.5 fails at ss, and the comparison with the separate file marks it" -body {
    set devices [dict values [::hakdropsizer::modelcheck::devices $kit [list [file join $cases hvt_long.spice]]]]
    set result [::hakdropsizer::modelcheck::run $kit $devices models-hvt-long]
    set outcome [::hakdropsizer::modelcheck::report $kit $result "hvt_long"]
    puts [join [lmap line [split [dict get $outcome text] \n] {string cat "  " $line}] \n]
    set index [lsearch -index 1 [lmap device $devices {list [dict get $device model] [dict get $device kind]}] pfet]
    set stopped_at [lsort [lmap point [dict keys [dict get $result errors]] {join $point -}]]
    set worst [::hakdropsizer::modelcheck::worst_deviation [::hakdropsizer::modelcheck::table_of $result $index combined] \
        [::hakdropsizer::modelcheck::table_of $result $index separate]]
    list [dict get $outcome passed] $stopped_at [lindex $worst 0] [expr {[lindex $worst 1] > 0.25}] \
        [lmap item [dict get $outcome marked] {dict get [lindex $devices [lindex $item 0]] model}]
} -result {0 {combined-ss--40 combined-ss-125 combined-ss-27} ss,-40 1 sky130_fd_pr__pfet_01v8_hvt}

test models-run-sound "a sound bin passes, and its current at ss -40 C lies within 15% of the separate file's" -body {
    set devices [dict values [::hakdropsizer::modelcheck::devices $kit [list [file join $cases sound.spice]]]]
    set result [::hakdropsizer::modelcheck::run $kit $devices models-sound]
    set outcome [::hakdropsizer::modelcheck::report $kit $result "sound"]
    set combined [dict get $result currents {combined ss -40} 0]
    set separate [dict get $result currents {separate ss -40} 0]
    puts [format "  nfet_01v8 W 0.42 L 0.15 at ss -40 C: %.1f uA, separate file %.1f uA" [expr {$combined * 1e6}] [expr {$separate * 1e6}]]
    list [dict get $outcome passed] [dict size [dict get $result errors]] [expr {abs($combined / $separate - 1) < 0.15}]
} -result {1 0 1}

test models-nokit "a target on a kit that is not on this machine fails" -body {
    set path [::testing::write [file join [::testing::scratch models-nokit] nokit.tcl] \
        [string map {"kit sky130" "kit nokit"} [::hakdropsizer::views::read_text [file join $::testing::root specs dldo_sky130.tcl]]]]
    list [catch {exec tclsh [file join $::testing::root bin hakdropsizer] models $path} message] [lindex [split $message \n] 0]
} -result {1 {hakdropsizer models: kit 'nokit' is not known: there is no kits/nokit.tcl (known kits: sky130)}}

test models-compare-names "the two-library bench run knows its benches and corners" -body {
    list [::testing::message {::hakdropsizer::modelcheck::compare_bench $spec $kit regulation tt}] \
        [::testing::message {::hakdropsizer::modelcheck::compare_bench $spec $kit dropout nocorner}]
} -result {{no bench 'regulation' to run with both libraries (there are register_timing and dropout)} {no corner 'nocorner' (there are tt, ss_cold, ss_hot, ff_cold, ff_hot)}}
