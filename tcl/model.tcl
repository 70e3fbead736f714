# rico_dsm real-number model from block runs

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable oversampling 128
}

# Corner settings from the signoff environment
proc model::corner {} {
    global env
    set corner {}
    foreach {key name} {
        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR name SIGNOFF_CORNER
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP fclk SIGNOFF_FCLK vrefp SIGNOFF_VREFP vrefn SIGNOFF_VREFN
    } {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model: $name is not set"
        }
        dict set corner $key $env($name)
    }
    foreach key {vdd temp fclk vrefp vrefn} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "model: $key of the corner is '[dict get $corner $key]', not a number"
        }
    }
    return $corner
}

# Run one ngspice deck and return its log, failing on any sign of trouble
proc model::spice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "model: ngspice failed on [file tail $deck]: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)transient op started} {(?i)simulation\(s\) aborted}} {
        if {[regexp $pattern $text line]} {
            error "model: ngspice reported '$line' in $log"
        }
    }
    return $text
}

# True for a number that is neither infinite nor NaN
proc model::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Value printed as "name = number" in a log
proc model::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![model::finite $value]} {
        error "model: ngspice printed no value for $name"
    }
    return $value
}

# Supplies, references and bias current shared by both block decks
proc model::supplies {} {
    return "vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
bibias vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))"
}

# Write the 32-cycle loop deck: forced bits 1100 and an input pattern 11110000
# The two patterns are orthogonal over eight cycles, so the fit can tell the DAC weight from the input weight.
# 32 cycles fit the gains within 0.05 % and the intercepts within 15 uV of a 64-cycle run at tt.
proc model::loop_deck {corner step} {
    set folder [dict get $corner folder]
    set deck [file join $folder loop.sp]
    set channel [open $deck w]
    puts $channel "* rico_dsm integrators with forced bits and a stepped input
.include \"[dict get $corner header]\"
.include \"[dict get $corner netlist]\"
.param ustep=$step

* supplies, references and the input through the source impedance
* The input steps in phase 2, so that every phase 1 samples a settled level.
[model::supplies]
vinp inp_s 0 pwl(0 {vcm - ustep / 2} {2.75 / fclk} {vcm - ustep / 2} {2.75 / fclk + tedge} {vcm + ustep / 2} {6.75 / fclk} {vcm + ustep / 2} {6.75 / fclk + tedge} {vcm - ustep / 2} {10.75 / fclk} {vcm - ustep / 2}) r={2.75 / fclk}
vinn inn_s 0 pwl(0 {vcm + ustep / 2} {2.75 / fclk} {vcm + ustep / 2} {2.75 / fclk + tedge} {vcm - ustep / 2} {6.75 / fclk} {vcm - ustep / 2} {6.75 / fclk + tedge} {vcm + ustep / 2} {10.75 / fclk} {vcm + ustep / 2}) r={2.75 / fclk}
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}

* clock, run and hold, held for one cycle
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vrun run_s 0 pwl(0 0 {1 / fclk} 0 {1 / fclk + tedge} {vdd})
vhold hold_s 0 pwl(0 {vdd} {1 / fclk} {vdd} {1 / fclk + tedge} 0)
rclk clk_s clk {rsrc}
rrun run_s run {rsrc}
rhold hold_s hold {rsrc}

* forced bit pattern 1100, changing in phase 1
vd d_s 0 pwl(0 0 {1.25 / fclk} 0 {1.25 / fclk + tedge} {vdd} {3.25 / fclk} {vdd} {3.25 / fclk + tedge} 0 {5.25 / fclk} 0) r={1.25 / fclk}
vdb db_s 0 pwl(0 {vdd} {1.25 / fclk} {vdd} {1.25 / fclk + tedge} 0 {3.25 / fclk} 0 {3.25 / fclk + tedge} {vdd} {5.25 / fclk} {vdd}) r={1.25 / fclk}
rd d_s d {rsrc}
rdb db_s db {rsrc}

* the two integrators with their amplifier, phases and DAC control
xphase clk run p1 p1b p1e p1eb p2 p2b p2e p2eb ckc vdd 0 phase_gen
xdac d db p2 selp selpb seln selnb vdd 0 dac_ctrl
xbias ibias 0 vbn vdd 0 bias
xint1 inp inn vrefp vrefn vcm vip vin selp selpb seln selnb p1 p1b p1e p1eb p2e p2eb hold run vdd 0 sc_int1
xint2 vip vin aip ain v2p v2n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb hold run vdd 0 sc_int2
xota aip ain v2p v2n vcm vrefn vbn 0 p1 p1b p2 p2b hold run vdd 0 ota

