# Wake-up time

source [file join [file dirname [info script]] trace.tcl]

namespace eval wake {}

# Mean of a list
proc wake::mean {values} {
    if {[llength $values] == 0} {
        error "wake: no samples to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Time of the last sample outside |value - settled| <= band, or the first sample's time if none is
proc wake::last_outside {times values settled band} {
    set last [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $settled) > $band} {
            set last $time
        }
    }
    return $last
}

# Wake-up time from PD falling: the latest of the first decision and the last moments at which
# the tail current (relative band) or the output common mode (absolute band) lay outside their
# bands, sampled once a cycle; the settled values are the means of the last settle_count samples
proc wake::time {pd_fall first_decision times tail common_mode settle_count tail_band cm_band} {
    if {[llength $times] <= $settle_count} {
        error "wake: the record is shorter than its settling window"
    }
    if {$first_decision < $pd_fall} {
        error "wake: the first decision comes before PD falls"
    }
    set tail_settled [wake::mean [lrange $tail end-[expr {$settle_count - 1}] end]]
    set cm_settled [wake::mean [lrange $common_mode end-[expr {$settle_count - 1}] end]]
    if {$tail_settled <= 0} {
        error "wake: the settled tail current is not positive"
    }
    set tail_done [wake::last_outside $times $tail $tail_settled [expr {$tail_band * $tail_settled}]]
    set cm_done [wake::last_outside $times $common_mode $cm_settled $cm_band]
    set done [expr {max($first_decision, $tail_done, $cm_done)}]
    return [expr {$done - $pd_fall}]
}
