# Statistics of the benches
namespace eval ::hakdropsizer::stats {}

# Inverse of the standard normal distribution (Acklam's rational
# approximation, relative error below 1.2e-9)
proc ::hakdropsizer::stats::probit {p} {
    if {![string is double -strict $p] || $p <= 0.0 || $p >= 1.0} {
        error "probit needs a probability strictly between 0 and 1, not '$p'"
    }
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
    set low 0.02425
    if {$p < $low || $p > 1.0 - $low} {
        set q [expr {sqrt(-2.0 * log($p < 0.5 ? $p : 1.0 - $p))}]
        set x [expr {(((((([lindex $c 0]*$q+[lindex $c 1])*$q+[lindex $c 2])*$q+[lindex $c 3])*$q+[lindex $c 4])*$q+[lindex $c 5]) /
                      (((([lindex $d 0]*$q+[lindex $d 1])*$q+[lindex $d 2])*$q+[lindex $d 3])*$q+1.0))}]
        return [expr {$p < 0.5 ? $x : -$x}]
    }
    set q [expr {$p - 0.5}]
    set r [expr {$q * $q}]
    expr {(((((([lindex $a 0]*$r+[lindex $a 1])*$r+[lindex $a 2])*$r+[lindex $a 3])*$r+[lindex $a 4])*$r+[lindex $a 5])*$q) /
          ((((([lindex $b 0]*$r+[lindex $b 1])*$r+[lindex $b 2])*$r+[lindex $b 3])*$r+[lindex $b 4])*$r+1.0)}
}

# Noise sigma from the share of 'high' decisions at two input differences,
# sigma = (dv2 - dv1) / (probit(p2) - probit(p1)); either p outside 0.05 to
# 0.95 fails, since the probit there rests on a few counts
proc ::hakdropsizer::stats::two_point_sigma {dv1 p1 dv2 p2} {
    foreach p [list $p1 $p2] {
        if {![string is double -strict $p] || $p < 0.05 || $p > 0.95} {
            error "decision share '$p' lies outside 0.05 to 0.95"
        }
    }
    if {$dv2 <= $dv1} {
        error "the second input difference ($dv2) must lie above the first ($dv1)"
    }
    set spread [expr {[probit $p2] - [probit $p1]}]
    if {$spread <= 0.0} {
        error "decision share falls from $p1 to $p2 as the input rises: the comparator decides the wrong way"
    }
    expr {($dv2 - $dv1) / $spread}
}

# Mean and sample standard deviation of numbers
proc ::hakdropsizer::stats::mean_sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two or more values, not [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ([llength $values] - 1))}]
}