* comparator input load
ccmpp v2p 0 10f
ccmpn v2n 0 10f
cckc ckc 0 10f

.option reltol=1e-4 trtol=7 abstol=1e-12 vntol=1e-6
.save v(vip) v(vin) v(v2p) v(v2n) v(d) v(inp) v(inn)
.tran 2n {34 / fclk} 0 50n
.control
run
rusage all
wrdata [file join $folder vi.txt] v(vip)-v(vin)
wrdata [file join $folder v2.txt] v(v2p)-v(v2n)
wrdata [file join $folder d.txt] v(d)
wrdata [file join $folder u.txt] v(inp)-v(inn)
.endc
.end"
    close $channel
    return $deck
}

# Write the noise deck: sc_int2 and the ota held in phase 1 with Cs2 between VIP and AIP
# The output is the differential voltage across Cs2, whose charge is what the integrator keeps
# when P1E opens. The restore capacitor is a switched capacitor, so it enters as a resistor of
# 1 / (fclk C) across the level-shift capacitor.
proc model::noise_deck {corner restore_p restore_n band} {
    set folder [dict get $corner folder]
    set deck [file join $folder noise.sp]
    set fclk [dict get $corner fclk]
    set channel [open $deck w]
    puts $channel "* rico_dsm noise across Cs2 in phase 1
.include \"[dict get $corner header]\"
.include \"[dict get $corner netlist]\"

[model::supplies]

* ota clocks parked in phase 1, sc_int2 with P2 and P1E closed
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs1e s1e 0 {vdd}
vs1eb s1eb 0 0
vs2 s2 0 {vdd}
vs2b s2b 0 0
vs2e s2e 0 0
vs2eb s2eb 0 {vdd}

* differential test input at VIP and VIN
vtest test 0 dc 0 ac 1
evip vip vcm test 0 0.5
evin vin vcm test 0 -0.5

xbias ibias 0 vbn vdd 0 bias
xint2 vip vin aip ain v2p v2n vcm s1 s1b s1e s1eb s2 s2b s2e s2eb hold holdb vdd 0 sc_int2
xota aip ain v2p v2n vcm vrefn vbn 0 p1 p1b p2 p2b hold holdb vdd 0 ota
ccmpp v2p 0 10f
ccmpn v2n 0 10f

* hold the inputs at VCM for DC only
lhp aip vcm 1e12
lhn ain vcm 1e12

* hold the NMOS gates at their restored level through the restore resistors
vshp aip shp {vcm - vrefn}
vshn ain shn {vcm - vrefn}
lgnp xota.gnp shp 1e12
lgnn xota.gnn shn 1e12
rrsp xota.gnp shp [format %.6g [expr {1.0 / ($fclk * $restore_p)}]]
rrsn xota.gnn shn [format %.6g [expr {1.0 / ($fclk * $restore_n)}]]

* differential voltage across Cs2
bcs2 cs2 0 v = v(xint2.sbp) - v(xint2.sap) - v(xint2.sbn) + v(xint2.san)

* wideband noise with each source's share, then the in-band spectrum
* The wideband run starts well above the band, so that the low-frequency noise is counted once.
.control
op
noise v(cs2) vtest dec 20 1e5 1e10 1000
setplot noise2
print all > [file join $folder noise_sources.txt]
noise v(cs2) vtest dec 20 10 [format %.6g $band]
setplot noise3
wrdata [file join $folder noise_band.txt] onoise_spectrum
.endc
.end"
    close $channel
    return $deck
}

