# Sizing faults of the regulated oscillator at every locked corner
# Usage: tclsh studies/regulator_faults.tcl ?SIZING? (under taskset to share the cores)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root studies study_common.tcl]

namespace eval ::faults {
    namespace import ::study::figure ::study::cell
    variable root $::root
    variable patches {tail_half_width r1_too_few_segments}
    variable stop 13.1e-6
    variable startup_limit 5e-6
    # frequency rows in Hz: the typical row at tt, the corner row elsewhere
    variable typical_row {9e6 11e6}
    variable corner_row {7e6 13e6}
}

# classification

proc ::faults::row {corner} {
    variable typical_row
    variable corner_row
    return [expr {$corner eq "tt" ? $typical_row : $corner_row}]
}

# Why the fault is caught at this corner; empty when it survives. A missing or garbled figure is
# an error, so that it can never pass for a catch.
proc ::faults::caught {result corner} {
    variable startup_limit
    set started [figure $result started]
    if {$started != 0 && $started != 1} {
        error "started '$started' is neither 0 nor 1"
    }
    if {$started == 0} {
        return [list "no start"]
    }
    set reasons {}
    set t_start [figure $result t_start]
    if {$t_start > $startup_limit} {
        lappend reasons [format "start-up %.2f us" [expr {1e6 * $t_start}]]
    }
    set frequency [figure $result frequency]
    lassign [row $corner] low high
    if {$frequency < $low || $frequency > $high} {
        lappend reasons [format "%.3f MHz outside %g to %g MHz" [expr {1e-6 * $frequency}] \
            [expr {1e-6 * $low}] [expr {1e-6 * $high}]]
    }
    return $reasons
}

# Corners where a fault survives, in the given order; a corner that cannot be judged is an error
proc ::faults::survivors {results} {
    set found {}
    dict for {corner result} $results {
        if {[caught $result $corner] eq ""} {
            lappend found $corner
        }
    }
    return $found
}

# runs

# Copy of the sizing file with one deliberate-test-bug patch applied, under build/study_faults
proc ::faults::patched {path name} {
    variable root
    set copy [file join $root build study_faults $name]
    file delete -force $copy
    file mkdir [file join $copy design]
    file copy $path [file join $copy design vdiba_osc.size]
    exec patch -s -p1 -d $copy -i [file join $root tests faults $name.patch]
    return [file join $copy design vdiba_osc.size]
}

# Lines of the patched copy that differ from the sizing file
proc ::faults::changed_lines {path copy} {
    set before [split [apasizer::ngspice::read_file $path] \n]
    set after [split [apasizer::ngspice::read_file $copy] \n]
    if {[llength $before] != [llength $after]} {
        error "the patch changed the number of lines of $path"
    }
    set changed [lmap old $before new $after {
        expr {$old eq $new ? [continue] : [string trim $new]}
    }]
    if {$changed eq ""} {
        error "the patch left $path unchanged"
    }
    return $changed
}

# Every corner in one parallel batch. If reading the batch fails, each corner is run again alone,
# because transients stops at the first unreadable run and would lose the others.
proc ::faults::run_corners {prefix sizing units corners floor} {
    variable stop
    set names [dict keys $corners]
    puts stderr "running $prefix at [llength $names] corners"
    if {![catch {apasizer::size::transients $prefix $sizing $units $corners $names $stop $floor} results]} {
        return $results
    }
    set results [dict create]
    foreach name $names {
        if {[catch {apasizer::size::transients $prefix $sizing $units $corners [list $name] $stop $floor} found]} {
            dict set results $name [dict create error $found]
        } else {
            set results [dict merge $results $found]
        }
    }
    return $results
}

# report

# caught, survives, or not judged, with the reasons
proc ::faults::verdict {result corner} {
    if {[dict exists $result error]} {
        return [list unread [dict get $result error]]
    }
    if {[catch {caught $result $corner} reasons]} {
        return [list unread $reasons]
    }
    if {$reasons eq ""} {
        return [list survives {}]
    }
    return [list caught $reasons]
}

