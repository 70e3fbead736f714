# Known-answer tests of the measurement scripts

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trace.tcl]
source [file join $here .. tcl loopfit.tcl]
source [file join $here .. tcl wake.tcl]

source [file join $here harness.tcl]

set cases [file join $here cases]

# Read traces
puts "running: trace files"
check trace_reads_points {llength [lindex [trace::read [file join $cases ramp.txt]] 0]} 3
check trace_interpolates {trace::at [trace::read [file join $cases ramp.txt]] 0.5e-6} 0.6 1e-12
check_error trace_missing_file {trace::read [file join $cases no_such_trace.txt]} {*missing*}
check trace_wrdata_forms {trace::read [file join $cases trace_wrdata.txt]} {{0.000000000000000e+00 1.23456789e-06 2e-06} {-4.0e+00 0.5 12}}
check_error trace_garbled_line {trace::read [file join $cases garbled.txt]} {*garbled.txt:2 is not two decimal numbers*}
check_error trace_two_vectors {trace::read [file join $cases two_vectors.txt]} {*two_vectors.txt:1 is not two decimal numbers*}
check_error trace_hex {trace::read [file join $cases trace_hex.txt]} {*trace_hex.txt:2 is not two decimal numbers*0x10*}
check_error trace_nan {trace::read [file join $cases trace_nan.txt]} {*trace_nan.txt:3 is not two decimal numbers*nan*}
check_error trace_inf {trace::read [file join $cases trace_inf.txt]} {*trace_inf.txt:3 is not two decimal numbers*inf*}
check_error trace_empty {trace::read [file join $cases empty.txt]} {*fewer than two*}
check_error trace_outside {trace::at [trace::read [file join $cases ramp.txt]] 3e-6} {*outside*}

# Bit density of a known stream: ones in three of every four cycles, high late in each cycle
set times {}
set values {}
for {set k 0} {$k < 64} {incr k} {
    set level [expr {$k % 4 == 3 ? 0.0 : 1.2}]
    lappend times [expr {$k * 1e-6 + 0.5e-6 + 2e-9}] [expr {$k * 1e-6 + 1.5e-6}]
    lappend values $level $level
}
set stream [list $times $values]
check density_three_quarters {trace::density [trace::bits $stream 0.9e-6 1e-6 60 0.6]} 0.75 1e-12
check density_half_period {trace::density [trace::bits $stream 1.9e-6 2e-6 30 0.6]} 0.5 1e-12
check density_threshold {trace::density [trace::bits $stream 0.9e-6 1e-6 60 1.3]} 0.0 1e-12
check density_error_zero_input {trace::density_error 0.5 0} 0.0 1e-12
check density_error_negative {trace::density_error 0.25195 -0.5} 0.195 1e-9
check density_error_positive {trace::density_error 0.75 0.5} 0.0 1e-12
check_error density_error_garbled {trace::density_error abc 0.5} {*two numbers*}
check_error density_no_bits {trace::density {}} {*no bits*}
check_error bits_past_end {trace::bits $stream 0.9e-6 1e-6 100 0.6} {*outside*}

# Least squares with a known answer
check fit_line {lindex [fit::least_squares {{1 0} {1 1} {1 2} {1 3}} {1 3 5 7}] 1} 2.0 1e-12
check_error fit_dependent {fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} {*linearly dependent*}

# Loop coefficients from sequences made with known ones
proc synthetic {beta alpha gamma g e1 e2 u} {
    set vi 0.0
    set v2 0.0
    set pattern {1 1 0 0}
    set vis {}
    set v2s {}
    set bits {}
    for {set k 0} {$k < 64} {incr k} {
        set d [lindex $pattern [expr {$k % 4}]]
        set v2 [expr {$gamma * $v2 - $g * ($vi + $e2)}]
        lappend vis $vi
        lappend v2s $v2
        lappend bits $d
        set vi [expr {$beta * $vi - $alpha * ($u - 0.5 * ($d ? 1 : -1)) + $e1}]
    }
    return [list $vis $v2s $bits]
}
lassign [synthetic 0.97 [expr {1 / 41.5}] 0.99 0.5 0.0 0.0 0.0] vis v2s bits
set found [loopfit::coefficients $vis $v2s $bits]
check loopfit_beta {dict get $found beta} 0.97 1e-9
check loopfit_alpha {dict get $found alpha} [expr {1 / 41.5}] 1e-9
check loopfit_gamma {dict get $found gamma} 0.99 1e-9
check loopfit_g {dict get $found g} 0.5 1e-9
check loopfit_zero_offset {loopfit::offset $found} 0.0 1e-9

