# Characterisation: the sign-off's benches at every process, supply and temperature and at the
# mismatch samples, as the kit runs and with res_xhigh_po's coefficients restored

namespace eval ::apasizer::characterise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # the grid, in table order
    variable processes {tt ss ff sf fs}
    variable supplies {1.62 1.80 1.98}
    variable temperatures {-40 27 125}

    # locked corners that carry the mismatch samples, and the seeds of each
    variable mismatch_corners {tt ff_cold fs_cold_high}
    variable seeds 60

    variable benches {osc push ripple bias}
    # bench forms as the configuration's form variable sets them
    variable forms {full "" short _short}
    variable coefficients {kit restored}

    # bench.figure title unit format senses; the senses are the directions in which the figure
    # gets worse, and every bound of a row must be one of them
    variable figures {
        osc.t_start_us "Start-up" us %.3f greatest
        osc.f_mhz "Frequency" MHz %.4f {least greatest}
        osc.thd_pct "THD" % %.2f greatest
        osc.idd_ua "Supply current" uA %.1f greatest
        push.df_step_pct "Frequency change for a 100 mV step" % %.3f greatest
        ripple.df_ripple_pct "Frequency deviation under ripple" % %.3f greatest
        bias.ibias_ua "Bias current" uA %.2f {least greatest}
        bias.t_bias_us "Bias settling" us %.3f greatest
        bias.t_vmid_ns "VMID settling" ns %.1f greatest
        bias.idd_off_ua "Bias cell current with EN low" uA %.3g greatest
        bias.idd_ua "Bias cell supply current" uA %.2f greatest
        bias.ibias_spread_pct "Bias current spread over the supply" % %.2f greatest
    }

    # figures a finished run must give whatever it measured; the rest may be missing, as the
    # benches' may_fail lists allow, and then count against their rows
    variable always {
        osc {started t_start_us}
        push {running}
        ripple {running}
        bias {ibias_ua ibias_spread_pct idd_ua idd_off_ua t_vmid_ns t_bias_us}
    }
}

# grid

proc ::apasizer::characterise::point_name {process vdd temp} {
    return [format %s_%.2f_%s $process $vdd $temp]
}

# The 45 points as name -> {process P vdd V temp T res typ cap typ}, in table order
proc ::apasizer::characterise::points {} {
    variable processes
    variable supplies
    variable temperatures
    set points [dict create]
    foreach vdd $supplies {
        foreach process $processes {
            foreach temp $temperatures {
                dict set points [point_name $process $vdd $temp] \
                    [dict create process $process vdd $vdd temp $temp res typ cap typ]
            }
        }
    }
    return $points
}

# The mismatch samples as name -> {process P vdd V temp T res R cap C corner NAME seed N}, corner
# by corner, from the locked corners
proc ::apasizer::characterise::samples {corners} {
    variable mismatch_corners
    variable seeds
    set samples [dict create]
    foreach corner $mismatch_corners {
        if {![dict exists $corners $corner]} {
            error "the limits file has no corner $corner for the mismatch samples"
        }
        set entry [dict remove [dict get $corners $corner] name]
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            dict set samples ${corner}_s$seed [dict merge $entry [dict create corner $corner seed $seed]]
        }
    }
    return $samples
}

# Locked corner at exactly this process, supply, temperature and passives, or empty
proc ::apasizer::characterise::covering {corners entry} {
    dict for {name corner} $corners {
        if {[dict get $corner process] eq [dict get $entry process]
                && abs([dict get $corner vdd] - [dict get $entry vdd]) < 1e-9
                && abs([dict get $corner temp] - [dict get $entry temp]) < 1e-9
                && [dict get $corner res] eq [dict get $entry res]
                && [dict get $corner cap] eq [dict get $entry cap]} {
            return $name
        }
    }
    return ""
}

proc ::apasizer::characterise::check_form {form} {
    variable forms
    if {![dict exists $forms $form]} {
        error "unknown bench form '$form', not one of [join [dict keys $forms] {, }]"
    }
}

proc ::apasizer::characterise::check_coefficients {name} {
    variable coefficients
    if {$name ni $coefficients} {
        error "unknown coefficients '$name', not one of [join $coefficients {, }]"
    }
}

# configuration

