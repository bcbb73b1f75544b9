# Characterisation: every bench at the 45 points of process, supply and temperature and the osc
# and bias benches at 60 mismatch samples of three locked corners, as the kit runs and with
# res_xhigh_po's coefficients restored, written to doc/characterisation.md
# Usage: tclsh studies/characterise.tcl ?--netlist PATH? ?--form short|full? ?--jobs N? ?--runs DIR?
#        ?--resume 0|1? ?--report-only 0|1? ?--sample-benches "osc bias ..."? (under taskset)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer

namespace eval ::characterise {
    variable root $::root
    variable report [file join $root doc characterisation.md]
    variable plots [file join $root doc characterisation]
    variable form_names {kit "as the kit runs" restored "with the coefficients restored"}
    # push and ripple run at the points only unless asked: at the samples they would triple the
    # run's time, and no row holds them under mismatch
    variable sample_benches {osc bias}
    variable histogram_bins 12
}

proc ::characterise::options {arguments} {
    variable root
    set usage "usage: tclsh studies/characterise.tcl ?--netlist PATH? ?--form short|full? ?--jobs N?\
        ?--runs DIR? ?--resume 0|1? ?--report-only 0|1? ?--sample-benches \"osc bias ...\"?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set names {--netlist --form --jobs --runs --resume --report-only --sample-benches}
    set defaults [list --netlist [file join $root netlist vdiba_osc.spice] --form short --jobs 0 \
        --runs [file join $root build runs characterise] --resume 0 --report-only 0 \
        --sample-benches $::characterise::sample_benches]
    set options [::apasizer::bench::options [concat $defaults $arguments] $names $usage]
    foreach name {--netlist --runs} {
        dict set options $name [file normalize [dict get $options $name]]
    }
    apasizer::characterise::check_form [dict get $options --form]
    if {![string is integer -strict [dict get $options --jobs]] || [dict get $options --jobs] < 0} {
        error "--jobs '[dict get $options --jobs]' is not a whole number; $usage"
    }
    set chosen [dict get $options --sample-benches]
    if {![string is list $chosen] || [llength $chosen] == 0 || [llength [lsort -unique $chosen]] != [llength $chosen]} {
        error "--sample-benches '$chosen' is not a list of benches; $usage"
    }
    foreach bench $chosen {
        if {$bench ni $apasizer::characterise::benches} {
            error "--sample-benches: unknown bench '$bench', not one of [join $apasizer::characterise::benches {, }]"
        }
    }
    foreach name {--resume --report-only} {
        if {[dict get $options $name] ni {0 1}} {
            error "$name '[dict get $options $name]' is not 0 or 1; $usage"
        }
    }
    return $options
}

proc ::characterise::relative {text} {
    variable root
    return [string map [list $root/ ""] $text]
}

proc ::characterise::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root --no-optional-locks status --porcelain --untracked-files=no]
    return [list $commit [expr {$changes eq "" ? "a clean tree" : "uncommitted changes in the tree"}]]
}

# runs

# Every run as {folder deck script kind name form bench}, points first
proc ::characterise::plan {options setup points samples} {
    variable sample_benches
    set netlist [dict get $options --netlist]
    set bias_netlist [apasizer::size::bias_netlist]
    set wrappers [apasizer::crossings::wrappers [apasizer::ngspice::kit_library]]
    set runs {}
    foreach {kind entries benches} [list point $points $apasizer::characterise::benches \
            sample $samples $sample_benches] {
        foreach bench $benches {
            set deck_file [file join $::characterise::root \
                [apasizer::characterise::deck_path $setup $bench [dict get $options --form]]]
            set netlists [expr {$bench eq "bias" ? [list $bias_netlist] : [list $bias_netlist $netlist]}]
            set post [dict get $setup $bench post]
            dict for {name entry} $entries {
                foreach form $apasizer::characterise::coefficients {
                    set folder [apasizer::characterise::run_folder [dict get $options --runs] $form $bench $name]
                    set deck [apasizer::characterise::deck $entry $form $netlists $deck_file $wrappers]
                    set script [apasizer::characterise::job_script $folder $post [dict get $entry vdd]]
                    lappend runs [list $folder $deck $script $kind $name $form $bench $post]
                }
            }
        }
    }
    return $runs
}

