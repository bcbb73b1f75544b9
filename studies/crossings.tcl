# Crossing study: the short osc bench at eight cases, as the kit runs and with res_xhigh_po's
# coefficients restored, written to studies/crossings.md
# Usage: tclsh studies/crossings.tcl ?--netlist PATH? ?--sizing PATH? ?--jobs N? (under taskset)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer

namespace eval ::crossings {
    variable root $::root
    variable report [file join $root studies crossings.md]
    # figure, title, unit, format
    variable columns {
        t_start_us Start-up us %.3f
        f_mhz Frequency MHz %.4f
        thd_pct THD % %.2f
        vpp_mv "Amplitude at OUT" "mV pp" %.1f
        idd_ua "Supply current" uA %.1f
    }
    variable form_names {kit "as the kit runs" restored "restored"}
}

proc ::crossings::options {arguments} {
    variable root
    set usage "usage: tclsh studies/crossings.tcl ?--netlist PATH? ?--sizing PATH? ?--jobs N?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    # defaults first, so that the given options replace them
    set defaults [list --netlist [file join $root netlist vdiba_osc.spice] \
        --sizing [file join $root design vdiba_osc.size] --jobs 0]
    set options [::apasizer::bench::options [concat $defaults $arguments] {--netlist --sizing --jobs} $usage]
    foreach name {--netlist --sizing} {
        dict set options $name [file normalize [dict get $options $name]]
    }
    if {![string is integer -strict [dict get $options --jobs]] || [dict get $options --jobs] < 0} {
        error "--jobs '[dict get $options --jobs]' is not a whole number; $usage"
    }
    return $options
}

proc ::crossings::quantity {value unit format} {
    if {$unit eq "%"} {
        return [format $format%% $value]
    }
    return "[format $format $value] $unit"
}

# text with the repository's paths made relative to it
proc ::crossings::relative {text} {
    variable root
    return [string map [list $root/ ""] $text]
}

proc ::crossings::run_name {name form} {
    return crossings_${name}_$form
}

# commit and state of the tree, read without touching the index
proc ::crossings::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root --no-optional-locks status --porcelain]
    return [list $commit [expr {$changes eq "" ? "a clean tree" : "uncommitted changes in the tree"}]]
}

# runs

proc ::crossings::simulate {netlist jobs} {
    variable root
    set netlists [list [apasizer::size::bias_netlist] $netlist]
    set bench [file join $root benches osc_short.sp]
    set batch {}
    foreach name [apasizer::crossings::case_names] {
        foreach form $apasizer::crossings::forms {
            set run [run_name $name $form]
            set folder [apasizer::ngspice::folder $run]
            lappend batch $run [apasizer::crossings::deck $name $form $netlists $bench $folder] {}
        }
    }
    set start [clock milliseconds]
    set status [catch {apasizer::ngspice::run_parallel $batch $jobs} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list [expr {$status ? $message : ""}] $seconds]
}

proc ::crossings::collect {limits floor} {
    set results [dict create]
    foreach name [apasizer::crossings::case_names] {
        foreach form $apasizer::crossings::forms {
            set folder [apasizer::ngspice::folder [run_name $name $form]]
            dict set results $name $form [apasizer::crossings::outcome $folder $limits $floor $name $form]
        }
    }
    return $results
}

# report

proc ::crossings::cell {outcome figure format} {
    if {![dict exists $outcome figures $figure]} {
        return "none"
    }
    return "[format $format [dict get $outcome figures $figure]] [dict get $outcome marks $figure]"
}

proc ::crossings::bounds_text {bounds format unit} {
    if {[dict exists $bounds min] && [dict exists $bounds max]} {
        return "[format $format [dict get $bounds min]] to [quantity [dict get $bounds max] $unit $format]"
    }
    if {[dict exists $bounds min]} {
        return "at least [quantity [dict get $bounds min] $unit $format]"
    }
    return "at most [quantity [dict get $bounds max] $unit $format]"
}

proc ::crossings::unit {figure} {
    variable columns
    return [lindex $columns [expr {[lsearch -exact $columns $figure] + 2}]]
}

