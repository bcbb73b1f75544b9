# res_xhigh_po's temperature coefficient: dropped by ngspice, and restored as instance parameters
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set stub [file join $root tests cases restc_kit]
set scratch [file join $root build tests restc]
file delete -force $scratch
file mkdir $scratch

# One res_xhigh_po_2p85 segment, plain and restored, read as V/I at 0.1 V.
# The restored coefficients refer to ngspice's nominal 27 C (the deck sets no .option tnom),
# so the expected ratio is 1 + tc1 (T - 27) + tc2 (T - 27)^2.
set temperatures {-40 27 125}
set length 84
set volts 0.1
set nominal 27

proc segment_deck {library temp} {
    global length volts
    return [join [list \
        [apasizer::ngspice::corner_header tt 1.8 $temp] \
        [apasizer::restc::subcircuit $library] \
        "vplain plain 0 $volts" \
        "xplain plain 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=$length" \
        "vrestored restored 0 $volts" \
        "xrestored restored 0 0 sky130_fd_pr__res_xhigh_po_tc l=$length w=2.85" \
        .control op \
        "let plain = $volts / abs(i(vplain))" \
        "let restored = $volts / abs(i(vrestored))" \
        {echo "plain = $&plain"} \
        {echo "restored = $&restored"} \
        .endc .end] \n]
}

proc expected_factor {coefficients temp} {
    set delta [expr {$temp - $::nominal}]
    expr {1 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta * $delta}
}

set readings [dict create]
set status [catch {
    set library [apasizer::ngspice::kit_library]
    set kit_card [apasizer::restc::coefficients $library]
    set batch {}
    foreach temp $temperatures {
        lappend batch restc_$temp [segment_deck $library $temp] {plain restored}
    }
    set results [apasizer::ngspice::run_parallel $batch 2]
    foreach temp $temperatures {
        foreach name {plain restored} {
            dict set readings $name $temp [lindex [dict get $results restc_$temp $name] 0]
        }
    }
} failure]
if {$status} {
    set readings "no readings: $failure"
}

# a reading of the runs, or an error that shows why there is none
proc reading {name temp} {
    if {![dict exists $::readings $name $temp]} {
        error $::readings
    }
    dict get $::readings $name $temp
}

proc ratio {temp} {
    expr {[reading restored $temp] / [reading restored $::nominal]}
}

if {!$status} {
    puts [format "note: DR10 res_xhigh_po_2p85 L = %g um at %g V, tt. Plain model %.1f, %.1f and %.1f Ohm at -40, 27 and 125 C.\
        Restored (tc1 %.6g, tc2 %.3g, ngspice tnom 27 C) R/R(27 C) %.5f at -40 C (card %.5f) and %.5f at 125 C (card %.5f)." \
        $length $volts [reading plain -40] [reading plain 27] [reading plain 125] \
        [dict get $kit_card tc1] [dict get $kit_card tc2] \
        [ratio -40] [expected_factor $kit_card -40] [ratio 125] [expected_factor $kit_card 125]]
}

# the plain model
test restc-plain-flat {the plain model reads the same at -40, 27 and 125 C within 0.05%} -body {
    set misses {}
    foreach temp $temperatures {
        if {![near [reading plain $temp] [reading plain $nominal] 0.0005]} {
            lappend misses [list $temp [reading plain $temp]]
        }
    }
    set misses
} -result {}

# the restored model
foreach temp {-40 125} {
    test restc-restored-$temp "with tc1 and tc2 restored, R($temp C)/R(27 C) follows the card within 0.5%" -body {
        near [ratio $temp] [expected_factor $kit_card $temp] 0.005
    } -result 1
}

test restc-restored-nominal {at 27 C the restored and the plain model agree within 0.05%} -body {
    near [reading restored $nominal] [reading plain $nominal] 0.0005
} -result 1

test restc-kit-sections {the sheet resistance and tc1 follow the section's parameter file} -body {
    set library [apasizer::ngspice::kit_library]
    set low [apasizer::restc::coefficients $library ll]
    set typical [apasizer::restc::coefficients $library tt]
    set high [apasizer::restc::coefficients $library hh]
    list [expr {[dict get $low sheet] < [dict get $typical sheet]}] \
        [expr {[dict get $typical sheet] < [dict get $high sheet]}] \
        [expr {[dict get $high tc1] < [dict get $typical tc1]}] \
        [expr {[dict get $typical tc1] < [dict get $low tc1]}] \
        [expr {[dict get $typical tc1] < 0}]
} -result {1 1 1 1 1}

test restc-kit-monte-carlo {a section that varies the sheet resistance by Monte Carlo is refused} -body {
    apasizer::restc::coefficients [apasizer::ngspice::kit_library] mc
} -returnCodes error -match glob -result {kit library *: section mc varies sw_sky130_fd_pr__res_xhigh_po_rs by Monte Carlo}

# the reader on the made-up card
set stub_library [file join $stub sky130.lib.spice]

test restc-stub-coefficients {the made-up card's tc1 is evaluated at its own sheet resistance} -body {
    set card [apasizer::restc::coefficients $stub_library]
    lmap name {sheet tc1 tc2 tnom} {format %.6g [dict get $card $name]}
} -result {1000 -0.002 3e-06 25}

