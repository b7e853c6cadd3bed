# The offset bench: a planted offset is recovered, and one mismatch draw
# holds through the search
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set folder [::testing::scratch offset]
set plain [::testing::write [file join $folder plain.spice] [::hakdropsizer::benches::header $kit tt 27 [dict get $kit vdd] 1]]
set sample [::testing::write [file join $folder sample.spice] [::hakdropsizer::benches::header $kit tt_mm 27 [dict get $kit vdd] 5]]
set body [::hakdropsizer::benches::body [file join $build comparator_offset.spice]]
set netlist [file join $build dldo_comparator.spice]

proc trip {name header vos} {
    set deck [::hakdropsizer::benches::deck "offset bench" $header $::netlist $::body [list vos $vos] {}]
    list $name $deck offset_mv
}

# Several trip searches in one run, the series offset set by alter before
# each as the search sets vd, so that the models are read once. The figures
# equal those of a run for each search.
proc trips {name header offsets} {
    regsub {(?s)\.control.*\.endc} $::body {} plain_body
    set control {}
    set wanted {}
    foreach {figure vos} $offsets {
        lappend control "alter vos dc = $vos" {*}[::hakdropsizer::benches::trip_control $figure]
        lappend wanted $figure
    }
    set deck [::hakdropsizer::benches::deck "offset bench, [llength $wanted] searches" $header $::netlist $plain_body {} $control]
    list $name $deck $wanted
}

# the repeat stays a run of its own, since it checks the draw of a new start
set jobs [list [trips offset-plain $plain {plain 0 plain_plus 3e-3 plain_minus -3e-3}] \
    [trips offset-sample $sample {drawn 0 drawn_plus 3e-3}] [trip offset-sample-again $sample 0]]
lassign [lmap outcome [::hakdropsizer::ngspice::pool $jobs] {dict get $outcome figures}] plain_figures sample_figures again_figures
lassign [lmap name {plain plain_plus plain_minus} {dict get $plain_figures $name}] plain plain_plus plain_minus
lassign [lmap name {drawn drawn_plus} {dict get $sample_figures $name}] drawn drawn_plus
set drawn_again [dict get $again_figures offset_mv]
puts [format "offset bench: plain %.4f mV (+3 mV planted: %.4f, -3 mV: %.4f); sample 5 %.4f mV (+3 mV planted: %.4f)" \
    $plain $plain_plus $plain_minus $drawn $drawn_plus]

test offset-planted-plus "+3 mV planted in series with inp moves the trip point by -3 mV" -body {
    expr {abs($plain_plus - $plain + 3.0) < 0.02}
} -result 1

test offset-planted-minus "-3 mV planted in series with inp moves the trip point by +3 mV" -body {
    expr {abs($plain_minus - $plain - 3.0) < 0.02}
} -result 1

test offset-planted-sample "on a mismatch sample the planted offset is recovered, so the draw holds through the search" -body {
    expr {abs($drawn_plus - $drawn + 3.0) < 0.02}
} -result 1

test offset-sample-repeats "the same seed gives the same offset" -body {
    expr {$drawn == $drawn_again}
} -result 1

test offset-sample-differs "mismatch acts: the sample's offset differs from the plain circuit's by more than the resolution" -body {
    expr {abs($drawn - $plain) > 0.05}
} -result 1

test offset-reset-holds "ngspice keeps a sample's draw across alterparam and reset" -body {
    set deck [join [list "* draw across reset" [::hakdropsizer::benches::header $kit tt_mm 27 1.8 5] \
        ".param spare=0" "vg g 0 0.8" "vd d 0 0.9" "xa d g 0 0 [dict get $kit nfet] w=1 l=0.5 nf=1" \
        .control op "let before = @m.xa.m[dict get $kit nfet]\[vth\]" "print before" "set before = \$&before" \
        "alterparam spare=1" reset op "let after = @m.xa.m[dict get $kit nfet]\[vth\]" "print after" .endc .end] \n]
    set figures [dict get [::hakdropsizer::ngspice::run offset-reset $deck {before after}] figures]
    expr {[dict get $figures before] == [dict get $figures after]}
} -result 1

test bench-corner-vdd "the corner's vdd in the header overrides the bench's own default" -body {
    set header [::testing::write [file join $folder low.spice] [::hakdropsizer::benches::header $kit tt 27 1.6 1]]
    set noise [::hakdropsizer::benches::body [file join $build comparator_noise.spice]]
    set deck [::hakdropsizer::benches::deck "corner supply" $header $netlist $noise {} {op "let supply = v(vccd)" "print supply"}]
    format %.3f [dict get [::hakdropsizer::ngspice::run bench-vdd $deck supply] figures supply]
} -result 1.600
