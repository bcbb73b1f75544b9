# bias bench and cgm_bias tests
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set bench [file join $root benches bias.sp]
set fixture [file join $root tests cases bias_fixture.spice]
set schematic [file join $root netlist cgm_bias.spice]
set corners {
    tt {tt 1.80 27}  ss_cold {ss 1.62 -40}  ss_hot {ss 1.62 125}
    ff_cold {ff 1.98 -40}  ff_hot {ff 1.98 125}  ff_hot_low {ff 1.62 125}
    sf_hot_low {sf 1.62 125}  fs_cold_high {fs 1.98 -40}
}

# fixture header: no kit models, hand-known parameters
proc fixture_header {vdd overrides} {
    set params [dict create gm_tail 40u offset 0 slope 1 vmid_base 0.7 vmid_slope 0.05 \
        c_nbias 1p c_vmid 1.6p r_leak 1e12 started 1 fade_start 1 fade_end 2 fade_to 1]
    set params [dict merge $params $overrides]
    set lines [list ".temp 27" ".param vdd=$vdd"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    return [join $lines \n]
}

proc fixture_run {name vdd {overrides {}}} {
    global bench fixture
    set deck [apasizer::ngspice::assemble [fixture_header $vdd $overrides] [list $fixture] $bench]
    return [apasizer::ngspice::run test_bias_$name $deck \
        {ibias_ua ibias_spread_pct idd_ua idd_off_ua t_vmid_ns dvmid_mv t_bias_us}]
}

proc figure {figures name {index 0}} {
    return [lindex [dict get $figures $name] $index]
}

# fixture at 1.8 V: I = gm (offset + slope VDD)/2, tau = 50 kOhm C, dVMID = vmid_slope x 0.36 V
test bias-fixture-nominal {figures of the hand-known fixture at 1.8 V} -body {
    set f [fixture_run nominal 1.8]
    list [near [figure $f ibias_ua] 36.0 0.005] \
        [near [figure $f ibias_spread_pct] 20.0 0.005] \
        [near [figure $f idd_ua] 9.0 0.005] \
        [near [figure $f t_bias_us 0] [expr {0.05 * log(10)}] 0.02] \
        [expr {[figure $f t_bias_us 1] == 0}] \
        [near [figure $f t_vmid_ns] 80.0 0.02] \
        [near [figure $f dvmid_mv] 18.0 0.005] \
        [expr {abs([figure $f idd_off_ua]) < 1e-3}]
} -result {1 1 1 1 1 1 1 1}

# spread refers to the corner's own VDD, for a current rising and falling with VDD
test bias-fixture-spread-rising-low {rising current, spread over I(1.62 V)} -body {
    set f [fixture_run rising_low 1.62]
    list [near [figure $f ibias_ua] 32.4 0.005] [near [figure $f ibias_spread_pct] [expr {180.0 / 8.1}] 0.005]
} -result {1 1}

test bias-fixture-spread-falling-low {falling current, spread over I(1.62 V)} -body {
    set f [fixture_run falling_low 1.62 {offset 3.6 slope -1}]
    list [near [figure $f ibias_ua] 39.6 0.005] [near [figure $f ibias_spread_pct] [expr {180.0 / 9.9}] 0.005]
} -result {1 1}

test bias-fixture-spread-falling-high {falling current, spread over I(1.98 V)} -body {
    set f [fixture_run falling_high 1.98 {offset 3.6 slope -1}]
    list [near [figure $f ibias_ua] 32.4 0.005] [near [figure $f ibias_spread_pct] [expr {180.0 / 8.1}] 0.005]
} -result {1 1}

# dvmid_mv keeps its sign, and a VMID that does not move reads as zero
test bias-fixture-dvmid-falling {VMID falling with VDD} -body {
    set f [fixture_run dvmid_falling 1.8 {vmid_base 0.88 vmid_slope -0.05}]
    near [figure $f dvmid_mv] -18.0 0.005
} -result 1

test bias-fixture-dvmid-flat {VMID independent of VDD} -body {
    set f [fixture_run dvmid_flat 1.8 {vmid_base 0.79 vmid_slope 0}]
    expr {abs([figure $f dvmid_mv]) < 1e-3}
} -result 1

# just past each of our rows
test bias-fixture-settle-past {t_bias just over 1 us} -body {
    set c [expr {1.02e-6 / (log(10) * 50e3)}]
    set f [fixture_run settle_past 1.8 [list c_nbias $c]]
    list [near [figure $f t_bias_us 0] 1.02 0.01] [expr {[figure $f t_bias_us 0] > 1.0}]
} -result {1 1}

test bias-fixture-vmid-past {VMID time constant just over 100 ns} -body {
    set f [fixture_run vmid_past 1.8 {c_vmid 2.04p}]
    list [near [figure $f t_vmid_ns] 102.0 0.01] [expr {[figure $f t_vmid_ns] > 100.0}]
} -result {1 1}

test bias-fixture-vmid-dead {a VMID that never comes up reads as the whole run} -body {
    set f [fixture_run vmid_dead 1.8 {vmid_base 0 vmid_slope 0}]
    list [near [figure $f t_vmid_ns] 6999.5 0.001] [expr {[figure $f t_vmid_ns] > 100.0}]
} -result {1 1}

test bias-fixture-current-past {tail current just outside 20 to 80 uA} -body {
    set low [fixture_run current_low 1.8 {gm_tail 22u}]
    set high [fixture_run current_high 1.8 {gm_tail 89.8u}]
    list [near [figure $low ibias_ua] 19.8 0.005] [near [figure $high ibias_ua] 80.82 0.005]
} -result {1 1}

test bias-fixture-off-past {supply current with EN low just over 2 uA} -body {
    set f [fixture_run off_past 1.8 [list r_leak [expr {1.8 / 2.1e-6}]]]
    near [figure $f idd_off_ua] 2.1 0.005
} -result 1

test bias-fixture-supply-past {supply current just over 52 uA} -body {
    set f [fixture_run supply_past 1.8 [list r_leak [expr {1.8 / 43.5e-6}]]]
    near [figure $f idd_ua] 52.5 0.005
} -result 1

# a cell that never starts voids the run; one that starts and dies reads as the whole run
test bias-fixture-dead {no current at all voids the run} -body {
    fixture_run dead 1.8 {started 0}
} -returnCodes error -match glob -result {run test_bias_dead: Error: *}

test bias-fixture-dying {current that starts and decays} -body {
    set f [fixture_run dying 1.8 {fade_start 2u fade_end 3u fade_to 0}]
    list [expr {[figure $f t_bias_us 0] > 6.9}] [expr {[figure $f t_bias_us 1] >= 10}]
} -result {1 1}

# missing and garbled input
test bias-missing-netlist {a missing netlist stops the run} -body {
    apasizer::ngspice::assemble [fixture_header 1.8 {}] [list [file join $root tests cases no_such.spice]] $bench
} -returnCodes error -match glob -result {missing file *no_such.spice}

test bias-missing-figure {a figure the run did not print is an error} -body {
    set deck [apasizer::ngspice::assemble [fixture_header 1.8 {}] [list $fixture] $bench]
    apasizer::ngspice::run test_bias_missing $deck {ibias_ua no_such_figure}
} -returnCodes error -match glob -result {*no value for no_such_figure*}

test bias-missing-ratio {the bench no longer prints the VMID/VDD ratio} -body {
    set deck [apasizer::ngspice::assemble [fixture_header 1.8 {}] [list $fixture] $bench]
    apasizer::ngspice::run test_bias_missing_ratio $deck {dvmid_mv vmid_ratio}
} -returnCodes error -match glob -result {*no value for vmid_ratio*}

test bias-garbled-line {a figure line that is not a number is an error} -body {
    apasizer::ngspice::parse "ibias_ua = 39.7\nt_bias_us = 0.1.2\n"
} -returnCodes error -match glob -result {unparsed line: t_bias_us = 0.1.2}

test bias-nan-line {a figure that is not finite is an error} -body {
    apasizer::ngspice::parse "t_bias_us = nan\n"
} -returnCodes error -match glob -result {unparsed line: *}

test bias-ngspice-error {an ngspice error voids the run} -body {
    apasizer::ngspice::run test_bias_error "* broken\nR1 a 0 1k\n.control\nlet x = nosuch(1)\nprint x\n.endc\n.end" {x}
} -returnCodes error -match glob -result {run test_bias_error: *}

test bias-wrong-kit {a kit that is not installed is named} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set status [catch {apasizer::ngspice::corner_header tt 1.8 27} message]
    set ::env(PDK) $saved
    list $status $message
} -match glob -result {1 {kit nokit is not installed: *}} -setup {
    if {![info exists ::env(PDK)]} {set ::env(PDK) sky130A}
}

