# Crossing study: verdicts, worst cases, failed runs, restored decks, and res_high_po's coefficient
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

set sizing_file [file join $root design vdiba_osc.size]
set floor [apasizer::size::start_floor [apasizer::size::read_sizing $sizing_file]]
set rows [apasizer::crossings::rows]
set limits [apasizer::crossings::limits $rows $floor]

# a run inside every limit, taken from the limits themselves
proc passing_run {} {
    global limits
    dict create started 1 \
        t_start_us [expr {0.5 * [dict get $limits t_start_us max]}] \
        f_mhz [expr {0.5 * ([dict get $limits f_mhz min] + [dict get $limits f_mhz max])}] \
        thd_pct [expr {0.5 * [dict get $limits thd_pct max]}] \
        vpp_mv [expr {2.0 * [dict get $limits vpp_mv min]}] \
        idd_ua [expr {0.5 * [dict get $limits idd_ua max]}]
}

proc marks_of {figure value {name tt_cold} {form restored}} {
    set run [dict replace [passing_run] $figure $value]
    apasizer::crossings::verdict $run $::limits $name $form
}

# rows

test crossings-rows {the four rows and the start floor are read from the limits file and the sizing} -body {
    list [dict get $limits t_start_us] [dict get $limits f_mhz] [dict get $limits thd_pct] \
        [dict get $limits idd_ua] [format %.4f [dict get $limits vpp_mv min]]
} -result [list {max 5.0} {min 7.0 max 13.0} {max 5.0} {max 600.0} \
    [format %.4f [expr {1e3 * $floor}]]]

test crossings-margin-bounds {the margin lies 5% inside the corner row: 7.35 to 12.35 MHz by hand} -body {
    lmap bound {min max} {format %.4f [dict get $limits f_margin $bound]}
} -result {7.3500 12.3500}

# copy of the limits file passed through a map
proc limits_copy {name map} {
    set text [apasizer::ngspice::read_file [file join $::root signoff vdiba_osc.limits.toml]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "limits_copy $name: the map changed nothing"
    }
    apasizer::ngspice::write_file [file join $::scratch $name.toml] $changed
}

test crossings-rows-missing {a limits file without the thd row is refused} -body {
    apasizer::crossings::rows [limits_copy no_thd {{name = "thd"} {name = "thd_old"}}]
} -returnCodes error -match glob -result {*no_thd.toml has no row thd}

test crossings-rows-figure {a row that holds another figure is refused} -body {
    apasizer::crossings::rows [limits_copy other_figure {{figure = "osc.idd_ua"} {figure = "osc.idd_ma"}}]
} -returnCodes error -match glob -result {*other_figure.toml: row supply_current does not hold osc.idd_ua}

test crossings-rows-garbled {a bound that is not a number is refused} -body {
    apasizer::crossings::rows [limits_copy garbled {{max = 600.0} {max = 600.0uA}}]
} -returnCodes error -match glob -result {*garbled.toml: row supply_current has an unreadable max line 'max = 600.0uA'}

# verdicts just either side of every limit

foreach {figure bound} {t_start_us max f_mhz min f_mhz max thd_pct max vpp_mv min idd_ua max} {
    set limit [dict get $limits $figure $bound]
    set outside [expr {$bound eq "max" ? 1.000001 : 0.999999}]
    set inside [expr {$bound eq "max" ? 0.999999 : 1.000001}]
    test crossings-verdict-$figure-$bound "$figure just past its $bound is missed, just inside met" -body {
        list [dict get [marks_of $figure [expr {$limit * $outside}]] $figure] \
            [dict get [marks_of $figure [expr {$limit * $inside}]] $figure] \
            [dict get [marks_of $figure $limit] $figure]
    } -result {missed met met}
}

test crossings-verdict-all-met {a run inside every limit meets every row} -body {
    apasizer::crossings::verdict [passing_run] $limits ss_cold_rc_high restored
} -result {t_start_us met f_mhz met thd_pct met vpp_mv met idd_ua met f_margin met}

# the margin, just either side, at both passive corners

foreach {name bound} {ss_cold_rc_high min ff_hot_rc_low max} {
    set edge [dict get $limits f_margin $bound]
    set outside [expr {$bound eq "max" ? 1.000001 : 0.999999}]
    set inside [expr {$bound eq "max" ? 0.999999 : 1.000001}]
    test crossings-margin-$name "restored at $name, a frequency just outside the margin misses it and meets the row" -body {
        set out [marks_of f_mhz [expr {$edge * $outside}] $name restored]
        set in [marks_of f_mhz [expr {$edge * $inside}] $name restored]
        list [dict get $out f_mhz] [dict get $out f_margin] [dict get $in f_mhz] [dict get $in f_margin]
    } -result {met missed met met}
}

