# The controller's row enables: the rule in Tcl, and its cells as the
# generated netlist connects them, run at tt for every position of the
# code's edge
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set units [dict get $spec switch units]
set slices $::hakdropsizer::controller::row_slices

# A thermometer code of a number of units on
proc thermometer {units code} {
    lmap bit [::hakdropsizer::regulation::bits $::spec] {expr {$bit < $code}}
}

# The rows that must clock at a code, from the bits that a step would change:
# bit code on a step up, bit code - 1 on a step down
proc rows_needed {units slices code} {
    set rows [lrepeat [expr {$units / $slices}] 0]
    if {$code < $units} {
        lset rows [expr {$code / $slices}] 1
    }
    if {$code > 0} {
        lset rows [expr {($code - 1) / $slices}] 1
    }
    return $rows
}

test enable-rule "the rule enables the rows of the bits that a step up or down would change, at every code" -body {
    set wrong {}
    for {set code 0} {$code <= $units} {incr code} {
        if {[::hakdropsizer::controller::enabled_rows [thermometer $units $code] $slices] ne [rows_needed $units $slices $code]} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test enable-boundary "a boundary just crossed: rows 0 and 1 at code 16, row 1 alone at 17, row 0 alone at 15" -body {
    lmap code {15 16 17} {::hakdropsizer::controller::enabled_rows [thermometer $units $code] $slices}
} -result {{1 0 0 0} {1 1 0 0} {0 1 0 0}}

test enable-ends "both ends: row 0 alone with no unit on, the top row alone with every unit on" -body {
    lmap code [list 0 $units] {::hakdropsizer::controller::enabled_rows [thermometer $units $code] $slices}
} -result {{1 0 0 0} {0 0 0 1}}

test enable-bubble "a bubble in a row away from the edge leaves that row quiet; one next to its row's ends enables it" -body {
    set inside [thermometer $units 40]
    lset inside 5 0
    set low [thermometer $units 40]
    lset low 48 1
    list [::hakdropsizer::controller::enabled_rows $inside $slices] [::hakdropsizer::controller::enabled_rows $low $slices]
} -result {{0 0 1 0} {0 0 1 1}}

test enable-terms-nets "each row's terms read the bit below, its top, its lowest bit and the bit above, the constants at the ends" -body {
    set stored [lmap bit [::hakdropsizer::regulation::bits $spec] {string cat gate $bit}]
    set terms [::hakdropsizer::controller::enable_terms $units $slices $stored tie_low tie_high]
    list [dict get $terms 0] [dict get $terms 3]
} -result {{up {tie_low gate15} down {gate0 gate16}} {up {gate47 gate63} down {gate48 tie_high}}}

test controller-role-missing "a kit table without the clock gate fails, naming the role" -body {
    set table [dict get $kit stdcells]
    dict unset table clock_gate
    ::testing::message {::hakdropsizer::controller::cell $spec [dict replace $kit stdcells $table]}
} -result {the kit table's stdcells has no clock_gate cell}

test controller-cell-garbled "a kit cell name that the kit's netlist does not hold fails" -body {
    string match {*nokit_dlclkp_4*} [::testing::message {::hakdropsizer::stdcells::subckt $kit nokit_dlclkp_4}]
} -result 1

# The enable cells of the generated controller alone, the gate nets driven
# through every code from 0 to 64 units on, 20 ns a code
set step 20e-9
set lines [list "* enable cells of the controller, from [file tail [file join $build dldo.spice]]" \
    ".include \"[file normalize [file join $build stdcells.spice]]\"" \
    [::hakdropsizer::benches::header $kit tt 27 [dict get $kit vdd] 1] \
    "VCCD vccd 0 [dict get $kit vdd]" "VSS vss 0 0"]
set found 0
foreach line [split [::hakdropsizer::views::read_text [file join $build dldo.spice]] \n] {
    if {[regexp {^xtie\s|^xenable} $line]} {
        lappend lines $line
        incr found
    }
}
foreach bit [::hakdropsizer::regulation::bits $spec] {
    # on, at 0 V, from code bit + 1 on
    set off [dict get $kit vdd]
    set edge [expr {($bit + 1) * $step}]
    lappend lines "VG$bit gate$bit 0 pwl(0 $off [::hakdropsizer::regulation::number $edge] $off [::hakdropsizer::regulation::number [expr {$edge + 0.1e-9}]] 0)"
}
set wanted {}
set control [list "tran 0.1n [::hakdropsizer::regulation::number [expr {($units + 1) * $step}]]"]
for {set code 0} {$code <= $units} {incr code} {
    for {set row 0} {$row < $units / $slices} {incr row} {
        lappend control "meas tran e${row}_$code find v(enable$row) at=[::hakdropsizer::regulation::number [expr {($code + 0.9) * $step}]]"
        lappend wanted e${row}_$code
    }
}
lappend lines .control {*}$control "print [lindex $wanted 0]" .endc .end
set enables [::hakdropsizer::ngspice::run controller-enables [join $lines \n] $wanted]
puts [format "enable cells at tt: %d instances, %.1f s of CPU" $found [dict get $enables cpu_s]]

test enable-netlist "the generated enable cells give the rule's rows at every code, both ends included, at tt" -body {
    set wrong {}
    set half [expr {[dict get $kit vdd] / 2}]
    for {set code 0} {$code <= $units} {incr code} {
        set rows {}
        for {set row 0} {$row < $units / $slices} {incr row} {
            lappend rows [expr {[dict get $enables figures e${row}_$code] > $half}]
        }
        if {$rows ne [rows_needed $units $slices $code]} {
            lappend wrong "$code: $rows"
        }
    }
    list $found $wrong
} -result {13 {}}


test controller-nokit "the views of a target on a kit that is not on this machine fail before any controller is written" -body {
    set path [::testing::write [file join [::testing::scratch controller-nokit] nokit.tcl] \
        [string map {"kit sky130" "kit nokit"} [::hakdropsizer::views::read_text [file join $::testing::root specs dldo_sky130.tcl]]]]
    list [catch {exec tclsh [file join $::testing::root bin hakdropsizer] views $path} message] $message
} -result {1 {hakdropsizer views: kit 'nokit' is not known: there is no kits/nokit.tcl (known kits: sky130)}}
