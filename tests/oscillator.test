# vdiba_osc sizing at transistor level: report cross-checks, R1 boundary, half-width tail
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set units [apasizer::gmid::units]
dict set units passive [apasizer::size::passive_units]
set sizing [apasizer::size::read_sizing [file join $root design vdiba_osc.size] $units]
set report [apasizer::ngspice::read_file [file join $root build size report.tcl]]
set corners [apasizer::size::corners]
set scratch [file join $root build tests oscillator]
file delete -force $scratch
file mkdir $scratch

# report figures against a second reading of the same operating points

test osc-ro-against-gm6 {fitted Ro against 1/(gm6 + gds6 + gds5) of the operating point, every corner} -body {
    set results {}
    dict for {corner result} [dict get $report corners] {
        set hand [expr {1.0 / ([dict get $result gm6] + [dict get $result gds_out])}]
        lappend results [near [dict get $result values ro] $hand 0.05]
    }
    lsort -unique $results
} -result 1

test osc-ota-against-r2 {OTA DC output current against the current in R2, every corner} -body {
    set results {}
    dict for {corner result} [dict get $report corners] {
        set ota [dict get $result ota_current]
        set r2 [dict get $result r2_current]
        lappend results [expr {abs($ota - $r2) <= 0.01 * abs($r2) + 1e-9}]
    }
    lsort -unique $results
} -result 1

test osc-running-against-transient {predicted running frequency against the regulated transient within 2%, at tt and the passive corners} -body {
    set off [expr {[lsort [dict keys [dict get $report transients]]] eq {ff_hot_rc_low ss_cold_rc_high tt} ? {} : {corners}}]
    dict for {corner result} [dict get $report transients] {
        set predicted [dict get $report corners $corner running]
        if {![dict exists $result frequency]} {
            lappend off "$corner (no start)"
        } elseif {![near [dict get $result frequency] $predicted 0.02]} {
            lappend off "$corner ([format %+.2f [expr {100 * ([dict get $result frequency] / $predicted - 1)}]]%)"
        }
    }
    set off
} -result {}

# transistor-level R1 boundary: R1 at 0.95 and 1.05 of the fitted non-ideal boundary, at tt.
# The core starts from its operating point with EN high and gets a 2 mV kick at a.

# the wide unit's res_xhigh_po part, and its res_high_po part at 5 and 10 um
proc part_resistances {composite} {
    set xhigh [dict get $composite wide xhigh]
    set high [dict get $composite wide high]
    set lines [list "* wide unit parts" [apasizer::ngspice::corner_header tt 1.8 27] \
        "XR1 R1 0 0 sky130_fd_pr__[dict get $xhigh model] L=[dict get $xhigh l]" "V1 R1 0 0.1" \
        "XR2 R2 0 0 sky130_fd_pr__[dict get $high model] L=5" "V2 R2 0 0.1" \
        "XR3 R3 0 0 sky130_fd_pr__[dict get $high model] L=10" "V3 R3 0 0.1" \
        ".control" "op"]
    foreach k {1 2 3} {
        lappend lines "let r_$k = -0.1/i(v$k)" "print r_$k"
    }
    lappend lines ".endc" ".end"
    set figures [apasizer::ngspice::run test_osc_parts [join $lines \n] {r_1 r_2 r_3}]
    return [lmap k {1 2 3} {lindex [dict get $figures r_$k] 0}]
}

# R1 as whole wide units whose res_high_po parts are lengthened or shortened to reach the target
proc r1_lines {target} {
    global sizing
    set composite [dict get $sizing composite]
    lassign [part_resistances $composite] xhigh short long
    set slope [expr {($long - $short) / 5.0}]
    set count [expr {max(1, int(round($target / [dict get $composite wide ohms])))}]
    dict set composite wide high l [expr {5.0 + ($target / $count - $xhigh - $short) / $slope}]
    return [apasizer::composite::series_lines XR1 $count OUT A $composite wide]
}

