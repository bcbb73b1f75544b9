#!/usr/bin/env tclsh
# osc bench post script: start-up, frequency, THD and supply current of one run

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require apasizer

proc fail {message} {
    puts stderr "osc_measure: $message"
    exit 1
}

set usage "usage: osc_measure.tcl --sizing FILE \[--dir DIR --vdd V\]"
set options [dict create --sizing "" --dir "" --vdd ""]
if {[llength $argv] % 2} {
    fail $usage
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name; $usage"
    }
    dict set options $name $value
}

# the run folder and supply come from signoff unless given
if {[dict get $options --dir] eq "" && [info exists env(SIGNOFF_DIR)]} {
    dict set options --dir $env(SIGNOFF_DIR)
}
if {[dict get $options --vdd] eq "" && [info exists env(SIGNOFF_VDD)]} {
    dict set options --vdd $env(SIGNOFF_VDD)
}
dict for {name value} $options {
    if {$value eq ""} {
        fail "no $name; $usage"
    }
}
set folder [dict get $options --dir]
set vdd [dict get $options --vdd]
if {![apasizer::ngspice::is_number $vdd] || $vdd <= 0} {
    fail "supply '$vdd' is not a positive number"
}

set status [catch {
    # the settled swing counts above half the typical one in the sizing file
    set floor [apasizer::size::start_floor [apasizer::size::read_sizing [dict get $options --sizing]]]

    # a run cut short ends before the deck's stop time
    set deck [apasizer::ngspice::read_file [file join $folder run.sp]]
    if {![regexp -line -nocase {^\s*tran\s+\S+\s+(\S+)} $deck -> stop_text]} {
        error "[file join $folder run.sp] has no tran line"
    }
    set stop [apasizer::equation::parse_value $stop_text]
    lassign [apasizer::wave::read_table [file join $folder osc_wave.dat] 3] times enable out supply
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error "osc_wave.dat ends at [format %.6g [lindex $times end]] s, before the stop time $stop_text"
    }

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
foreach {name format} {started %d t_start_us %.4f settled_periods %d vpp_mv %.3f f_mhz %.5f
        thd_pct %.4f hd2_pct %.4f idd_ua %.3f} {
    if {[dict exists $figures $name]} {
        puts "$name = [format $format [dict get $figures $name]]"
    }
}