# Wideband noise of the sources inside the named instances, from a list printed by ngspice
# A device's own line is not a sum of its sources for every model, so only the lines of single
# sources count, and their sum must give the printed total.
proc model::noise_share {path instances} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^onoise_total(\S*) = (\S+)$} $text] {
        if {![model::finite $value]} {
            error "model: ngspice printed '$value' for noise source '$name'"
        }
        dict lappend values $name $value
    }
    if {![dict exists $values ""]} {
        error "model: no total output noise in $path"
    }
    set total [lindex [dict get $values ""] 0]
    set parents [dict create]
    foreach name [dict keys $values] {
        foreach index [lsearch -all [split $name ""] _] {
            dict set parents [string range $name 0 [expr {$index - 1}]] 1
        }
    }
    set all 0.0
    set share 0.0
    foreach name [dict keys $values] {
        if {$name eq "" || [dict exists $parents $name]} {
            continue
        }
        foreach value [dict get $values $name] {
            set power [expr {$value ** 2}]
            set all [expr {$all + $power}]
            foreach instance $instances {
                if {[string match -nocase "*.$instance.*" $name]} {
                    set share [expr {$share + $power}]
                    break
                }
            }
        }
    }
    if {abs(sqrt($all) - $total) > 0.02 * $total} {
        error "model: the noise sources in $path add to [expr {sqrt($all)}] V, not the total $total V"
    }
    if {$share == 0.0} {
        error "model: no noise source inside $instances in $path"
    }
    return [expr {sqrt($share)}]
}

# Power gain from Vi to the input at w = 2 pi f / fclk
# Noise added to Vi reaches the input through (1 - beta z^-1) / alpha.
proc model::vi_gain {beta alpha w} {
    return [expr {(1 - 2 * $beta * cos($w) + $beta ** 2) / $alpha ** 2}]
}

# Mean power gain from Vi to the input over a band from 0 to w = width
proc model::band_gain {beta alpha width} {
    return [expr {((1 + $beta ** 2) - 2 * $beta * sin($width) / $width) / $alpha ** 2}]
}

# Capacitance of the cap_cmim units between two nets of a cell, at 1.5 fF/um2 and 40 aF/um of edge
# The nets are matched rather than instance names, because an extracted cell numbers its devices.
proc model::capacitance {netlist cell top bottom} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set pattern "(?i)\\.subckt\\s+$cell\\M.*?\\n\\.ends"
    if {![regexp $pattern $text body]} {
        error "model: no subcircuit $cell in $netlist"
    }
    set total 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> plate1 plate2]} {
            continue
        }
        set plates [string tolower [list $plate1 $plate2]]
        if {$plates ne [string tolower [list $top $bottom]]} {
            continue
        }
        set size {}
        foreach key {w l} {
            if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(u?)" $line -> value unit]} {
                error "model: no $key on the cap_cmim line '$line' of $cell"
            }
            lappend size [expr {$unit eq "" ? $value * 1e6 : $value}]
        }
        set copies 1
        regexp -nocase {\sm=(\d+)} $line -> copies
        lassign $size width_um length_um
        set total [expr {$total + $copies * (1.5e-15 * $width_um * $length_um + 40e-18 * 2 * ($width_um + $length_um))}]
    }
    if {$total == 0.0} {
        error "model: no cap_cmim from $top to $bottom in $cell"
    }
    return $total
}

# Root-mean-square residual of a linear fit
proc model::residual {rows targets coefficients} {
    set sum 0.0
    foreach row $rows target $targets {
        set estimate 0.0
        foreach x $row c $coefficients {
            set estimate [expr {$estimate + $x * $c}]
        }
        set sum [expr {$sum + ($target - $estimate) ** 2}]
    }
    return [expr {sqrt($sum / [llength $rows])}]
}

# Fit vi(k+1) = beta vi(k) + h d(k) + a u(k) + c1 and v2(k) = gamma v2(k-1) - g vi(k) + c2
# Every sign is fitted, so that a reversed DAC or integrator reaches the model as it is.
proc model::fit_loop {vi v2 bits inputs} {
    set count [llength $vi]
    if {[llength $v2] != $count || [llength $bits] != $count || [llength $inputs] != $count} {
        error "model: sampled sequences of unequal length"
    }
    if {$count < 16} {
        error "model: $count samples are too few for the loop fit"
    }
    set rows {}
    set targets {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set sign [expr {[lindex $bits $k] ? 1.0 : -1.0}]
        lappend rows [list [lindex $vi $k] $sign [lindex $inputs $k] 1.0]
        lappend targets [lindex $vi [expr {$k + 1}]]
    }
    set first [fit::least_squares $rows $targets]
    set vi_residual [model::residual $rows $targets $first]
    lassign $first beta dac_weight input_weight c1
    set rows {}
    set targets {}
    for {set k 1} {$k < $count} {incr k} {
        lappend rows [list [lindex $v2 [expr {$k - 1}]] [lindex $vi $k] 1.0]
        lappend targets [lindex $v2 $k]
    }
    set second [fit::least_squares $rows $targets]
    set v2_residual [model::residual $rows $targets $second]
    lassign $second gamma minus_g c2
    foreach value [concat $first $second] {
        if {![model::finite $value]} {
            error "model: the loop fit gives '$value'"
        }
    }
    if {$input_weight == 0 || $minus_g == 0} {
        error "model: the fit finds no input or no second integrator"
    }

    # Refuse a loop that the equations do not describe: the residual must stay a small part of a DAC step
    if {$vi_residual > 0.05 * abs($dac_weight) || $v2_residual > 0.05 * abs($minus_g * $dac_weight)} {
        error "model: the integrators do not follow the loop equations (residuals $vi_residual and $v2_residual V)"
    }
    return [dict create beta $beta dac_weight $dac_weight input_weight $input_weight c1 $c1 \
        gamma $gamma g [expr {-$minus_g}] c2 $c2 vi_residual $vi_residual v2_residual $v2_residual]
}

