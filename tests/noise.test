# The noise emulation test: the four cases of the noise method on the
# schematic at tt, and the .noise density against a hand calculation
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set folder [::testing::scratch noise]
set header [::testing::write [file join $folder header.spice] [::hakdropsizer::benches::header $kit tt 27 [dict get $kit vdd] 1]]
set bodies [dict create]
foreach bench {comparator_noise comparator_noise_static} {
    dict set bodies $bench [::hakdropsizer::benches::body [file join $build $bench.spice]]
}
# Power of the cases. A noise figure from two decision shares over N cycles
# has a relative error of about 1.07/sqrt(N) where the shares lie near 0.16
# and 0.84, as the first spread places them: the share's error
# sqrt(p(1 - p)/N) over the slope of the probit, for each of the two, over a
# probit gap of 2. That is 2.4% at 2000 cycles. The halving case draws other
# samples, so it differs from the clean case by about 3.4% rms, and the 10%
# bound lies at 2.9 of those. The offset and doubling cases draw the same
# samples as a clean case of the same count, so they are compared with one
# of 1000 cycles, the bench's own count, and differ from it by far less.
set base [dict create header $header netlist [file join $build dldo_comparator.spice] bodies $bodies cycles 2000 gm [dict get $kit nfet]]
set cases [list [dict replace $base prefix noise-clean] [dict replace $base prefix noise-half step_scale 0.5] \
    [dict replace $base prefix noise-paired cycles 1000] [dict replace $base prefix noise-plus cycles 1000 vos 1e-3] \
    [dict replace $base prefix noise-minus cycles 1000 vos -1e-3] [dict replace $base prefix noise-double cycles 1000 noise_scale 2.0]]
# The clean, halving, paired and doubling cases share the decks of their
# trip point and integration time, and every case but the halving one the
# deck of its static case, so each such deck starts once.
lassign [::testing::once_per_deck {::hakdropsizer::benches::noise_figures $cases}] clean half paired plus minus double
puts "noise emulation at tt: [join [lmap name {clean half paired plus minus double} {format {%s %.4f mV} $name [dict get [set $name] noise_mv]}] {, }]"

test noise-shares "both decision shares of the clean case lie within 0.05 to 0.95" -body {
    expr {[dict get $clean p1] >= 0.05 && [dict get $clean p2] <= 0.95 && [dict get $clean p1] < [dict get $clean p2]}
} -result 1

test noise-step "the source steps at half the integration time or less" -body {
    expr {[dict get $clean step_ps] <= [dict get $clean integration_ps] / 2.0}
} -result 1

test noise-static-transient "the static case under the source gives the .noise rms to the same bandwidth within 10%" -body {
    set source [expr {[dict get $clean source_mv] * 1e-3}]
    set case [dict replace $base prefix noise-clean step [expr {[dict get $clean step_ps] * 1e-12}] source_sigma $source]
    set rms [::hakdropsizer::benches::static_rms $case 4000]
    puts [format "static case: transient rms %.4f mV, .noise %.4f mV" [expr {$rms * 1e3}] [dict get $clean source_mv]]
    expr {[::testing::off $rms $source] < 0.1}
} -result 1

test noise-source-rms "the source itself carries the .noise rms up to 1/(2 step) at the bench's step" -body {
    set case [dict replace $base prefix noise-source]
    set step [expr {[dict get $clean step_ps] * 1e-12}]
    set stop [::hakdropsizer::benches::number [expr {4000 * $step}]]
    set deck [::hakdropsizer::benches::deck "source alone" $header [dict get $base netlist] [dict get $bodies comparator_noise_static] \
        [list ts [::hakdropsizer::benches::number $step] nsigma [format %.9g [expr {[dict get $clean source_mv] * 1e-3}]]] \
        [list "tran [::hakdropsizer::benches::number $step] $stop 0 [::hakdropsizer::benches::number $step]" \
            "linearize v(inp) v(n2)" "let source = v(inp) - v(n2)" "let deviation = source - mean(source)" \
            "let source_rms = sqrt(mean(deviation * deviation))" "print source_rms"]]
    set rms [dict get [::hakdropsizer::ngspice::run noise-source $deck source_rms] figures source_rms]
    expr {[::testing::off $rms [expr {[dict get $clean source_mv] * 1e-3}]] < 0.05}
} -result 1

