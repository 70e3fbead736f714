# Test harness

set passed 0
set failed 0
set misses {}

proc check {name script expected {tolerance 0}} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        set ok 0
        set result "error: $result"
    } elseif {$tolerance == 0} {
        set ok [expr {$result eq $expected}]
    } else {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    }
    if {$ok} {
        incr passed
        puts "pass  $name ($result)"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name: got $result, expected $expected"
    }
    flush stdout
}

proc check_error {name script pattern} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name: expected an error matching '$pattern', got '$result'"
    }
    flush stdout
}

# Print the tally and exit non-zero on any miss
proc report {title} {
    global passed failed misses
    puts "$title: $passed passed, $failed failed"
    if {[llength $misses]} {
        puts "misses: [join $misses {, }]"
    }
    exit [expr {$failed > 0}]
}
