# Sizing of the StrongARM comparator. The input pair comes from the kit's
# matching coefficient, which one deck of fixed-seed pairs measures, and from
# the offset that the VOUT budget allows. The tail length and the gate
# capacitors on the integration nodes are then chosen from a set of
# candidates for the noise target and the decision time over the corners.
namespace eval ::hakdropsizer::comparator {
    # Test pairs of the matching study, in um and A per um of width
    variable test_w 2.0
    variable current_density 20e-6
    # Candidate tails and integration capacitors, and the rest at fixed sizes
    variable tail_w 0.84
    variable tail_lengths {0.15 0.3 0.6}
    variable cap_w 2.0
    variable cap_lengths {0.5 1.0 2.0 4.0 8.0}
    variable fixed {l 0.15 latn_w 2.0 latp_w 2.0 latch_l 0.3 pre_w 0.5 invn_w 0.5 invp_w 1.0}
    # Load on each output in the characterisation decks
    variable load_ff 5
}

proc ::hakdropsizer::comparator::snap {value grid} {
    expr {round(ceil($value / $grid - 1e-9)) * $grid}
}

proc ::hakdropsizer::comparator::um {value} {
    format %.3f $value
}

proc ::hakdropsizer::comparator::model_lines {kit section} {
    ::hakdropsizer::target::model_lines $kit $section
}

# Precharge of an integration node: 0.5 um of width per um2 of its gate
# capacitor. At 0.5 um for 4 um2 the node kept 30 mV of the last decision
# after 4 ns of precharge at ss -40 C, which made the next decision the
# opposite one.
proc ::hakdropsizer::comparator::precharge_width {cap_w cap_l} {
    snap [expr {max(0.5, 0.5 * $cap_w * $cap_l)}] 0.01
}

# One deck of fixed-seed pairs, each device diode-connected on the same current
proc ::hakdropsizer::comparator::matching_deck {kit spec} {
    variable test_w
    variable current_density
    set comparator [dict get $spec comparator]
    set count [dict get $comparator matching_pairs]
    set w [um $test_w]
    set l [um [dict get $comparator input_l]]
    set current [expr {$current_density * $test_w}]
    set lines [list "* matching study of [dict get $kit nfet], W $w L $l, $count pairs"]
    lappend lines {*}[model_lines $kit tt[dict get $kit mismatch_suffix]]
    lappend lines ".option seed=[dict get $comparator matching_seed]"
    lappend lines ".temp 27"
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "ia$k 0 ga$k dc $current" "ib$k 0 gb$k dc $current"
        lappend lines "xa$k ga$k ga$k 0 0 [dict get $kit nfet] w=$w l=$l nf=1"
        lappend lines "xb$k gb$k gb$k 0 0 [dict get $kit nfet] w=$w l=$l nf=1"
    }
    lappend lines .control op
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "let pair$k = v(ga$k) - v(gb$k)" "print pair$k"
    }
    lappend lines .endc .end
    join $lines \n
}

# Pair sigma of the study, and the matching coefficient in V um
proc ::hakdropsizer::comparator::matching {kit spec {name matching}} {
    variable test_w
    set comparator [dict get $spec comparator]
    set count [dict get $comparator matching_pairs]
    set wanted {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend wanted pair$k
    }
    set outcome [::hakdropsizer::ngspice::run $name [matching_deck $kit $spec] $wanted]
    set offsets [dict values [dict get $outcome figures]]
    lassign [::hakdropsizer::stats::mean_sigma $offsets] mean sigma
    set area [expr {$test_w * [dict get $comparator input_l]}]
    dict create pairs $count mean_v $mean sigma_v $sigma avt_vum [expr {$sigma * sqrt($area)}] test_w $test_w test_l [dict get $comparator input_l]
}

# Offset sigma that the VOUT budget allows: three sigma and the worst mean
# error of the loop within the VOUT error limit
proc ::hakdropsizer::comparator::offset_target {spec} {
    set comparator [dict get $spec comparator]
    set room [expr {[dict get $comparator vout_error_mv] - [dict get $comparator mean_error_allowance_mv]}]
    if {$room <= 0} {
        error "spec [dict get $spec path]: comparator.mean_error_allowance_mv leaves no room for offset within comparator.vout_error_mv"
    }
    expr {$room / 3.0}
}

# Pair sigma target: the target's pair sigma, or 80% of the budget's offset
# sigma where that is less. The rest of the variance is left to the latch,
# whose devices are 2 um by 0.3 um: at 1 um by 0.15 um they gave as much
# offset as the pair at ff 125 C.
proc ::hakdropsizer::comparator::pair_target {spec} {
    expr {min([dict get $spec comparator pair_sigma_mv], 0.8 * [offset_target $spec])}
}

# Unit width of the input devices: two units per device, for the pair sigma
proc ::hakdropsizer::comparator::input_width {kit spec avt} {
    set comparator [dict get $spec comparator]
    set target [expr {[pair_target $spec] * 1e-3}]
    set area [expr {($avt / $target) ** 2}]
    set unit [expr {$area / [dict get $comparator input_l] / 2.0}]
    set unit [snap $unit 0.01]
    expr {max($unit, 2 * [dict get $kit wmin])}
}

