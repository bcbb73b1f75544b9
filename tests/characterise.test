# Characterisation: grid, rows, verdicts, worst cases, statistics, run folders, tables and report
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root studies characterise.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests characterise]
file delete -force $scratch
file mkdir $scratch

set rows [apasizer::characterise::rows]
set corners [apasizer::characterise::corners]
set points [apasizer::characterise::points]
set samples [apasizer::characterise::samples $corners]

# copy of a signoff file passed through a map
proc config_copy {source name map} {
    set text [apasizer::ngspice::read_file [file join $::root signoff $source]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "config_copy $name: the map changed nothing"
    }
    apasizer::ngspice::write_file [file join $::scratch $name.toml] $changed
}

# grid

test characterise-grid-size {45 points and 60 samples at each of three locked corners} -body {
    list [dict size $points] [dict size $samples] \
        [lsort -unique [lmap {name entry} $samples {dict get $entry corner}]]
} -result {45 180 {ff_cold fs_cold_high tt}}

test characterise-grid-order {the points run supply by supply, process by process, cold to hot} -body {
    lrange [dict keys $points] 0 4
} -result {tt_1.62_-40 tt_1.62_27 tt_1.62_125 ss_1.62_-40 ss_1.62_27}

test characterise-samples-corner {a sample takes its locked corner's process, supply and temperature} -body {
    set entry [dict get $samples fs_cold_high_s60]
    lmap key {process vdd temp res cap seed} {dict get $entry $key}
} -result {fs 1.98 -40.0 typ typ 60}

test characterise-samples-missing-corner {a limits file without a mismatch corner is refused} -body {
    apasizer::characterise::samples [dict remove $corners ff_cold]
} -returnCodes error -result {the limits file has no corner ff_cold for the mismatch samples}

test characterise-covering {a point on a locked corner is covered, one beside it is not} -body {
    list [apasizer::characterise::covering $corners [dict get $points sf_1.62_125]] \
        [apasizer::characterise::covering $corners [dict get $points sf_1.98_-40]] \
        [apasizer::characterise::covering $corners [dict get $points ss_1.62_-40]] \
        [apasizer::characterise::covering $corners [dict create process ss vdd 1.62 temp -40 res high cap high]]
} -result {sf_hot_low {} ss_cold ss_cold_rc_high}

# options

test characterise-options-sample-benches {the benches at the samples are a list of known benches} -body {
    list [dict get [::characterise::options {--sample-benches "osc bias push"}] --sample-benches] \
        [catch {::characterise::options {--sample-benches "osc hum"}} message] $message \
        [catch {::characterise::options {--sample-benches "osc osc"}}] \
        [catch {::characterise::options {--sample-benches ""}}]
} -result {{osc bias push} 1 {--sample-benches: unknown bench 'hum', not one of osc, push, ripple, bias} 1 1}

test characterise-options-form {a form other than short or full is refused} -body {
    ::characterise::options {--form medium}
} -returnCodes error -result {unknown bench form 'medium', not one of full, short}

# configuration

test characterise-corners {ten corners, typ passives where a corner names none} -body {
    list [dict size $corners] [dict get $corners ff_cold] [dict get $corners ss_cold_rc_high res]
} -result {10 {name ff_cold process ff vdd 1.98 temp -40.0 res typ cap typ} high}

test characterise-rows-held {the binding rows held at a point and at a sample} -body {
    list [dict keys [apasizer::characterise::point_rows $rows $corners [dict get $points tt_1.80_27]]] \
        [dict keys [apasizer::characterise::point_rows $rows $corners [dict get $points tt_1.80_-40]]] \
        [dict keys [apasizer::characterise::sample_rows $rows [dict get $samples ff_cold_s1]]]
} -result {{startup freq_typical freq_corners push_step thd supply_current bias_settle bias_current vmid_settle enable_off bias_supply_current} {startup freq_corners push_step thd supply_current bias_settle bias_current vmid_settle enable_off bias_supply_current} {startup freq_corners push_step thd supply_current startup_mismatch thd_mismatch bias_settle bias_current vmid_settle enable_off bias_supply_current}}

