# Whole-modulator conversion run

source [file join [file dirname [info script]] .. tcl trace.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

# Read the corner
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_XIN} {
    if {![info exists env($name)]} {
        puts stderr "modulator: $name is not set"
        exit 1
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set vdd $env(SIGNOFF_VDD)
set xin $env(SIGNOFF_XIN)
set folder $env(SIGNOFF_DIR)
puts "modulator: corner $env(SIGNOFF_CORNER), x = $xin"

# Timing: PD falls mid-cycle, the hold takes about 8 cycles, then 512 decisions
set period 1e-6
set pd_fall 2.3e-6
set cycles 512
set stop [expr {$pd_fall + 14e-6 + ($cycles + 1) * $period}]
set power_from 20e-6
set step_cap 20n
set power_to [expr {$power_from + 480e-6}]

# Write the deck for one step cap
proc write_deck {deck step} {
    global env root xin pd_fall stop vdd power_from power_to folder
    set channel [open $deck w]
    puts $channel "* rico_dsm conversion at x = $xin
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/spice/rico_dsm.spice\"
.param xin=$xin

* supplies, references and inputs through the source impedance
vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
vinp inp_s 0 {vcm + xin * (vrefp - vrefn) / 2}
vinn inn_s 0 {vcm - xin * (vrefp - vrefn) / 2}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}

* bias current that stops at VDD
bibias vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

* clock and power-down through the source impedance
* The clock is a PWL with a point every 2 ns for 30 ns after each edge, so that the steps restart
* through the phase edges and the decision window, which end about 30 ns after the edge at ss_cold.
* A PULSE clock drops some edge breakpoints, and a solve across the whole edge or a regenerating
* latch can then run away. The point a tenth into each edge makes the first step after the edge's
* breakpoint 10 ps; at 0.1 ns the ff_hot run at x = -0.5 stopped at the start of a rising edge.
* With points only to 20 ns the ss_cold run at x = 0 stopped in the P2 edge, 23 ns after a fall.
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vpd pd_s 0 pwl(0 {vdd} $pd_fall {vdd} [expr {$pd_fall + 1e-9}] 0)
rclk clk_s clk {rsrc}
rpd pd_s pd {rsrc}

* the macro, with a pin load on its outputs
xdut vdd 0 inp inn vrefp vrefn vcm ibias clk pd bit rdy rico_dsm
cbit bit 0 50f
crdy rdy 0 50f

.save v(bit) v(rdy) i(vdd) i(vrefp) i(vrefn) i(vcm)
.tran 10n $stop 0 $step
.control
run
rusage all
meas tran t_rdy when v(rdy)=[expr {$vdd / 2}] rise=1
meas tran i_vdd avg i(vdd) from=$power_from to=$power_to
meas tran i_vrefp avg i(vrefp) from=$power_from to=$power_to
meas tran i_vrefn avg i(vrefn) from=$power_from to=$power_to
meas tran i_vcm avg i(vcm) from=$power_from to=$power_to
wrdata [file join $folder bit.txt] v(bit)
.endc
.end"
    close $channel
}

# Run ngspice once; a stopped run is a failure, never rerun
set deck [file join $folder modulator.sp]
set log [file join $folder modulator.log]
write_deck $deck $step_cap
set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp {(?i)timestep too small; time = ([0-9.eE+-]+)} $text -> stop_time]} {
    puts stderr "modulator: ngspice stopped at [format %.3f [expr {$stop_time * 1e6}]] us with 'timestep too small', see $log"
    exit 1
}
if {$failed} {
    puts stderr "modulator: ngspice failed: $message"
    exit 1
}
# A transient fallback for the operating point can leave latches undecided, so it counts as a failure
foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)transient op started} {(?i)simulation\(s\) aborted}} {
    if {[regexp $pattern $text line]} {
        puts stderr "modulator: ngspice reported '$line', see $log"
        exit 1
    }
}

# Pick the measured values
proc measured {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        puts stderr "modulator: no value for $name"
        exit 1
    }
    return $value
}
set t_rdy [measured $text t_rdy]

# Simulator effort: Newton iterations a timepoint and rejected share
foreach {key pattern} {
    cpu {Total analysis time \(seconds\) = (\S+)}
    iterations {Transient iterations = (\S+)}
    accepted {Accepted timepoints = (\S+)}
    rejected {Rejected timepoints = (\S+)}
} {
    if {![regexp -line $pattern $text -> effort($key)] || ![string is double -strict $effort($key)]} {
        puts stderr "modulator: ngspice printed no '$key' figure"
        exit 1
    }
}
set points [expr {$effort(accepted) + $effort(rejected)}]
if {$points <= 0} {
    puts stderr "modulator: ngspice reported no timepoints"
    exit 1
}

# Sample BIT late in each phase 2, from the first decision on
set start [expr {floor($t_rdy / $period + 0.02) * $period + 0.9 * $period}]
if {$start + $cycles * $period > $stop} {
    puts stderr "modulator: RDY rose at $t_rdy, too late for $cycles bits"
    exit 1
}
set bits [trace::bits [trace::read [file join $folder bit.txt]] $start $period $cycles [expr {$vdd / 2}]]
set density [trace::density $bits]
set error [trace::density_error $density $xin]

# Power into VDD and the reference pins
set power 0
foreach {source volts} [list vdd $vdd vrefp $env(SIGNOFF_VREFP) vrefn $env(SIGNOFF_VREFN) vcm $env(SIGNOFF_VCM)] {
    set power [expr {$power - $volts * [measured $text i_$source]}]
}

puts [format "rdy_us = %.3f" [expr {$t_rdy * 1e6}]]
puts [format "density = %.5f" $density]
puts "cpu_s = $effort(cpu)"
puts [format "iterations_per_point = %.2f" [expr {double($effort(iterations)) / $points}]]
puts [format "rejected_pct = %.1f" [expr {100.0 * $effort(rejected) / $points}]]
puts [format "points_per_cycle = %.0f" [expr {$points * $period / $stop}]]
puts [format "density_err_pct = %.4f" $error]
puts [format "power_uw = %.4f" [expr {$power * 1e6}]]

# Model at the same input, fitted from this corner's block runs
if {[catch {model::dc_density $xin $cycles} model_density]} {
    puts stderr "modulator: $model_density"
    exit 1
}
puts [format "model_density = %.5f" $model_density]
puts [format "model_diff_pct = %.4f" [expr {100 * abs($model_density - $density)}]]