set restored_lines [list {.subckt restored r0 r1 sub mult=1} "+ (1+0.01*abs(v(r0,r1)))\}" \
    "+ tc1=\{-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2=3e-6" {.ends restored}]
test restc-stub-subcircuit {the coefficients follow the body element's last line, under the new name} -body {
    set lines [split [apasizer::restc::subcircuit $stub_library restored] \n]
    list [lindex $lines 1] [lindex $lines 5] [lindex $lines 6] [lindex $lines end]
} -result $restored_lines

# copy of the made-up kit with one of its files passed through a script
proc broken {name file script} {
    set folder [file join $::scratch $name]
    file copy $::stub $folder
    set path [file join $folder $file]
    set lines [split [string trimright [apasizer::ngspice::read_file $path] \n] \n]
    set lines [apply [list lines $script] $lines]
    apasizer::ngspice::write_file $path "[join $lines \n]\n"
    return [file join $folder sky130.lib.spice]
}

set models continuous/models_resistors.spice

test restc-missing-card {a subcircuit without its .model line is refused} -body {
    apasizer::restc::coefficients [broken no_model $models {lsearch -all -inline -not -regexp $lines {^\.model}}]
} -returnCodes error -match glob -result {model file *no_model/continuous/models_resistors.spice: subckt sky130_fd_pr__res_xhigh_po has 0 .model resbody lines, expected one}

test restc-missing-card-subcircuit {no restored subcircuit is written without the .model line} -body {
    apasizer::restc::subcircuit [broken no_model_subcircuit $models {
        lsearch -all -inline -not -regexp $lines {^\.model}
    }]
} -returnCodes error -match glob -result {model file *: subckt sky130_fd_pr__res_xhigh_po has 0 .model resbody lines, expected one}

test restc-garbled-brace {a .model line with an open brace is refused} -body {
    apasizer::restc::coefficients [broken open_brace $models {
        lmap line $lines {string map {"_rs\} tc2" "_rs tc2"} $line}
    }]
} -returnCodes error -match glob -result {model file *open_brace/*: garbled .model resbody line '.model resbody r tc1 = ?-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs tc2 = 3e-6 tnom = 25'}

test restc-garbled-name {a tc1 that names an unknown parameter is refused} -body {
    apasizer::restc::coefficients [broken unknown_name $models {
        lmap line $lines {string map {"*sw_sky130_fd_pr__res_xhigh_po_rs\}" "*sw_sky130_fd_pr__res_xhigh_po_sheet\}"} $line}
    }]
} -returnCodes error -match glob -result {model file *unknown_name/*: .model resbody tc1: cannot evaluate '{-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_sheet}'}

test restc-garbled-value {a tc2 that is not a number is refused} -body {
    apasizer::restc::coefficients [broken bad_value $models {
        lmap line $lines {string map {"tc2 = 3e-6" "tc2 = 3e-6x"} $line}
    }]
} -returnCodes error -match glob -result {model file *bad_value/*: .model resbody tc2: cannot evaluate '3e-6x'}

test restc-missing-tc2 {a .model line without tc2 is refused} -body {
    apasizer::restc::coefficients [broken no_tc2 $models {
        lmap line $lines {string map {"tc2 = 3e-6 " ""} $line}
    }]
} -returnCodes error -match glob -result {model file *no_tc2/*: .model resbody has no tc2}

test restc-missing-body {no restored subcircuit is written without the rbody element} -body {
    apasizer::restc::subcircuit [broken no_body $models {
        lsearch -all -inline -not -regexp $lines {^rbody}
    }]
} -returnCodes error -match glob -result {model file *no_body/*: subckt sky130_fd_pr__res_xhigh_po has no rbody element}

test restc-missing-subckt {a model file without the subcircuit is refused} -body {
    apasizer::restc::coefficients [broken no_subckt $models {
        lsearch -all -inline -not -regexp $lines {^\.subckt}
    }]
} -returnCodes error -match glob -result {model file *no_subckt/* has no subckt sky130_fd_pr__res_xhigh_po}

test restc-missing-sheet {a parameter file without the sheet resistance is refused} -body {
    apasizer::restc::coefficients [broken no_sheet continuous/parameters_res_nom.spice {
        lsearch -all -inline -not -regexp $lines {^\.param}
    }]
} -returnCodes error -match glob -result {parameter file *no_sheet/* has no sw_sky130_fd_pr__res_xhigh_po_rs}

test restc-missing-model-file {a model file that is not there is refused} -body {
    set library [broken no_file $models {set lines}]
    file delete [file join $scratch no_file $models]
    apasizer::restc::coefficients $library
} -returnCodes error -match glob -result {missing file *no_file/continuous/models_resistors.spice}

test restc-missing-section {a process the library has no section for is refused} -body {
    apasizer::restc::coefficients $stub_library ss
} -returnCodes error -match glob -result {kit library *restc_kit/sky130.lib.spice has no section ss}

test restc-nokit {a kit that is not installed is an error that names it} -body {
    apasizer::restc::coefficients [apasizer::ngspice::kit_library nokit]
} -returnCodes error -match glob -result {kit nokit is not installed*}

cleanupTests
