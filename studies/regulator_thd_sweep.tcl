# THD against the regulated amplitude (design review DR17): the sized netlist with other whole
# finger counts of the share copy and the reference source, at ss_cold (the largest THD of the
# sized design) and ff_hot_rc_low (its largest amplitude).
# Usage: tclsh studies/regulator_thd_sweep.tcl (after make size; runs build/runs/study_thd_*)

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root studies study_common.tcl]

set units [::study::units]
set sizing [apasizer::size::read_sizing [file join $root design vdiba_osc.size] $units]
set all [apasizer::size::corners]
set floor [expr {0.25 * [dict get $sizing sized_for swing_out_pp]}]

# copy and source fingers, smallest amplitude first
set settings {{4 3} {5 3} {7 4} {2 1} {7 3} {3 1} {4 1}}
set results [dict create]
foreach setting $settings {
    lassign $setting copy source
    set trial $sizing
    dict set trial devices share_copy fingers $copy
    dict set trial devices reference_source fingers $source
    set names {}
    set corners [dict create]
    foreach corner {ss_cold ff_hot_rc_low} {
        dict set corners ${corner}_${copy}_$source [dict get $all $corner]
        lappend names ${corner}_${copy}_$source
    }
    dict set results $setting [apasizer::size::transients study_thd $trial $units $corners $names 13.1e-6 $floor]
}

puts "| Share copy, reference source | Corner | Amplitude at a (mV) | THD (%) | HD2 (%) | Start-up (us) |"
puts "|---|---|---|---|---|---|"
foreach setting $settings {
    lassign $setting copy source
    dict for {name result} [dict get $results $setting] {
        set corner [regsub {_[0-9]+_[0-9]+$} $name {}]
        if {![dict get $result started]} {
            puts "| $copy, $source | $corner | - | - | - | no start |"
            continue
        }
        puts "| $copy, $source | $corner | [format %.1f [expr {1e3 * [dict get $result amplitude_a]}]] |\
            [format %.2f [dict get $result thd_pct]] | [format %.2f [dict get $result hd2_pct]] |\
            [format %.2f [expr {1e6 * [dict get $result t_start]}]] |"
    }
}
