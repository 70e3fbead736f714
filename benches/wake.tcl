# Wake-up figures from the traces of the wake deck

source [file join [file dirname [info script]] .. tcl wake.tcl]

set folder $env(SIGNOFF_DIR)
set period [expr {1.0 / $env(SIGNOFF_FCLK)}]
set threshold [expr {$env(SIGNOFF_VDD) / 2}]
set pd_fall 5.3e-6

# Find RUN rising and the first decision, at the end of the first phase 1
set rdy [trace::read [file join $folder rdy.txt]]
set run_rise ""
foreach time [lindex $rdy 0] value [lindex $rdy 1] {
    if {$time > $pd_fall && $value > $threshold} {
        set run_rise $time
        break
    }
}
if {$run_rise eq ""} {
    puts stderr "wake: RDY never rose"
    exit 1
}
set first_cycle [expr {floor($run_rise / $period + 0.02) * $period}]
set first_decision [expr {$first_cycle + 0.5 * $period}]
puts [format "run_us = %.3f" [expr {($run_rise - $pd_fall) * 1e6}]]

# Sample tail current and output common mode once a cycle, late in phase 2
set tail_trace [trace::read [file join $folder tail.txt]]
set cm_trace [trace::read [file join $folder cm.txt]]
set end [lindex $cm_trace 0 end]
set times {}
set tail {}
set common_mode {}
for {set time [expr {ceil($pd_fall / $period) * $period + 0.9 * $period}]} {$time < $end} {set time [expr {$time + $period}]} {
    lappend times $time
    lappend tail [trace::at $tail_trace $time]
    lappend common_mode [trace::at $cm_trace $time]
}
set wake_time [wake::time $pd_fall $first_decision $times $tail $common_mode 128 0.05 0.020]

# Input in full scales, from the deck's own trace
set full_scale [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]
set xin [expr {[trace::at [trace::read [file join $folder input.txt]] $first_cycle] / $full_scale}]

# First 256 bits against the settled density (1 + x)/2
# The loop's own static error is held by the 512-cycle modulator runs, so the wake run stops
# after its first 256 decisions.
set bits [trace::bits [trace::read [file join $folder bit.txt]] [expr {$first_cycle + 0.9 * $period}] $period 256 $threshold]

puts [format "xin = %.4f" $xin]
puts [format "t_wake_us = %.3f" [expr {$wake_time * 1e6}]]
puts [format "density_step_pct = %.4f" [trace::density_error [trace::density $bits] $xin]]
