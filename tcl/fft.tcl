# Radix-2 FFT and in-band SNDR

namespace eval fft {
    variable coefficients
    array set coefficients {
        blackman_harris {0.35875 0.48829 0.14128 0.01168}
        hann {0.5 0.5}
    }
}

# Read one number a line (or any white space) from a file
proc fft::read_values {path} {
    if {![file readable $path]} {
        error "fft: sample file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Accept plain finite decimals only, because Tcl would also read 0x10 (16), 010 (8), Inf and NaN as numbers
    set number {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values {}
    set row 0
    foreach line [split $text \n] {
        incr row
        foreach value [regexp -all -inline {\S+} $line] {
            if {![regexp $number $value] || abs(double($value)) > 1.7976931348623157e308} {
                error "fft: sample file $path:$row holds '$value', which is not a decimal number"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "fft: sample file $path is empty"
    }
    return $values
}

# Check that a count is a power of two
proc fft::check_length {count} {
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "fft: $count samples is not a power of two"
    }
}

# Sum-of-cosines window, periodic form
proc fft::window {count {name blackman_harris}} {
    variable coefficients
    if {![info exists coefficients($name)]} {
        error "fft: unknown window '$name'"
    }
    set terms $coefficients($name)
    set weights {}
    set step [expr {2.0 * acos(-1) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        set weight 0.0
        set sign 1.0
        set order 0
        foreach term $terms {
            set weight [expr {$weight + $sign * $term * cos($order * $step * $n)}]
            set sign [expr {-$sign}]
            incr order
        }
        lappend weights $weight
    }
    return $weights
}

# In-place complex FFT of two lists, decimation in time
proc fft::transform {real imaginary} {
    set count [llength $real]
    fft::check_length $count
    if {[llength $imaginary] != $count} {
        error "fft: real and imaginary parts of unequal length"
    }

    # Reorder by bit reversal
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Tabulate the twiddle factors once
    set half [expr {$count / 2}]
    set step [expr {-2.0 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $half} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }

    # Combine stages of growing span
    for {set span 1} {$span < $count} {set span [expr {2 * $span}]} {
        set stride [expr {$half / $span}]
        for {set k 0} {$k < $span} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set top $k} {$top < $count} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Power |X(k)|^2 of a real sequence for bins 0 to last, by one FFT of half the length
proc fft::power {values last} {
    set count [llength $values]
    fft::check_length $count
    set half [expr {$count / 2}]
    if {$last >= $half} {
        error "fft: bin $last lies above half the sample rate"
    }

    # Pack even samples as real and odd samples as imaginary parts
    set real {}
    set imaginary {}
    foreach {even odd} $values {
        lappend real $even
        lappend imaginary $odd
    }
    lassign [fft::transform $real $imaginary] real imaginary

    # Untangle the two real spectra
    set step [expr {-2.0 * acos(-1) / $count}]
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        set mirror [expr {($half - $k) % $half}]
        set zr [lindex $real $k]
        set zi [lindex $imaginary $k]
        set mr [lindex $real $mirror]
        set mi [expr {-[lindex $imaginary $mirror]}]
        set er [expr {0.5 * ($zr + $mr)}]
        set ei [expr {0.5 * ($zi + $mi)}]
        set dr [expr {0.5 * ($zi - $mi)}]
        set di [expr {-0.5 * ($zr - $mr)}]
        set cr [expr {cos($step * $k)}]
        set ci [expr {sin($step * $k)}]
        set xr [expr {$er + $cr * $dr - $ci * $di}]
        set xi [expr {$ei + $cr * $di + $ci * $dr}]
        lappend powers [expr {$xr * $xr + $xi * $xi}]
    }
    return $powers
}

# SNDR in dB of a bit stream (1/0 or +1/-1) or a real sequence
proc fft::sndr {values args} {
    set options [dict create rate 1e6 band 3906.25 tone_bin {} half_width 4 skip 4 window blackman_harris floor -100.0]
    foreach {name value} $args {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $options $key]} {
            error "fft: unknown option '$name'"
        }
        dict set options $key $value
    }
    dict with options {}

    set count [llength $values]
    if {$count == 0} {
        error "fft: no samples"
    }
    fft::check_length $count
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fft: sample '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]

    # Find the band edge and refuse a record too short for the tone and its guard
    set last [expr {int(floor($band * $count / double($rate) + 1e-9))}]
    if {$last < $skip + 2 * $half_width + 2} {
        error "fft: $count samples leave only $last bins in the band"
    }

    # Remove the mean and apply the window
    set windowed {}
    foreach value $values weight [fft::window $count $window] {
        lappend windowed [expr {($value - $mean) * $weight}]
    }
    set powers [fft::power $windowed $last]

    # Find the tone, or take the one given
    if {$tone_bin eq ""} {
        set peak [expr {$skip + 1}]
        for {set k $peak} {$k <= $last} {incr k} {
            if {[lindex $powers $k] > [lindex $powers $peak]} {
                set peak $k
            }
        }
    } else {
        if {![string is integer -strict $tone_bin] || $tone_bin <= $skip || $tone_bin > $last} {
            error "fft: tone bin '$tone_bin' is not an in-band bin above $skip"
        }
        set peak $tone_bin
    }

    # Split the band into tone and noise
    set signal 0.0
    set noise 0.0
    for {set k [expr {$skip + 1}]} {$k <= $last} {incr k} {
        if {abs($k - $peak) <= $half_width} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    # A stream with no tone at all (a loop stuck at one level) reads the floor, to avoid a log of zero
    if {$signal <= 0} {
        return $floor
    }
    if {$noise <= 0} {
        error "fft: no noise in the band, so the SNDR is unbounded"
    }
    return [expr {max(10.0 * log10($signal / $noise), $floor)}]
}
