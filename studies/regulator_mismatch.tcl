# Regulated oscillator under mismatch: seeds 1 to 20 at tt, ff_cold and fs_cold_high
# Usage: tclsh studies/regulator_mismatch.tcl ?SIZING? (under taskset to share the cores)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root studies study_common.tcl]

namespace eval ::mismatch {
    namespace import ::study::figure ::study::cell
    variable root $::root
    variable corner_names {tt ff_cold fs_cold_high}
    variable seeds 20
    variable stop 13.1e-6
    # a sample misses at a start-up or a THD over these
    variable startup_limit 5e-6
    variable thd_limit 5.0
    variable compared {t_start frequency swing thd_pct idd tail_running amplitude_a}
}

# classification

proc ::mismatch::started {result} {
    set value [figure $result started]
    if {$value != 0 && $value != 1} {
        error "started '$value' is neither 0 nor 1"
    }
    return [expr {int($value)}]
}

# Why a sample misses; empty when it passes
proc ::mismatch::misses {result} {
    variable startup_limit
    variable thd_limit
    if {![started $result]} {
        return [list "no start"]
    }
    set reasons {}
    set t_start [figure $result t_start]
    if {$t_start > $startup_limit} {
        lappend reasons [format "start-up %.2f us" [expr {1e6 * $t_start}]]
    }
    set thd [figure $result thd_pct]
    if {$thd > $thd_limit} {
        lappend reasons [format "THD %.2f%%" $thd]
    }
    return $reasons
}

# Sample with the latest start-up as {name t_start}; a sample that never started is later than
# any that did, and its t_start is the run time after EN
proc ::mismatch::worst_startup {results} {
    set worst {}
    dict for {name result} $results {
        set rank [list [expr {1 - [started $result]}] [figure $result t_start]]
        if {$worst eq "" || [lindex $rank 0] > [lindex $worst_rank 0]
                || ([lindex $rank 0] == [lindex $worst_rank 0] && [lindex $rank 1] > [lindex $worst_rank 1])} {
            set worst [list $name [lindex $rank 1]]
            set worst_rank $rank
        }
    }
    if {$worst eq ""} {
        error "no samples"
    }
    return $worst
}

# Sample with the highest THD among those that started, as {name thd_pct}; empty if none started
proc ::mismatch::worst_thd {results} {
    set worst {}
    dict for {name result} $results {
        if {![started $result]} {
            continue
        }
        set thd [figure $result thd_pct]
        if {$worst eq "" || $thd > [lindex $worst 1]} {
            set worst [list $name $thd]
        }
    }
    return $worst
}

# Whether two runs differ in any compared figure by more than a relative 1e-4
proc ::mismatch::differ {one other} {
    variable compared
    foreach key $compared {
        if {[dict exists $one $key] && [dict exists $other $key]} {
            set a [figure $one $key]
            set b [figure $other $key]
            if {abs($a - $b) > 1e-4 * max(abs($a), abs($b))} {
                return 1
            }
        }
    }
    return 0
}

# runs

# Transients in batches of one per core. A batch whose reading fails is run again one sample at
# a time, because transients stops at the first unreadable run and would lose the others.
proc ::mismatch::run_batches {prefix sizing units corners headers names floor} {
    variable stop
    set results [dict create]
    set size [apasizer::ngspice::cores]
    for {set first 0} {$first < [llength $names]} {incr first $size} {
        set batch [lrange $names $first [expr {$first + $size - 1}]]
        puts stderr "running [join $batch {, }]"
        if {![catch {apasizer::size::transients $prefix $sizing $units $corners $batch $stop $floor $headers} found]} {
            set results [dict merge $results $found]
            continue
        }
        foreach name $batch {
            if {[catch {apasizer::size::transients $prefix $sizing $units $corners [list $name] $stop $floor $headers} found]} {
                dict set results $name [dict create error $found]
            } else {
                set results [dict merge $results $found]
            }
        }
    }
    return $results
}

# corner entries under the samples' names
proc ::mismatch::sample_corners {corners names} {
    set samples [dict create]
    foreach name $names {
        regexp {^(.+)_s[0-9]+$} $name -> corner
        set entry [dict get $corners $corner]
        dict set entry name $name
        dict set samples $name $entry
    }
    return $samples
}