test characterise-rows-include-list {an include list reads the rows of every file it names} -body {
    set one [apasizer::characterise::rows]
    set single [config_copy vdiba_osc.toml single_include \
        {{include = ["signoff/vdiba_osc.limits.toml", "signoff/leaf_cells.toml"]} {include = "signoff/vdiba_osc.limits.toml"}}]
    expr {[dict keys [apasizer::characterise::rows $single]] eq [dict keys $one] && [dict size $one] > 0}
} -result 1

test characterise-rows-include-twice {a list that names the limits file twice gives each row twice and is refused} -body {
    apasizer::characterise::rows [config_copy vdiba_osc.toml twice_include \
        {signoff/leaf_cells.toml signoff/vdiba_osc.limits.toml}]
} -returnCodes error -match glob -result {*twice_include.toml: row * is given twice}

test characterise-rows-include-garbled {an include list without its closing bracket is refused} -body {
    apasizer::characterise::rows [config_copy vdiba_osc.toml garbled_include \
        {{"signoff/leaf_cells.toml"]} {"signoff/leaf_cells.toml"}}]
} -returnCodes error -match glob -result {*garbled_include.toml: unreadable include line 'include = *}

test characterise-rows-unreadable {a key line of another shape in a row is refused} -body {
    apasizer::characterise::blocks [config_copy vdiba_osc.limits.toml unreadable {{max = 600.0} {max = 600.0 uA}}] spec
} -returnCodes error -match glob -result {*unreadable.toml line *: unreadable value of max: '600.0 uA'}

test characterise-rows-sense {a min on a figure that only gets worse upward is refused} -body {
    apasizer::characterise::rows [config_copy vdiba_osc.limits.toml wrong_sense {{max = 600.0} {min = 600.0}}]
} -returnCodes error -match glob -result {*wrong_sense.toml: row supply_current sets a min on osc.idd_ua, which only gets worse as the greatest}

test characterise-rows-unknown-figure {a row on a figure the characterisation does not measure is refused} -body {
    apasizer::characterise::rows [config_copy vdiba_osc.limits.toml unknown_figure {osc.idd_ua osc.idd_ma}]
} -returnCodes error -match glob -result {*row supply_current holds osc.idd_ma, which the characterisation does not measure}

test characterise-bench-missing {a configuration without the ripple bench is refused} -body {
    apasizer::characterise::bench_setup [config_copy vdiba_osc.toml no_ripple {{name = "ripple"} {name = "hum"}}]
} -returnCodes error -match glob -result {*no_ripple.toml has no bench ripple}

test characterise-deck-paths {the form picks the short or full deck, the bias deck serves both} -body {
    set setup [apasizer::characterise::bench_setup]
    list [apasizer::characterise::deck_path $setup osc short] [apasizer::characterise::deck_path $setup osc full] \
        [apasizer::characterise::deck_path $setup bias short]
} -result {benches/osc_short.sp benches/osc.sp benches/bias.sp}

test characterise-form-unknown {an unknown bench form is refused} -body {
    apasizer::characterise::check_form medium
} -returnCodes error -result {unknown bench form 'medium', not one of full, short}

# verdicts just either side of every binding row

dict for {name row} [apasizer::characterise::held_rows $rows sample tt] {
    lassign [split [dict get $row figure] .] bench figure
    foreach bound {min max} {
        if {![dict exists $row $bound]} {
            continue
        }
        set limit [dict get $row $bound]
        set outside [expr {$limit * ($bound eq "max" ? 1.000001 : 0.999999)}]
        set inside [expr {$limit * ($bound eq "max" ? 0.999999 : 1.000001)}]
        test characterise-misses-$name-$bound "$figure just past the $bound of $name misses it" -body {
            set held [dict create $name $row]
            list [apasizer::characterise::misses [dict create $figure $outside] $held $bench] \
                [apasizer::characterise::misses [dict create $figure $inside] $held $bench] \
                [apasizer::characterise::misses [dict create $figure $limit] $held $bench]
        } -result [list [list $name $outside [apasizer::characterise::bound_text $row]] {} {}]
    }
}

test characterise-misses-absent {a figure a run did not give misses its row with no value} -body {
    apasizer::characterise::misses {t_start_us 9.5} [dict filter $rows key freq_corners] osc
} -result {freq_corners {} {at least 7, at most 13}}

test characterise-misses-garbled {a figure that is not a number is an error} -body {
    apasizer::characterise::misses {t_start_us 2.x} [dict filter $rows key startup] osc
} -returnCodes error -result {osc.t_start_us '2.x' is not a number}

# worst, in both orders

foreach {sense expected} {least {b 7.1} greatest {a 12.9}} {
    test characterise-worst-$sense "the $sense figure is picked in either order" -body {
        list [apasizer::characterise::worst {a {f_mhz 12.9} b {f_mhz 7.1}} f_mhz $sense] \
            [apasizer::characterise::worst {b {f_mhz 7.1} a {f_mhz 12.9}} f_mhz $sense]
    } -result [list $expected $expected]
}

test characterise-worst-skips {runs without the figure are passed over, none at all gives empty} -body {
    list [apasizer::characterise::worst {a {t_start_us 9.5} b {f_mhz 8.0}} f_mhz least] \
        [apasizer::characterise::worst {a {t_start_us 9.5}} f_mhz least]
} -result {{b 8.0} {}}

test characterise-worst-garbled {a figure that is not a number is an error} -body {
    apasizer::characterise::worst {a {f_mhz nan}} f_mhz least
} -returnCodes error -result {worst: run a has f_mhz 'nan'}

test characterise-reduce-both-orders {a figure printed twice keeps the value nearest its row's limit} -body {
    list [apasizer::characterise::reduce bias.t_bias_us {0.2 0.04} $rows] \
        [apasizer::characterise::reduce bias.t_bias_us {0.04 0.2} $rows]
} -result {0.2 0.2}

test characterise-reduce-no-row {a figure printed twice with no row to pick by is an error} -body {
    apasizer::characterise::reduce bias.ibias_spread_pct {4.1 4.2} $rows
} -returnCodes error -result {bias.ibias_spread_pct: printed 2 times, with no row to pick one by}

# statistics

test characterise-statistics-hand {1, 2, 3 and 4 have mean 2.5 and sample sigma sqrt(5/3)} -body {
    lmap value [apasizer::characterise::statistics {4 1 3 2}] {format %.6f $value}
} -result [list 2.500000 [format %.6f [expr {sqrt(5.0 / 3.0)}]]]

test characterise-statistics-one {one value gives no sigma} -body {
    apasizer::characterise::statistics {9.3}
} -returnCodes error -result {statistics need two or more values, not 1}

# results of samples s1 to s3 at tt and s1 at ff_cold
proc sample_results {values} {
    set results [dict create]
    foreach {name frequency thd} $values {
        foreach form {kit restored} {
            dict set results $name $form osc [dict create status ok reason "" \
                figures [dict create started 1 t_start_us 2.5 f_mhz $frequency thd_pct $thd idd_ua 300]]
            dict set results $name $form bias [dict create status ok reason "" \
                figures {ibias_ua 40 ibias_spread_pct 4 idd_ua 33 idd_off_ua 0.001 t_vmid_ns 24 t_bias_us 0.04}]
        }
    }
    return $results
}

test characterise-sample-statistics {mean, sigma and worst sample at one corner, the other corner left out} -body {
    set results [sample_results {tt_s1 9.0 3 tt_s2 10.0 5.2 tt_s3 11.0 4 ff_cold_s1 20.0 1}]
    set stats [apasizer::characterise::sample_statistics $results $samples tt kit osc.f_mhz]
    list [dict get $stats count] [format %.4f [dict get $stats mean]] [format %.4f [dict get $stats sigma]] \
        [dict get $stats least] [dict get $stats greatest]
} -result {3 10.0000 1.0000 {tt_s1 9.0} {tt_s3 11.0}}

test characterise-sample-statistics-reversed {the worst samples follow the values, not the seeds} -body {
    set results [sample_results {tt_s1 11.0 3 tt_s2 10.0 5.2 tt_s3 9.0 4}]
    set stats [apasizer::characterise::sample_statistics $results $samples tt kit osc.f_mhz]
    list [dict get $stats least] [dict get $stats greatest]
} -result {{tt_s3 9.0} {tt_s1 11.0}}

test characterise-missing-samples {a sample past the thd row, with a failed run or without runs counts, in seed order} -body {
    set results [sample_results {tt_s1 9.0 3 tt_s2 10.0 5.2 tt_s3 11.0 4}]
    dict set results tt_s3 kit bias [dict create status failed reason "ngspice exited with status 1" figures {}]
    set three [dict filter $samples key tt_s1 tt_s2 tt_s3]
    list [apasizer::characterise::missing_samples $results $three tt kit {osc bias} $rows] \
        [llength [apasizer::characterise::missing_samples $results $samples tt kit {osc bias} $rows]]
} -result {{tt_s2 tt_s3} 59}

# run folders

proc write_folder {name files} {
    set folder [file join $::scratch runs $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        apasizer::ngspice::write_file [file join $folder $file] $text
    }
    return $folder
}

set osc_printed "started = 1\nt_start_us = 2.4650\nsettled_periods = 65\nvpp_mv = 59.020\nf_mhz = 9.34066\nthd_pct = 3.7107\nhd2_pct = 3.6293\nidd_ua = 289.730\n"
set bias_log "ibias_ua = 3.967155e+01\nibias_spread_pct = 4.107805e+00\nidd_ua = 3.297078e+01\nitf = 3.96e-05\nidd_off_ua = 3.724327e-05\nt_vmid_ns = 2.390500e+01\nt_bias_us = 4.008700e-02\nitf = 3.97e-05\nt_bias_us = 0.000000e+00\n"
set good_osc [dict create run.log "Note: done\n" ngspice.status "0\n" post.status "0\n" post.log $osc_printed post.err ""]
set good_bias [dict create run.log $bias_log ngspice.status "0\n"]

test characterise-outcome-osc {a finished osc run gives its figures} -body {
    set outcome [apasizer::characterise::outcome [write_folder osc_good $good_osc] osc $rows]
    list [dict get $outcome status] [dict get $outcome figures f_mhz] [dict get $outcome figures idd_ua]
} -result {ok 9.34066 289.73}

test characterise-outcome-bias {the bias run keeps the later settling time and leaves out its intermediate measures} -body {
    set outcome [apasizer::characterise::outcome [write_folder bias_good $good_bias] bias $rows]
    list [dict get $outcome status] [dict get $outcome figures t_bias_us] [dict exists $outcome figures itf]
} -result {ok 0.040087 0}

foreach {name bench files pattern} [list \
        missing-folder osc {} {not run: no folder *} \
        no-post-status osc [dict remove $good_osc post.status] {post did not finish: no post.status} \
        no-ngspice-status bias [dict remove $good_bias ngspice.status] {ngspice did not finish: no ngspice.status} \
        ngspice-status osc [dict replace $good_osc ngspice.status "1\n"] {ngspice exited with status 1} \
        garbled-status bias [dict replace $good_bias ngspice.status "0 1\n"] {ngspice.status holds '0 1'} \
        log-error bias [dict replace $good_bias run.log "Error: -inf out of range for abs\n$bias_log"] \
            {run.log: Error: -inf out of range for abs} \
        post-failed osc [dict replace $good_osc post.status "1\n" post.err \
            "osc_measure: osc_wave.dat ends at 5e-06 s, before the stop time 10u\n"] \
            {the post script exited with status 1: osc_measure: osc_wave.dat ends at 5e-06 s, before the stop time 10u} \
        garbled-figure osc [dict replace $good_osc post.log "started = 1\nt_start_us = 2.4x\n"] \
            {unparsed line: t_start_us = 2.4x} \
        no-start-time osc [dict replace $good_osc post.log "started = 1\n"] {no t_start_us} \
        bias-cut bias [dict replace $good_bias run.log "ibias_ua = 39.7\nibias_spread_pct = 4.1\nidd_ua = 33.0\n"] \
            {no idd_off_ua}] {
    test characterise-outcome-$name "a run with $name fails" -body {
        set folder [file join $scratch runs $name]
        file delete -force $folder
        if {$files ne ""} {
            write_folder $name $files
        }
        set outcome [apasizer::characterise::outcome $folder $bench $rows]
        list [dict get $outcome status] [string match $pattern [dict get $outcome reason]]
    } -result {failed 1}
}

test characterise-reusable {a finished run of the same deck is reused; another deck or a cut run is not} -body {
    set folder [write_folder reuse [dict merge $good_osc [dict create run.sp "deck\n" seconds.txt "16.2\n"]]]
    set cut [write_folder reuse_cut [dict create run.sp "deck\n" ngspice.status "0\n" seconds.txt "9\n"]]
    set post "tclsh benches/osc_measure.tcl"
    list [apasizer::characterise::reusable $folder deck $post] [apasizer::characterise::reusable $folder other $post] \
        [apasizer::characterise::reusable $cut deck $post] [apasizer::characterise::reusable $cut deck ""]
} -result {1 0 0 1}

# runs in parallel, with a stand-in for ngspice that writes a log and exits with the deck's status

set fake_bin [file join $scratch bin]
file mkdir $fake_bin
apasizer::ngspice::write_file [file join $fake_bin ngspice] \
    "#!/bin/sh\nprintf 'figure = 1\\n' > run.log\nsed -n 's/^\\* exit //p' run.sp | { read code; exit \$code; }\n"
file attributes [file join $fake_bin ngspice] -permissions 0755

test characterise-run-batch {every run of a batch leaves its statuses, and a run's failure stays its own} -body {
    set saved $::env(PATH)
    set ::env(PATH) "$fake_bin:$saved"
    set batch {}
    foreach {name code} {first 0 second 3 third 0} {
        set folder [file join $scratch batch $name]
        file delete -force $folder
        file mkdir $folder
        apasizer::ngspice::write_file [file join $folder run.sp] "* exit $code\n"
        lappend batch $folder [apasizer::characterise::job_script $folder "" 1.8]
    }
    set seconds [apasizer::characterise::run_batch $batch 2]
    set ::env(PATH) $saved
    list [dict size $seconds] [lmap {folder script} $batch {
        string trim [apasizer::ngspice::read_file [file join $folder ngspice.status]]
    }]
} -result {3 {0 3 0}}

# decks

set setup [apasizer::characterise::bench_setup]
set wrappers [apasizer::crossings::wrappers [apasizer::ngspice::kit_library]]
set netlists [list [apasizer::size::bias_netlist] [file join $root netlist vdiba_osc.spice]]

test characterise-deck-sample {a sample's deck switches mismatch on once and takes its seed} -body {
    set text [apasizer::characterise::deck [dict get $samples ff_cold_s7] kit $netlists \
        [file join $root benches osc_short.sp] $wrappers]
    list [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -all -line {^\.param MC_MM_SWITCH=0$} $text] \
        [regexp -all -line {^\.option seed=7\M} $text] [regexp -all -line {^\.temp -40\.0$} $text] \
        [regexp -all -line {^\.param vdd=1\.98$} $text]
} -result {1 0 1 1 1}

test characterise-deck-restored {the restored deck swaps every res_xhigh_po, the kit's keeps them} -body {
    set kit [apasizer::characterise::deck [dict get $points tt_1.80_27] kit $netlists \
        [file join $root benches osc_short.sp] $wrappers]
    set restored [apasizer::characterise::deck [dict get $points tt_1.80_27] restored $netlists \
        [file join $root benches osc_short.sp] $wrappers]
    set pattern {(?i)^x\S*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po(_\w+)?\M}
    list [expr {[regexp -all -line $pattern $kit] > 0}] \
        [regexp -all -line {(?i)^x\S*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po_(?!tc\M)\w+} $restored] \
        [expr {[regexp -all -line {(?i)^x.*sky130_fd_pr__res_xhigh_po_tc\M} $restored]
            == [regexp -all -line $pattern $kit]}]
} -result {1 0 1}

test characterise-deck-coefficients-unknown {unknown coefficients are refused} -body {
    apasizer::characterise::deck [dict get $points tt_1.80_27] silicon $netlists \
        [file join $root benches osc_short.sp] $wrappers
} -returnCodes error -result {unknown coefficients 'silicon', not one of kit, restored}

# tables

# every point with the same figures, then one changed
proc grid_results {} {
    set results [dict create]
    dict for {name entry} $::points {
        foreach form {kit restored} {
            dict set results $name $form osc [dict create status ok reason "" \
                figures {started 1 t_start_us 2.5 f_mhz 9.3 thd_pct 4 idd_ua 300}]
        }
    }
    return $results
}

test characterise-table {a row a process, two columns a temperature, with misses and holes marked} -body {
    set results [grid_results]
    dict set results ss_1.62_-40 restored osc figures f_mhz 6.5
    dict set results ss_1.62_125 kit osc figures {started 0 t_start_us 9.5}
    dict set results fs_1.62_27 kit osc [dict create status failed reason "no t_start_us" figures {}]
    lrange [apasizer::characterise::figure_table $results $points $corners $rows osc.f_mhz 1.62] 0 5
} -result [list \
    "| Process | -40 C, kit | -40 C, restored | 27 C, kit | 27 C, restored | 125 C, kit | 125 C, restored |" \
    "|---|---:|---:|---:|---:|---:|---:|" \
    "| tt | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 |" \
    "| ss | 9.3000 | 6.5000 missed | 9.3000 | 9.3000 | none, missed | 9.3000 |" \
    "| ff | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 |" \
    "| sf | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 | 9.3000 |"]

test characterise-table-failed {a failed run reads failed in its cell} -body {
    set results [grid_results]
    dict set results fs_1.62_27 kit osc [dict create status failed reason "no t_start_us" figures {}]
    lindex [apasizer::characterise::figure_table $results $points $corners $rows osc.f_mhz 1.62] 6
} -result "| fs | 9.3000 | 9.3000 | failed | 9.3000 | 9.3000 | 9.3000 |"

test characterise-table-freq-typical {the typical row holds at the point of corner tt only} -body {
    set results [grid_results]
    dict set results tt_1.80_27 kit osc figures f_mhz 8.5
    dict set results tt_1.80_-40 kit osc figures f_mhz 8.5
    lindex [apasizer::characterise::figure_table $results $points $corners $rows osc.f_mhz 1.80] 2
} -result "| tt | 8.5000 | 9.3000 | 8.5000 missed | 9.3000 | 9.3000 | 9.3000 |"

test characterise-worst-entry {the worst point of the grid in one form, in either order of two changes} -body {
    set results [grid_results]
    dict set results ss_1.62_-40 kit osc figures f_mhz 7.5
    dict set results ff_1.98_125 kit osc figures f_mhz 7.4
    set first [apasizer::characterise::worst_entry $results $points kit osc.f_mhz least]
    set results [grid_results]
    dict set results ss_1.62_-40 kit osc figures f_mhz 7.4
    dict set results ff_1.98_125 kit osc figures f_mhz 7.5
    list $first [apasizer::characterise::worst_entry $results $points kit osc.f_mhz least] \
        [apasizer::characterise::worst_entry $results $points restored osc.f_mhz least]
} -result {{ff_1.98_125 7.4} {ss_1.62_-40 7.4} {tt_1.62_-40 9.3}}

test characterise-failures {failed and absent runs are listed in grid order} -body {
    set results [grid_results]
    dict set results ss_1.62_27 restored osc [dict create status failed reason "ngspice exited with status 1" figures {}]
    dict unset results tt_1.62_-40 kit osc
    apasizer::characterise::failures $results $points osc
} -result {tt_1.62_-40 kit osc {no outcome} ss_1.62_27 restored osc {ngspice exited with status 1}}

test characterise-failures-unknown {results that name a run outside the grid are refused} -body {
    set results [grid_results]
    dict set results zz_1.62_27 kit osc [dict create status ok reason "" figures {}]
    apasizer::characterise::failures $results $points osc
} -returnCodes error -result {results hold zz_1.62_27, which is not in the grid}

# the report fails with a hole in it

# every run of the grid and the samples finished, with a frequency that rises with the seed
proc full_results {} {
    set results [dict create point {} sample {}]
    set figures {osc {started 1 t_start_us 2.5 f_mhz 9.3 thd_pct 4 idd_ua 300}
        push {running 1 df_step_pct 0.2} ripple {running 1 df_ripple_pct 1.3}
        bias {ibias_ua 40 ibias_spread_pct 4 idd_ua 33 idd_off_ua 0.001 t_vmid_ns 24 t_bias_us 0.04}}
    dict for {name entry} $::points {
        foreach form {kit restored} {
            foreach bench {osc push ripple bias} {
                dict set results point $name $form $bench \
                    [dict create status ok reason "" figures [dict get $figures $bench]]
            }
        }
    }
    dict for {name entry} $::samples {
        set frequency [expr {9.0 + 0.01 * [dict get $entry seed]}]
        foreach form {kit restored} {
            dict set results sample $name $form osc [dict create status ok reason "" \
                figures [dict replace [dict get $figures osc] f_mhz $frequency]]
            dict set results sample $name $form bias [dict create status ok reason "" \
                figures [dict get $figures bias]]
        }
    }
    return $results
}

# The report into scratch, with a synthetic wave at the slowest point (the first, all being
# equal); returns {status text}
proc report_of {results} {
    set runs [file join $::scratch report_runs]
    set folder [apasizer::characterise::run_folder $runs kit osc tt_1.62_-40]
    file mkdir $folder
    apasizer::ngspice::write_file [file join $folder run.sp] "* synthetic\ntran 2n 10u 0 2n\n"
    set times {}
    set enable {}
    set out {}
    set supply {}
    for {set k 0} {$k <= 5000} {incr k} {
        set time [expr {$k * 2e-9}]
        lappend times $time
        lappend enable [expr {$time > 0.5e-6 ? 1.8 : 0.0}]
        lappend out [expr {0.9 + 0.03 * (1.0 - exp(-max(0.0, $time - 0.5e-6) / 0.5e-6)) * sin(2 * 3.141592653589793 * 9.3e6 * $time)}]
        lappend supply -3e-4
    }
    apasizer::ngspice::write_file [file join $folder osc_wave.dat] [wrdata_text [list $times $enable $out $supply]]
    set context [dict create options [dict create --netlist [file join $::root netlist vdiba_osc.spice] \
        --form short --runs $runs] command "make characterise" commit 0000000 tree "a clean tree" \
        simulation {commit 0000000 command "make characterise" started now simulated 1080 wall 3600 jobs 3} \
        cpu 10800 total 1080 setup $::setup rows $::rows corners $::corners points $::points \
        samples $::samples runs {}]
    set status [::characterise::write_report $context $results]
    return [list $status [apasizer::ngspice::read_file $::characterise::report]]
}

set report_setup {
    set saved_report $::characterise::report
    set saved_plots $::characterise::plots
    set ::characterise::report [file join $scratch report.md]
    set ::characterise::plots [file join $scratch plots]
    file delete -force $::characterise::plots
}
set report_cleanup {
    set ::characterise::report $saved_report
    set ::characterise::plots $saved_plots
}

# seeds 1 to 60 at 0.01 MHz steps: mean 9.305 MHz, sigma 0.01 sqrt(60 x 61 / 12) = 0.1746 MHz
test characterise-report-complete {a complete run writes every table, the statistics and three plots} -setup $report_setup -body {
    lassign [report_of [full_results]] status text
    list $status [regexp -all {(?n)^At 1\.\d\d V:$} $text] [string match "*Every run finished and gave its figures.*" $text] \
        [string match "*| Frequency (osc.f_mhz) | kit | 60 | 9.3050 MHz | 0.1746 MHz | least 9.0100 MHz in sample 1 at tt, greatest 9.6000 MHz in sample 60 at tt |*" $text] \
        [lsort [glob -tails -directory $::characterise::plots *.svg]]
} -cleanup $report_cleanup -result {0 36 1 1 {frequency_1v80.svg frequency_mismatch.svg startup_slowest.svg}}

test characterise-report-failed-run {a failed run fails the report and is named in it} -setup $report_setup -body {
    set results [full_results]
    dict set results point sf_1.98_-40 kit bias [dict create status failed \
        reason "run.log: Error: -inf out of range for abs" figures {}]
    lassign [report_of $results] status text
    list $status [string match "*- bias at sf, 1.98 V, -40 C, as the kit runs: run.log: Error: -inf out of range for abs*" $text] \
        [string match "*| sf | * | failed |*" $text]
} -cleanup $report_cleanup -result {1 1 1}

test characterise-report-missing-sample {a sample without an outcome fails the report} -setup $report_setup -body {
    set results [full_results]
    dict unset results sample ff_cold_s33 restored osc
    lassign [report_of $results] status text
    list $status [string match "*- osc at sample 33 at ff_cold, with the coefficients restored: no outcome*" $text] \
        [string match "*| ff_cold | 60 | 0 | 1 (seeds 33) |*" $text]
} -cleanup $report_cleanup -result {1 1 1}

# two points against signoff

# The fixtures hold what `signoff sim signoff/vdiba_osc.toml osc -D form=_short --corner sf_hot_low
# --schematic --samples 0` printed on the composite design at commit 94d74cd, once as the corner and
# once moved to 1.98 V and -40 C with --at. The first is the issue's point, which the locked corner sf_hot_low covers, so the second,
# which no locked corner covers, is the one that counts.
test characterise-against-signoff {sf at 1.62 V, 125 C and at 1.98 V, -40 C as the kit runs are within 0.1% of signoff's frequency} -body {
    set batch {}
    set expected {}
    foreach {name fixture} {sf_1.62_125 signoff_sim_sf_hot_low.txt sf_1.98_-40 signoff_sim_sf_1v98_m40.txt} {
        set text [apasizer::ngspice::read_file [file join $root tests fixtures $fixture]]
        if {![regexp -line {^row freq_corners,[^:]*: ([0-9.eE+-]+) MHz} $text -> value]} {
            error "$fixture holds no frequency"
        }
        dict set expected $name $value
        set folder [file join $scratch against_signoff $name]
        file delete -force $folder
        file mkdir $folder
        set entry [dict get $points $name]
        apasizer::ngspice::write_file [file join $folder run.sp] "[apasizer::characterise::deck $entry kit \
            $netlists [file join $root benches osc_short.sp] $wrappers]\n"
        apasizer::ngspice::write_file [file join $folder .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        lappend batch $folder [apasizer::characterise::job_script $folder [dict get $setup osc post] \
            [dict get $entry vdd]]
    }
    apasizer::characterise::run_batch $batch 2
    set found {}
    dict for {name value} $expected {
        set outcome [apasizer::characterise::outcome [file join $scratch against_signoff $name] osc $rows]
        if {[dict get $outcome status] ne "ok"} {
            lappend found "$name failed: [dict get $outcome reason]"
        } elseif {![near [dict get $outcome figures f_mhz] $value 0.001]} {
            lappend found "$name: [dict get $outcome figures f_mhz] MHz against signoff's $value MHz"
        }
    }
    set found
} -result {}

cleanupTests
