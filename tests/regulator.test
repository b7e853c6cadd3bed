# The regulator's schematic: controller, switch array, capacitor and top cell
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set cases [file join $::testing::root tests cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name -> {nets cell} of the instance lines of one subcircuit of a netlist
proc instances {path subckt} {
    set text [string map {"\n+" " "} [slurp $path]]
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt $subckt\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set words [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $line] =]
            dict set found [lindex $words 0] [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    return $found
}

proc of_cell {instances cell} {
    dict filter $instances script {name value} {string equal [lindex $value 1] $cell}
}

proc names {prefix count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $prefix$k
    }
    return $list
}

set controller [instances [file join $build dldo.spice] dldo_controller]
set top [instances [file join $build dldo.spice] dldo]
set flops [of_cell $controller sky130_fd_sc_hd__dfstp_1]
set muxes [of_cell $controller sky130_fd_sc_hd__mux2_1]

# Controller
test controller-slices "64 flip-flops and 64 muxes of the kit, one of each per slice" -body {
    list [lsort -dictionary [dict keys $flops]] [lsort -dictionary [dict keys $muxes]]
} -result [list [names xflop 64] [names xmux 64]]

test controller-gates "each gate is the stored output of its own flop and of no other" -body {
    set owners {}
    dict for {name value} $flops {
        dict lappend owners [lindex $value 0 end] $name
    }
    lmap bit [lsearch -all [lrepeat 64 x] x] {dict get $owners gate$bit}
} -result [names xflop 64]

