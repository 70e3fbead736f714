# Offset from the sampled integrator states of the offset deck

source [file join [file dirname [info script]] .. tcl trace.tcl]
source [file join [file dirname [info script]] .. tcl loopfit.tcl]

set folder $env(SIGNOFF_DIR)
set period [expr {1.0 / $env(SIGNOFF_FCLK)}]
set threshold [expr {$env(SIGNOFF_VDD) / 2}]

# Sample Vi in phase 1, V2 and D in phase 2 of cycles 2 to 33 (32 cycles fit within 0.05 mV of 64)
set vi_trace [trace::read [file join $folder vi.txt]]
set v2_trace [trace::read [file join $folder v2.txt]]
set d_trace [trace::read [file join $folder d.txt]]
set vi {}
set v2 {}
set bits {}
for {set k 2} {$k < 34} {incr k} {
    lappend vi [trace::at $vi_trace [expr {($k + 0.25) * $period}]]
    lappend v2 [trace::at $v2_trace [expr {($k + 0.75) * $period}]]
    lappend bits [expr {[trace::at $d_trace [expr {($k + 0.75) * $period}]] > $threshold}]
}

set coefficients [loopfit::coefficients $vi $v2 $bits]
dict for {name value} $coefficients {
    puts [format "%s = %.6g" $name $value]
}
puts [format "vos_mv = %.4f" [expr {1e3 * [loopfit::offset $coefficients]}]]