# A TOML file's [[kind]] blocks as lists of key -> value, for the flat keys this tool reads:
# quoted strings, numbers, true and false, and lists of strings. A key line of another shape
# inside a block is an error, because a bound or a corner would be lost with it.
proc ::apasizer::characterise::blocks {path kind} {
    set text [::apasizer::ngspice::read_file $path]
    set found {}
    set inside 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {$inside} {
                lappend found $block
            }
            set inside [expr {$name eq $kind && [string match {\[\[*} $line]}]
            set block [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "$path line $line_number: unreadable line '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text_value]} {
            dict set block $key $text_value
        } elseif {[::apasizer::ngspice::is_number $value]} {
            dict set block $key [expr {double($value)}]
        } elseif {$value in {true false}} {
            dict set block $key [expr {$value eq "true"}]
        } elseif {[regexp {^\[\s*("[^"]*"\s*(,\s*"[^"]*"\s*)*)?,?\s*\]$} $value]} {
            dict set block $key [lmap {- item} [regexp -all -inline {"([^"]*)"} $value] {set item}]
        } else {
            error "$path line $line_number: unreadable value of $key: '$value'"
        }
    }
    if {$inside} {
        lappend found $block
    }
    return $found
}

# The characterised benches of the sign-off's configuration as name -> {deck D post P}, where D
# still holds $form and P is empty for a bench that prints its own figures
proc ::apasizer::characterise::bench_setup {{path ""}} {
    variable root
    variable benches
    if {$path eq ""} {
        set path [file join $root signoff vdiba_osc.toml]
    }
    set found [dict create]
    foreach block [blocks $path bench] {
        if {![dict exists $block name] || ![dict exists $block deck]} {
            error "$path: a bench has no name or no deck"
        }
        set name [dict get $block name]
        if {$name ni $benches} {
            continue
        }
        set post [expr {[dict exists $block post] ? [dict get $block post] : ""}]
        dict set found $name [dict create deck [dict get $block deck] post $post]
    }
    foreach name $benches {
        if {![dict exists $found $name]} {
            error "$path has no bench $name"
        }
    }
    return $found
}

# The bench's deck in one form; a deck without $form serves both
proc ::apasizer::characterise::deck_path {setup bench form} {
    variable forms
    check_form $form
    return [string map [list {$form} [dict get $forms $form]] [dict get $setup $bench deck]]
}

# Rows of the sign-off's configuration and the limits file it includes, on the characterised
# benches, as name -> {figure B.F ?min X? ?max Y? stretch 0|1 ?corners L? ?samples N?
# ?statistic S?}. A row whose figure this tool does not know, or whose bound lies against the
# figure's senses, is an error.
proc ::apasizer::characterise::rows {{path ""}} {
    variable root
    variable benches
    if {$path eq ""} {
        set path [file join $root signoff vdiba_osc.toml]
    }
    set found [dict create]
    set text [::apasizer::ngspice::read_file $path]
    if {[regexp -line {^include\s*=\s*"([^"]+)"\s*$} $text -> included]} {
        set found [rows [file join $root $included]]
    } elseif {[regexp -line {^include\s*=\s*\[((?:\s*"[^"]+"\s*,?)+)\]\s*$} $text -> list]} {
        foreach {- included} [regexp -all -inline {"([^"]+)"} $list] {
            dict for {name row} [rows [file join $root $included]] {
                if {[dict exists $found $name]} {
                    error "$path: row $name is given twice"
                }
                dict set found $name $row
            }
        }
    } elseif {[regexp -line {^include\s*=.*$} $text line]} {
        error "$path: unreadable include line '$line'"
    }
    foreach block [blocks $path spec] {
        foreach key {name figure} {
            if {![dict exists $block $key]} {
                error "$path: a row has no $key"
            }
        }
        set name [dict get $block name]
        set figure [dict get $block figure]
        if {[dict exists $found $name]} {
            error "$path: row $name is given twice"
        }
        if {[lindex [split $figure .] 0] ni $benches} {
            continue
        }
        if {$figure ni [figure_names]} {
            error "$path: row $name holds $figure, which the characterisation does not measure"
        }
        set senses [dict get [figure_info $figure] senses]
        set row [dict create figure $figure stretch 0]
        foreach {key sense} {min least max greatest} {
            if {[dict exists $block $key]} {
                if {$sense ni $senses} {
                    error "$path: row $name sets a $key on $figure, which only gets worse as the\
                        [join $senses { and }]"
                }
                dict set row $key [dict get $block $key]
            }
        }
        foreach key {stretch corners samples statistic} {
            if {[dict exists $block $key]} {
                dict set row $key [dict get $block $key]
            }
        }
        dict set found $name $row
    }
    return $found
}

# figure table

proc ::apasizer::characterise::figure_names {} {
    variable figures
    return [lmap {name title unit format senses} $figures {set name}]
}

proc ::apasizer::characterise::figure_info {figure} {
    variable figures
    foreach {name title unit format senses} $figures {
        if {$name eq $figure} {
            return [dict create title $title unit $unit format $format senses $senses]
        }
    }
    error "unknown figure '$figure'"
}

# The rows a run is held to: binding rows with a bound, at a point those without samples that
# name no corners or name a locked corner at the point, and at a sample every one that names no
# corners or names its corner
proc ::apasizer::characterise::held_rows {rows kind corner} {
    if {$kind ni {point sample}} {
        error "held_rows: kind must be point or sample, not '$kind'"
    }
    set held [dict create]
    dict for {name row} $rows {
        if {[dict get $row stretch] || [dict exists $row statistic]
                || (![dict exists $row min] && ![dict exists $row max])} {
            continue
        }
        if {$kind eq "point" && [dict exists $row samples]} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        dict set held $name $row
    }
    return $held
}

# A figure printed more than once as the value nearest to failing its rows: the greatest under a
# max, the least under a min alone. With no bound it must be printed once.
proc ::apasizer::characterise::reduce {figure values rows} {
    if {[llength $values] == 0} {
        error "$figure: no value"
    }
    foreach value $values {
        if {![::apasizer::ngspice::is_number $value]} {
            error "$figure: '$value' is not a number"
        }
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    set bounds {}
    dict for {name row} $rows {
        if {[dict get $row figure] eq $figure} {
            lappend bounds {*}[dict keys [dict filter $row key min max]]
        }
    }
    if {"max" in $bounds} {
        return [tcl::mathfunc::max {*}$values]
    }
    if {"min" in $bounds} {
        return [tcl::mathfunc::min {*}$values]
    }
    error "$figure: printed [llength $values] times, with no row to pick one by"
}

# verdicts

# Misses of one run's figures against the rows it is held to, as {row value bound ...}; value is
# empty where the run gave no figure. A value on the limit meets it.
proc ::apasizer::characterise::misses {figures held bench} {
    set found {}
    dict for {name row} $held {
        lassign [split [dict get $row figure] .] row_bench figure
        if {$row_bench ne $bench} {
            continue
        }
        if {![dict exists $figures $figure]} {
            lappend found $name "" [bound_text $row]
            continue
        }
        set value [dict get $figures $figure]
        if {![::apasizer::ngspice::is_number $value]} {
            error "$bench.$figure '$value' is not a number"
        }
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend found $name $value [bound_text $row]
        }
    }
    return $found
}

proc ::apasizer::characterise::bound_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [format %g [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [format %g [dict get $row max]]"
    }
    return [join $parts ", "]
}

# Run with the least or greatest figure among runs {name -> figures}, as {name value}; runs
# without the figure are passed over, the first in the given order wins a tie, and no run with
# the figure gives an empty result
proc ::apasizer::characterise::worst {runs figure sense} {
    if {$sense ni {least greatest}} {
        error "worst: sense must be least or greatest, not '$sense'"
    }
    set best {}
    dict for {name figures} $runs {
        if {![dict exists $figures $figure]} {
            continue
        }
        set value [dict get $figures $figure]
        if {![::apasizer::ngspice::is_number $value]} {
            error "worst: run $name has $figure '$value'"
        }
        if {$best eq ""
                || ($sense eq "least" && $value < [lindex $best 1])
                || ($sense eq "greatest" && $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# Mean and sample standard deviation of two or more values, as {mean sigma}
proc ::apasizer::characterise::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two or more values, not $count"
    }
    foreach value $values {
        if {![::apasizer::ngspice::is_number $value]} {
            error "statistics: '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# decks

# The deck of one run: the corner's or sample's header, the netlists and the bench, with
# res_xhigh_po swapped for the restored subcircuit when asked. wrappers come from
# ::apasizer::crossings::wrappers.
proc ::apasizer::characterise::deck {entry coefficients netlists bench wrappers} {
    check_coefficients $coefficients
    set where [lmap key {process vdd temp} {dict get $entry $key}]
    if {[dict exists $entry seed]} {
        set header [::apasizer::ngspice::mismatch_header {*}$where [dict get $entry seed] \
            [dict get $entry res] [dict get $entry cap]]
    } else {
        set header [::apasizer::ngspice::corner_header {*}$where [dict get $entry res] [dict get $entry cap]]
    }
    if {$coefficients eq "restored"} {
        append header \n [::apasizer::restc::subcircuit [::apasizer::ngspice::kit_library]]
    }
    set text [::apasizer::ngspice::assemble $header $netlists $bench]
    if {$coefficients eq "restored"} {
        lassign [::apasizer::crossings::restore $text $wrappers] text count
        if {$count == 0} {
            error "the netlists hold no res_xhigh_po instance to restore"
        }
    }
    return $text
}

# The shell script of one run: ngspice in the run folder, then the bench's post script from the
# repository as signoff runs it. Each step leaves its exit status in the folder.
proc ::apasizer::characterise::job_script {folder post vdd} {
    variable root
    set lines [list "cd [list $folder] || exit 1" \
        "ngspice -b run.sp -o run.log < /dev/null > stdout.txt 2>&1" \
        "echo \$? > ngspice.status"]
    if {$post ne ""} {
        lappend lines "cd [list $root] || exit 1" \
            "SIGNOFF_DIR=[list $folder] SIGNOFF_VDD=$vdd $post > [list $folder/post.log]\
                2> [list $folder/post.err] < /dev/null" \
            "echo \$? > [list $folder/post.status]"
    }
    return [join $lines \n]
}

# Runs {folder script ...} in parallel, at most jobs at a time, one shell each, with each run's
# own .spiceinit; returns folder -> seconds. A run's outcome is read from its folder afterwards.
proc ::apasizer::characterise::run_batch {runs jobs {progress ""}} {
    variable pending
    variable seconds
    if {$jobs < 1} {
        error "run_batch: jobs must be 1 or more, not $jobs"
    }
    set queue $runs
    set pending 0
    set seconds [dict create]
    set total [expr {[llength $runs] / 2}]
    while {[llength $queue] > 0 || $pending > 0} {
        while {[llength $queue] > 0 && $pending < $jobs} {
            set queue [lassign $queue folder script]
            set ::env(SPICE_USERINIT_DIR) $folder
            set channel [open |[list sh -c $script 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::apasizer::characterise::finished $channel $folder \
                [clock milliseconds]]
            incr pending
        }
        vwait ::apasizer::characterise::pending
        if {$progress ne ""} {
            {*}$progress [dict size $seconds] $total
        }
    }
    return $seconds
}

proc ::apasizer::characterise::finished {channel folder started} {
    variable pending
    variable seconds
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    ::apasizer::ngspice::write_file [file join $folder seconds.txt] "$elapsed\n"
    dict set seconds $folder $elapsed
    incr pending -1
}

# outcomes

proc ::apasizer::characterise::status_of {folder step} {
    set path [file join $folder $step.status]
    if {![file exists $path]} {
        error "$step did not finish: no $step.status"
    }
    set text [string trim [::apasizer::ngspice::read_file $path]]
    if {![string is integer -strict $text]} {
        error "$step.status holds '$text'"
    }
    return $text
}

# One run's figures from its folder, as {status ok|failed reason R figures F}. A folder that is
# missing or unfinished, an ngspice error or exit status, a post script that failed, an unparsed
# line or a missing figure of the bench's always list fails the run. Figures printed more than
# once are reduced by their rows (reduce); other names printed more than once, such as the bias
# bench's intermediate measures, are left out.
proc ::apasizer::characterise::outcome {folder bench rows} {
    variable always
    if {![file isdirectory $folder]} {
        return [dict create status failed reason "not run: no folder $folder" figures {}]
    }
    set status [catch {
        set log [::apasizer::ngspice::read_file [file join $folder run.log]]
        if {[regexp -line {^(Error|ERROR)\M.*$} $log line]} {
            error "run.log: $line"
        }
        set code [status_of $folder ngspice]
        if {$code != 0} {
            error "ngspice exited with status $code"
        }
        if {$bench eq "bias"} {
            set printed [::apasizer::ngspice::parse $log]
        } else {
            set code [status_of $folder post]
            if {$code != 0} {
                set message [string trim [::apasizer::ngspice::read_file [file join $folder post.err]]]
                error "the post script exited with status $code: $message"
            }
            set printed [::apasizer::ngspice::parse [::apasizer::ngspice::read_file [file join $folder post.log]]]
        }
        set known [figure_names]
        set figures [dict create]
        dict for {name values} $printed {
            if {"$bench.$name" in $known || [llength $values] == 1} {
                dict set figures $name [reduce $bench.$name $values $rows]
            }
        }
        foreach name [dict get $always $bench] {
            if {![dict exists $figures $name]} {
                error "no $name"
            }
        }
        set figures
    } result]
    if {$status} {
        return [dict create status failed reason $result figures {}]
    }
    return [dict create status ok reason "" figures $result]
}

# The locked corners of the limits file as name -> {name N process P vdd V temp T res R cap C},
# with typ passives where a corner names none
proc ::apasizer::characterise::corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff vdiba_osc.limits.toml]
    }
    set found [dict create]
    foreach block [blocks $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "$path: a corner has no $key"
            }
        }
        set corner [dict merge [dict create res typ cap typ] $block]
        dict set found [dict get $block name] [dict create {*}[concat {*}[lmap key {name process vdd temp res cap} {
            list $key [dict get $corner $key]
        }]]]
    }
    if {[dict size $found] == 0} {
        error "$path holds no corner"
    }
    return $found
}

# run folders

proc ::apasizer::characterise::run_folder {runs coefficients bench name} {
    check_coefficients $coefficients
    return [file join $runs $coefficients $bench $name]
}

# A folder that already holds this deck, run to the end, can be read again instead of rerun. A
# run cut off part way has no status file for its last step.
proc ::apasizer::characterise::reusable {folder deck post} {
    set path [file join $folder run.sp]
    if {![file readable $path] || [::apasizer::ngspice::read_file $path] ne "$deck\n"} {
        return 0
    }
    foreach step [expr {$post eq "" ? {ngspice} : {ngspice post}}] {
        if {![file readable [file join $folder $step.status]]} {
            return 0
        }
    }
    return [file readable [file join $folder seconds.txt]]
}

# results
#
# results hold name -> coefficients -> bench -> outcome, for the points or for the samples.

# Runs that failed or have no outcome, as {name coefficients bench reason ...}, in the order of
# entries, coefficients and benches
proc ::apasizer::characterise::failures {results entries benches} {
    variable coefficients
    set failed {}
    foreach name [dict keys $entries] {
        foreach form $coefficients {
            foreach bench $benches {
                if {![dict exists $results $name $form $bench status]} {
                    lappend failed $name $form $bench "no outcome"
                } elseif {[dict get $results $name $form $bench status] ne "ok"} {
                    lappend failed $name $form $bench [dict get $results $name $form $bench reason]
                }
            }
        }
    }
    foreach name [dict keys $results] {
        if {![dict exists $entries $name]} {
            error "results hold $name, which is not in the grid"
        }
    }
    return $failed
}

# name -> figures of one bench's finished runs in one form, in the order of entries
proc ::apasizer::characterise::figures_of {results entries form bench} {
    set found [dict create]
    foreach name [dict keys $entries] {
        if {[dict exists $results $name $form $bench status]
                && [dict get $results $name $form $bench status] eq "ok"} {
            dict set found $name [dict get $results $name $form $bench figures]
        }
    }
    return $found
}

# Misses of one entry in one form over its benches, as {row value bound ...}; a failed run misses
# every row of its bench with no value
proc ::apasizer::characterise::entry_misses {results name form benches held} {
    set found {}
    foreach bench $benches {
        if {![dict exists $results $name $form $bench status]
                || [dict get $results $name $form $bench status] ne "ok"} {
            dict for {row_name row} $held {
                if {[lindex [split [dict get $row figure] .] 0] eq $bench} {
                    lappend found $row_name "" [bound_text $row]
                }
            }
            continue
        }
        lappend found {*}[misses [dict get $results $name $form $bench figures] $held $bench]
    }
    return $found
}

# The rows held at one point: a row that names corners holds where a locked corner covers the point
proc ::apasizer::characterise::point_rows {rows corners entry} {
    return [held_rows $rows point [covering $corners $entry]]
}

proc ::apasizer::characterise::sample_rows {rows entry} {
    return [held_rows $rows sample [dict get $entry corner]]
}

# Worst run of one figure in one form as {name value}, or empty; sense least or greatest
proc ::apasizer::characterise::worst_entry {results entries form figure sense} {
    lassign [split $figure .] bench name
    return [worst [figures_of $results $entries $form $bench] $name $sense]
}

# Mismatch statistics of one figure at one corner in one form: count, mean, sigma and the worst
# sample in each of the figure's senses, as a dict; fewer than two values give count alone
proc ::apasizer::characterise::sample_statistics {results samples corner form figure} {
    lassign [split $figure .] bench name
    set chosen [dict filter $samples script {sample entry} {
        expr {[dict get $entry corner] eq $corner}
    }]
    set runs [figures_of $results $chosen $form $bench]
    set values {}
    dict for {sample figures} $runs {
        if {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        }
    }
    set result [dict create count [llength $values]]
    if {[llength $values] < 2} {
        return $result
    }
    lassign [statistics $values] mean sigma
    dict set result mean $mean
    dict set result sigma $sigma
    foreach sense [dict get [figure_info $figure] senses] {
        dict set result $sense [worst $runs $name $sense]
    }
    return $result
}

# Samples of one corner that miss a row or failed, in one form, as a list of names
proc ::apasizer::characterise::missing_samples {results samples corner form benches rows} {
    set found {}
    dict for {name entry} $samples {
        if {[dict get $entry corner] ne $corner} {
            continue
        }
        if {[entry_misses $results $name $form $benches [sample_rows $rows $entry]] ne ""} {
            lappend found $name
        }
    }
    return $found
}

# Names of the rows on figure among misses {row value bound ...}
proc ::apasizer::characterise::missed_on {misses held figure} {
    set found {}
    foreach {row value bound} $misses {
        if {[dict get $held $row figure] eq $figure} {
            lappend found $row
        }
    }
    return $found
}

# tables

proc ::apasizer::characterise::quantity {figure value} {
    set info [figure_info $figure]
    set text [format [dict get $info format] $value]
    if {[dict get $info unit] eq "%"} {
        return $text%
    }
    return "$text [dict get $info unit]"
}

# One cell: the value, "missed" after it where the run misses a row on the figure, "none" where a
# finished run gave no value and "failed" where the run failed
proc ::apasizer::characterise::cell {results name form figure held} {
    lassign [split $figure .] bench figure_name
    if {![dict exists $results $name $form $bench status]
            || [dict get $results $name $form $bench status] ne "ok"} {
        return failed
    }
    set figures [dict get $results $name $form $bench figures]
    set missed [missed_on [misses $figures $held $bench] $held $figure]
    if {![dict exists $figures $figure_name]} {
        return [expr {$missed ne "" ? "none, missed" : "none"}]
    }
    set text [format [dict get [figure_info $figure] format] [dict get $figures $figure_name]]
    if {$missed ne ""} {
        append text " missed"
    }
    return $text
}

# The table of one figure at one supply: a row a process, two columns (as the kit runs and
# restored) a temperature
proc ::apasizer::characterise::figure_table {results points corners rows figure vdd} {
    variable processes
    variable temperatures
    variable coefficients
    set head "| Process |"
    set rule "|---|"
    foreach temp $temperatures {
        foreach form $coefficients {
            append head " $temp C, $form |"
            append rule "---:|"
        }
    }
    set lines [list $head $rule]
    foreach process $processes {
        set line "| $process |"
        foreach temp $temperatures {
            set name [point_name $process $vdd $temp]
            if {![dict exists $points $name]} {
                error "figure_table: no point $name in the grid"
            }
            set held [point_rows $rows $corners [dict get $points $name]]
            foreach form $coefficients {
                append line " [cell $results $name $form $figure $held] |"
            }
        }
        lappend lines $line
    }
    return $lines
}