# Block runs at the corner: loop fit, amplifier noise and kT/C, as model parameters
proc model::parameters {{corner {}}} {
    variable boltzmann
    variable oversampling
    if {$corner eq ""} {
        set corner [model::corner]
    }
    set folder [dict get $corner folder]
    set period [expr {1.0 / [dict get $corner fclk]}]
    set threshold [expr {[dict get $corner vdd] / 2.0}]
    set full_scale [expr {[dict get $corner vrefp] - [dict get $corner vrefn]}]

    # Run the integrators
    puts "model: 32-cycle integrator run at [dict get $corner name]"
    set text [model::spice [model::loop_deck $corner 0.1] [file join $folder loop.log]]
    set cpu [model::printed $text {Total analysis time \(seconds\)}]

    # Sample Vi and the input in phase 1, V2 and D in phase 2 of cycles 2 to 33
    set vi_trace [trace::read [file join $folder vi.txt]]
    set v2_trace [trace::read [file join $folder v2.txt]]
    set d_trace [trace::read [file join $folder d.txt]]
    set u_trace [trace::read [file join $folder u.txt]]
    set vi {}
    set v2 {}
    set bits {}
    set inputs {}
    for {set k 2} {$k < 34} {incr k} {
        lappend vi [trace::at $vi_trace [expr {($k + 0.25) * $period}]]
        lappend inputs [trace::at $u_trace [expr {($k + 0.45) * $period}]]
        lappend v2 [trace::at $v2_trace [expr {($k + 0.75) * $period}]]
        lappend bits [expr {[trace::at $d_trace [expr {($k + 0.75) * $period}]] > $threshold}]
    }
    set found [model::fit_loop $vi $v2 $bits $inputs]

    # Turn the fit into the loop equations
    dict with found {}
    set alpha [expr {-$input_weight}]
    set parameters [dict create \
        beta $beta \
        alpha $alpha \
        dac [expr {$dac_weight / ($alpha * $full_scale)}] \
        gamma $gamma \
        g $g \
        full_scale $full_scale \
        offset1 [expr {-$c1 / $alpha}] \
        offset2 [expr {-$c2 / $g}]]

    # The comparator offset sits behind the second integrator's gain, and the nominal corners
    # carry no mismatch, so it enters as zero.
    dict set parameters offset3 0.0

    # Run the noise deck
    set netlist [dict get $corner netlist]
    set fclk [dict get $corner fclk]
    set band [expr {$fclk / (2.0 * $oversampling)}]
    set restore_p [model::capacitance $netlist ota RTP RBP]
    set restore_n [model::capacitance $netlist ota RTN RBN]
    puts "model: noise across Cs2 at [dict get $corner name]"
    model::spice [model::noise_deck $corner $restore_p $restore_n $band] [file join $folder noise.log]
    set sampled [model::noise_share [file join $folder noise_sources.txt] {xota xbias}]
    lassign [trace::read [file join $folder noise_band.txt]] frequencies densities

    # Refer the in-band spectrum to the input
    set low_vi 0.0
    set low_input 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        set h0 [model::vi_gain $beta $alpha [expr {2 * acos(-1) * $f0 / $fclk}]]
        set h1 [model::vi_gain $beta $alpha [expr {2 * acos(-1) * $f1 / $fclk}]]
        set low_vi [expr {$low_vi + ($f1 - $f0) * ($s0 ** 2 + $s1 ** 2) / 2}]
        set low_input [expr {$low_input + ($f1 - $f0) * ($h0 * $s0 ** 2 + $h1 * $s1 ** 2) / 2}]
    }
    set low_vi [expr {sqrt($low_vi)}]
    set low_input [expr {sqrt($low_input)}]

    # Noise a cycle, as an estimate, because ngspice has no periodic noise analysis.
    # Cs and Cs2 each take kT/C on each side at both of their sampling events. Of the amplifier's
    # noise, Cs2 keeps the part across it when P1E opens, once, and the switches' part of that
    # is already in the kT/C of Cs2. Nothing samples AIP in phase 2, so the flicker noise and the
    # restore capacitor's kT/C are not cancelled. They are carried as a white Gaussian a cycle
    # at Vi with the same in-band power at the input, which spreads them evenly over the band.
    set kt [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    set cs [model::capacitance $netlist sc_int1 IPP OPP]
    set cs2 [model::capacitance $netlist sc_int2 SBP SAP]
    set white_gain [expr {sqrt([model::band_gain $beta $alpha [expr {acos(-1) / $oversampling}]] / $oversampling)}]
    set noise_cs2 [expr {sqrt(4 * $kt / $cs2)}]
    set noise_low [expr {$low_input / $white_gain}]
    dict set parameters noise1 [expr {sqrt(4 * $kt / $cs)}]
    dict set parameters noise2 [expr {sqrt($noise_cs2 ** 2 + $sampled ** 2 + $noise_low ** 2)}]

    # In-band noise at the input, term by term
    set terms [dict create \
        cs [expr {sqrt(4 * $kt / $cs / $oversampling)}] \
        cs2 [expr {$noise_cs2 * $white_gain}] \
        ota_sampled [expr {$sampled * $white_gain}] \
        lowfreq $low_input]
    set power 0.0
    dict for {name value} $terms {
        set power [expr {$power + $value ** 2}]
    }
    dict set terms total [expr {sqrt($power)}]
    dict set parameters terms $terms
    dict set parameters sampled $sampled
    dict set parameters lowfreq_vi $low_vi
    dict set parameters restore [list $restore_p $restore_n]
    dict set parameters cs $cs
    dict set parameters cs2 $cs2
    dict set parameters cpu_s $cpu
    dict set parameters vi_residual [dict get $found vi_residual]
    dict set parameters v2_residual [dict get $found v2_residual]
    return $parameters
}

