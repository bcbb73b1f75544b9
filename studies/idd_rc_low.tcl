# Design review DR18: running supply current of the committed plain core at ff_hot_rc_low with its
# tail at the maximum, averaged over 12 to 20 us after EN. Runs in build/runs/study_idd_rc_low.
# Usage: tclsh studies/idd_rc_low.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer

set units [apasizer::gmid::units]
dict set units passive [apasizer::size::passive_units]
set sizing [apasizer::size::read_sizing [file join $root design vdiba_osc.size] $units]
set corner [dict get [apasizer::size::corners] ff_hot_rc_low]
dict with corner {}

# EN rises at 0.5 us, as in the sizing's transients
set deck [join [list "* vdiba_osc supply current at ff_hot_rc_low" \
    [apasizer::ngspice::corner_header $process $vdd $temp $res $cap] \
    ".include [apasizer::size::bias_netlist]" [apasizer::netlist::subcircuit $sizing $units] \
    "VDD VDD 0 {vdd}" "VEN EN 0 PWL(0 0 0.5u 0 0.501u {vdd})" \
    "X1 VDD 0 EN OUT vdiba_osc" "CL OUT 0 0.2p" \
    ".control" "set num_threads=1" "tran 0.5n 20.5u 0 0.5n" \
    "meas tran i_run avg i(vdd) from=12.5u to=20.5u" \
    "let idd_ua = -i_run * 1e6" "print idd_ua" ".endc" ".end"] \n]
set figures [apasizer::ngspice::run study_idd_rc_low $deck {idd_ua}]
puts [format "idd_ua = %.1f at ff_hot_rc_low, 12 to 20 us after EN" [lindex [dict get $figures idd_ua] 0]]
