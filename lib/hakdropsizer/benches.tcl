# Comparator benches. The offset bench is a plain deck that signoff runs per
# mismatch sample. The noise bench is signoff's command: it runs the static
# case for .noise, measures the integration time, finds the trip point with
# the noise off and counts decisions at two differences about it.
namespace eval ::hakdropsizer::benches {
    # Bench clock, edges and output load
    variable period 8e-9
    variable edge 50e-12
    variable load 5e-15
    # Trip search: steps, half range and the longest time step. Against a
    # 10 ps step, 50 ps moved the offset of three extracted samples by one
    # search step (7.8 uV) at most and took 35% less CPU.
    variable trip_steps 14
    variable trip_range 0.064
    variable trip_max_step 50p
    # Decision counts. With the shares near 0.16 and 0.84 a figure from N
    # cycles has a relative error of about 1.07/sqrt(N), 3.4% at 1000, while
    # the row's 1 mV limit lies four times above the largest figure.
    variable cycles 1000
    variable count_tries 3
    variable low_band 1e5
}

proc ::hakdropsizer::benches::number {value} {
    format %.6g $value
}

# Sample instant of a cycle: shortly before the clock falls
proc ::hakdropsizer::benches::sample_offset {} {
    variable period
    variable edge
    expr {$period - $edge - 100e-12}
}

# Bench parameters. Gear integration, because the trapezoidal rule rings on
# the capacitive currents at each step of the trrandom source, which sets
# no breakpoints; on the held nodes of the static case the ringing took
# nanoseconds to decay.
proc ::hakdropsizer::benches::parameters {spec kit} {
    variable period
    variable edge
    variable load
    format ".param vdd=%s vcm=%s per=%s tedge=%s cload=%s vd=0 vos=0 ts=50p nsigma=0\n.option method=gear" \
        [dict get $kit vdd] [dict get $spec vref] [number $period] [number $edge] [number $load]
}

