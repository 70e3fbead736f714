# Model spectrum at the corner

set here [file dirname [info script]]
source [file join $here .. tcl model.tcl]
source [file join $here .. tcl fft.tcl]

# Tone at bin 66 of 2^16 cycles, 1007.08 Hz at 1 MHz, so that the record is coherent
set cycles 65536
set tone_bin 66
set amplitude_dbfs -6.0

# Noise seeds, judged by the lowest SNDR
set seeds {1 2 3 4}

if {[catch {
    # Fit the loop and estimate the noise from the block runs
    set corner [model::corner]
    set folder [dict get $corner folder]
    set fclk [dict get $corner fclk]
    set band [expr {$fclk / (2.0 * $model::oversampling)}]
    set parameters [model::parameters $corner]
    set amplitude [expr {[dict get $parameters full_scale] * 10 ** ($amplitude_dbfs / 20.0)}]
    set stimulus [dict create amplitude $amplitude tone_bin $tone_bin record $cycles]

    # Run the model at -6 dBFS once per seed
    set sndr {}
    set model_us 0
    foreach seed $seeds {
        puts "model: $cycles cycles at $amplitude_dbfs dBFS, tone bin $tone_bin, seed $seed"
        set start [clock microseconds]
        set bits [model::run $parameters $folder $cycles $stimulus $seed]
        incr model_us [expr {[clock microseconds] - $start}]
        dict set sndr $seed [fft::sndr $bits -rate $fclk -band $band -tone_bin $tone_bin]
    }
    set model_s [expr {$model_us * 1e-6 / [llength $seeds]}]

    # Run it once without noise, for the quantisation floor
    puts "model: $cycles cycles without noise"
    set quiet [dict merge $parameters {noise1 0.0 noise2 0.0}]
    set sndr_quiet [fft::sndr [model::run $quiet $folder $cycles $stimulus] \
        -rate $fclk -band $band -tone_bin $tone_bin]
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
puts [format "vi_residual_uv = %.3g" [expr {1e6 * $vi_residual}]]
puts [format "v2_residual_uv = %.3g" [expr {1e6 * $v2_residual}]]

# Noise estimate in band at the input, then the sigmas a cycle that the model draws
foreach name {cs cs2 ota_sampled lowfreq total} {
    puts [format "noise_%s_uv = %.4g" $name [expr {1e6 * [dict get $terms $name]}]]
}
lassign $restore restore_p restore_n
puts [format "restore_p_ff = %.4g" [expr {1e15 * $restore_p}]]
puts [format "restore_n_ff = %.4g" [expr {1e15 * $restore_n}]]
puts [format "restore_mohm = %.4g" [expr {1e-6 / ($fclk * $restore_p)}]]
puts [format "sampled_cs2_uv = %.4g" [expr {1e6 * $sampled}]]
puts [format "lowfreq_vi_uv = %.4g" [expr {1e6 * $lowfreq_vi}]]
puts [format "noise1_uv = %.4g" [expr {1e6 * $noise1}]]
puts [format "noise2_uv = %.4g" [expr {1e6 * $noise2}]]

puts [format "block_cpu_s = %.1f" $cpu_s]
puts [format "model_run_s = %.2f" $model_s]
puts [format "sndr_quiet_db = %.2f" $sndr_quiet]
dict for {seed value} $sndr {
    puts [format "sndr_seed%d_db = %.2f" $seed $value]
}
puts [format "sndr_db = %.2f" [tcl::mathfunc::min {*}[dict values $sndr]]]