# An input of +1 mV is seen as an offset of -1 mV; a 2 mV ota-side offset is referred by 1 - beta
lassign [synthetic 0.97 [expr {1 / 41.5}] 0.99 0.5 0.0 0.0 1e-3] vis v2s bits
check loopfit_input_sign {loopfit::offset [loopfit::coefficients $vis $v2s $bits]} -1e-3 1e-9
lassign [synthetic 0.97 [expr {1 / 41.5}] 0.99 0.5 0.0 2e-3 0.0] vis v2s bits
check loopfit_second_stage {loopfit::offset [loopfit::coefficients $vis $v2s $bits]} [expr {0.03 * 2e-3 * 41.5}] 1e-9
lassign [synthetic 0.97 [expr {1 / 41.5}] 0.99 -0.5 0.0 0.0 0.0] vis v2s bits
check_error loopfit_wrong_sign {loopfit::coefficients $vis $v2s $bits} {*wrong sign*}
check_error loopfit_short {loopfit::coefficients {1 2 3} {1 2 3} {1 0 1}} {*too few*}

# Wake-up time: a tail current and a common mode that settle at known cycles
proc settling {tail_cycle cm_cycle} {
    set times {}
    set tail {}
    set common_mode {}
    for {set k 0} {$k < 600} {incr k} {
        lappend times [expr {$k * 1e-6}]
        lappend tail [expr {$k < $tail_cycle ? 0.5e-6 : 1e-6}]
        lappend common_mode [expr {$k < $cm_cycle ? 0.65 : 0.6}]
    }
    return [list $times $tail $common_mode]
}
lassign [settling 12 30] times tail common_mode
check wake_cm_last {wake::time 2e-6 5e-6 $times $tail $common_mode 256 0.05 0.02} 27e-6 1e-12
lassign [settling 30 12] times tail common_mode
check wake_tail_last {wake::time 2e-6 5e-6 $times $tail $common_mode 256 0.05 0.02} 27e-6 1e-12
lassign [settling 3 3] times tail common_mode
check wake_decision_last {wake::time 2e-6 9e-6 $times $tail $common_mode 256 0.05 0.02} 7e-6 1e-12
check_error wake_decision_early {wake::time 9e-6 5e-6 $times $tail $common_mode 256 0.05 0.02} {*before PD*}
check_error wake_short_record {wake::time 2e-6 5e-6 [lrange $times 0 99] $tail $common_mode 256 0.05 0.02} {*shorter*}

# A relapse late in the record counts, not the first entry into the band
set relapse $common_mode
lset relapse 400 0.65
check wake_relapse {wake::time 2e-6 9e-6 $times $tail $relapse 100 0.05 0.02} 398e-6 1e-12

# Merge the parallel fingers of an extracted cell
puts "running: merged fingers"
set merger [file join $here .. tcl merge_fingers.tcl]
set merged [file join [file dirname [file normalize [info script]]] .. build tests fingers.spice]
file mkdir [file dirname $merged]
proc merge {case} {
    global merger merged
    exec tclsh $merger $case $merged
    set channel [open $merged r]
    set text [read $channel]
    close $channel
    return $text
}
set text [merge [file join $cases fingers.spice]]
check fingers_devices {llength [regexp -all -inline -line {^XM\d+ } $text]} 3
check fingers_reversed_joined {regexp -line -inline {^XM0 .*} $text} {{XM0 A G B VSS sg13_lv_nmos ad=2e-13 pd=2e-06 as=2.33333e-13 ps=2.33333e-06 w=1u l=0.5u m=3 pre_layout=0}}
check fingers_dummy_split {regexp -line -inline {^XM1 .*} $text} {{XM1 VSS VSS VSS VSS sg13_lv_nmos ad=1.25e-12 pd=1.25e-05 as=1.25e-12 ps=1.25e-05 w=1u l=0.5u m=2 pre_layout=0}}
check fingers_width_apart {regexp -line -inline {^XM2 .*} $text} {{XM2 A G B VSS sg13_lv_nmos ad=1e-13 pd=1e-06 as=1e-13 ps=1e-06 w=2u l=0.5u m=1 pre_layout=0}}
check fingers_other_lines {regexp -line -inline {^C0 .*} $text} {{C0 A VSS 1f}}
check_error fingers_continued {merge [file join $cases fingers_continued.spice]} {*continued line*}
check_error fingers_no_width {merge [file join $cases fingers_no_width.spice]} {*no w in*}

report "measurement tests"