proc ::mismatch::headers {samples} {
    set headers [dict create]
    dict for {name entry} $samples {
        regexp {_s([0-9]+)$} $name -> seed
        dict with entry {}
        dict set headers $name [apasizer::ngspice::mismatch_header $process $vdd $temp $seed $res $cap]
    }
    return $headers
}

# report

proc ::mismatch::verdict {result} {
    if {[dict exists $result error]} {
        return "miss (not read: [string map {| /} [dict get $result error]])"
    }
    if {[catch {misses $result} reasons]} {
        return "miss (not judged: $reasons)"
    }
    if {$reasons eq ""} {
        return pass
    }
    return "miss ([join $reasons {, }])"
}

proc ::mismatch::row {name result} {
    if {[dict exists $result error]} {
        return "| $name | | | | | | | | [verdict $result] |"
    }
    set started [expr {[catch {started $result} value] ? "n/a" : ($value ? "yes" : "no")}]
    set startup [cell $result t_start 1e6 %.2f]
    if {$started eq "no"} {
        set startup "over $startup"
    }
    set settle "not settled"
    if {[dict exists $result settled] && [dict get $result settled] == 1} {
        set settle [cell $result settle 1e6 %.2f]
    }
    return "| $name | $started | $startup | [cell $result frequency 1e-6 %.3f] | [cell $result thd_pct 1 %.2f]\
        | [cell $result hd2_pct 1 %.2f] | [cell $result amplitude_a 1e3 %.1f] | $settle | [verdict $result] |"
}

proc ::mismatch::table {names results} {
    set lines [list "| Sample | Started | Start-up (us) | Frequency (MHz) | THD (%) | HD2 (%) | Amplitude at a (mV) | Settling (us) | Result |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach name $names {
        lappend lines [row $name [dict get $results $name]]
    }
    return [join $lines \n]
}

proc ::mismatch::write_report {path text} {
    apasizer::ngspice::write_file $path "[string trimright $text]\n"
    puts "wrote $path"
}

# main

