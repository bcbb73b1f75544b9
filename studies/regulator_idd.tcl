# The regulator's own supply current at every corner: an operating point of the bias cell and the
# regulator with VC held at the running level from the sizing report and no swing at a.
# Usage: tclsh studies/regulator_idd.tcl (after make size; runs build/runs/study_regidd_*)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root studies study_common.tcl]

set units [::study::units]
set sizing [apasizer::size::read_sizing [file join $root design vdiba_osc.size] $units]
set report [apasizer::ngspice::read_file [file join $root build size report.tcl]]
set corners [apasizer::size::corners]

set runs {}
dict for {name corner} $corners {
    dict with corner {}
    set regulator [apasizer::netlist::regulator_subcircuit $sizing $units]
    set level [dict get $report corners $name vc_running]
    if {![regsub -line {^XHS VC HOLD VP VSS.*$} $regulator "VVC VC VSS $level" regulator]} {
        error "the regulator has no hold switch XHS"
    }
    # the regulator has its own supply source, so the bias cell's current is left out
    set deck [join [list "* regulator supply current at $name" \
        [apasizer::ngspice::corner_header $process $vdd $temp $res $cap] \
        ".include [apasizer::size::bias_netlist]" $regulator \
        "VDD VDD 0 {vdd}" "VEN EN 0 {vdd}" "XB VDD 0 EN NBIAS PBIAS VMID cgm_bias" \
        "VDR VDDR 0 {vdd}" "XR VDDR 0 EN NBIAS PBIAS VMID VMID NT vdiba_reg" "VNT NT 0 0.55" \
        ".control" "set num_threads=1" "op" "let regulator = -i(vdr)" "print regulator" ".endc" ".end"] \n]
    lappend runs study_regidd_$name $deck {regulator}
}
set figures [apasizer::ngspice::run_parallel $runs]
puts "| Corner | Regulator supply current (uA) |"
puts "|---|---|"
dict for {name corner} $corners {
    puts "| $name | [format %.1f [expr {1e6 * [lindex [dict get $figures study_regidd_$name regulator] 0]}]] |"
}