# The comparator twice: one copy with its four precharged nodes held at vccd
# for .noise (the static case of the integration phase), one free for the
# integration and decision times
proc ::hakdropsizer::comparator::characterisation_deck {kit spec size section temp} {
    variable load_ff
    set cell [::hakdropsizer::circuit::comparator $kit $size]
    set vdd [dict get $kit vdd]
    set vcm [dict get $spec vref]
    set period [expr {1.0 / [dict get $spec fclk]}]
    set half [expr {min(10e-9, $period / 2)}]
    set lines [list "* comparator characterisation at $section $temp C"]
    lappend lines {*}[model_lines $kit $section]
    lappend lines ".temp $temp" [::hakdropsizer::circuit::spice $cell]
    lappend lines \
        "vdd vccd 0 $vdd" "vss vss 0 0" \
        "vhigh clkh 0 $vdd" \
        "vps inps 0 $vcm" "vdiff inpn inps dc 0 ac 1" "vns inns 0 $vcm" \
        "xs clkh inpn inns sop son vccd vss dldo_comparator" \
        "vh1 xs.intp 0 $vdd" "vh2 xs.intn 0 $vdd" "vh3 xs.latp 0 $vdd" "vh4 xs.latn 0 $vdd" \
        "hp nd m vh1 1" "hn m 0 vh2 -1" \
        "vclk clk 0 pulse(0 $vdd $half 50p 50p [expr {$half - 50e-12}] [expr {2 * $half}])" \
        "vp inp 0 dc [expr {$vcm + 0.5e-3}]" "vn inn 0 dc [expr {$vcm - 0.5e-3}]" \
        "x1 clk inp inn outp outn vccd vss dldo_comparator" \
        "cp outp 0 ${load_ff}f" "cn outn 0 ${load_ff}f"
    set stop [expr {5 * $half}]
    # The emulated source steps at half the integration time, so .noise is
    # integrated up to 1/integration. A longest step of 10 ps moved the
    # integration and decision times by 0.07% against 2 ps and took a
    # quarter of the CPU.
    lappend lines .control \
        "tran 2p $stop 0 10p" \
        "meas tran tclk when v(clk)=[expr {$vdd / 2}] rise=2" \
        "meas tran tlatch when v(x1.latp)=[expr {0.9 * $vdd}] fall=2" \
        "meas tran tout when v(outp)=[expr {$vdd / 2}] rise=2" \
        "let integration = tlatch - tclk" "let decision = tout - tclk" \
        "print integration decision" \
        "let fstop = 1 / integration" \
        "set fstop = \$&fstop" \
        "op" \
        "noise v(nd) vdiff dec 20 1e5 \$fstop" \
        "setplot noise2" \
        "let band_rms = inoise_total" \
        "print band_rms" \
        .endc .end
    join $lines \n
}

# Size the comparator: the input units from the matching study, then the
# candidate with the shortest decision time among those whose estimated noise
# sqrt(P/2) (P the input noise power up to 1/integration) meets the target at
# every candidate corner
proc ::hakdropsizer::comparator::size {kit spec} {
    variable tail_w
    variable tail_lengths
    variable cap_w
    variable cap_lengths
    variable fixed
    set corners $::hakdropsizer::target::corners
    set comparator [dict get $spec comparator]
    set study [matching $kit $spec [dict get $spec name]-matching]
    set base [dict merge $fixed [dict create \
        in_w [input_width $kit $spec [dict get $study avt_vum]] in_l [um [dict get $comparator input_l]] tail_w $tail_w cap_w $cap_w]]

    set jobs {}
    set candidates {}
    foreach tail_l $tail_lengths {
        foreach cap_l $cap_lengths {
            set size [dict merge $base [dict create tail_l $tail_l cap_l $cap_l \
                pre_int_w [precharge_width $cap_w $cap_l]]]
            lappend candidates $size
            foreach corner $corners {
                lassign $corner name section temp
                lappend jobs [list [dict get $spec name]-comparator-t$tail_l-c$cap_l-$name \
                    [characterisation_deck $kit $spec $size $section $temp] {integration decision band_rms}]
            }
        }
    }
    set outcomes [::hakdropsizer::ngspice::pool $jobs]

    set table {}
    foreach size $candidates {
        set noise 0.0
        set decision 0.0
        set integration 1.0
        foreach corner $corners {
            set outcomes [lassign $outcomes outcome]
            set figures [dict get $outcome figures]
            set noise [expr {max($noise, [dict get $figures band_rms] / sqrt(2.0) * 1e3)}]
            set decision [expr {max($decision, [dict get $figures decision] * 1e9)}]
            set integration [expr {min($integration, [dict get $figures integration])}]
        }
        lappend table [dict create size $size noise_mv $noise decision_ns $decision integration_s $integration]
    }
    set chosen [choose $table [dict get $comparator noise_target_mv] [dict get $comparator decision_ns]]
    dict create study $study candidates $table chosen $chosen
}

# The fastest candidate that meets both the noise target and the decision
# time; failing that, the quietest that meets the decision time
proc ::hakdropsizer::comparator::choose {table noise_target decision_limit} {
    set fast [lsearch -all -inline -index 0 [lmap row $table {
        list [expr {[dict get $row decision_ns] <= $decision_limit}] $row}] 1]
    if {![llength $fast]} {
        error "no comparator candidate decides within $decision_limit ns at every corner"
    }
    set fast [lmap pair $fast {lindex $pair 1}]
    set quiet [lmap row $fast {expr {[dict get $row noise_mv] <= $noise_target ? $row : [continue]}}]
    if {[llength $quiet]} {
        set best [lindex $quiet 0]
        foreach row $quiet {
            if {[dict get $row decision_ns] < [dict get $best decision_ns]} {
                set best $row
            }
        }
        return [dict replace $best target_met 1]
    }
    set best [lindex $fast 0]
    foreach row $fast {
        if {[dict get $row noise_mv] < [dict get $best noise_mv]} {
            set best $row
        }
    }
    dict replace $best target_met 0
}
