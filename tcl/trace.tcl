# Waveform traces and bit density

namespace eval trace {}

# Read the two columns that ngspice's wrdata writes for one vector
proc trace::read {path} {
    if {![file readable $path]} {
        error "trace file $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Accept plain finite decimals only, because Tcl would also read 0x10 (16), 010 (8), Inf and NaN as numbers
    set number {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set times {}
    set values {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set valid [expr {[llength $fields] == 2}]
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > 1.7976931348623157e308} {
                set valid 0
            }
        }
        if {!$valid} {
            error "trace file $path:$row is not two decimal numbers: '[string trim $line]'"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "trace file $path holds fewer than two points"
    }
    return [list $times $values]
}

# Linear interpolation at time t; the trace must cover t
proc trace::at {trace t} {
    lassign $trace times values
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the trace"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Sample a logic trace once a period, starting at start
proc trace::bits {trace start period count threshold} {
    if {$count < 1 || $period <= 0} {
        error "bit sampling needs a positive count and period"
    }
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bits [expr {[trace::at $trace [expr {$start + $k * $period}]] > $threshold ? 1 : 0}]
    }
    return $bits
}

# Share of ones in a list of bits
proc trace::density {bits} {
    if {[llength $bits] == 0} {
        error "no bits to take a density of"
    }
    set ones 0
    foreach bit $bits {
        incr ones $bit
    }
    return [expr {double($ones) / [llength $bits]}]
}

# Density error in percent of full scale against (1 + x)/2, for an input of x full scales
proc trace::density_error {density x} {
    if {![string is double -strict $density] || ![string is double -strict $x]} {
        error "density error needs two numbers, got '$density' and '$x'"
    }
    return [expr {abs(double($density) - (1.0 + $x) / 2.0) * 100.0}]
}