proc ::crossings::case_table {} {
    set lines [list "| Case | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |" \
        "|---|---|---|---|---|---|"]
    foreach name [apasizer::crossings::case_names] {
        set case [apasizer::crossings::case $name]
        lappend lines "| $name | [join [dict values $case] { | }] |"
    }
    return $lines
}

proc ::crossings::limit_table {rows limits} {
    set lines [list "| Figure | Held to | Limit |" "|---|---|---|"]
    dict for {name row} $rows {
        set figure [dict get $row figure]
        lappend lines "| $figure | row $name | [bounds_text [dict get $limits $figure] %g [unit $figure]] |"
    }
    lappend lines "| vpp_mv | the osc bench's start floor | [bounds_text [dict get $limits vpp_mv] %.1f [unit vpp_mv]] |"
    set margin [expr {100 * $apasizer::crossings::margin}]
    lappend lines "| f_mhz | row freq_corners, [format %g $margin]% inside, passive corners restored |\
        [bounds_text [dict get $limits f_margin] %.2f MHz] |"
    return $lines
}

proc ::crossings::result_table {results} {
    variable columns
    set head "| Case |"
    set rule "|---|"
    foreach {figure title unit format} $columns {
        append head " $title ($unit), as the kit runs | restored |"
        append rule "---|---|"
        if {$figure eq "f_mhz"} {
            append head " [format %g [expr {100 * $apasizer::crossings::margin}]]% margin, restored |"
            append rule "---|"
        }
    }
    set lines [list $head $rule]
    dict for {name forms} $results {
        set line "| $name |"
        foreach {figure title unit format} $columns {
            foreach form $apasizer::crossings::forms {
                append line " [cell [dict get $forms $form] $figure $format] |"
            }
            if {$figure eq "f_mhz"} {
                set restored [dict get $forms restored]
                if {![apasizer::crossings::held_to_margin $name restored]} {
                    append line " n/a |"
                } elseif {[dict exists $restored marks f_margin]} {
                    append line " [dict get $restored marks f_margin] |"
                } else {
                    append line " none |"
                }
            }
        }
        lappend lines $line
    }
    return $lines
}

# what each run misses, one line a run
proc ::crossings::miss_lines {results limits} {
    variable columns
    variable form_names
    set lines {}
    dict for {name forms} $results {
        foreach form $apasizer::crossings::forms {
            set outcome [dict get $forms $form]
            set missed {}
            foreach {figure title unit format} $columns {
                if {[dict exists $outcome marks $figure] && [dict get $outcome marks $figure] eq "missed"} {
                    lappend missed "[string tolower $title] [quantity \
                        [dict get $outcome figures $figure] $unit $format]\
                        ([bounds_text [dict get $limits $figure] %g $unit])"
                }
            }
            if {[dict exists $outcome marks f_margin] && [dict get $outcome marks f_margin] eq "missed"} {
                lappend missed "the [format %g [expr {100 * $apasizer::crossings::margin}]]% margin\
                    ([bounds_text [dict get $limits f_margin] %.2f MHz])"
            }
            if {$missed ne ""} {
                lappend lines "- $name, [dict get $form_names $form]: [join $missed {, }]."
            }
        }
    }
    return $lines
}

proc ::crossings::extreme_table {results} {
    set lines [list "| Extreme | As the kit runs | Restored |" "|---|---|---|"]
    foreach {label figure sense format unit} {
        "Lowest frequency" f_mhz least %.4f MHz
        "Highest frequency" f_mhz greatest %.4f MHz
        "Latest start-up" t_start_us greatest %.3f us
        "Most THD" thd_pct greatest %.2f %
        "Least amplitude at OUT" vpp_mv least %.1f "mV pp"
        "Most supply current" idd_ua greatest %.1f uA
    } {
        set line "| $label |"
        foreach form $apasizer::crossings::forms {
            if {[catch {apasizer::crossings::worst $results $form $figure $sense} worst]} {
                append line " none |"
            } else {
                append line " [quantity [lindex $worst 1] $unit $format] at [lindex $worst 0] |"
            }
        }
        lappend lines $line
    }
    return $lines
}