test bias-no-pdk-root {no PDK_ROOT is an error, not a default} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {apasizer::ngspice::corner_header tt 1.8 27} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -result {1 {PDK_ROOT is not set, so kit sky130A cannot be found}}

# schematic at tt against the weak-inversion hand value I = 4 n UT ln K / Rb. Rb is three wide
# units, each res_xhigh_po_5p73 at 1.5 um (2000 Ohm/sq, 1.4408/5.674 squares and two heads of
# 188.2/7.084 Ohm) and res_high_po_1p41 at 9.7 um (325 Ohm/sq, 9.947/1.409 squares and one head
# of 345.83/1.5648 Ohm), with the kit's body coefficients as ngspice keeps them: none on
# res_xhigh_po, tc1 5.14e-4 from 30 C on res_high_po.
proc hand_tail_current {temp} {
    set n 1.44
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set xhigh [expr {2000.0 * 1.4408 / 5.674 + 2 * 188.2 / 7.084}]
    set high [expr {325.0 * 9.947 / 1.409 * (1 + 5.14e-4 * ($temp - 30)) + 345.83 / 1.5648}]
    set rb [expr {3 * ($xhigh + $high)}]
    return [expr {4 * $n * $ut * log(8) / $rb * 1e6}]
}

test bias-hand-tt {ibias at tt within 25% of the hand value} -body {
    lassign [dict get $corners tt] process vdd temp
    set deck [apasizer::ngspice::assemble [apasizer::ngspice::corner_header $process $vdd $temp] \
        [list $schematic] $bench]
    set f [apasizer::ngspice::run test_bias_hand_tt $deck {ibias_ua}]
    set ratio [expr {[figure $f ibias_ua] / [hand_tail_current $temp]}]
    expr {$ratio > 0.75 && $ratio < 1.25}
} -result 1

