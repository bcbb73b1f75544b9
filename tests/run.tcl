# Runs every tests/*.test in its own tclsh, then the pytest cross-checks in tests/python, and ends
# with "N passed, N failed".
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

# failed tests, as listed misses or as failures
proc tally {names} {
    global listed missed failed failures
    foreach name [lsort -unique $names] {
        if {$name in $listed} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
            lappend failures $name
        }
    }
}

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
    tally $names_failed
    # a file that stops outside a test, or reports no result, is a failure
    set counted [regexp -line {Total\s+\d+\s+Passed\s+\d+} $output]
    if {!$counted} {
        incr failed
        lappend failures [file tail $file]
    }
}

# Python cross-checks; pytest exits 0 or 1 when it ran, anything else means it could not
set status [catch {
    exec -ignorestderr python3 -m pytest -p no:cacheprovider -v --tb=short \
        [file join $here python] 2>@1
} output options]
regsub {\n?child process exited abnormally$} $output {} output
puts $output
set exit_code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
set names_failed {}
set counted 0
foreach line [split $output \n] {
    if {[regexp {^\S*?([^/\s]+::\S+) (PASSED|FAILED|ERROR)} $line -> name result]} {
        incr counted
        if {$result eq "PASSED"} {
            incr passed
        } else {
            lappend names_failed $name
        }
    }
}
tally $names_failed
if {$exit_code ni {0 1} || $counted == 0 || ($exit_code == 1) != ($names_failed ne "")} {
    incr failed
    lappend failures "pytest (exit $exit_code)"
}

if {$failures ne ""} {
    puts "failed: [join $failures {, }]"
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
