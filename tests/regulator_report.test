# the regulator's figures in the sizing report against hand calculations, and the report script's
# refusal of a missing or garbled regulator entry
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests regulator_report]
file delete -force $scratch
file mkdir $scratch

# make size writes both before make test runs
set report_path [file join $root build size report.tcl]
set report [apasizer::ngspice::read_file $report_path]
set sizing [apasizer::size::read_sizing [file join $root build size vdiba_osc.size]]
set pi [expr {acos(-1.0)}]

# a column of a gm/ID curve at a current density
proc table_at {device length width column density} {
    set table [apasizer::gmid::read_table [apasizer::gmid::table_path \
        [file join $::root build gmid] $device tt 27]]
    set curve [dict get $table curves [list [expr {double($length)}] [expr {double($width)}]]]
    set densities [dict get $curve id_per_w]
    set values [dict get $curve $column]
    for {set i 1} {$i < [llength $densities]} {incr i} {
        set low [lindex $densities $i-1]
        set high [lindex $densities $i]
        if {$low <= $density && $density <= $high} {
            set fraction [expr {($density - $low) / ($high - $low)}]
            return [expr {[lindex $values $i-1] + $fraction * ([lindex $values $i] - [lindex $values $i-1])}]
        }
    }
    error "density $density outside the $device curve"
}

# mean share of MR3 when D1 and D2 swing by +-x n UT about the level of its gate, with an offset
# e^-offset on the other two devices
proc share {x offset} {
    set sum 0.0
    set count 720
    for {set k 0} {$k < $count} {incr k} {
        set s [expr {sin(2 * $::pi * ($k + 0.5) / $count)}]
        set sum [expr {$sum + 1.0 / (1.0 + 2.0 * exp(-$offset) * cosh($x * $s))}]
    }
    expr {$sum / $count}
}

