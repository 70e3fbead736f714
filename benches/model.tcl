# Model spectrum at the corner

set here [file dirname [info script]]
source [file join $here .. tcl model.tcl]
source [file join $here .. tcl fft.tcl]

# Tone at bin 66 of 2^16 cycles, 1007.08 Hz at 1 MHz, so that the record is coherent
set cycles 65536
set tone_bin 66
set amplitude_dbfs -6.0

if {[catch {
    # Fit the loop from the block runs
    set corner [model::corner]
    set folder [dict get $corner folder]
    set parameters [model::parameters $corner]

    # Run the model at -6 dBFS
    set amplitude [expr {[dict get $parameters full_scale] * 10 ** ($amplitude_dbfs / 20.0)}]
    puts "model: $cycles cycles at $amplitude_dbfs dBFS, tone bin $tone_bin"
    set start [clock microseconds]
    set bits [model::run $parameters $folder $cycles \
        [dict create amplitude $amplitude tone_bin $tone_bin record $cycles]]
    set model_s [expr {([clock microseconds] - $start) * 1e-6}]

    # Take the SNDR of the bit stream
    set sndr [fft::sndr $bits -rate [dict get $corner fclk] -tone_bin $tone_bin]
} message]} {
    puts stderr $message
    exit 1
}

dict with parameters {}
puts [format "beta = %.6g" $beta]
puts [format "alpha = %.6g" $alpha]
puts [format "dac = %.6g" $dac]
puts [format "gamma = %.6g" $gamma]
puts [format "g = %.6g" $g]
puts [format "offset1_mv = %.5g" [expr {1e3 * $offset1}]]
puts [format "offset2_mv = %.5g" [expr {1e3 * $offset2}]]
puts [format "noise1_uv = %.4g" [expr {1e6 * $noise1}]]
puts [format "noise2_uv = %.4g" [expr {1e6 * $noise2}]]
puts [format "noise_ota_uv = %.4g" [expr {1e6 * $noise_ota}]]
puts [format "vi_residual_uv = %.3g" [expr {1e6 * $vi_residual}]]
puts [format "v2_residual_uv = %.3g" [expr {1e6 * $v2_residual}]]
puts [format "block_cpu_s = %.1f" $cpu_s]
puts [format "model_run_s = %.2f" $model_s]
puts [format "sndr_db = %.2f" $sndr]
