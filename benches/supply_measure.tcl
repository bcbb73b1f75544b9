#!/usr/bin/env tclsh
# push and ripple bench post script: the frequency change for a supply step, or under ripple

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require apasizer

proc fail {message} {
    puts stderr "supply_measure: $message"
    exit 1
}

set usage "usage: supply_measure.tcl push|ripple --sizing FILE \[--dir DIR --vdd V\]"
set bench [lindex $argv 0]
if {$bench ni {push ripple}} {
    fail $usage
}

set status [catch {
    set options [apasizer::bench::options [lrange $argv 1 end] {--sizing --dir --vdd} $usage]
    set vdd [dict get $options --vdd]
    set sizing [apasizer::size::read_sizing [dict get $options --sizing]]
    set floor [apasizer::size::start_floor $sizing]

    lassign [apasizer::bench::read_run [dict get $options --dir] ${bench}_wave.dat 3] times enable out supply
    if {$bench eq "push"} {
        apasizer::supply::step_figures $times $enable $out $supply $vdd $floor \
            [apasizer::supply::settle_wait $sizing]
    } else {
        apasizer::supply::ripple_figures $times $enable $out $supply $vdd $floor
    }
} figures]
if {$status} {
    fail $figures
}

# an oscillation that is missing from a window leaves the row without its figure
if {![dict get $figures running]} {
    if {$bench eq "push"} {
        puts stderr "supply_measure: no settled oscillation above [format %.1f [expr {1e3 * $floor}]] mV\
            peak to peak in 20 periods before the step and in 20 periods from\
            [format %.3g [dict get $figures wait_us]] us after it"
    } else {
        puts stderr "supply_measure: fewer than [set apasizer::supply::ripple_cycles] cycles of at least\
            [format %.1f [expr {1e3 * $floor}]] mV peak to peak in the ripple window"
    }
}
puts [apasizer::bench::printed $figures {running %d t_step_us %.4f step_mv %.2f wait_us %.3f
    ripple_mv %.2f out_ripple_mv %.3f cycles %d f_before_mhz %.5f f_after_mhz %.5f f_mhz %.5f
    df_step_pct %.4f df_ripple_pct %.4f df_ripple_peak_pct %.4f}]
