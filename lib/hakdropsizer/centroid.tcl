# Centroid check of the comparator's input quad, on a flat Magic extraction.
# The quad is found from the extracted positions alone: the four input units
# in one row, adjacent at one pitch, in the drawn order A B B A, with a dummy
# one pitch beyond each end; and the centroids of the two devices agree.
namespace eval ::hakdropsizer::centroid {
    variable pattern {A B B A}
}

# Devices of a .ext file: {model x y gate w l} with x y the device's anchor
proc ::hakdropsizer::centroid::devices {text} {
    set found {}
    set scale {}
    foreach line [split $text \n] {
        if {[regexp {^scale\s} $line]} {
            set scale $line
        }
        if {![regexp {^device\s} $line]} {
            continue
        }
        if {[catch {set words [list {*}$line]}] || [llength $words] < 10} {
            error "garbled device line: $line"
        }
        lassign $words - class model x y
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "device line without a position: $line"
        }
        set w {}
        set l {}
        set rest [lrange $words 7 end]
        while {[llength $rest] && [regexp {^(\w+)=(.*)$} [lindex $rest 0] -> key value]} {
            set $key $value
            set rest [lrange $rest 1 end]
        }
        # substrate, then net, length and attributes of each terminal; the gate is first
        if {[llength $rest] < 4 || ![string is integer -strict $w] || ![string is integer -strict $l]} {
            error "device line without its size or terminals: $line"
        }
        lappend found [dict create model $model x $x y $y gate [lindex $rest 1] w $w l $l]
    }
    if {$scale eq ""} {
        error "no scale line: this is not a Magic extraction"
    }
    return $found
}

# Check the quad of the nets first and second (the gate nets of devices A
# and B) with dummies on the net dummy; returns a dict with passed and why
proc ::hakdropsizer::centroid::check {devices first second {dummy vss}} {
    variable pattern
    set units [lmap device $devices {expr {[dict get $device gate] in [list $first $second] ? $device : [continue]}}]
    set names [lmap device $units {expr {[dict get $device gate] eq $first ? "A" : "B"}}]
    if {[llength [lsearch -all $names A]] != 2 || [llength [lsearch -all $names B]] != 2} {
        return [dict create passed 0 why "expected two units on each of $first and $second, found [llength [lsearch -all $names A]] and [llength [lsearch -all $names B]]"]
    }
    set units [lsort -integer -command [list apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}] $units]
    set row [dict get [lindex $units 0] y]
    set size [list [dict get [lindex $units 0] w] [dict get [lindex $units 0] l]]
    foreach unit $units {
        if {[dict get $unit y] != $row} {
            return [dict create passed 0 why "the input units are not in one row (y [join [lmap u $units {dict get $u y}] {, }])"]
        }
        if {[list [dict get $unit w] [dict get $unit l]] ne $size} {
            return [dict create passed 0 why "the input units differ in size"]
        }
    }
    set xs [lmap unit $units {dict get $unit x}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a != $pitch || $pitch <= 0} {
            return [dict create passed 0 why "the input units are not adjacent at one pitch (x [join $xs {, }])"]
        }
    }
    set order [lmap unit $units {expr {[dict get $unit gate] eq $first ? "A" : "B"}}]
    set mirrored [string map {A B B A} $pattern]
    if {$order ne $pattern && $order ne $mirrored} {
        return [dict create passed 0 why "the input units run [join $order {}], not [join $pattern {}] as drawn"]
    }
    foreach end [list [expr {[lindex $xs 0] - $pitch}] [expr {[lindex $xs end] + $pitch}]] {
        set match [lmap device $devices {
            expr {[dict get $device gate] eq $dummy && [dict get $device x] == $end && [dict get $device y] == $row
                  && [list [dict get $device w] [dict get $device l]] eq $size ? $device : [continue]}}]
        if {![llength $match]} {
            return [dict create passed 0 why "no dummy on $dummy one pitch beyond the quad at x $end"]
        }
    }
    set centre {}
    foreach net [list $first $second] {
        set sum 0
        foreach unit $units {
            if {[dict get $unit gate] eq $net} {
                incr sum [dict get $unit x]
            }
        }
        lappend centre [expr {$sum / 2.0}]
    }
    if {abs([lindex $centre 0] - [lindex $centre 1]) > 1} {
        return [dict create passed 0 why "the centroids of $first and $second differ by [expr {abs([lindex $centre 0] - [lindex $centre 1])}] grid steps"]
    }
    dict create passed 1 why "quad [join $order {}] at pitch $pitch with dummies at both ends, centroids equal" pitch $pitch
}

proc ::hakdropsizer::centroid::check_file {path {first inp} {second inn} {dummy vss}} {
    if {![file readable $path]} {
        error "extraction $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [check [devices $text] $first $second $dummy]
    dict set result file $path
    return $result
}

proc ::hakdropsizer::centroid::report {result} {
    if {![dict get $result passed]} {
        error "centroid check FAILED on [dict get $result file]: [dict get $result why]"
    }
    return "centroid check passed on [dict get $result file]: [dict get $result why]"
}
