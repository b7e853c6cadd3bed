# The xschem views and their netlists
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set views [file join $::testing::root [dict get $kit name]]
set sizing [::hakdropsizer::target::read_dict [file join $build sizing.tcl] sizing]
set cell [::hakdropsizer::circuit::comparator $kit [dict get $sizing comparator]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name -> {nets model w l} of the X lines of a SPICE text
proc devices {text} {
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        if {[dict exists $parameters w]} {
            dict set found [lindex $words 0] [list [lrange $words 1 4] [lindex $words 5] \
                [expr {double([dict get $parameters w])}] [expr {double([dict get $parameters l])}]]
        }
    }
    return $found
}

test views-netlist "the xschem netlist of the cell has exactly the tool's devices, nets and sizes" -body {
    set netlisted [devices [slurp [file join $build dldo_comparator.spice]]]
    set reference [devices [::hakdropsizer::circuit::spice $cell]]
    list [dict size $netlisted] [expr {$netlisted eq $reference}]
} -result {21 1}

test views-subckt "the cell netlist is a subcircuit with the ports in order" -body {
    regexp -line -inline {^\.subckt .*$} [slurp [file join $build dldo_comparator.spice]]
} -result {{.subckt dldo_comparator clk inp inn outp outn vccd vss}}

test views-written-by "each committed view says which command wrote it" -body {
    lmap name {dldo_comparator.sch dldo_comparator.sym comparator_offset.sch comparator_noise.sch comparator_noise_static.sch} {
        regexp {Written by hakdropsizer views} [slurp [file join $views $name]]
    }
} -result {1 1 1 1 1}

test views-benches "the bench decks have a title, no models of their own, the cell and the corner's vdd" -body {
    lmap name {comparator_offset comparator_noise comparator_noise_static} {
        set text [slurp [file join $build $name.spice]]
        list [regexp {^\*} $text] [regexp -nocase -line {^\.(lib|include)} $text] \
            [regexp -line {^x1 clk inp cm outp outn vccd vss dldo_comparator$} $text] [regexp -line {^VDD vccd 0 \{vdd\}$} $text]
    }
} -result {{1 0 1 1} {1 0 1 1} {1 0 1 1}}

test views-noise-source "the noise source is trrandom, which repeats under a fixed seed" -body {
    set text [slurp [file join $build comparator_noise.spice]]
    list [regexp {trrandom\(2 } $text] [regexp -nocase {trnoise} $text]
} -result {1 0}

test views-empty-home "xschem netlists with an empty HOME, in two runs started together" -body {
    set folder [::testing::scratch views-home]
    set saved $::env(HOME)
    set ::env(HOME) [file join $folder home]
    file mkdir $::env(HOME)
    set channels {}
    foreach k {1 2} {
        set script "set auto_path \[linsert \$auto_path 0 [list [file join $::testing::root lib]]\]; package require hakdropsizer"
        append script "; ::hakdropsizer::xschem::netlist [list [file join $views comparator_offset.sch]] [list [file join $folder out$k.spice]]"
        set path [::testing::write [file join $folder run$k.tcl] $script]
        lappend channels [open |[list tclsh $path 2>@1] r]
    }
    set status [lmap channel $channels {catch {read $channel; close $channel}}]
    set ::env(HOME) $saved
    list $status [file exists [file join $folder out1.spice]] [file exists [file join $folder out2.spice]]
} -result {{0 0} 1 1}

test views-missing-sizing "views without a sizing stop with a message" -body {
    set other [dict replace $spec name no_sizing_here]
    set message [::testing::message {::hakdropsizer::views::sizing $other}]
    file delete -force [file join $::testing::root build no_sizing_here]
    set message
} -match glob -result "there is no sizing at */sizing.tcl: run hakdropsizer size first"