test crossings-margin-kit-form {as the kit runs, the passive corners are not held to the margin} -body {
    dict exists [marks_of f_mhz 7.0 ss_cold_rc_high kit] f_margin
} -result 0

test crossings-margin-other-case {restored at another case, the margin is not held} -body {
    dict exists [marks_of f_mhz 7.0 ss_cold restored] f_margin
} -result 0

# worst case, unequal figures in both orders

proc two_runs {first first_value second second_value} {
    dict create $first [dict create restored [dict create figures [dict create f_mhz $first_value]]] \
        $second [dict create restored [dict create figures [dict create f_mhz $second_value]]]
}

test crossings-worst-least {the least frequency is found in either order} -body {
    list [apasizer::crossings::worst [two_runs ss_cold 6.4 tt_cold 8.1] restored f_mhz least] \
        [apasizer::crossings::worst [two_runs tt_cold 8.1 ss_cold 6.4] restored f_mhz least]
} -result {{ss_cold 6.4} {ss_cold 6.4}}

test crossings-worst-greatest {the greatest frequency is found in either order} -body {
    list [apasizer::crossings::worst [two_runs ss_cold 6.4 tt_hot 14.8] restored f_mhz greatest] \
        [apasizer::crossings::worst [two_runs tt_hot 14.8 ss_cold 6.4] restored f_mhz greatest]
} -result {{tt_hot 14.8} {tt_hot 14.8}}

test crossings-worst-none {a form whose runs gave no such figure is an error, not a pick} -body {
    apasizer::crossings::worst [two_runs ss_cold 6.4 tt_hot 14.8] kit f_mhz least
} -returnCodes error -result {worst: no kit run gave f_mhz}

test crossings-worst-garbled {a figure that is not a number is an error} -body {
    apasizer::crossings::worst [two_runs ss_cold 6.4 tt_hot nan] restored f_mhz greatest
} -returnCodes error -result {worst: case tt_hot, restored, has f_mhz 'nan'}

test crossings-cases-corners {a case named as a signed-off corner runs at that corner} -body {
    set corners [apasizer::size::corners]
    set differ {}
    foreach name [apasizer::crossings::case_names] {
        if {![dict exists $corners $name]} {
            continue
        }
        set corner [dict get $corners $name]
        dict for {key value} [apasizer::crossings::case $name] {
            if {$value != [dict get $corner $key]} {
                lappend differ $name $key
            }
        }
    }
    list [llength [lmap name [apasizer::crossings::case_names] {
        if {![dict exists $corners $name]} continue
        set name
    }]] $differ
} -result {4 {}}

# unknown names

test crossings-unknown-case {an unknown case name is refused} -body {
    apasizer::crossings::case tt_warm
} -returnCodes error -match glob -result {unknown crossing case 'tt_warm', not one of ss_cold_rc_high, *}

test crossings-unknown-case-verdict {a verdict for an unknown case is refused} -body {
    apasizer::crossings::verdict [passing_run] $limits ss_cold_rc_hgih restored
} -returnCodes error -match glob -result {unknown crossing case 'ss_cold_rc_hgih'*}

test crossings-unknown-case-results {results that name an unknown case are refused} -body {
    apasizer::crossings::failures [dict create nocase [dict create kit {status ok}]]
} -returnCodes error -match glob -result {unknown crossing case 'nocase'*}

test crossings-unknown-form {an unknown form is refused} -body {
    apasizer::crossings::verdict [passing_run] $limits tt_cold silicon
} -returnCodes error -result {unknown form 'silicon', not one of kit, restored}

# run folders as the study leaves them

set pi [expr {acos(-1.0)}]

# Columns {times en out supply} at 2 ns to 10 us: EN rises at 0.5 us, OUT grows at 10 MHz to
# peak (volts) with a logistic envelope 90% grown at rise after EN, and the supply draws 300 uA
proc synthetic {peak {rise 2e-6}} {
    set columns {{} {} {} {}}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 2e-9}]
        set envelope [expr {$t < 0.5e-6 ? 0.0 : 1.0 / (1.0 + exp(-($t - 0.5e-6 - $rise + 0.4e-6 * log(9)) / 0.4e-6))}]
        lset columns 0 end+1 $t
        lset columns 1 end+1 [expr {$t < 0.5e-6 ? 0.0 : 1.8}]
        lset columns 2 end+1 [expr {0.9 + $peak * $envelope * sin(2 * $::pi * 1e7 * ($t - 0.5e-6))}]
        lset columns 3 end+1 -300e-6
    }
    return $columns
}

