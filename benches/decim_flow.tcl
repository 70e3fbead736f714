# rico_decim place and route

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build decim_flow]
}
set cores 2
if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
}

proc fail {message} {
    puts stderr "decim_flow: $message"
    exit 1
}

# Check the tools and the platform
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set library [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
array set liberty [list \
    slow [file join $library sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $library sg13g2_stdcell_fast_1p32V_m40C.lib]]
foreach corner {slow fast} {
    if {![file exists $liberty($corner)]} {
        fail "missing $liberty($corner)"
    }
}

# Start from an empty work folder
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set results [file join $work results ihp-sg13g2 rico_decim base]
set logs [file join $work logs ihp-sg13g2 rico_decim base]

# Run the flow from the work folder, echoing each stage
puts "decim_flow: ORFS in $work on $cores cores"
set log [open [file join $work flow.log] w]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]
cd $work
set pipe [open |[concat $command [list 2>@1]] r]
cd $root
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts "decim_flow: stage $stage ($script)"
        flush stdout
    }
}
close $log
if {[catch {close $pipe} message]} {
    fail "the flow failed, see [file join $work flow.log]: $message"
}
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# Add up the CPU time of the stages
set cpu 0.0
foreach file [glob -nocomplain -directory $logs *.log] {
    set channel [open $file]
    foreach {-> user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read $channel]] {
        set cpu [expr {$cpu + $user + $system}]
    }
    close $channel
}
puts [format "decim_flow: flow CPU time %.0f s" $cpu]

# Count routing and antenna violations after detailed routing
set channel [open [file join $logs 5_2_route.json]]
set metrics [read $channel]
close $channel
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\": (\\d+)\[,\n\]" $metrics -> count]} {
        fail "no $key in 5_2_route.json"
    }
    puts "decim_flow: $key $count"
    incr violations $count
}

# Time the routed block at each corner on its own
foreach corner {slow fast} {
    set env(DECIM_RESULTS) $results
    set env(DECIM_LIBERTY) $liberty($corner)
    set env(DECIM_CORNER) $corner
    set report [file join $work timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow decim_flow.tcl] > $report 2>@1} message]} {
        fail "timing at $corner failed, see $report: $message"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {![regexp "decim_flow: slack $corner $check (-?\[0-9.\]+)\n" $text -> value]} {
            fail "no $check slack at $corner in $report"
        }
        if {abs($value) > 1e6} {
            fail "$check slack at $corner is $value, so nothing was timed"
        }
        puts "decim_flow: $corner $check slack $value ns"
        set slack($corner,$check) $value
    }
}

puts "setup_slack_ns = [expr {min($slack(slow,setup), $slack(fast,setup))}]"
puts "hold_slack_ns = [expr {min($slack(slow,hold), $slack(fast,hold))}]"
puts "route_violations = $violations"
