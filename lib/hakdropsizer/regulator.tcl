# The regulator's top cell dldo: the comparator, the controller, the row of
# unit switches (one per register bit) and the array of MIM units of the
# output capacitor
namespace eval ::hakdropsizer::regulator {
    variable ports {vin inout vccd inout vss inout vref in vout out clk in rst_n in}
    variable columns 16
}

# The switch row: one unit between vin and vout per register bit, its gate
# on the bit's register output
proc ::hakdropsizer::regulator::switches {spec kit unit} {
    set units [dict get $spec switch units]
    set ports [dict create vin inout vout inout]
    set instances {}
    foreach bit [bits $units] {
        dict set ports gate$bit in
        lappend instances [dict create name XS$bit kind switch model [dict get $kit pfet] \
            pins [dict create d vout g gate$bit s vin b vin] w [dict get $unit w] l [dict get $unit l]]
    }
    dict create name dldo_switches ports $ports instances $instances
}

# Ports and instances of the top cell, each instance a dict of name, kind
# (comparator, controller, switches or capacitors), pins and its sizes
proc ::hakdropsizer::regulator::cell {spec kit unit capacitor} {
    variable ports
    set units [dict get $spec switch units]
    set instances [list \
        [dict create name xcomparator kind comparator \
            pins {clk clk inp vref inn vout outp outp outn outn vccd vccd vss vss}] \
        [dict create name xcontroller kind controller \
            pins [dict merge {outp outp outn outn rst_n rst_n vccd vccd vss vss} \
                [concat {*}[lmap bit [bits $units] {list gate$bit gate$bit}]]]]]
    lappend instances [dict create name xswitches kind switches \
        pins [dict merge {vin vin vout vout} [concat {*}[lmap bit [bits $units] {list gate$bit gate$bit}]]]]
    lappend instances [dict create name xcapacitor kind capacitors pins {vout vout vss vss}]
    dict create name dldo ports $ports instances $instances
}

# The output capacitor: its units between vout (the top plate) and vss
proc ::hakdropsizer::regulator::capacitors {kit capacitor} {
    set instances {}
    foreach index [bits [dict get $capacitor count]] {
        lappend instances [dict create name XC$index kind capacitor model [dict get $kit mim model] \
            pins {c0 vout c1 vss} w [dict get $capacitor side] l [dict get $capacitor side]]
    }
    dict create name dldo_capacitor ports {vout inout vss inout} instances $instances
}

proc ::hakdropsizer::regulator::bits {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

# Instances placed for the schematic: comparator and controller on the
# left, the switches and the capacitor units in rows to the right
proc ::hakdropsizer::regulator::placed {kit cell symbols} {
    variable columns
    set placed {}
    set switches 0
    set units 0
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        set kind [dict get $instance kind]
        set pins [dict get $instance pins]
        switch -- $kind {
            comparator - controller - switches - capacitors {
                set x [dict get {comparator 200 controller 700 switches 1200 capacitors 1700} $kind]
                lappend placed [dict create symbol [dict get $symbols $kind] x $x y 0 \
                    attributes [dict create name $name] connections $pins]
            }
            switch {
                set x [expr {1400 + ($switches % $columns) * 160}]
                set y [expr {($switches / $columns) * 200}]
                incr switches
                lappend placed [dict create symbol [dict get $kit pfet_symbol] x $x y $y \
                    attributes [device_attributes $kit $instance] \
                    connections [dict create D [dict get $pins d] G [dict get $pins g] S [dict get $pins s] B [dict get $pins b]]]
            }
            capacitor {
                set x [expr {1400 + ($units % $columns) * 160}]
                set y [expr {1000 + ($units / $columns) * 200}]
                incr units
                lappend placed [dict create symbol [dict get $kit mim symbol] x $x y $y \
                    attributes [device_attributes $kit $instance] connections $pins]
            }
            default {
                error "instance $name has unknown kind $kind"
            }
        }
    }
    return $placed
}

# Kit device attributes; the symbols add the library prefix and spiceprefix
proc ::hakdropsizer::regulator::device_attributes {kit instance} {
    set name [dict get $instance name]
    set symbol [expr {[dict get $instance kind] eq "switch" ? [dict get $kit pfet_symbol] : [dict get $kit mim symbol]}]
    set model [regsub "^[file tail [file dirname $symbol]]__" [dict get $instance model] {}]
    set short [string range $name 1 end]
    switch -- [dict get $instance kind] {
        switch {
            dict create name $short W [dict get $instance w] L [dict get $instance l] nf 1 mult 1 \
                model $model spiceprefix X
        }
        capacitor {
            dict create name $short W [dict get $instance w] L [dict get $instance l] MF 1 \
                model $model spiceprefix X
        }
    }
}

proc ::hakdropsizer::regulator::schematic {kit cell symbols command} {
    ::hakdropsizer::xschem::cell_schematic [dict get $cell name] [dict get $cell ports] \
        [placed $kit $cell $symbols] $command
}