# A run folder with run.sp, run.log and osc_wave.dat; wave is the file's text
proc write_run {name wave {log "Note: run done\n"}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    apasizer::ngspice::write_file [file join $folder run.sp] [join [list "* apasizer run" \
        ".control" "tran 2n 10u 0 2n" "wrdata osc_wave.dat v(en) v(out) i(vdd)" ".endc" ".end"] \n]\n
    apasizer::ngspice::write_file [file join $folder run.log] $log
    apasizer::ngspice::write_file [file join $folder osc_wave.dat] $wave
    return $folder
}

set good_wave [wrdata_text [synthetic 0.03]]

proc outcome_of {folder {name tt_cold} {form restored}} {
    apasizer::crossings::outcome $folder $::limits $::floor $name $form
}

test crossings-run-good {a synthetic 10 MHz run of 60 mV pp is measured and meets every row} -body {
    set result [outcome_of [write_run good $good_wave]]
    list [dict get $result status] [near [dict get $result figures f_mhz] 10.0 0.001] \
        [near [dict get $result figures vpp_mv] 60.0 0.01] [near [dict get $result figures idd_ua] 300.0 0.001] \
        [lsort -unique [dict values [dict get $result marks]]]
} -result {ok 1 1 1 met}

test crossings-run-missing-folder {a missing run folder fails} -body {
    set result [outcome_of [file join $scratch absent]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {no run folder */absent}}

test crossings-run-missing-wave {a run without its wave file fails} -body {
    set folder [write_run no_wave $good_wave]
    file delete [file join $folder osc_wave.dat]
    set result [outcome_of $folder]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {missing file */no_wave/osc_wave.dat}}

test crossings-run-garbled-row {a wave row that is not a time and three values fails} -body {
    set lines [split $good_wave \n]
    lset lines 2000 [string map {e-06 e-O6} [lindex $lines 2000]]
    set result [outcome_of [write_run garbled [join $lines \n]]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {*/garbled/osc_wave.dat line 2001 is not a time and 3 values: *}}

test crossings-run-cut-short {a wave that ends before the deck's stop time fails} -body {
    set lines [lrange [split $good_wave \n] 0 3999]
    set result [outcome_of [write_run cut_short "[join $lines \n]\n"]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {osc_wave.dat ends at 7.998e-06 s, before the stop time 10u}}

test crossings-run-log-error {a log with an error line fails} -body {
    set result [outcome_of [write_run log_error $good_wave "Error: no such vector v(out)\n"]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {*/log_error/run.log: Error: no such vector v(out)}}

test crossings-run-not-started {a run whose swing stays under the start floor fails and misses the startup row} -body {
    set result [outcome_of [write_run quiet [wrdata_text [synthetic 0.01]]]]
    list [dict get $result status] [dict get $result reason] [dict get $result marks t_start_us]
} -result [list failed "did not start: no settled swing at OUT above [format %.1f [expr {1e3 * $floor}]] mV in 9.50 us after EN" missed]

test crossings-run-late {a run with too few settled periods for the spectrum fails} -body {
    set result [outcome_of [write_run late [wrdata_text [synthetic 0.03 7.5e-6]]]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {no f_mhz, thd_pct, idd_ua: * settled periods after the start-up, under the 32 the bench needs}}

test crossings-failures {failed and absent runs are listed, in case order} -body {
    set results [dict create]
    foreach name [apasizer::crossings::case_names] {
        dict set results $name kit {status ok}
        dict set results $name restored {status ok}
    }
    dict set results tt_hot restored {status failed reason "did not start"}
    dict unset results ss_cold kit
    apasizer::crossings::failures $results
} -result {ss_cold kit {no outcome} tt_hot restored {did not start}}

# restored decks

set library [apasizer::ngspice::kit_library]
set kit_wrappers [apasizer::crossings::wrappers $library]
set stub_kit [file join $root tests cases crossings_kit]

test crossings-wrappers-kit {the kit's wrappers give their widths} -body {
    list [dict get $kit_wrappers sky130_fd_pr__res_xhigh_po_0p35 width] \
        [dict get $kit_wrappers sky130_fd_pr__res_xhigh_po_2p85 width]
} -result {0.35 2.85}

test crossings-wrappers-nested {wrappers one include down are found} -body {
    dict map {name wrapper} [apasizer::crossings::wrappers [file join $stub_kit sky130.lib.spice]] {
        dict get $wrapper width
    }
} -result {sky130_fd_pr__res_xhigh_po_1p00 1.00 sky130_fd_pr__res_xhigh_po_4p00 4.00}

test crossings-wrappers-none {a section without wrappers is refused} -body {
    apasizer::crossings::wrappers [file join $stub_kit sky130.lib.spice] bare
} -returnCodes error -match glob -result {kit library *: section bare defines no sky130_fd_pr__res_xhigh_po_* wrapper}

test crossings-wrappers-extra {a wrapper that fixes another parameter is refused} -body {
    set folder [file join $scratch extra_kit]
    file copy $stub_kit $folder
    set path [file join $folder rescap wrappers.spice]
    apasizer::ngspice::write_file $path [string map {"l=l w=4.00" "l=2 w=4.00"} \
        [apasizer::ngspice::read_file $path]]
    apasizer::crossings::wrappers [file join $folder sky130.lib.spice]
} -returnCodes error -match glob -result {*wrappers.spice: wrapper sky130_fd_pr__res_xhigh_po_4p00 sets l=2}

set netlist_text [apasizer::ngspice::read_file [file join $root tests cases crossings_netlist.spice]]

test crossings-restore {wrapped and bare res_xhigh_po are swapped at their width and length, res_high_po is not} -body {
    lassign [apasizer::crossings::restore $netlist_text $kit_wrappers] text count
    list $count {*}[lrange [split $text \n] 2 5]
} -result {3 {XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_tc l=2 w=0.35} {XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_tc l=1 w=2.85} {XR3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_tc w=1.41 l=5} {XH1 N3 B VSS sky130_fd_pr__res_high_po_0p35 L=28.5}}

test crossings-restore-unknown {an instance of a wrapper the kit lacks is refused} -body {
    apasizer::crossings::restore [string map {_2p85 _2p80} $netlist_text] $kit_wrappers
} -returnCodes error -result {no kit wrapper sky130_fd_pr__res_xhigh_po_2p80: 'XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_2p80'}

test crossings-restore-width {a wrapper instance that sets its own width is refused} -body {
    apasizer::crossings::restore [string map {"_0p35 L=2" "_0p35 L=2 W=1"} $netlist_text] $kit_wrappers
} -returnCodes error -result {instance sets w, which sky130_fd_pr__res_xhigh_po_0p35 does not take: 'XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 W=1'}

test crossings-restore-continued {an instance continued on the next line is refused} -body {
    apasizer::crossings::restore [string map {"_0p35 L=2\n" "_0p35\n+ L=2\n"} $netlist_text] $kit_wrappers
} -returnCodes error -result {res_xhigh_po instance continues on the next line: 'XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35'}

set netlists [list [apasizer::size::bias_netlist] [file join $root netlist vdiba_osc.spice]]
set bench [file join $root benches osc_short.sp]

test crossings-deck-restored {the restored deck holds the subcircuit, no wrapper and the case's corner} -body {
    set deck [apasizer::crossings::deck ss_hot_rc_low restored $netlists $bench [file join $scratch deck]]
    list [regexp -line {^\.subckt\s+sky130_fd_pr__res_xhigh_po_tc\M} $deck] \
        [regexp -nocase -line {^x.*sky130_fd_pr__res_xhigh_po_\d} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^\.param vdd=1.62$} $deck] \
        [regexp -line {parameters_res_low\.spice$} $deck] \
        [regexp -line "^wrdata [file join $scratch deck osc_wave.dat] " $deck]
} -result {1 0 1 1 1 1}

test crossings-deck-kit {the deck as the kit runs keeps the wrappers of both unit kinds} -body {
    set deck [apasizer::crossings::deck ss_hot_rc_low kit $netlists $bench [file join $scratch deck]]
    list [regexp {sky130_fd_pr__res_xhigh_po_tc} $deck] \
        [regexp -nocase -line {^x.*sky130_fd_pr__res_xhigh_po_5p73} $deck] \
        [regexp -nocase -line {^x.*sky130_fd_pr__res_xhigh_po_2p85} $deck]
} -result {0 1 1}

# res_high_po keeps its coefficient: one 2.85 x 28.5 um segment at 125 C against 27 C.
# Hand value from the card at tt: head 345.8312 / (2.85 + 0.1558) = 115.05 Ohm without a
# coefficient, body 325 * (28.5 + 0.247) / 2.85 = 3278.17 Ohm times
# 1 + 0.514e-3 (T - 30) + 1.22e-6 (T - 30)^2 (1.059841 at 125 C, 0.998469 at 27 C), so
# R(125 C) / R(27 C) = (115.05 + 3474.28) / (115.05 + 3273.15) = 1.0594. The 1 nm width correction
# of the card (rbody_dw) is left out, which moves the ratio by less than 1e-7.
set high_length 28.5
set high_width 2.85
set high_volts 0.1

# the card's numbers for res_high_po at tt, read from the kit's files
proc high_po_card {library} {
    set path [apasizer::restc::included $library tt */models_resistors.spice]
    set text [apasizer::ngspice::read_file $path]
    if {![regexp {\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.ends sky130_fd_pr__res_high_po\M} $text cell]} {
        error "$path has no res_high_po subcircuit"
    }
    set card [dict create]
    foreach {key pattern source} {
        tc1 {\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)} text
        tc2 {\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)} text
        tnom {tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} tnom = (\S+)} cell
        head_sheet {rhead_ps = (\S+)} cell
        head_width {rhead r0 rb rhead_model w = \{weff\+(\S+)\}} cell
        length_offset {leff = \{l\+(\S+)\}} cell
    } {
        if {![regexp $pattern [set $source] -> value] || ![apasizer::ngspice::is_number $value]} {
            error "$path: cannot read $key"
        }
        dict set card $key $value
    }
    if {![regexp {\.model rhead_model r\s*\n\+ rsh = \{[^\n]*\}\s*\n\s*\n} $cell]} {
        error "$path: rhead_model is not a plain rsh line"
    }
    set parameters [apasizer::restc::included $library tt */parameters_res_nom.spice]
    if {![regexp {sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)\+corner_factor} \
            [apasizer::ngspice::read_file $parameters] -> sheet]} {
        error "$parameters: cannot read the res_high_po sheet resistance"
    }
    dict set card sheet $sheet
    return $card
}