# 27 C: a unit is 507.86 + 53.13 + 2290.84 + 221.01 = 3072.8 Ohm, Rb = 9219 Ohm, and
# 4 x 1.44 x 25.865 mV x ln 8 / 9219 Ohm = 33.6 uA
test bias-hand-formula {hand value at 27 C against the arithmetic in the comment} -body {
    format %.1f [hand_tail_current 27]
} -result 33.6

# the bench's idd_off_ua against an operating point with EN low, at the corner where it is least
test bias-off-units {idd_off_ua at ss_cold_rc_high is the EN-low supply current in uA, within 5%} -body {
    set header [apasizer::ngspice::corner_header ss 1.62 -40 high high]
    set deck [apasizer::ngspice::assemble $header [list $schematic] $bench]
    set printed [figure [apasizer::ngspice::run test_bias_off_bench $deck {idd_off_ua}] idd_off_ua]
    set deck [join [list "* cgm_bias with EN low" $header ".include $schematic" \
        "VDD VDD 0 1.62" "VEN EN 0 0" "XDUT VDD 0 EN NBIAS PBIAS VMID cgm_bias" \
        "XTAIL DT NBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=160 nf=32" "VDT DT 0 0.5" \
        ".control" "op" "let idd_off_a = -i(vdd)" "print idd_off_a" ".endc" ".end"] \n]
    set amperes [figure [apasizer::ngspice::run test_bias_off_op $deck {idd_off_a}] idd_off_a]
    puts "note: idd_off_ua [format %.4g $printed] from the bench, [format %.4g $amperes] A from the operating point"
    list [expr {$amperes > 0}] [near $printed [expr {$amperes * 1e6}] 0.05]
} -result {1 1}

