# Targets and kit tables
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set folder [::testing::scratch target]
set good [file join $::testing::root specs dldo_sky130.tcl]
proc spec_with {folder name text} {
    ::testing::write [file join $folder $name.tcl] $text
}
set reference [::hakdropsizer::target::read_dict $good spec]

test target-default "the embedded target is the sky130 regulator" -body {
    lassign [::hakdropsizer::target::load] spec kit
    list [dict get $spec name] [dict get $kit name] [dict get $spec vref]
} -result {dldo_sky130 sky130 1.5}

test target-nokit "a kit that has no table stops the tool and names the kit" -body {
    set path [spec_with $folder nokit "dict create [dict replace $reference kit nokit]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "kit 'nokit' is not known: there is no kits/nokit.tcl*"

test target-not-installed "a kit whose files are missing under PDK_ROOT stops the tool" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    set message [::testing::message {::hakdropsizer::target::load_kit sky130}]
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result "kit 'sky130' is not installed:*"

test target-missing-file "a missing spec names the file" -body {
    ::testing::message {::hakdropsizer::target::load [file join $folder absent.tcl]}
} -match glob -result "spec */absent.tcl can't be read"

test target-garbled "a spec that is no Tcl names the file" -body {
    set path [spec_with $folder garbled "dict create name \{dldo kit"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */garbled.tcl is garbled:*"

test target-not-dict "a spec that returns no dict names the file" -body {
    set path [spec_with $folder notdict "list a b c"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */notdict.tcl does not return a dict"

test target-missing-key "a missing key is named with the file" -body {
    set path [spec_with $folder nokey "dict create [dict remove $reference vref]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */nokey.tcl has no key vref"

test target-missing-inner-key "a missing comparator key is named with its path" -body {
    set path [spec_with $folder noinner "dict create [dict replace $reference comparator [dict remove [dict get $reference comparator] input_l]]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */noinner.tcl has no key comparator.input_l"

test target-bad-number "a value that is no number is named with the file and key" -body {
    set path [spec_with $folder badnumber "dict create [dict replace $reference fclk fast]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */badnumber.tcl: key fclk is 'fast', not a number above 0"

test target-zero "a zero where a positive number is due fails" -body {
    set path [spec_with $folder zero "dict create [dict replace $reference cout 0]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "*key cout is '0', not a number above 0"

test target-pairs "fewer than two matching pairs fail" -body {
    set path [spec_with $folder onepair "dict create [dict replace $reference comparator [dict replace [dict get $reference comparator] matching_pairs 1]]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "*key comparator.matching_pairs is '1', not a whole number of at least 2"

test target-cli-nokit "the command line reports a kit that is not installed and exits 1" -body {
    set path [spec_with $folder clinokit "dict create [dict replace $reference kit nokit]"]
    list [catch {exec tclsh [file join $::testing::root bin hakdropsizer] size $path} message] $message
} -match glob -result "1 {hakdropsizer size: kit 'nokit' is not known*}"


test target-missing-switch-key "a missing switch key is named with its path" -body {
    set path [spec_with $folder noswitch "dict create [dict replace $reference switch [dict remove [dict get $reference switch] margin]]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */noswitch.tcl has no key switch.margin"

test target-no-loop "a spec without the loop parameters fails" -body {
    set path [spec_with $folder noloop "dict create [dict remove $reference loop]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */noloop.tcl has no key loop"

test target-no-controller "a spec without the controller parameters fails" -body {
    set path [spec_with $folder nocontroller "dict create [dict remove $reference controller]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "spec */nocontroller.tcl has no key controller"

test target-delay-stages "a delay chain of no stage fails, one stage is allowed" -body {
    set none [spec_with $folder nostage "dict create [dict replace $reference controller {delay_stages 0}]"]
    set one [spec_with $folder onestage "dict create [dict replace $reference controller {delay_stages 1}]"]
    list [::testing::message {::hakdropsizer::target::load $none}] [::testing::message {::hakdropsizer::target::load $one}]
} -match glob -result {{*controller.delay_stages*} {no error}}

test target-lengths "a length list with a word in it fails" -body {
    set path [spec_with $folder lengths "dict create [dict replace $reference switch [dict replace [dict get $reference switch] lengths {0.5 long}]]"]
    ::testing::message {::hakdropsizer::target::load $path}
} -match glob -result "*key switch.lengths holds 'long', not a number above 0"

test target-wiring "a negative wiring resistance fails, and none at all is allowed" -body {
    set path [spec_with $folder wiring "dict create [dict replace $reference switch [dict replace [dict get $reference switch] wire_ohm -1]]"]
    set zero [spec_with $folder nowiring "dict create [dict replace $reference switch [dict replace [dict get $reference switch] wire_ohm 0]]"]
    list [::testing::message {::hakdropsizer::target::load $path}] [dict get [lindex [::hakdropsizer::target::load $zero] 0] switch wire_ohm]
} -match glob -result "{*key switch.wire_ohm is '-1', not a number of at least 0} 0"

test target-model-section "a section of the kit's models gives its parameters and its includes with absolute paths" -body {
    lassign [::hakdropsizer::target::load] spec kit
    set lines [::hakdropsizer::target::model_lines $kit ss]
    set folder [file dirname [dict get $kit models]]
    list [lsearch -exact $lines ".param MC_MM_SWITCH=0"] [expr {".include [file join $folder continuous parameters_fet_ss.spice]" in $lines}] \
        [llength [lsearch -all -inline -not -regexp $lines {^(\.param |\.include /)}]]
} -result {0 1 0}

test target-model-unknown "a section that the library does not hold fails" -body {
    lassign [::hakdropsizer::target::load] spec kit
    ::testing::message {::hakdropsizer::target::model_lines $kit xx}
} -match glob -result "the kit's model library * has no section xx"

test target-model-odd "a section line that is neither .param nor .include fails" -body {
    set odd [dict create models [file join $::testing::root tests cases models odd.lib.spice]]
    list [llength [::hakdropsizer::target::model_lines $odd good]] [::testing::message {::hakdropsizer::target::model_lines $odd odd}]
} -match glob -result "2 {section odd of */odd.lib.spice holds '.option scale=1e-6', which is neither .param nor .include}"

test target-model-same-figure "a unit's current comes out the same through .lib and through the section's includes" -body {
    lassign [::hakdropsizer::target::load] spec kit
    set body [list "vin vin 0 1.8" "vout vout 0 1.47" "vg g 0 0" "x1 d g vin vin [dict get $kit pfet] w=1.3 l=0.8 nf=1" "vm d vout 0" \
        ".temp 125" .control op "let unit = i(vm)" "print unit" .endc .end]
    set through_lib [join [list "* through .lib" ".lib [dict get $kit models] ss" {*}$body] \n]
    set through_includes [join [list "* through includes" {*}[::hakdropsizer::target::model_lines $kit ss] {*}$body] \n]
    lassign [::hakdropsizer::ngspice::pool [list [list models-lib $through_lib unit] [list models-includes $through_includes unit]]] one two
    puts [format "unit current at ss 125 C: %.6g A through .lib (%.1f s of CPU), %.6g A through includes (%.1f s)" \
        [dict get $one figures unit] [dict get $one cpu_s] [dict get $two figures unit] [dict get $two cpu_s]]
    expr {[dict get $one figures unit] == [dict get $two figures unit]}
} -result 1

# tool_corner under the given SIGNOFF_PROCESS and SIGNOFF_TEMP (none where
# empty), the variables put back after
proc tool_corner_with {corner process temperature} {
    set saved {}
    foreach {name value} [list SIGNOFF_PROCESS $process SIGNOFF_TEMP $temperature] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set failed [catch {::hakdropsizer::target::tool_corner $corner} result]
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return $result
}

test target-tool-corner "a corner of the tool's list is itself; a crossing corner takes the tool's corner of its process and temperature, cold and hot alike" -body {
    list [tool_corner_with ff_hot ss -40] [tool_corner_with ss_cold_low_rc ss -40] [tool_corner_with ff_hot_1v71 ff 125] \
        [tool_corner_with ss_hot_1v71 ss 125.0]
} -result {ff_hot ss_cold ff_hot ss_hot}

test target-tool-corner-unknown "a crossing corner with no process or temperature, a garbled temperature, or one that no corner of the list has, fails" -body {
    list [tool_corner_with odd "" ""] [tool_corner_with odd ss cold] [tool_corner_with odd sf 27] [tool_corner_with odd tt 85]
} -result {{no corner 'odd' in the tool's corner list, and no SIGNOFF_PROCESS to place it by} {SIGNOFF_TEMP is 'cold', not a temperature} {no corner of the tool's list is sf at 27 C, as corner 'odd' is} {no corner of the tool's list is tt at 85 C, as corner 'odd' is}}
