# Runs every tests/*.test in its own tclsh and ends with "N passed, N failed".
# A failing test named in tests/misses.txt is a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

set listed {}
set channel [open [file join $here misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lappend listed [lindex $line 0]
}
close $channel

set passed 0
set failed 0
set missed 0
set failures {}

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec -ignorestderr [info nameofexecutable] $file -verbose pe 2>@1} output
    puts $output
    set names_failed {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend names_failed $name
        }
    }
    foreach name [lsort -unique $names_failed] {
        if {$name in $listed} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
            lappend failures $name
        }
    }
    # a file that stops outside a test, or reports no result, is a failure
    set counted [regexp -line {Total\s+\d+\s+Passed\s+\d+} $output]
    if {!$counted} {
        incr failed
        lappend failures [file tail $file]
    }
}

if {$failures ne ""} {
    puts "failed: [join $failures {, }]"
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
