# rico_decim testbench run

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build decim]
}
file mkdir $folder

# Check the tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "decim: $tool not found"
        exit 1
    }
}

# Compile
set image [file join $folder decim_tb.vvp]
file delete -force $image
puts "decim: compiling rtl/rico_decim.sv and benches/decim_tb.sv"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s decim_tb -o $image rtl/rico_decim.sv benches/decim_tb.sv 2>@1} message]} {
    puts stderr "decim: compile failed\n$message"
    exit 1
}
if {$message ne ""} {
    puts $message
}

# Simulate, echoing the testbench as it runs
set log [open [file join $folder decim_tb.log] w]
set pipe [open "|vvp -n $image 2>@1" r]
array set figure {}
set done 0
while {[gets $pipe line] >= 0} {
    puts $line
    puts $log $line
    if {[regexp {^decim_tb: (failures|unknown_outputs|checked_words) (\d+)$} $line -> name value]} {
        set figure($name) $value
    } elseif {$line eq "decim_tb: done"} {
        set done 1
    }
}
close $log
if {[catch {close $pipe} message]} {
    puts stderr "decim: vvp failed: $message"
    exit 1
}

# Report only what the testbench finished
if {!$done} {
    puts stderr "decim: the testbench stopped before its end"
    exit 1
}
foreach name {failures unknown_outputs checked_words} {
    if {![info exists figure($name)]} {
        puts stderr "decim: no $name line from the testbench"
        exit 1
    }
}
if {$figure(checked_words) == 0} {
    puts stderr "decim: no word was checked"
    exit 1
}
puts "failures = $figure(failures)"
puts "unknown_outputs = $figure(unknown_outputs)"