proc ::mismatch::main {arguments} {
    variable root
    variable corner_names
    variable seeds
    variable stop
    variable startup_limit
    variable thd_limit
    set started_at [clock seconds]

    set path [::study::sizing_path $root regulator_mismatch.tcl $arguments]
    set units [::study::units]
    set sizing [apasizer::size::read_sizing $path $units]
    set floor [apasizer::size::start_floor $sizing]
    set corners [apasizer::size::corners]
    set output [file join $root studies regulator_mismatch.md]
    set lines [list [::study::first_line $root regulator_mismatch.tcl $path] "" "# Regulator under mismatch" ""]

    # mismatch switch, two seeds at tt against the plain corner
    set check_names {tt_s1 tt_s2}
    set samples [sample_corners $corners $check_names]
    set plain [dict create tt [dict get $corners tt]]
    set check [run_batches study_mismatch $sizing $units [dict merge $plain $samples] [headers $samples] \
        [list tt {*}$check_names] $floor]
    set active 0
    if {![dict exists $check tt error] && ![dict exists $check tt_s1 error] && ![dict exists $check tt_s2 error]} {
        set active [expr {[differ [dict get $check tt_s1] [dict get $check tt_s2]]
            && [differ [dict get $check tt_s1] [dict get $check tt]]
            && [differ [dict get $check tt_s2] [dict get $check tt]]}]
    }
    set check_table [table {tt tt_s1 tt_s2} $check]
    if {!$active} {
        lappend lines "The kit's mismatch switch was not confirmed to change the circuit. Seeds 1 and 2 at tt\
            were run against tt without mismatch, and their figures do not all differ (or a run could not be\
            read), so the 60 samples were not run." "" $check_table
        write_report $output [join $lines \n]
        puts "mismatch not confirmed"
        return 1
    }

    # every sample
    set names {}
    foreach corner $corner_names {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend names ${corner}_s$seed
        }
    }
    set samples [sample_corners $corners $names]
    set rest {}
    foreach name $names {
        if {$name ni $check_names} {
            lappend rest $name
        }
    }
    set results [dict merge [dict filter $check key {*}$check_names] \
        [run_batches study_mismatch $sizing $units $samples [headers $samples] $rest $floor]]

    lappend lines "The regulated oscillator was run from enable with the kit's mismatch switch on, for seeds 1\
        to $seeds at tt, ff_cold and fs_cold_high ([llength $names] samples). Each run is a transient of\
        [format %.1f [expr {1e6 * $stop}]] us with EN rising at 0.5 us, in build/runs/study_mismatch_SAMPLE,\
        and the settled swing at OUT must exceed [format %.1f [expr {1e3 * $floor}]] mV (half the sizing's\
        swing_out_pp) for the oscillator to count as started. A sample misses if it does not start, starts\
        more than [format %.0f [expr {1e6 * $startup_limit}]] us after EN, or has a THD over\
        [format %.0f $thd_limit]%. Times are from EN, and the amplitude at `a` is half its settled\
        peak-to-peak swing." ""

    lappend lines "## Mismatch switch" "" "Seeds 1 and 2 at tt differ from each other and from tt without\
        mismatch, so the switch is active in these decks." "" $check_table ""

    lappend lines "## Summary" "" "| Corner | Worst start-up (us) | Worst THD (%) | Frequency (MHz) | Misses |" \
        "|---|---|---|---|---|"
    set unsettled {}
    set all_misses {}
    foreach corner $corner_names {
        set group [dict filter $results key ${corner}_s*]
        set readable [dict filter $group script {name result} {expr {![dict exists $result error]}}]
        set worst_start "n/a"
        set worst_distortion "n/a"
        if {[dict size $readable] > 0 && ![catch {worst_startup $readable} worst]} {
            lassign $worst name value
            set prefix [expr {[started [dict get $readable $name]] ? "" : "no start, over "}]
            set worst_start "$prefix[format %.2f [expr {1e6 * $value}]] ($name)"
        }
        if {[dict size $readable] > 0 && ![catch {worst_thd $readable} worst] && $worst ne ""} {
            lassign $worst name value
            set worst_distortion "[format %.2f $value] ($name)"
        }
        set frequencies {}
        dict for {name result} $readable {
            if {![catch {figure $result frequency} value]} {
                lappend frequencies [expr {1e-6 * $value}]
            }
            if {![catch {started $result} value] && $value
                    && (![dict exists $result settled] || [dict get $result settled] != 1)} {
                lappend unsettled $name
            }
        }
        set spread "n/a"
        if {$frequencies ne ""} {
            set spread [format "%.3f to %.3f" [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]]
        }
        set corner_misses {}
        dict for {name result} $group {
            if {[verdict $result] ne "pass"} {
                lappend corner_misses $name
                lappend all_misses "$name: [verdict $result]"
            }
        }
        set listed [expr {$corner_misses eq "" ? "none" : [join $corner_misses {, }]}]
        lappend lines "| $corner | $worst_start | $worst_distortion | $spread | $listed |"
    }
    lappend lines ""
    if {$all_misses eq ""} {
        lappend lines "Every sample starts within the limit with a THD at or under [format %.0f $thd_limit]%."
    } else {
        lappend lines "[llength $all_misses] of [llength $names] samples miss:" ""
        foreach miss $all_misses {
            lappend lines "- $miss"
        }
    }
    if {$unsettled ne ""} {
        lappend lines "" "The tail current of [llength $unsettled] samples is still more than 5% off its final\
            value in the last quarter of the run, which the sizing's settling check reads as not settled\
            ([join $unsettled {, }]). This is no miss by the rows above, but it is listed because the\
            regulator's loop must settle in every mismatch sample."
    }
    lappend lines "" "## Samples" "" [table $names $results] "" \
        "The study took [format %.0f [expr {([clock seconds] - $started_at) / 60.0}]] minutes on\
        [apasizer::ngspice::cores] cores."
    write_report $output [join $lines \n]

    # misses are results; a sample that could not be read or judged fails the study
    set unread [dict filter $results script {name result} {
        expr {[dict exists $result error] || [catch {misses $result}]}
    }]
    return [expr {[dict size $unread] > 0}]
}

if {![info exists ::study_procs_only]} {
    exit [::mismatch::main $argv]
}
