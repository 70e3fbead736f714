# Linear least-squares fit

namespace eval fit {}

# Solve A x = b by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: the regressors are linearly dependent"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / double([lindex $matrix $row $row])}]
    }
    return $solution
}

# Coefficients c that minimise |y - X c|, with X given as a list of rows
proc fit::least_squares {rows targets} {
    if {[llength $rows] != [llength $targets]} {
        error "fit: [llength $rows] rows against [llength $targets] targets"
    }
    set width [llength [lindex $rows 0]]
    if {[llength $rows] < $width} {
        error "fit: $width coefficients need at least $width rows"
    }
    set normal [lrepeat $width [lrepeat $width 0.0]]
    set right [lrepeat $width 0.0]
    foreach row $rows target $targets {
        if {[llength $row] != $width} {
            error "fit: rows of unequal length"
        }
        for {set i 0} {$i < $width} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < $width} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [fit::solve $normal $right]
}
