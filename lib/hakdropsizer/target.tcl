# Kit tables and targets
namespace eval ::hakdropsizer::target {
    # Corners of the specification: {name section temperature}
    variable corners {{tt tt 27} {ss_cold ss -40} {ss_hot ss 125} {ff_cold ff -40} {ff_hot ff 125}}
    # key {kind bound}: a spec's numbers, with the least value each may take
    variable schema {
        name      {word {}}
        kit       {word {}}
        vin       {number 0}
        vref      {number 0}
        fclk      {number 0}
        cout      {number 0}
        iload_max {number 0}
    }
    variable comparator_schema {
        pair_sigma_mv   {number 0}
        vout_error_mv   {number 0}
        mean_error_allowance_mv {number 0}
        noise_target_mv {number 0}
        offset_limit_mv {number 0}
        noise_limit_mv  {number 0}
        matching_pairs  {integer 2}
        matching_seed   {integer 1}
        decision_ns     {number 0}
        input_l         {number 0}
    }
    variable switch_schema {
        units             {integer 2}
        margin            {number 0}
        vout_min          {number 0}
        wire_ohm          {nonnegative 0}
        lengths           {numbers 0}
        width_step        {number 0}
        width_max         {number 0}
        widths_per_length {integer 1}
        sweep_step        {number 0}
    }
    variable loop_schema {
        update_delay_ns {number 0}
        entry_periods   {integer 0}
        settle_periods  {integer 0}
        window_periods  {integer 2}
        noise_seed      {integer 1}
        load_rolloff    {number 0}
        ripple_load     {number 0}
        light_load      {number 0}
        load_step       {number 0}
        cout_esr        {nonnegative 0}
    }
    variable controller_schema {
        delay_stages {integer 1}
    }
}

proc ::hakdropsizer::target::default_spec {} {
    file join $::hakdropsizer::root specs dldo_sky130.tcl
}

# The dict that a Tcl file returns, read in a safe interpreter
proc ::hakdropsizer::target::read_dict {path what} {
    if {![file readable $path]} {
        error "$what $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set safe [interp create -safe]
    try {
        set value [interp eval $safe $text]
    } on error message {
        error "$what $path is garbled: $message"
    } finally {
        interp delete $safe
    }
    if {[catch {dict size $value}] || [dict size $value] == 0} {
        error "$what $path does not return a dict"
    }
    return $value
}

proc ::hakdropsizer::target::check_keys {path table schema prefix} {
    dict for {key rule} $schema {
        lassign $rule kind bound
        if {![dict exists $table $key]} {
            error "spec $path has no key $prefix$key"
        }
        set value [dict get $table $key]
        switch $kind {
            word {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "spec $path: key $prefix$key is '$value', not a name"
                }
            }
            number {
                if {![string is double -strict $value] || $value <= $bound} {
                    error "spec $path: key $prefix$key is '$value', not a number above $bound"
                }
            }
            nonnegative {
                if {![string is double -strict $value] || $value < $bound} {
                    error "spec $path: key $prefix$key is '$value', not a number of at least $bound"
                }
            }
            integer {
                if {![string is entier -strict $value] || $value < $bound} {
                    error "spec $path: key $prefix$key is '$value', not a whole number of at least $bound"
                }
            }
            numbers {
                if {[catch {llength $value} count] || $count == 0} {
                    error "spec $path: key $prefix$key is '$value', not a list of numbers"
                }
                foreach item $value {
                    if {![string is double -strict $item] || $item <= $bound} {
                        error "spec $path: key $prefix$key holds '$item', not a number above $bound"
                    }
                }
            }
        }
    }
}

