#!/usr/bin/env tclsh
# osc bench post script: start-up, frequency, THD and supply current of one run

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require apasizer

proc fail {message} {
    puts stderr "osc_measure: $message"
    exit 1
}

set usage "usage: osc_measure.tcl --sizing FILE \[--dir DIR --vdd V\]"
set status [catch {
    set options [apasizer::bench::options $argv {--sizing --dir --vdd} $usage]
    set vdd [dict get $options --vdd]

    # the settled swing counts above half the typical one in the sizing file
    set floor [apasizer::size::start_floor [apasizer::size::read_sizing [dict get $options --sizing]]]

    lassign [apasizer::bench::read_run [dict get $options --dir] osc_wave.dat 3] times enable out supply
    apasizer::wave::osc_figures $times $enable $out $supply $vdd $floor
} figures]
if {$status} {
    fail $figures
}

if {![dict get $figures started]} {
    puts stderr "osc_measure: no settled oscillation above [format %.1f [expr {1e3 * $floor}]] mV peak to peak,\
        so t_start_us is the time simulated after EN"
} elseif {![dict exists $figures f_mhz]} {
    puts stderr "osc_measure: only [dict get $figures settled_periods] settled periods after the start-up,\
        under the [set apasizer::wave::spectrum_periods] that frequency, THD and supply current need"
}
puts [apasizer::bench::printed $figures {started %d t_start_us %.4f settled_periods %d vpp_mv %.3f
    f_mhz %.5f thd_pct %.4f hd2_pct %.4f idd_ua %.3f}]
