# Drawing helpers that the cell generators share: the kit cells' abstract
# views and a batch run of Magic
namespace eval ::hakdropsizer::layout_cells {}

# Size, pins and obstructions of the named macros of a LEF file: a dict by
# macro of width, height, pins {PIN {LAYER {rect ...}}} and obstructions
# {LAYER {rect ...}}, each rect {x1 y1 x2 y2} in um
proc ::hakdropsizer::layout_cells::lef_macros {path names} {
    if {![file readable $path]} {
        error "the kit's cell abstracts $path can't be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    set inside ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set key [lindex $words 0]
        if {$macro eq ""} {
            if {$key eq "MACRO" && [lindex $words 1] in $names} {
                set macro [lindex $words 1]
                dict set macros $macro [dict create width {} height {} pins {} obstructions {}]
            }
            continue
        }
        switch -- $key {
            SIZE {
                if {![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
                    error "the size of $macro in $path can't be read: $line"
                }
                dict set macros $macro width [lindex $words 1]
                dict set macros $macro height [lindex $words 3]
            }
            PIN {
                set pin [lindex $words 1]
                set inside pin
                dict set macros $macro pins $pin {}
            }
            OBS {
                set inside obstructions
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set rect [lrange $words 1 4]
                foreach value $rect {
                    if {![string is double -strict $value]} {
                        error "a rectangle of $macro in $path can't be read: $line"
                    }
                }
                if {$inside eq "pin"} {
                    dict set macros $macro pins $pin $layer [concat [expr {[dict exists $macros $macro pins $pin $layer] ? [dict get $macros $macro pins $pin $layer] : {}}] [list $rect]]
                } elseif {$inside eq "obstructions"} {
                    set old [expr {[dict exists $macros $macro obstructions $layer] ? [dict get $macros $macro obstructions $layer] : {}}]
                    dict set macros $macro obstructions $layer [concat $old [list $rect]]
                }
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                    set inside ""
                } elseif {$inside eq "pin" && [lindex $words 1] eq $pin} {
                    set inside ""
                } elseif {$inside eq "obstructions" && [llength $words] == 1} {
                    set inside ""
                }
            }
        }
    }
    foreach name $names {
        if {![dict exists $macros $name]} {
            error "the kit's cell abstracts $path have no macro $name"
        }
        if {[dict get $macros $name width] eq ""} {
            error "the macro $name in $path has no size"
        }
    }
    return $macros
}

# Magic lines that label a cell's ports in its port order and then its
# inner nets by name. ports is the cell's {port direction ...}; placed maps
# a port to {layer x1 y1 x2 y2} in um; use is a command prefix that gives a
# port's use from its name and direction; um turns um into Magic's units;
# names holds {net layer x1 y1 x2 y2} labels that make no port. A port
# with no label is an error that names the cell.
proc ::hakdropsizer::layout_cells::label_lines {cell ports placed use um names} {
    set lines {}
    set index 0
    foreach {port direction} $ports {
        if {![dict exists $placed $port]} {
            error "the port $port of $cell has no label in its layout"
        }
        incr index
        lassign [dict get $placed $port] layer x1 y1 x2 y2
        set class [dict get {in input out output inout inout} $direction]
        lappend lines "box values [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]" "label $port c $layer" \
            "port make $index" "port class $class" "port use [{*}$use $port $direction]"
    }
    foreach label $names {
        lassign $label net layer x1 y1 x2 y2
        lappend lines "box values [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]" "label $net c $layer"
    }
    return $lines
}

# The last lines of a cell's Magic script: save the cell, write its GDS
# and any further views, and close the catch that the script opens, so
# that an error exits 1
proc ::hakdropsizer::layout_cells::script_end {name {views {}}} {
    list "select top cell" "save $name" "gds write $name" {*}$views "\} message\]\} \{" \
        "    puts stderr \"hakdropsizer layout error: \$message\"" "    exit 1" "\}" "quit -noprompt"
}

# Run a Magic script in batch in outdir and check that it wrote CELL.gds
proc ::hakdropsizer::layout_cells::run_magic {kit script_path outdir name} {
    set gds [file join $outdir $name.gds]
    file delete -force $gds
    set failed [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile [dict get $kit magicrc] \
            [file normalize $script_path] < /dev/null 2>@1
    } output]
    set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
    if {$failed || [string match "*hakdropsizer layout error*" $output]} {
        error "Magic failed on the layout of $name in $outdir:\n$tail"
    }
    if {![file exists $gds]} {
        error "Magic wrote no $name.gds in $outdir:\n$tail"
    }
    return $output
}

# The layers that a GDS file draws on, as a sorted list of LAYER/DATATYPE
# (text elements by their text type); a file that ends early or holds a
# record shorter than its header fails
proc ::hakdropsizer::layout_cells::gds_layers {path} {
    if {![file readable $path]} {
        error "the GDS file $path can't be read"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set layer {}
    set type {}
    set found [dict create]
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || [binary scan $data @${offset}Sucu length record] != 2} {
            error "the GDS file $path ends inside a record header at byte $offset"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "the GDS file $path has a record of $length bytes at byte $offset"
        }
        switch -- $record {
            13 - 14 - 22 {
                binary scan $data @[expr {$offset + 4}]Su value
                if {$record == 13} {
                    set layer $value
                } else {
                    set type $value
                }
            }
            17 {
                if {$layer ne "" && $type ne ""} {
                    dict set found $layer/$type 1
                }
                set layer {}
                set type {}
            }
            4 {
                set ended 1
                break
            }
        }
        incr offset $length
    }
    if {!$ended} {
        error "the GDS file $path has no end of library record"
    }
    lsort -dictionary [dict keys $found]
}

# The layers of a GDS file that the kit table's upper metal list names,
# which no cell under the capacitor may draw
proc ::hakdropsizer::layout_cells::upper_metal {kit path} {
    set upper [dict get $kit upper_metal]
    set drawn {}
    foreach entry [gds_layers $path] {
        lassign [split $entry /] layer type
        foreach pattern $upper {
            lassign [split $pattern /] want_layer want_type
            if {$layer == $want_layer && ($want_type eq "*" || $type == $want_type)} {
                lappend drawn $entry
                break
            }
        }
    }
    return $drawn
}