# Instances shared by the benches: supplies, clock, input chain and loads.
# The input is cm + vd + vos + the noise source; inn sits on cm.
proc ::hakdropsizer::benches::instances {clock symbol} {
    list \
        [dict create symbol vsource.sym name VDD pins {p vccd m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VSS pins {p vss m 0} value 0] \
        [dict create symbol vsource.sym name VCLK pins {p clk m 0} value $clock] \
        [dict create symbol vsource.sym name VCM pins {p cm m 0} value {{vcm}}] \
        [dict create symbol vsource.sym name VD pins {p n1 m cm} value {dc {vd} ac 1}] \
        [dict create symbol vsource.sym name VOS pins {p n2 m n1} value {{vos}}] \
        [dict create symbol vsource.sym name VNOISE pins {p inp m n2} value {dc 0 trrandom(2 {ts} {0.4871*ts} {nsigma} 0)}] \
        [dict create symbol $symbol name x1 pins {clk clk inp inp inn cm outp outp outn outn vccd vccd vss vss}] \
        [dict create symbol capa.sym name C1 pins {p outp m 0} value {{cload}}] \
        [dict create symbol capa.sym name C2 pins {p outn m 0} value {{cload}}]
}

proc ::hakdropsizer::benches::clock_wave {} {
    return {pulse(0 {vdd} {per/2} {tedge} {tedge} {per/2-2*tedge} {per})}
}

# Control lines of the trip search: bisection of vd with alter, no reset, so
# the circuit and its mismatch draw stay the same through the search
proc ::hakdropsizer::benches::trip_control {name} {
    variable period
    variable trip_steps
    variable trip_range
    variable trip_max_step
    set sample [number [expr {$period + [sample_offset]}]]
    set stop [number [expr {2 * $period}]]
    list \
        "set lo = -$trip_range" "set hi = $trip_range" \
        "alter vd dc = -$trip_range" "tran 10p $stop 0 $trip_max_step" \
        "meas tran low_outp find v(outp) at=$sample" "meas tran low_outn find v(outn) at=$sample" \
        "let low_side = low_outp - low_outn" "set low_sign = \$&low_side" "destroy all" \
        "alter vd dc = $trip_range" "tran 10p $stop 0 $trip_max_step" \
        "meas tran high_outp find v(outp) at=$sample" "meas tran high_outn find v(outn) at=$sample" \
        "let high_side = high_outp - high_outn" "set high_sign = \$&high_side" "destroy all" \
        "repeat $trip_steps" \
        "  let mid = (\$lo + \$hi) / 2" \
        "  set midv = \$&mid" \
        "  alter vd dc = \$midv" \
        "  tran 10p $stop 0 $trip_max_step" \
        "  meas tran step_outp find v(outp) at=$sample" \
        "  meas tran step_outn find v(outn) at=$sample" \
        "  if step_outp gt step_outn" \
        "    set hi = \$midv" \
        "  else" \
        "    set lo = \$midv" \
        "  end" \
        "  destroy all" \
        "end" \
        "let bracket = (\$low_sign lt 0) * (\$high_sign gt 0)" \
        "if bracket gt 0.5" \
        "  let $name = 1000 * (\$lo + \$hi) / 2" \
        "  print $name" \
        "else" \
        "  echo trip point outside +-[expr {$trip_range * 1000}] mV: no $name" \
        "end"
}

# The three testbenches, as {name body} for the schematic writer
proc ::hakdropsizer::benches::testbenches {spec kit symbol} {
    set clock [clock_wave]
    set offset [dict create instances [instances $clock $symbol] code [join [list \
        [parameters $spec $kit] .control {*}[trip_control offset_mv] .endc] \n]]
    set noise [dict create instances [instances $clock $symbol] code [parameters $spec $kit]]
    set static_instances [lreplace [instances {{vdd}} $symbol] 2 2 \
        [dict create symbol vsource.sym name VCLK pins {p clk m 0} value {{vdd}}]]
    set static [dict create instances $static_instances code [join [list \
        [parameters $spec $kit] \
        "* the four precharged nodes held at vccd; nd carries their differential current" \
        "VH1 x1.intp 0 {vdd}" "VH2 x1.intn 0 {vdd}" "VH3 x1.latp 0 {vdd}" "VH4 x1.latn 0 {vdd}" \
        "HP nd m VH1 1" "HN m 0 VH2 -1"] \n]]
    list comparator_offset $offset comparator_noise $noise comparator_noise_static $static
}

# A netlisted bench without its title, .end and any copy of the cell
proc ::hakdropsizer::benches::body {path} {
    if {![file readable $path]} {
        error "bench netlist $path is missing; run hakdropsizer views"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {(?ni)^\.subckt dldo_comparator .*?^\.ends\s*$} $text {} text
    set kept {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    join $kept \n
}

# A deck of a bench body at a corner: the cell netlist, the body, the header
# (models, .temp, the corner's vdd), parameters and control. The header
# comes after the body, whose own .param defaults the last .param overrides.
proc ::hakdropsizer::benches::deck {title header netlist body parameters control} {
    set lines [list "* $title" ".include \"$netlist\"" $body ".include \"$header\"" \
        {*}[lmap {name value} $parameters {format ".param %s=%s" $name $value}]]
    if {[llength $control]} {
        lappend lines .control {*}$control .endc
    }
    join [list {*}$lines .end] \n
}

# Header for our own runs, as signoff writes it for its own
proc ::hakdropsizer::benches::header {kit section temp vdd seed} {
    join [list {*}[::hakdropsizer::target::model_lines $kit $section] ".option seed=$seed" ".temp $temp" ".param vdd=$vdd"] \n
}

# Noise figures of several cases at once, stage by stage, each stage's runs
# in one pool. A case is a dict: prefix, header, netlist, bodies (the noise
# and static bench bodies), and the options cycles, step_scale (of the source
# step against half the integration time), noise_scale (of the source
# sigma), vos (series offset, V), vdd and gm (the model name of the input
# units, to print a unit's gm and bias for the hand check)
proc ::hakdropsizer::benches::noise_figures {cases} {
    variable cycles
    variable period
    variable count_tries
    set defaults [dict create cycles $cycles step_scale 1.0 noise_scale 1.0 vos 0 vdd 1.8 gm {}]
    set cases [lmap case $cases {dict merge $defaults $case}]

    # trip point with the noise off
    set jobs [lmap case $cases {
        dict with case {}
        list $prefix-trip [deck "trip point" $header $netlist [dict get $bodies comparator_noise] \
            [list vos $vos] [trip_control trip_mv]] trip_mv
    }]
    set index 0
    foreach outcome [::hakdropsizer::ngspice::pool $jobs] {
        set case [lindex $cases $index]
        dict set case trip [expr {[dict get $outcome figures trip_mv] * 1e-3}]
        lset cases $index $case
        incr index
    }

    # integration time at the trip point with the noise off, so that the
    # comparator's own offset does not shorten it
    set jobs [lmap case $cases {
        dict with case {}
        set control [list "tran 2p [number [expr {3 * $period}]] 0 5p" \
            "meas tran tclk when v(clk)=[number [expr {$vdd / 2}]] rise=2" \
            "meas tran tlatch when v(x1.latp)=[number [expr {0.9 * $vdd}]] fall=2" \
            "let integration = tlatch - tclk" "print integration"]
        list $prefix-integration [deck "integration time" $header $netlist [dict get $bodies comparator_noise] \
            [list vos $vos vd [format %.9g $trip]] $control] integration
    }]
    set index 0
    foreach outcome [::hakdropsizer::ngspice::pool $jobs] {
        set integration [dict get $outcome figures integration]
        set case [lindex $cases $index]
        set step [expr {floor($integration / 2.0 * [dict get $case step_scale] * 1e12) * 1e-12}]
        if {$integration <= 0 || $step < 1e-12} {
            error "integration time $integration s of [dict get $case prefix] leaves no source step"
        }
        lset cases $index [dict replace $case integration $integration step $step]
        incr index
    }

    # static case: input noise power up to 1/(2 step), and the density at 1 GHz
    set jobs [lmap case $cases {
        dict with case {}
        set control [list op \
            "noise v(nd) vd dec 20 [number $::hakdropsizer::benches::low_band] [number [expr {0.5 / $step}]]" \
            "let band_rms = noise2.inoise_total" "print band_rms" \
            "noise v(nd) vd lin 2 1e9 1.001e9" \
            "let density = noise3.inoise_spectrum\[0\]" "print density"]
        if {$gm ne ""} {
            set device @m.x1.xa1.m$gm
            lappend control "setplot op1" \
                "let unit_gm = $device\[gm\]" "let unit_vgs = $device\[vgs\]" \
                "let unit_vds = $device\[vds\]" "let unit_vbs = $device\[vbs\]" \
                "print unit_gm unit_vgs unit_vds unit_vbs"
        }
        list $prefix-static [deck "static case" $header $netlist [dict get $bodies comparator_noise_static] {} $control] \
            [expr {$gm ne "" ? {band_rms density unit_gm unit_vgs unit_vds unit_vbs} : {band_rms density}}]
    }]
    set index 0
    foreach outcome [::hakdropsizer::ngspice::pool $jobs] {
        set case [lindex $cases $index]
        set static [dict get $outcome figures]
        dict set case source_sigma [expr {[dict get $static band_rms] * [dict get $case noise_scale]}]
        dict set case static $static
        # first spread: the estimated sigma, source sigma times sqrt(step / integration)
        dict set case spread [expr {[dict get $case source_sigma] * sqrt([dict get $case step] / [dict get $case integration])}]
        dict set case settled 0
        lset cases $index $case
        incr index
    }

    # decision counts at two differences about the trip point, widened or
    # narrowed a fixed number of times until both shares lie within 0.1 to 0.9
    for {set try 1} {$try <= $count_tries} {incr try} {
        set open [lsearch -all -exact [lmap case $cases {dict get $case settled}] 0]
        if {![llength $open]} {
            break
        }
        set jobs [lmap index $open {
            set case [lindex $cases $index]
            counts_job $case $try
        }]
        foreach index $open outcome [::hakdropsizer::ngspice::pool $jobs] {
            set case [lindex $cases $index]
            set figures [dict get $outcome figures]
            foreach part {1 2} {
                if {round([dict get $figures samples$part]) != [dict get $case cycles]} {
                    error "decision counts of [dict get $case prefix] sampled [dict get $figures samples$part] cycles, not [dict get $case cycles]"
                }
            }
            set p1 [expr {[dict get $figures count1] / double([dict get $case cycles])}]
            set p2 [expr {[dict get $figures count2] / double([dict get $case cycles])}]
            set spread [dict get $case spread]
            dict set case p1 $p1
            dict set case p2 $p2
            dict set case dv1 [expr {[dict get $case trip] - $spread}]
            dict set case dv2 [expr {[dict get $case trip] + $spread}]
            dict set case tries $try
            set gap [expr {min(abs([clip_probit $p1]), abs([clip_probit $p2]))}]
            if {$p1 >= 0.1 && $p2 <= 0.9 && $gap >= 0.4} {
                dict set case settled 1
            } else {
                dict set case spread [expr {$p1 < 0.1 || $p2 > 0.9 ? $spread / 2.0 : $spread * 2.0}]
            }
            lset cases $index $case
        }
    }

    lmap case $cases {
        dict with case {}
        set sigma [::hakdropsizer::stats::two_point_sigma $dv1 $p1 $dv2 $p2]
        set result [dict create noise_mv [expr {$sigma * 1e3}] trip_mv [expr {$trip * 1e3}] \
            integration_ps [expr {$integration * 1e12}] step_ps [expr {$step * 1e12}] \
            source_mv [expr {$source_sigma * 1e3}] density_nv [expr {[dict get $static density] * 1e9}] \
            p1 $p1 p2 $p2 dv1_mv [expr {$dv1 * 1e3}] dv2_mv [expr {$dv2 * 1e3}] cycles $cycles tries $tries]
        if {$gm ne ""} {
            dict set result static $static
        }
        set result
    }
}

# The source sets no breakpoints, so the time step is held to half of its
# step: at a whole step, Gear integration moved the shares by a third, while
# half moved the figure by less than 1% against a quarter at tt, ff -40 C
# and ss 125 C, for a fifth less CPU.
proc ::hakdropsizer::benches::counts_job {case try} {
    variable period
    variable edge
    dict with case {}
    set start [number [sample_offset]]
    set stop [number [expr {[sample_offset] + ($cycles - 1) * $period + $edge}]]
    set control {}
    foreach part {1 2} dv [list [expr {$trip - $spread}] [expr {$trip + $spread}]] {
        lappend control "alter vd dc = [format %.9g $dv]" \
            "tran [number $period] $stop $start [number [expr {$step / 2}]]" \
            "linearize v(outp) v(outn)" \
            "let high = v(outp) gt v(outn)" \
            "let count$part = mean(high) * length(high)" \
            "let samples$part = length(high)" \
            "print count$part samples$part" "destroy all"
    }
    list $prefix-counts$try [deck "decision counts" $header $netlist [dict get $bodies comparator_noise] \
        [list vos $vos ts [number $step] nsigma [format %.9g $source_sigma]] $control] \
        {count1 samples1 count2 samples2}
}

proc ::hakdropsizer::benches::clip_probit {p} {
    ::hakdropsizer::stats::probit [expr {min(max($p, 1e-6), 1 - 1e-6)}]
}

# signoff's command benches: comparator_noise, or a whole-block bench [SPEC]
proc ::hakdropsizer::benches::command {args} {
    set args [lassign $args name]
    if {$name in {regulation dropout startup register_timing}} {
        return [::hakdropsizer::${name}::command {*}$args]
    }
    if {$name ne "comparator_noise"} {
        error "no command bench '$name' (there are comparator_noise, regulation, dropout, startup and register_timing)"
    }
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set: this command runs under signoff"
        }
    }
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set folder [::hakdropsizer::target::build_dir $spec]
    set bodies [dict create]
    foreach bench {comparator_noise comparator_noise_static} {
        dict set bodies $bench [body [file join $folder $bench.spice]]
    }
    set ::env(HAKDROPSIZER_RUNS) [file join $::env(SIGNOFF_DIR) runs]
    set ::env(HAKDROPSIZER_JOBS) 1
    set result [lindex [noise_figures [list [dict create prefix comparator_noise \
        header [file normalize $::env(SIGNOFF_HEADER)] netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        bodies $bodies vdd $::env(SIGNOFF_VDD)]]] 0]
    dict for {key value} $result {
        puts "$key = [format %.6g $value]"
    }
}

# The static case in transient under the emulated source, for the noise
# emulation test: the held nodes' differential current sampled just before
# each change of the source, referred to the input by the gain at 1 MHz.
# It should equal the source sigma, the .noise rms up to 1/(2 step).
proc ::hakdropsizer::benches::static_rms {case steps} {
    dict with case {}
    set stop [number [expr {$steps * $step}]]
    set control [list "ac lin 1 1e6 1e6" "let gain = mag(v(nd))" "print gain" "set gain = \$&gain" \
        "tran [number $step] $stop [number [expr {0.45 * $step}]] [number [expr {$step / 8}]]" \
        "linearize v(nd)" "let deviation = v(nd) - mean(v(nd))" \
        "let input_rms = sqrt(mean(deviation * deviation)) / \$gain" "let samples = length(deviation)" \
        "print input_rms samples"]
    set outcome [::hakdropsizer::ngspice::run $prefix-static-transient \
        [deck "static case under the source" $header $netlist [dict get $bodies comparator_noise_static] \
            [list ts [number $step] nsigma [format %.9g $source_sigma]] $control] {gain input_rms samples}]
    if {round([dict get $outcome figures samples]) < $steps} {
        error "static case $prefix sampled [dict get $outcome figures samples] steps, not $steps"
    }
    dict get $outcome figures input_rms
}

# The reference run of the cost accounting: the fixed deck of one offset
# sample at tt on the schematic, with PDK_ROOT put in. Returns its CPU
# seconds and its offset.
proc ::hakdropsizer::benches::reference {} {
    set path [file join $::hakdropsizer::root tests cases reference_run.sp]
    if {![file readable $path]} {
        error "the reference deck $path is missing"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the reference deck has no models"
    }
    set channel [open $path]
    set deck [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set outcome [::hakdropsizer::ngspice::run reference $deck offset_mv]
    dict create cpu_s [dict get $outcome cpu_s] offset_mv [dict get $outcome figures offset_mv]
}
