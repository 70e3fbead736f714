# Loop coefficients and offsets from sampled integrator states

source [file join [file dirname [info script]] fit.tcl]

namespace eval loopfit {}

# Fit vi(k+1) = beta vi(k) + alpha/2 d(k) + c1 and v2(k) = gamma v2(k-1) - g vi(k) + c2
proc loopfit::coefficients {vi v2 bits} {
    set count [llength $vi]
    if {[llength $v2] != $count || [llength $bits] != $count} {
        error "loopfit: sequences of unequal length"
    }
    if {$count < 8} {
        error "loopfit: $count samples are too few"
    }
    set rows {}
    set targets {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set sign [expr {[lindex $bits $k] ? 1.0 : -1.0}]
        lappend rows [list [lindex $vi $k] $sign 1.0]
        lappend targets [lindex $vi [expr {$k + 1}]]
    }
    lassign [fit::least_squares $rows $targets] beta half_alpha c1
    set rows {}
    set targets {}
    for {set k 1} {$k < $count} {incr k} {
        lappend rows [list [lindex $v2 [expr {$k - 1}]] [lindex $vi $k] 1.0]
        lappend targets [lindex $v2 $k]
    }
    lassign [fit::least_squares $rows $targets] gamma minus_g c2
    if {$half_alpha <= 0 || $minus_g >= 0} {
        error "loopfit: the fit gives a loop of the wrong sign (alpha [expr {2 * $half_alpha}], g [expr {-$minus_g}])"
    }
    set alpha [expr {2 * $half_alpha}]
    set g [expr {-$minus_g}]
    return [dict create beta $beta alpha $alpha gamma $gamma g $g e1 $c1 e2 [expr {-$c2 / $g}]]
}

# Input-referred offset: the input at which the loop settles to a density of one half
proc loopfit::offset {coefficients} {
    dict with coefficients {
        return [expr {($e1 + (1 - $beta) * $e2) / $alpha}]
    }
}