proc ::faults::table {results} {
    set lines [list "| Corner | Started | Start-up (us) | Frequency (MHz) | Row (MHz) | Result |" \
        "|---|---|---|---|---|---|"]
    dict for {corner result} $results {
        lassign [verdict $result $corner] kind reasons
        lassign [row $corner] low high
        set range "[expr {$low / 1e6}] to [expr {$high / 1e6}]"
        switch $kind {
            unread {
                lappend lines "| $corner | | | | $range | not judged ([string map {| /} $reasons]) |"
                continue
            }
            caught {set text "caught ([join $reasons {, }])"}
            survives {set text "**survives**"}
        }
        set started [expr {[dict get $result started] == 1 ? "yes" : "no"}]
        set startup [cell $result t_start 1e6 %.2f]
        if {$started eq "no"} {
            set startup "over $startup"
        }
        lappend lines "| $corner | $started | $startup | [cell $result frequency 1e-6 %.3f] | $range | $text |"
    }
    return [join $lines \n]
}

# main

proc ::faults::main {arguments} {
    variable root
    variable patches
    variable stop
    variable startup_limit
    set started_at [clock seconds]

    set path [::study::sizing_path $root regulator_faults.tcl $arguments]
    set units [::study::units]
    set sizing [apasizer::size::read_sizing $path $units]
    set corners [apasizer::size::corners]

    set lines [list [::study::first_line $root regulator_faults.tcl $path] "" \
        "# Sizing faults of the regulated oscillator" ""]
    lappend lines "Each deliberate-test-bug patch in tests/faults is applied to a copy of the sizing file\
        (under build/study_faults), and the faulty netlist is run from enable at all ten locked corners, a\
        transient of [format %.1f [expr {1e6 * $stop}]] us with EN rising at 0.5 us in\
        build/runs/study_fault_PATCH_CORNER. A fault is caught at a corner if the oscillator does not start\
        within [format %.0f [expr {1e6 * $startup_limit}]] us of EN, or if it runs outside the typical\
        frequency row at tt or the corner row elsewhere. Start-up and frequency are read as the sizing's own\
        transients read them, with the settled swing at OUT above half the sizing's swing_out_pp. The design\
        is never changed to catch a fault." ""

    set all_survivors {}
    set unread 0
    foreach name $patches {
        set copy [patched $path $name]
        set broken [apasizer::size::read_sizing $copy $units]
        set floor [apasizer::size::start_floor $broken]
        set results [run_corners study_fault_$name $broken $units $corners $floor]

        set found {}
        dict for {corner result} $results {
            lassign [verdict $result $corner] kind
            if {$kind eq "survives"} {
                lappend found $corner
                lappend all_survivors "$name at $corner"
            } elseif {$kind eq "unread"} {
                incr unread
            }
        }
        set planted [changed_lines $path $copy]
        lappend lines "## $name" "" "The patch sets `[join $planted {`, `}]`." "" [table $results] ""
        if {$found eq ""} {
            lappend lines "The fault is caught at every corner that was judged." ""
        } else {
            lappend lines "The fault survives at [join $found {, }]." ""
        }
    }

    lappend lines "## Surviving faults" ""
    if {$all_survivors eq "" && $unread == 0} {
        lappend lines "None. Both faults are caught at every corner."
    } elseif {$all_survivors eq ""} {
        lappend lines "None among the corners that were judged."
    } else {
        foreach survivor $all_survivors {
            lappend lines "- $survivor"
        }
    }
    if {$unread > 0} {
        lappend lines "" "$unread runs could not be read or judged, and they count as neither caught nor survived."
    }
    lappend lines "" "The study took [format %.0f [expr {([clock seconds] - $started_at) / 60.0}]] minutes on\
        [apasizer::ngspice::cores] cores."
    set output [file join $root studies regulator_faults.md]
    apasizer::ngspice::write_file $output "[join $lines \n]\n"
    puts "wrote $output"
    if {$all_survivors ne ""} {
        puts "surviving: [join $all_survivors {, }]"
    }
    return [expr {$unread > 0}]
}

if {![info exists ::study_procs_only]} {
    exit [::faults::main $argv]
}