test noise-step-halving "halving the source step changes the figure by less than 10%" -body {
    expr {[::testing::off [dict get $half noise_mv] [dict get $clean noise_mv]] < 0.1}
} -result 1

test noise-offset-plus "1 mV of offset in series with the input leaves sigma within 10%" -body {
    list [expr {[::testing::off [dict get $plus noise_mv] [dict get $paired noise_mv]] < 0.1}] \
        [expr {abs([dict get $plus trip_mv] - [dict get $paired trip_mv] + 1.0) < 0.02}]
} -result {1 1}

test noise-offset-minus "-1 mV of offset in series with the input leaves sigma within 10%" -body {
    list [expr {[::testing::off [dict get $minus noise_mv] [dict get $paired noise_mv]] < 0.1}] \
        [expr {abs([dict get $minus trip_mv] - [dict get $paired trip_mv] - 1.0) < 0.02}]
} -result {1 1}

test noise-doubling "doubling the source doubles sigma within 10%" -body {
    expr {[::testing::off [dict get $double noise_mv] [expr {2.0 * [dict get $paired noise_mv]}]] < 0.1}
} -result 1

test noise-paired "the clean figures of 1000 and 2000 cycles, which share the first 1000 samples, agree within 10%" -body {
    expr {[::testing::off [dict get $paired noise_mv] [dict get $clean noise_mv]] < 0.1}
} -result 1

# Hand calculation: the pair's input-referred density is
# 2 (4kT gamma / gm) with gm of one device (two units). gamma is taken from
# a single unit's drain noise at the same bias in a deck of its own, since
# the kit's model gives much more than the long-channel 2/3.
test noise-density-hand "the .noise density at 1 GHz is 2 (4kT gamma / gm) of the pair within 15%" -body {
    set static [dict get $clean static]
    set size [dict get [::hakdropsizer::target::read_dict [file join $build sizing.tcl] sizing] comparator]
    set deck [join [list "* one input unit at the static bias" [::hakdropsizer::benches::header $kit tt 27 1.8 1] \
        "vg g 0 [dict get $static unit_vgs]" "vd d 0 dc [dict get $static unit_vds] ac 1" "vb b 0 [dict get $static unit_vbs]" \
        "xu d g 0 b [dict get $kit nfet] w=[dict get $size in_w] l=[dict get $size in_l] nf=1" \
        "hd nd 0 vd 1" \
        .control op "let gm = @m.xu.m[dict get $kit nfet]\[gm\]" "print gm" \
        "noise v(nd) vd lin 2 1e9 1.001e9" "let drain_noise = noise1.onoise_spectrum\[0\]" "print drain_noise" .endc .end] \n]
    set figures [dict get [::hakdropsizer::ngspice::run noise-unit $deck {gm drain_noise}] figures]
    set kt [expr {1.380649e-23 * 300.15}]
    set gamma [expr {[dict get $figures drain_noise] ** 2 / (4 * $kt * [dict get $figures gm])}]
    set device_gm [expr {2 * [dict get $static unit_gm]}]
    set hand [expr {sqrt(2 * 4 * $kt * $gamma / $device_gm)}]
    puts [format "input unit gm %.4g S (second deck %.4g S), gamma %.2f; hand %.3f nV/rtHz, .noise %.3f nV/rtHz, long-channel gamma 2/3 gives %.3f" \
        [dict get $static unit_gm] [dict get $figures gm] $gamma [expr {$hand * 1e9}] [dict get $clean density_nv] \
        [expr {sqrt(2 * 4 * $kt * (2.0 / 3.0) / $device_gm) * 1e9}]]
    list [expr {[::testing::off [dict get $figures gm] [dict get $static unit_gm]] < 0.01}] \
        [expr {[::testing::off [dict get $clean density_nv] [expr {$hand * 1e9}]] < 0.15}]
} -result {1 1}