proc share_root {target offset} {
    set low 0.0
    set high 20.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[share $middle $offset] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

test regrep-share-law {the share law gives 1/3 at rest and falls with x} -body {
    list [near [share 0.0 0.0] [expr {1.0 / 3}] 1e-9] [expr {[share 2.0 0.0] < [share 1.0 0.0]}] \
        [near [share [share_root 0.25 0.0] 0.0] 0.25 1e-6]
} -result {1 1 1}

# Hand amplitude at tt. The preamplifier's gain is gm R_L / 2 from the gm/ID table, reduced by the
# coupling divider and the pole at D1. The detector's offset comes from the share at rest, and the
# equilibrium share from the law run's reference and sink at the regulated amplitude.
proc hand_amplitude {} {
    global sizing report
    set devices [dict get $sizing devices]
    set bias [dict get $sizing sized_for bias_current]
    set per_finger [expr {$bias / 8.0}]
    set pair [dict get $devices reg_pair]
    set half [expr {0.5 * $per_finger * [dict get $devices reg_pair_tail fingers]}]
    set pair_width [expr {[dict get $pair wf] * [dict get $pair fingers]}]
    set gm_id [table_at nfet_01v8 [dict get $pair l] [dict get $pair wf] gm_id [expr {$half / $pair_width}]]
    # each output sees its load in parallel with its half of the midpoint divider
    set segment [dict get $report corners tt r_narrow]
    set load [expr {1.0 / (1.0 / ([dict get $sizing regulator r_load] * $segment)
        + 1.0 / ([dict get $sizing regulator r_mid] * $segment))}]
    set unit [expr {[dict get $sizing sized_for c1] / [dict get $sizing passives c1]}]
    set couple [expr {[dict get $sizing regulator c_couple] * $unit}]
    set input [expr {$pair_width * [table_at nfet_01v8 [dict get $pair l] [dict get $pair wf] cgg_per_w [expr {$half / $pair_width}]]}]
    set detector [dict get $devices detector]
    set detector_width [expr {[dict get $detector wf] * [dict get $detector fingers]}]
    set tail [expr {$per_finger * [dict get $devices detector_tail fingers]}]
    set detector_density [expr {$tail / 3.0 / $detector_width}]
    set node [expr {$detector_width * [table_at nfet_01v8 [dict get $detector l] [dict get $detector wf] cgg_per_w $detector_density]
        + $pair_width * [table_at nfet_01v8 [dict get $pair l] [dict get $pair wf] cgd_per_w [expr {$half / $pair_width}]]}]
    set w [expr {2 * $::pi * [dict get $sizing sized_for running_hz]}]
    set gain [expr {$gm_id * $half * $load / 2.0 * $couple / ($couple + $input) / hypot(1.0, $w * $load * $node)}]
    set slope [table_at nfet_01v8 [dict get $detector l] [dict get $detector wf] gm_id $detector_density]

    set law [dict get $report laws tt]
    set offset [expr {-log((($tail / [dict get $law share_rest]) - 1.0) / 2.0)}]
    # reference and sink per finger; the copy's fingers draw out of VC what the source's push in
    set target [expr {[dict get $law reference] * [dict get $devices reference_source fingers]
        / double([dict get $devices share_copy fingers])}]
    # the share copy's current per finger over MR3's, at rest, carries the mirror's own error
    set equilibrium [expr {[dict get $law share_rest] / $tail * $target / [dict get $law sink_rest]}]
    set x [share_root $equilibrium $offset]
    list [expr {$x / $slope / $gain}] $gain $offset $equilibrium
}

test regrep-amplitude-hand {the regulated amplitude at tt against the hand value within 20%} -body {
    lassign [hand_amplitude] hand gain offset equilibrium
    set measured [dict get $report transients tt amplitude_a]
    puts "note: hand [format %.2f [expr {1e3 * $hand}]] mV (gain [format %.2f $gain], offset\
        [format %.3f $offset] n UT, share [format %.3f $equilibrium]), transient\
        [format %.2f [expr {1e3 * $measured}]] mV, law [format %.2f [expr {1e3 * [dict get $report laws tt amplitude]}]] mV"
    near $measured $hand 0.20
} -result 1

test regrep-amplitude-law {the regulated amplitude at tt and the passive corners against the law run within 15%} -body {
    set off [expr {[lsort [dict keys [dict get $report transients]]] eq {ff_hot_rc_low ss_cold_rc_high tt} ? {} : {corners}}]
    dict for {corner result} [dict get $report transients] {
        if {![dict exists $result amplitude_a]
                || ![near [dict get $result amplitude_a] [dict get $report laws $corner amplitude] 0.15]} {
            lappend off $corner
        }
    }
    set off
} -result {}

# Settling after the release: the integrator first slews VC from its preset to the running level
# with the reference current into C_int and C_ripple, then the envelope at a settles within 5% in
# about three of the loop's time constants 1/(zeta w).
test regrep-settle-hand {the settling time at tt against the slew plus three loop time constants, within 40%} -body {
    set result [dict get $report transients tt]
    set regulator [dict get $report regulator]
    set unit [expr {[dict get $sizing sized_for c1] / [dict get $sizing passives c1]}]
    set capacitance [expr {([dict get $sizing regulator c_int] + [dict get $sizing regulator c_ripple]) * $unit}]
    set slew [expr {([dict get $regulator vc_running] - [dict get $result vc_release]) * $capacitance
        / [dict get $regulator reference_current]}]
    set hand [expr {$slew + 3.0 * [dict get $regulator loop_tau]}]
    set measured [expr {[dict get $result settle] - [dict get $result release]}]
    puts "note: settling [format %.2f [expr {1e6 * $measured}]] us after release, hand\
        [format %.2f [expr {1e6 * $hand}]] us (slew [format %.2f [expr {1e6 * $slew}]] us)"
    near $measured $hand 0.40
} -result 1

# report script

proc report_copy {name edit} {
    set text [apasizer::ngspice::read_file $::report_path]
    set text [apply [list text $edit] $text]
    apasizer::ngspice::write_file [file join $::scratch $name.tcl] $text
}

proc run_report {path} {
    set document [file join $::scratch document.md]
    file copy -force [file join $::root doc vdiba_osc.md] $document
    file copy -force [file join $::root build size vdiba_osc.size] [file join $::scratch vdiba_osc.size]
    set status [catch {exec tclsh [file join $::root scripts vdiba_report.tcl] $path $document 2>@1} output]
    list $status $output
}

test regrep-script-good {the report script runs on the report of make size} -body {
    lindex [run_report [report_copy good {set text}]] 0
} -result 0

test regrep-script-no-regulator-figure {a report without one regulator figure fails} -body {
    set path [report_copy no_loop_tau {
        set report $text
        dict unset report regulator loop_tau
        set report
    }]
    lassign [run_report $path] status output
    list $status [string match "*has no regulator loop_tau*" $output]
} -result {1 1}

test regrep-script-no-regulator {a report without its regulator entry fails} -body {
    set path [report_copy no_regulator {
        set report $text
        dict unset report regulator
        set report
    }]
    lassign [run_report $path] status output
    list $status [string match "*has transients but no regulator*" $output]
} -result {1 1}

test regrep-script-garbled-regulator {a report with a garbled regulator figure fails} -body {
    set path [report_copy garbled_regulator {
        set report $text
        dict set report regulator loop_hz 6l3e5
        set report
    }]
    lassign [run_report $path] status output
    list $status [string match "*regulator loop_hz is '6l3e5', not a number*" $output]
} -result {1 1}

test regrep-script-missing-law {a report without one corner's law amplitude fails} -body {
    set path [report_copy no_law {
        set report $text
        dict unset report laws ss_cold_rc_high amplitude
        set report
    }]
    lassign [run_report $path] status output
    list $status [string match "*amplitude*" $output]
} -result {1 1}

cleanupTests