# a line every 25 runs; two runs can end between calls, so the count can step past a multiple of 25
proc ::characterise::progress {done total} {
    variable reported
    if {![info exists reported]} {
        set reported 0
    }
    if {$done - $reported >= 25 || $done == $total} {
        set reported $done
        puts "[clock format [clock seconds] -format %H:%M:%S -gmt 1] $done of $total runs"
        flush stdout
    }
}

proc ::characterise::jobs {options} {
    set jobs [dict get $options --jobs]
    return [expr {$jobs > 0 ? $jobs : [apasizer::ngspice::cores]}]
}

# Writes the decks and runs what is not there yet; returns {runs_started wall_seconds cpu_seconds}
proc ::characterise::simulate {runs options} {
    set batch {}
    foreach run $runs {
        lassign $run folder deck script kind name form bench post
        if {[dict get $options --resume] && [apasizer::characterise::reusable $folder $deck $post]} {
            continue
        }
        file delete -force $folder
        file mkdir $folder
        apasizer::ngspice::write_file [file join $folder run.sp] "$deck\n"
        apasizer::ngspice::write_file [file join $folder .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        lappend batch $folder $script
    }
    set jobs [jobs $options]
    puts "[expr {[llength $batch] / 2}] of [llength $runs] runs to simulate with $jobs jobs"
    flush stdout
    set start [clock milliseconds]
    if {[llength $batch] > 0} {
        apasizer::characterise::run_batch $batch $jobs ::characterise::progress
    }
    return [list [expr {[llength $batch] / 2}] [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# The time every run took, read from its folder, summed
proc ::characterise::cpu_seconds {runs} {
    set total 0.0
    foreach run $runs {
        set path [file join [lindex $run 0] seconds.txt]
        if {[file readable $path]} {
            set total [expr {$total + [string trim [apasizer::ngspice::read_file $path]]}]
        }
    }
    return $total
}

proc ::characterise::collect {runs rows} {
    set results [dict create point {} sample {}]
    foreach run $runs {
        lassign $run folder deck script kind name form bench
        dict set results $kind $name $form $bench [apasizer::characterise::outcome $folder $bench $rows]
    }
    return $results
}

proc ::characterise::main {arguments} {
    variable root
    variable report
    set options [options $arguments]
    set ::characterise::sample_benches [lmap bench $apasizer::characterise::benches {
        if {$bench ni [dict get $options --sample-benches]} continue
        set bench
    }]
    set command [string trim "tclsh studies/characterise.tcl [join $arguments]"]
    lassign [commit] commit tree

    set setup [apasizer::characterise::bench_setup]
    set rows [apasizer::characterise::rows]
    set corners [apasizer::characterise::corners]
    set points [apasizer::characterise::points]
    set samples [apasizer::characterise::samples $corners]
    set runs [plan $options $setup $points $samples]

    # the run's own record, so that a report written again later names the simulated commit
    set record [file join [dict get $options --runs] simulated.txt]
    if {![dict get $options --report-only]} {
        file mkdir [dict get $options --runs]
        apasizer::ngspice::write_file $record [list commit $commit tree $tree command $command \
            started [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]]
        lassign [simulate $runs $options] simulated wall
        apasizer::ngspice::write_file $record [dict merge [apasizer::ngspice::read_file $record] \
            [list simulated $simulated wall $wall jobs [jobs $options]]]
    }
    set simulation [apasizer::ngspice::read_file $record]
    set results [collect $runs $rows]
    set context [dict create options $options command $command commit $commit tree $tree \
        simulation $simulation cpu [cpu_seconds $runs] total [llength $runs] \
        setup $setup rows $rows corners $corners points $points samples $samples runs $runs]
    set status [::characterise::write_report $context $results]
    puts "wrote [relative $report]"
    if {$status} {
        puts stderr "characterise: some runs failed, see [relative $report]"
    }
    return $status
}

source [file join $root studies characterise_report.tcl]

# sourced by the tests, the procedures alone
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

if {[catch {::characterise::main $argv} status]} {
    puts stderr "characterise: $status"
    exit 1
}
exit $status
