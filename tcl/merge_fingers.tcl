# Parallel MOS fingers of an extracted cell as one device each

# Usage: tclsh tcl/merge_fingers.tcl IN OUT
# Magic writes each gate finger as its own device. Fingers that share gate, bulk, the pair of
# diffusion nets, width and length become one device with m = their count, and the drain and
# source areas and perimeters of each net are summed, so the junction capacitance stays the same.

# Convert a SPICE number with its scale suffix
proc value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number suffix] || ![string is double -strict $number]} {
        error "merge_fingers: '$text' is not a number"
    }
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "merge_fingers: unknown scale '$suffix' in '$text'"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Read one device line into its nets and parameters
proc device {line} {
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name drain gate source bulk model
    set parameters [dict create m 1]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $pair -> key text]} {
            error "merge_fingers: cannot read '$pair' in: $line"
        }
        dict set parameters $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "merge_fingers: no $key in: $line"
        }
    }
    return [list $drain $gate $source $bulk $model $parameters]
}

# Write a merged group as one device
proc merged {index group} {
    lassign [lindex $group 0] drain gate source bulk model parameters
    set count 0
    set area [dict create $drain 0.0 $source 0.0]
    set perimeter [dict create $drain 0.0 $source 0.0]
    foreach finger $group {
        lassign $finger d g s b x p
        set m [dict get $p m]
        incr count $m
        dict set area $d [expr {[dict get $area $d] + $m * [value [dict get $p ad]]}]
        dict set area $s [expr {[dict get $area $s] + $m * [value [dict get $p as]]}]
        dict set perimeter $d [expr {[dict get $perimeter $d] + $m * [value [dict get $p pd]]}]
        dict set perimeter $s [expr {[dict get $perimeter $s] + $m * [value [dict get $p ps]]}]
    }

    # A dummy with both diffusions on one net splits that net's total evenly
    if {$drain eq $source} {
        set ad [expr {[dict get $area $drain] / 2.0 / $count}]
        set as $ad
        set pd [expr {[dict get $perimeter $drain] / 2.0 / $count}]
        set ps $pd
    } else {
        set ad [expr {[dict get $area $drain] / $count}]
        set as [expr {[dict get $area $source] / $count}]
        set pd [expr {[dict get $perimeter $drain] / $count}]
        set ps [expr {[dict get $perimeter $source] / $count}]
    }
    set line [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d" \
        $index $drain $gate $source $bulk $model $ad $pd $as $ps \
        [dict get $parameters w] [dict get $parameters l] $count]
    dict for {key text} $parameters {
        if {$key ni {w l ad as pd ps m}} {
            append line " $key=$text"
        }
    }
    return $line
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/merge_fingers.tcl IN OUT"
    exit 2
}
lassign $argv input output
set channel [open $input r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

# Refuse continued lines, which this reader does not join
foreach line $lines {
    if {[regexp {^\+} $line]} {
        puts stderr "merge_fingers: $input holds a continued line, which is not read: $line"
        exit 1
    }
}

# Group the fingers in the order of their first appearance
set kept {}
set groups [dict create]
set devices 0
foreach line $lines {
    if {![regexp {^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_(lv|hv)_(n|p)mos\s} $line]} {
        lappend kept [list line $line]
        continue
    }
    incr devices
    if {[catch {device $line} found]} {
        puts stderr $found
        exit 1
    }
    lassign $found drain gate source bulk model parameters
    set diffusions [lsort [list $drain $source]]
    set key [list $model $gate $bulk $diffusions [dict get $parameters w] [dict get $parameters l]]
    dict for {name text} $parameters {
        if {$name ni {w l ad as pd ps m}} {
            lappend key $name=$text
        }
    }
    if {![dict exists $groups $key]} {
        lappend kept [list group $key]
        dict set groups $key {}
    }
    dict lappend groups $key [list $drain $gate $source $bulk $model $parameters]
}

# Write the cell back with one device a group
set channel [open $output w]
set index 0
foreach item $kept {
    lassign $item kind content
    if {$kind eq "line"} {
        puts $channel $content
    } elseif {[catch {merged $index [dict get $groups $content]} line]} {
        close $channel
        file delete $output
        puts stderr $line
        exit 1
    } else {
        puts $channel $line
        incr index
    }
}
close $channel
puts "merge_fingers: [file tail $input]: $devices fingers into $index devices"