proc high_po_ratio {card hot cold} {
    dict with card {}
    set head [expr {$head_sheet / ($::high_width + $head_width)}]
    set body [expr {$sheet * ($::high_length + $length_offset) / $::high_width}]
    set factor {}
    foreach temp [list $hot $cold] {
        set delta [expr {$temp - $tnom}]
        lappend factor [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }
    expr {($head + $body * [lindex $factor 0]) / ($head + $body * [lindex $factor 1])}
}

proc high_po_deck {temp} {
    join [list [apasizer::ngspice::corner_header tt 1.8 $temp] \
        "vseg seg 0 $::high_volts" \
        "xseg seg 0 0 sky130_fd_pr__res_high_po_2p85 l=$::high_length" \
        .control op "let ohms = $::high_volts / abs(i(vseg))" {echo "ohms = $&ohms"} .endc .end] \n
}

test crossings-res-high-po-hand {res_high_po_2p85 at 125 C over 27 C follows the card's tc1 and tc2 within 0.5%} -body {
    set card [high_po_card $library]
    set hand [high_po_ratio $card 125 27]
    set results [apasizer::ngspice::run_parallel [list \
        test_crossings_high_po_27 [high_po_deck 27] ohms test_crossings_high_po_125 [high_po_deck 125] ohms] 2]
    set cold [lindex [dict get $results test_crossings_high_po_27 ohms] 0]
    set hot [lindex [dict get $results test_crossings_high_po_125 ohms] 0]
    set simulated [expr {$hot / $cold}]
    puts [format "note: res_high_po card at tt: tc1 %s, tc2 %s, tnom %s C, sheet %s Ohm/sq, head %s Ohm/sq\
        over w + %s, l + %s. One %g x %g um segment: %.2f Ohm at 27 C, %.2f Ohm at 125 C, ratio %.5f\
        against %.5f by hand" [dict get $card tc1] [dict get $card tc2] [dict get $card tnom] \
        [dict get $card sheet] [dict get $card head_sheet] [dict get $card head_width] \
        [dict get $card length_offset] $high_width $high_length $cold $hot $simulated $hand]
    list [near $simulated $hand 0.005] [near $hand 1.0594 0.0001]
} -result {1 1}

cleanupTests