# Compile the model into a folder
proc model::compile {folder} {
    variable root
    set binary [file join $folder rico_dsm_model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary \
            [file join $root model rico_dsm_model.sv] [file join $root model rico_dsm_model_tb.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $binary
}

# Run the model and return its bits
proc model::run {parameters folder cycles stimulus {seed 1}} {
    set binary [model::compile $folder]
    set bits_file [file join $folder model_bits.txt]
    file delete $bits_file
    set arguments [list +cycles=$cycles +bits=$bits_file +seed=$seed]
    foreach name {beta alpha dac gamma g full_scale offset1 offset2 offset3 noise1 noise2} {
        if {![dict exists $parameters $name]} {
            error "model: parameter $name is missing"
        }
        lappend arguments +$name=[format %.9g [dict get $parameters $name]]
    }
    dict for {name value} $stimulus {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} message]} {
        error "model: vvp failed: $message"
    }
    if {[regexp {(?i)fatal|error} $message line]} {
        error "model: the model run reported '$line'"
    }
    set channel [open $bits_file r]
    set bits [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $bits] != $cycles} {
        error "model: the model wrote [llength $bits] bits for $cycles cycles"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "model: the model wrote '$bit', which is no bit"
        }
    }
    return $bits
}

# Bit density of the model at a DC input of x full scales
proc model::density {parameters folder x {cycles 512}} {
    if {![string is double -strict $x]} {
        error "model: input '$x' is not a number"
    }
    set level [expr {$x * [dict get $parameters full_scale]}]
    return [trace::density [model::run $parameters $folder $cycles [dict create level $level]]]
}

# Block runs and model density in one call, for the modulator bench
# The transistor transient carries no noise, so the model it is held to runs without noise too.
proc model::dc_density {x {cycles 512}} {
    set corner [model::corner]
    set parameters [model::parameters $corner]
    dict set parameters noise1 0.0
    dict set parameters noise2 0.0
    return [model::density $parameters [dict get $corner folder] $x $cycles]
}