proc kicked_deck {name target} {
    global sizing units
    set text [apasizer::netlist::subcircuit $sizing $units]
    set kept [lsearch -all -inline -not -glob [split $text \n] {XR1_*}]
    set at [lsearch $kept ".ends vdiba_osc"]
    set body [linsert $kept $at {*}[r1_lines $target] "IKICK VSS A PULSE(0 0.2u 20n 1n 1n 10n)"]
    return [join [list "* R1 boundary at $name" [apasizer::ngspice::corner_header tt 1.8 27] \
        ".include [apasizer::size::bias_netlist]" {*}$body \
        "VDD VDD 0 1.8" "VEN EN 0 1.8" "X1 VDD 0 EN OUT vdiba_osc" "CL OUT 0 0.2p" \
        ".control" "set num_threads=1" "tran 0.2n 1.2u 0 0.2n" \
        "meas tran early pp v(out) from=0.2u to=0.4u" \
        "meas tran late pp v(out) from=0.8u to=1.0u" \
        "print early late" ".endc" ".end"] \n]
}

set boundary [dict get $sizing sized_for r1_boundary]

# both runs go in one batch the first time either test asks
proc kicked_growth {name} {
    global boundary boundary_results
    if {![info exists boundary_results]} {
        set boundary_results [apasizer::ngspice::run_parallel [list \
            test_osc_boundary_below [kicked_deck below [expr {0.95 * $boundary}]] {early late} \
            test_osc_boundary_above [kicked_deck above [expr {1.05 * $boundary}]] {early late}]]
    }
    set figures [dict get $boundary_results test_osc_boundary_$name]
    return [expr {[lindex [dict get $figures late] 0] / [lindex [dict get $figures early] 0]}]
}

test osc-boundary-below {at 0.95 R1* the kicked core decays} -body {
    set ratio [kicked_growth below]
    puts "note: R1 = 0.95 x [format %.0f $boundary] Ohm, envelope ratio [format %.3g $ratio] over 0.6 us"
    expr {$ratio < 0.8}
} -result 1

test osc-boundary-above {at 1.05 R1* the kicked core grows} -body {
    set ratio [kicked_growth above]
    puts "note: R1 = 1.05 x [format %.0f $boundary] Ohm, envelope ratio [format %.3g $ratio] over 0.6 us"
    expr {$ratio > 1.25}
} -result 1

# half-width tail, planted by a deliberate-test-bug patch on a copy of the sizing file

test osc-half-tail {with the tail at half width the sized netlist does not start within 5 us at tt} -body {
    set copy [file join $scratch half_tail]
    file mkdir [file join $copy design]
    file copy -force [file join $root design vdiba_osc.size] [file join $copy design vdiba_osc.size]
    exec patch -s -p1 -d $copy -i [file join $root tests faults tail_half_width.patch]
    set broken [apasizer::size::read_sizing [file join $copy design vdiba_osc.size] $units]
    set floor [apasizer::size::start_floor $broken]
    set result [dict get [apasizer::size::transients test_osc_half_tail $broken $units $corners tt \
        [expr {0.5e-6 + 5e-6 + 40 / 9.6e6}] $floor] tt]
    list [dict get $broken devices tail fingers] \
        [expr {![dict get $result started] || [dict get $result t_start] > 5e-6}]
} -result {16 1}

# targets out of reach

test osc-size-gigahertz {1 GHz stops with status 2 and names the units} -body {
    lassign [command size --freq 1e9 --out [file join $scratch ghz.size] --report [file join $scratch ghz.tcl]] code output
    list $code [string match "*cannot be reached, units: *" $output]
} -result {2 1}

test osc-size-100k {100 kHz stops with status 2 and names the units} -body {
    lassign [command size --freq 1e5 --out [file join $scratch khz.size] --report [file join $scratch khz.tcl]] code output
    list $code [string match "*cannot be reached, units: *cap_mim_m3_1 units*" $output]
} -result {2 1}

test osc-size-garbled-frequency {a garbled target frequency is refused} -body {
    lassign [command size --freq 10meg] code output
    list $code [string match "*not a positive number*" $output]
} -result {1 1}

cleanupTests