test controller-preset "every flop's SET_B is on rst_n and its clock on its row's buffer" -body {
    set wrong {}
    dict for {name value} $flops {
        regexp {(\d+)$} $name -> bit
        lassign [lindex $value 0] clock data preset
        if {$preset ne "rst_n" || $clock ne "clock[expr {$bit / 16}]" || $data ne "d$bit"} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test controller-neighbours "each mux takes the lower neighbour on up and the upper on down, with the constants at the ends" -body {
    set wrong {}
    dict for {name value} $muxes {
        regexp {(\d+)$} $name -> bit
        lassign [lindex $value 0] upper lower select
        set want_lower [expr {$bit == 0 ? "tie_low" : "gate[expr {$bit - 1}]"}]
        set want_upper [expr {$bit == 63 ? "tie_high" : "gate[expr {$bit + 1}]"}]
        if {$lower ne $want_lower || $upper ne $want_upper || $select ne "direction[expr {$bit / 16}]" || [lindex $value 0 end] ne "d$bit"} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test controller-constants "one conb_1 gives both constants" -body {
    dict values [of_cell $controller sky130_fd_sc_hd__conb_1]
} -result {{{vss vss vccd vccd tie_high tie_low} sky130_fd_sc_hd__conb_1}}

test controller-latch "the direction latch is set by outp and reset by outn, and ready is their OR" -body {
    list [dict get $controller xlatch_up] [dict get $controller xlatch_down] [dict get $controller xready]
} -result {{{outn direction_b vss vss vccd vccd direction} sky130_fd_sc_hd__nor2_1} {{outp direction vss vss vccd vccd direction_b} sky130_fd_sc_hd__nor2_1} {{outp outn vss vss vccd vccd ready} sky130_fd_sc_hd__or2_1}}

test controller-opposite-polarity "a flop that stores the opposite sense swaps both constants and drives the gates from its other output" -body {
    set opposite [dict replace $kit stdcells [dict replace [dict get $kit stdcells] stored_off 0 \
        flop {cell dfrbp_1 clock CLK data D preset RESET_B stored Q gate Q_N}]]
    set cell [::hakdropsizer::controller::cell $spec $opposite]
    set slices [dict create]
    foreach instance [dict get $cell instances] {
        dict set slices [dict get $instance name] [dict get $instance pins]
    }
    list [dict get $cell below] [dict get $cell above] [dict get $slices xflop5] \
        [dict get $slices xmux0 A1] [dict get $slices xmux63 A0] [dict get $slices xmux5 A1] [dict get $slices xmux5 A0]
} -result {tie_high tie_low {CLK clock0 D d5 RESET_B rst_n Q bit5 Q_N gate5} tie_high tie_low bit4 bit6}

test controller-polarity-garbled "a stored_off that is neither 0 nor 1 fails" -body {
    set garbled [dict replace $kit stdcells [dict replace [dict get $kit stdcells] stored_off high]]
    ::testing::message {::hakdropsizer::controller::cell $spec $garbled}
} -result {the kit table's stored_off is 'high', not 0 or 1}

# Top cell
test top-ports "dldo has the ports of the plan in order" -body {
    regexp -line -inline {^\.subckt dldo .*$} [slurp [file join $build dldo.spice]]
} -result {{.subckt dldo vin vccd vss vref vout clk rst_n}}

test top-switches "64 unit switches at the sized W and L, each gate on its own register output, source and n-well on vin" -body {
    set unit [::hakdropsizer::views::sizing $spec switch]
    set text [string map {"\n+" " "} [slurp [file join $build dldo.spice]]]
    set wrong {}
    set count 0
    foreach line [regexp -all -inline -line {^XS\d+ .*$} $text] {
        incr count
        regexp {^XS(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) .*\mL=(\S+) W=(\S+)} $line -> bit d g s b model l w
        if {$d ne "vout" || $g ne "gate$bit" || $s ne "vin" || $b ne "vin" || $model ne [dict get $kit pfet]
                || $w != [dict get $unit w] || $l != [dict get $unit l] || ![regexp {\mm=1\M} $line]} {
            lappend wrong XS$bit
        }
    }
    list $count $wrong
} -result {64 {}}

test top-comparator "the comparator compares VREF on inp with VOUT on inn" -body {
    dict get $top xcomparator
} -result {{clk vref vout outp outn vccd vss} dldo_comparator}

# Output capacitor
test capacitor-hand "the count and side for 100 pF, against a hand calculation from carea 2.00 fF/um2 and cperi 0.19 fF/um" -body {
    set size [::hakdropsizer::capacitor::size $kit 100e-12]
    # 30 um: 2.00 * 900 + 0.19 * 120 = 1822.8 fF, so 100000 / 1822.8 = 54.86 -> 55 units;
    # 55 (2 s^2 + 0.76 s) >= 100000 fF gives s = 29.962 -> 29.97 um on the 0.01 um grid
    set hand [expr {55 * (2.00 * 29.97 * 29.97 + 0.19 * 4 * 29.97) * 1e-15}]
    list [dict get $size count] [dict get $size side] [expr {abs([dict get $size total_farad] - $hand) < 1e-18}] \
        [expr {[dict get $size total_farad] >= 100e-12}] [expr {55 * (2.00 * 29.96 * 29.96 + 0.19 * 4 * 29.96) < 100000}]
} -result {55 29.970 1 1 1}

test capacitor-netlist "the capacitor's subcircuit holds that many MIM units, each top plate on vout and bottom plate on vss, and the top cell places it between vout and vss" -body {
    set size [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set units [of_cell [instances [file join $build dldo.spice] dldo_capacitor] [dict get $kit mim model]]
    list [expr {[dict size $units] == [dict get $size count]}] [lsort -unique [lmap {name value} $units {lindex $value 0}]] \
        [dict get [of_cell $top dldo_capacitor] xcapacitor]
} -result {1 {{vout vss}} {{vout vss} dldo_capacitor}}

test capacitor-one-more "a target just above 55 units' worth takes 56" -body {
    dict get [::hakdropsizer::capacitor::size $kit [expr {55 * 1822.8e-15 * 1.0001}]] count
} -result 56

test capacitor-garbled "a device generator whose MIM defaults lack cperi fails" -body {
    set garbled [dict replace $kit mim [dict replace [dict get $kit mim] generator [file join $cases mim_defaults_garbled.tcl]]]
    ::testing::message {::hakdropsizer::capacitor::size $garbled 100e-12}
} -match glob -result {the defaults of sky130::sky130_fd_pr__cap_mim_m3_1_defaults in * give no positive cperi}

test capacitor-missing "a missing device generator fails" -body {
    set missing [dict replace $kit mim [dict replace [dict get $kit mim] generator [file join $cases no_such_generator.tcl]]]
    ::testing::message {::hakdropsizer::capacitor::size $missing 100e-12}
} -match glob -result {the kit's device generator * can't be read}

# Storage nodes of the start state
test state-nodes "the storage nodes of dfstp_1 behind Q, with their levels" -body {
    ::hakdropsizer::stdcells::state_nodes $kit dfstp_1 Q 1
} -result {Q 1 a_1602_47# 0 a_1032_413# 1 a_1182_261# 0}

test state-nodes-undriven "a pin that no static inverter drives fails" -body {
    ::testing::message {::hakdropsizer::stdcells::state_nodes $kit conb_1 HI 1}
} -result {no static inverter drives HI of conb_1, so its storage node is unknown}

test state-nodes-no-cell "a cell that the kit lacks fails" -body {
    ::testing::message {::hakdropsizer::stdcells::state_nodes $kit nokit_1 Q 1}
} -match glob -result {the kit's cell netlist * has no subcircuit sky130_fd_sc_hd__nokit_1}

test initial-conditions "the start state sets VOUT, the code's gates and every flop's storage nodes" -body {
    set text [::hakdropsizer::regulation::initial_conditions $spec $kit {3 1.49}]
    list [regexp {v\(vout\)=1.49\M} $text] [regexp {v\(x1.gate2\)=0\M} $text] [regexp {v\(x1.gate3\)=1.8\M} $text] \
        [regexp {v\(x1.xcontroller.xflop2.a_1032_413#\)=0\M} $text] [regexp {v\(x1.xcontroller.xflop3.a_1032_413#\)=1.8\M} $text] \
        [regexp -all {v\(x1.gate\d+\)} $text] [regexp {v\(x1.xcontroller.direction\)=1.8} $text]
} -result {1 1 1 1 1 64 1}

test views-written-by "each committed view of the regulator says which command wrote it" -body {
    set views [file join $::testing::root [dict get $kit name]]
    lmap name {dldo.sch dldo.sym dldo_controller.sch dldo_controller.sym regulation.sch} {
        regexp {Written by hakdropsizer views} [slurp [file join $views $name]]
    }
} -result {1 1 1 1 1}