# without its start-up device the cell must stay off somewhere
test bias-no-startup {removing XMS3 leaves zero current in some corner} -body {
    set copy [file join $root build runs test_bias_no_startup_copy]
    file delete -force $copy
    file mkdir [file join $copy netlist]
    file copy $schematic [file join $copy netlist cgm_bias.spice]
    exec patch -p1 -d $copy -i [file join $root tests faults no_startup.patch]
    set dead {}
    dict for {name corner} $corners {
        lassign $corner process vdd temp
        set deck [apasizer::ngspice::assemble [apasizer::ngspice::corner_header $process $vdd $temp] \
            [list [file join $copy netlist cgm_bias.spice]] $bench]
        set f [apasizer::ngspice::run test_bias_no_startup_$name $deck {t_bias_us}]
        if {[figure $f t_bias_us 0] > 6.9 || [figure $f t_bias_us 1] >= 10} {
            lappend dead $name
        }
    }
    expr {[llength $dead] > 0}
} -result 1

# The hand-written netlist and layout hold the sizing file's wide composite unit

# {part model length count} of each resistor part in the netlist's lines; none found is an error
proc netlist_parts {path} {
    set parts {}
    foreach line [split [apasizer::ngspice::read_file $path] \n] {
        if {![regexp {^X\S+ \S+ \S+ \S+ sky130_fd_pr__(res_\w+) L=(\S+)$} $line -> model length]} {
            continue
        }
        set part [expr {[string match res_xhigh_po_* $model] ? "xhigh" : "high"}]
        dict set parts $part [list $model $length]
        dict incr counts $part
    }
    if {[dict size $parts] != 2} {
        error "$path: [dict size $parts] resistor kinds, not a res_xhigh_po and a res_high_po part"
    }
    return [list $parts $counts]
}

# the layout script's set lines
proc layout_values {path names} {
    set text [apasizer::ngspice::read_file $path]
    set values {}
    foreach name $names {
        if {![regexp -line "^set $name (\\S+)\$" $text -> value]} {
            error "$path sets no $name"
        }
        dict set values $name $value
    }
    return $values
}

set size_path [file join $root design vdiba_osc.size]
set scratch [file join $root build tests bias_units]
file delete -force $scratch
file mkdir $scratch
set layout_path [file join $root layout cgm_bias.tcl]

test bias-units-netlist {the netlist's parts are the sizing file's wide unit, in 3 + 6 units} -body {
    set wide [dict get [apasizer::ngspice::read_dictionary $size_path] composite wide]
    lassign [netlist_parts $schematic] parts counts
    list [expr {[lindex [dict get $parts xhigh] 0] eq [dict get $wide xhigh model]}] \
        [expr {[lindex [dict get $parts xhigh] 1] == [dict get $wide xhigh l]}] \
        [expr {[lindex [dict get $parts high] 0] eq [dict get $wide high model]}] \
        [expr {[lindex [dict get $parts high] 1] == [dict get $wide high l]}] \
        [dict get $counts xhigh] [dict get $counts high]
} -result {1 1 1 1 9 9}

test bias-units-layout {the layout draws the netlist's parts and counts} -body {
    lassign [netlist_parts $schematic] parts counts
    set values [layout_values $layout_path {xhigh_model xhigh_length high_model high_length rb_units replica_units}]
    list [expr {[dict get $values xhigh_model] eq "sky130_fd_pr__[lindex [dict get $parts xhigh] 0]"}] \
        [expr {[dict get $values xhigh_length] == [lindex [dict get $parts xhigh] 1]}] \
        [expr {[dict get $values high_model] eq "sky130_fd_pr__[lindex [dict get $parts high] 0]"}] \
        [expr {[dict get $values high_length] == [lindex [dict get $parts high] 1]}] \
        [expr {[dict get $values rb_units] + [dict get $values replica_units]}]
} -result {1 1 1 1 9}

test bias-units-garbled {a netlist without its res_high_po part and a layout without a length are errors} -body {
    set text [apasizer::ngspice::read_file $schematic]
    regsub -all -line {^X\S+_h .*$} $text {} text
    set path [apasizer::ngspice::write_file [file join $scratch no_high.spice] $text]
    set values [catch {netlist_parts $path} message]
    lappend values $message
    set text [apasizer::ngspice::read_file $layout_path]
    regsub -line {^set high_length .*$} $text {} text
    set path [apasizer::ngspice::write_file [file join $scratch no_length.tcl] $text]
    lappend values [catch {layout_values $path high_length} message] $message
} -match glob -result {1 {*/no_high.spice: 1 resistor kinds, not a res_xhigh_po and a res_high_po part} 1 {*/no_length.tcl sets no high_length}}

cleanupTests
