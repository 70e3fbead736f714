# Known-answer tests of the FFT SNDR

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fft.tcl]

source [file join $here harness.tcl]

set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Sine of a given frequency at 1 MHz
proc sine {count frequency amplitude} {
    global pi
    set values {}
    set step [expr {2 * $pi * $frequency / 1e6}]
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin($step * $n)}]
    }
    return $values
}

# Sum of two lists, the second scaled
proc add {first second {scale 1.0}} {
    set sum {}
    foreach a $first b $second {
        lappend sum [expr {$a + $scale * $b}]
    }
    return $sum
}

# Power of a direct DFT at one bin
proc direct_power {values bin} {
    global pi
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $values {
        set angle [expr {2 * $pi * $bin * $n / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr n
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# White noise of unit power with a flat spectrum and seeded random phases, built by one inverse FFT
proc white_noise {count seed} {
    global pi
    expr {srand($seed)}
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set k 1} {$k < $count / 2} {incr k} {
        set phase [expr {2 * $pi * rand()}]
        lset real $k [expr {cos($phase)}]
        lset imaginary $k [expr {-sin($phase)}]
        lset real [expr {$count - $k}] [expr {cos($phase)}]
        lset imaginary [expr {$count - $k}] [expr {sin($phase)}]
    }
    lassign [fft::transform $real $imaginary] real
    set scale [expr {1.0 / sqrt($count - 2)}]
    set noise {}
    foreach value $real {
        lappend noise [expr {$value * $scale}]
    }
    return $noise
}

# Transform against a direct DFT
puts "running: transform against a direct DFT"
set short {}
for {set n 0} {$n < 64} {incr n} {
    lappend short [expr {sin(0.3 * $n * $n) + 0.1 * $n}]
}
set powers [fft::power $short 31]
foreach bin {0 1 5 17 31} {
    check power_bin_$bin {lindex $powers $bin} [direct_power $short $bin] 1e-9
}
check sine_bin_3 {lindex [fft::power [sine 16 187500 1.0] 7] 3} 64.0 1e-9

# Window shape
check window_centre {lindex [fft::window 1024] 512} 1.0 1e-12
check window_edge {lindex [fft::window 1024] 0} 0.00006 1e-9
check hann_edge {lindex [fft::window 1024 hann] 0} 0.0 1e-12

# Pure sine at exactly 1 kHz, not coherent in 2^16 points (bin 65.536)
puts "running: pure 1 kHz sine, 2^16 points"
set pure [sine 65536 1000.0 0.5]
check pure_sine_above_80 {expr {[fft::sndr $pure] > 80}} 1

# A Hann window reads the same tone near 47.7 dB, so a swapped window cannot pass the test above
check hann_reads_low {fft::sndr $pure -window hann} 47.7 0.3
check hann_three_bins {fft::sndr $pure -window hann -half_width 3} 41.8 0.3

# White noise at 50 dB in-band SNR: in-band noise of bins 1 to 256 against a -6 dBFS tone.
# The method leaves out bins 0 to 4 and the tone's nine bins, 13 of 256, so it reads about 0.23 dB high.
puts "running: 1 kHz sine with white noise at 50 dB in-band SNR, 2^16 points"
set noise [white_noise 65536 12345]
set noise_rms [expr {sqrt(0.125 / 1e5 * 65536 / 512)}]
set noisy [add $pure $noise $noise_rms]
set reading [fft::sndr $noisy]
check noise_50_db {set reading} 50.0 0.5

# Scaling tone and noise together changes nothing, scaling the noise alone by 2 costs 6.02 dB
set doubled {}
foreach value $noisy {
    lappend doubled [expr {2 * $value}]
}
check scale_both {fft::sndr $doubled} $reading 1e-6
check scale_noise {expr {$reading - [fft::sndr [add $pure $noise [expr {2 * $noise_rms}]]]}} 6.0206 0.05

# Third harmonic at -50 dBc and no noise, 2^14 points
puts "running: 1 kHz sine with a -50 dBc third harmonic, 2^14 points"
set harmonic [add [sine 16384 1000.0 0.5] [sine 16384 3000.0 0.5] [expr {10 ** (-50 / 20.0)}]]
check third_harmonic {fft::sndr $harmonic} 50.0 0.5

# Read the ideal loop at -6 dBFS and bin 66 of 2^16 as a 1/0 and as a +1/-1 stream
puts "running: ideal loop bit stream, 2^16 points"
set vi 0.0
set v2 0.0
set bit 0
set bits {}
set signs {}
for {set n 0} {$n < 65536} {incr n} {
    set u [expr {0.25 * sin(2 * $pi * 66 * $n / 65536)}]
    set vi [expr {0.97 * $vi - (1 / 41.4) * ($u - 0.5 * ($bit ? 1 : -1))}]
    set v2 [expr {$v2 - 0.5 * $vi}]
    set bit [expr {$v2 > 0}]
    lappend bits $bit
    lappend signs [expr {$bit ? 1 : -1}]
}
set loop [fft::sndr $bits]
check ideal_loop {set loop} 60.0 2.0
check signs_as_bits {fft::sndr $signs} $loop 1e-9
check known_tone_bin {fft::sndr $bits -tone_bin 66} $loop 1e-9

# A stream stuck at one level holds no tone and reads the floor
check stuck_stream {fft::sndr [lrepeat 4096 1]} -100.0 1e-12

# Read sample files, then inputs that must fail
puts "running: sample files and bad inputs"
check read_sixteen {llength [fft::read_values [file join $cases fft_sixteen.txt]]} 16
check read_wrdata_forms {fft::read_values [file join $cases fft_wrdata.txt]} {1.23456789e-06 -4.0e+00 0.5 12}
check_error missing_file {fft::read_values [file join $cases no_such_stream.txt]} {*missing*}
check_error garbled_file {fft::read_values [file join $cases fft_garbled.txt]} {*fft_garbled.txt:6 holds '0x'*}
check_error empty_file {fft::read_values [file join $cases empty.txt]} {*empty*}
check_error three_values {fft::sndr [fft::read_values [file join $cases fft_three.txt]]} {*not a power of two*}
check_error hex_value {fft::read_values [file join $cases fft_hex.txt]} {*fft_hex.txt:3 holds '0x10', which is not a decimal number}
check_error nan_value {fft::read_values [file join $cases fft_nan.txt]} {*fft_nan.txt:4 holds 'NaN', which is not a decimal number}
check_error inf_value {fft::read_values [file join $cases fft_inf.txt]} {*fft_inf.txt:2 holds 'Inf', which is not a decimal number}
check_error minus_inf_value {fft::read_values [file join $cases fft_minus_inf.txt]} {*fft_minus_inf.txt:5 holds '-inf'*}
check_error octal_value {fft::read_values [file join $cases fft_octal.txt]} {*fft_octal.txt:3 holds '010'*}
check_error overflow_value {fft::read_values [file join $cases fft_overflow.txt]} {*fft_overflow.txt:2 holds '1e999'*}
check_error no_values {fft::sndr {}} {*no samples*}
check_error not_power_of_two {fft::sndr [lrepeat 5000 1.0]} {*not a power of two*}
check_error garbled_value {fft::sndr [lreplace [lrange $signs 0 4095] 7 7 1,0]} {*not a number*}
check_error too_short {fft::sndr [fft::read_values [file join $cases fft_sixteen.txt]]} {*bins in the band*}
check_error unknown_window {fft::sndr [lrange $signs 0 4095] -window flat} {*unknown window*}
check_error unknown_option {fft::sndr [lrange $signs 0 4095] -bandwidth 1e4} {*unknown option*}
check_error tone_out_of_band {fft::sndr [lrange $signs 0 4095] -tone_bin 40} {*not an in-band bin*}

report "FFT tests"