proc ::crossings::write_report {options first_line setup results batch_error seconds rows limits} {
    variable report
    set failed [apasizer::crossings::failures $results]
    set lines [list $first_line "" "# Crossing study" ""]
    lappend lines "The osc bench's short form (benches/osc_short.sp, 2 ns steps to 10 us) was run on\
        [relative [dict get $options --netlist]] with the bias cell [relative [apasizer::size::bias_netlist]],\
        at eight cases in two forms. As the kit runs, ngspice drops the tc1 and tc2 of every res_xhigh_po\
        body. Restored, each of the [dict get $setup swapped] res_xhigh_po instances is swapped for the kit's\
        subcircuit at the same width and length with those coefficients as instance parameters\
        (lib/apasizer/restc.tcl). The runs are in\
        build/runs/crossings_CASE_FORM, and the 16 took [format %.0f $seconds] s with\
        [dict get $setup jobs] [expr {[dict get $setup jobs] == 1 ? "job" : "jobs"}] at a time.\
        Resistors of other kinds (res_high_po) keep the coefficients that ngspice applies to them." ""
    lappend lines {*}[case_table] ""
    lappend lines "Each figure is marked met or missed against its row of signoff/vdiba_osc.limits.toml,\
        and the settled swing at OUT against the start floor of [relative [dict get $options --sizing]]." ""
    lappend lines {*}[limit_table $rows $limits] "" "## Results" ""
    lappend lines {*}[result_table $results] ""
    lappend lines {*}[extreme_table $results] "" "## Summary" ""
    set misses [miss_lines $results $limits]
    set complete [expr {$failed eq "" && $batch_error eq ""}]
    if {$misses ne ""} {
        lappend lines "These runs miss a row:" "" {*}$misses
    }
    if {$complete && $misses eq ""} {
        lappend lines "Every run meets every row."
    } elseif {$complete} {
        lappend lines "" "Every other figure of the study meets its row."
    } else {
        if {$misses ne ""} {
            lappend lines ""
        }
        lappend lines "The study failed:" ""
        if {$batch_error ne ""} {
            lappend lines "- ngspice: [relative $batch_error]"
        }
        foreach {name form reason} $failed {
            lappend lines "- $name, $form: [relative $reason]"
        }
    }
    apasizer::ngspice::write_file $report "[join $lines \n]\n"
    return [expr {!$complete}]
}

proc ::crossings::main {arguments} {
    variable root
    set options [options $arguments]
    set first_command [string trim "tclsh studies/crossings.tcl [join $arguments]"]
    lassign [commit] commit tree
    set first_line "Generated by `$first_command` at commit $commit, with $tree,\
        by [apasizer::ngspice::version]. Do not edit."

    set rows [apasizer::crossings::rows]
    set floor [apasizer::size::start_floor [apasizer::size::read_sizing [dict get $options --sizing]]]
    set limits [apasizer::crossings::limits $rows $floor]
    lassign [apasizer::crossings::restore \
        "[apasizer::ngspice::read_file [apasizer::size::bias_netlist]]\n[apasizer::ngspice::read_file \
        [dict get $options --netlist]]" [apasizer::crossings::wrappers [apasizer::ngspice::kit_library]]] \
        - swapped
    set jobs [dict get $options --jobs]
    set setup [dict create swapped $swapped jobs [expr {$jobs > 0 ? $jobs : [apasizer::ngspice::cores]}]]

    lassign [simulate [dict get $options --netlist] $jobs] batch_error seconds
    set results [collect $limits $floor]
    set status [write_report $options $first_line $setup $results $batch_error $seconds $rows $limits]
    puts "wrote [relative $::crossings::report]"
    if {$status} {
        puts stderr "crossings: the study failed, see [relative $::crossings::report]"
    }
    return $status
}

if {[catch {::crossings::main $argv} status]} {
    puts stderr "crossings: $status"
    exit 1
}
exit $status