proc ::hakdropsizer::target::load_spec {path} {
    variable schema
    variable comparator_schema
    variable switch_schema
    variable loop_schema
    variable controller_schema
    set spec [read_dict $path spec]
    check_keys $path $spec $schema ""
    foreach {part rules} [list comparator $comparator_schema switch $switch_schema loop $loop_schema controller $controller_schema] {
        if {![dict exists $spec $part]} {
            error "spec $path has no key $part"
        }
        if {[catch {dict size [dict get $spec $part]}]} {
            error "spec $path: key $part is not a dict"
        }
        check_keys $path [dict get $spec $part] $rules $part.
    }
    dict set spec path $path
    return $spec
}

# The kit table, with $PDK_ROOT put in; a kit that has no table or is not
# installed under PDK_ROOT stops the tool
proc ::hakdropsizer::target::load_kit {name} {
    set folder [file join $::hakdropsizer::root kits]
    set path [file join $folder $name.tcl]
    if {![file exists $path]} {
        set known [lmap file [lsort [glob -nocomplain -directory $folder *.tcl]] {file rootname [file tail $file]}]
        error "kit '$name' is not known: there is no kits/$name.tcl (known kits: [join $known {, }])"
    }
    set kit [read_dict $path "kit table"]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit '$name' is not installed: PDK_ROOT is not set"
    }
    dict for {key value} $kit {
        dict set kit $key [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $value]
    }
    set pdk [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $pdk] || ![file exists [dict get $kit models]]} {
        error "kit '$name' is not installed: $pdk or its models [dict get $kit models] are missing"
    }
    return $kit
}

# The spec and its kit, from a path or the embedded default
proc ::hakdropsizer::target::load {args} {
    set path [expr {[llength $args] ? [lindex $args 0] : [default_spec]}]
    set spec [load_spec $path]
    list $spec [load_kit [dict get $spec kit]]
}

# The tool's corner for a corner that signoff names: the same name where
# the tool knows it, or else the tool's corner of the same process and
# temperature, which signoff gives in SIGNOFF_PROCESS and SIGNOFF_TEMP. A
# crossing corner (ss -40 C with low passives, or a supply 5% low) thus
# starts from its neighbour's prediction and map, while its own models,
# temperature and supply come with signoff's header.
proc ::hakdropsizer::target::tool_corner {corner} {
    variable corners
    if {[lsearch -index 0 $corners $corner] >= 0} {
        return $corner
    }
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "no corner '$corner' in the tool's corner list, and no $name to place it by"
        }
    }
    set process $::env(SIGNOFF_PROCESS)
    set temperature $::env(SIGNOFF_TEMP)
    if {![string is double -strict $temperature]} {
        error "SIGNOFF_TEMP is '$temperature', not a temperature"
    }
    foreach triple $corners {
        lassign $triple name section degrees
        if {$section eq $process && $degrees == $temperature} {
            return $name
        }
    }
    error "no corner of the tool's list is $process at $temperature C, as corner '$corner' is"
}

proc ::hakdropsizer::target::build_dir {spec} {
    set folder [file join $::hakdropsizer::root build [dict get $spec name]]
    file mkdir $folder
    return $folder
}

# The lines of one section of the kit's model library, with its includes
# made absolute. ngspice spends about 6 s of CPU reading a section through
# .lib, and 0.2 s reading the same files included one by one.
proc ::hakdropsizer::target::model_lines {kit section} {
    variable sections
    set models [dict get $kit models]
    if {[info exists sections($models,$section)]} {
        return $sections($models,$section)
    }
    if {![file readable $models]} {
        error "the kit's model library $models can't be read"
    }
    set channel [open $models]
    set text [read $channel]
    close $channel
    set pattern "^\\.lib\[ \t\]+[string map {. \\.} $section]\[ \t\]*$\n(.*?)^\\.endl\[ \t\]+[string map {. \\.} $section]\[ \t\]*$"
    if {![regexp -lineanchor -- $pattern $text -> body]} {
        error "the kit's model library $models has no section $section"
    }
    set folder [file dirname $models]
    set lines {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            lappend lines ".include [file join $folder $path]"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } else {
            error "section $section of $models holds '$line', which is neither .param nor .include"
        }
    }
    set sections($models,$section) $lines
}
