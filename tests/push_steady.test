# push bench at tt against two steady runs at the two supplies (design review DR7)
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests push_steady]
file delete -force $scratch
file mkdir $scratch

set sizing_file [file join $root design vdiba_osc.size]
set floor [apasizer::size::start_floor [apasizer::size::read_sizing $sizing_file]]
set netlists [list [apasizer::size::bias_netlist] [file join $root netlist vdiba_osc.spice]]
set bench [file join $root benches push_short.sp]

# The short push deck as signoff assembles it at tt, writing its wave into its own run folder.
# steady holds VDD at vdd for the whole run.
proc push_deck {name vdd {steady 0}} {
    set deck [apasizer::ngspice::assemble [apasizer::ngspice::corner_header tt $vdd 27] \
        $::netlists $::bench]
    if {$steady && ![regsub -line {^VDD VDD 0 PWL\(.*$} $deck "VDD VDD 0 {vdd}" deck]} {
        error "benches/push_short.sp has no PWL line for VDD"
    }
    set folder [apasizer::ngspice::folder $name]
    if {![regsub {wrdata push_wave.dat} $deck "wrdata [file join $folder push_wave.dat]" deck]} {
        error "benches/push_short.sp writes no push_wave.dat"
    }
    return $deck
}

# Settled frequency of a whole steady run by the osc bench's rule (its last 20 periods)
proc steady_frequency {name vdd} {
    set folder [apasizer::ngspice::folder $name]
    lassign [apasizer::bench::read_run $folder push_wave.dat 3] times enable out supply
    set record [apasizer::wave::cycle_record $times $out \
        [apasizer::supply::enable_edge $times $enable $vdd] $::floor]
    if {![dict get $record started]} {
        error "run $name has not started"
    }
    return [dict get $record frequency]
}

test push-steady-tt {the step figure at tt agrees with two steady runs at 1.8 and 1.7 V within 0.2 points} -body {
    apasizer::ngspice::run_parallel [list \
        test_push_step [push_deck test_push_step 1.8] {} \
        test_push_high [push_deck test_push_high 1.8 1] {} \
        test_push_low [push_deck test_push_low 1.7 1] {}]
    lassign [run_post [file join $root benches supply_measure.tcl] $scratch push --sizing $sizing_file \
        --dir [apasizer::ngspice::folder test_push_step] --vdd 1.8] status output message
    set step [dict get [printed $output] df_step_pct]
    set high [steady_frequency test_push_high 1.8]
    set low [steady_frequency test_push_low 1.7]
    set steady [expr {100.0 * abs($low - $high) / $high}]
    puts "note: df_step_pct [format %.4f $step] from the step, [format %.4f $steady] from steady runs at\
        [format %.5f [expr {1e-6 * $high}]] and [format %.5f [expr {1e-6 * $low}]] MHz"
    list $status [expr {abs($step - $steady) <= 0.2}]
} -result {0 1}

cleanupTests
