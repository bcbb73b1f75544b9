# Composite resistor units: the ratio k, the unit lengths, the restored frequencies and the netlist lines
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set passive [apasizer::size::passive_units]
set corners [apasizer::size::corners]

# kinds

test composite-kinds-real {the unit library's kinds read, one res_xhigh_po part where no count is given} -body {
    set kinds [apasizer::composite::kinds_of $passive]
    list [dict keys $kinds] [dict get $kinds wide xhigh_parallel] [dict get $kinds narrow resistance]
} -result {{wide narrow} 1 14.5e3}

test composite-kinds-broken {a missing kind, a swapped model, a zero width and a garbled count are refused} -body {
    set cases {}
    lappend cases [catch {apasizer::composite::kinds_of [dict remove $passive narrow]} message] $message
    set broken $passive
    dict set broken wide xhigh res_high_po_5p73
    lappend cases [catch {apasizer::composite::kinds_of $broken} message] $message
    set broken $passive
    dict set broken narrow high_width 0
    lappend cases [catch {apasizer::composite::kinds_of $broken} message] $message
    set broken $passive
    dict set broken wide xhigh_parallel two
    lappend cases [catch {apasizer::composite::kinds_of $broken} message] $message
} -result {1 {passive units have no composite kind narrow}\
    1 {composite kind wide has no xhigh model like ^res_xhigh_po_\w+$}\
    1 {composite kind narrow has no positive high_width}\
    1 {composite kind wide has xhigh_parallel 'two', not a whole count of one or more}}

# conditions

test composite-conditions-real {tt's temperature, and each passive corner at its own and at tt's} -body {
    apasizer::composite::conditions $corners
} -result {typ {typ 27} high_nominal {high 27} ss_cold_rc_high {high -40} low_nominal {low 27} ff_hot_rc_low {low 125}}

test composite-conditions-no-tt {corners without tt are an error} -body {
    apasizer::composite::conditions [dict remove $corners tt]
} -returnCodes error -result {the corners have no tt}

test composite-conditions-no-passive {corners that all keep the typical res level are an error} -body {
    apasizer::composite::conditions [dict filter $corners key tt ss_cold]
} -returnCodes error -result {no corner moves the resistors off their typical level}

# lines in length

test composite-line {the line through two points} -body {
    apasizer::composite::line_through {3 9} {400.0 1000.0}
} -result {100.0 100.0}

test composite-line-flat {equal lengths and a resistance that falls with length are errors} -body {
    list [catch {apasizer::composite::line_through {3 3} {400.0 1000.0}} message] $message \
        [catch {apasizer::composite::line_through {3 9} {1000.0 400.0}} message] $message
} -result {1 {composite: the probe lengths are equal} 1 {composite: the resistance does not rise with length (1000.0 400.0 at 3 9)}}

# Synthetic parts: res_xhigh_po 100 Ohm/um and res_high_po 10 Ohm/um with no heads. Cold, the
# res_xhigh_po part rises 20% and the res_high_po part falls 5%, and hot the other way, so a unit
# at k = 4 holds its value: 150 x 1.2 + 600 x 0.95 = 750 = 150 + 600.
set synthetic_kinds {wide {xhigh res_xhigh_po_5p73 xhigh_width 5.73 xhigh_length 1.5 xhigh_parallel 1
    high res_high_po_1p41 high_width 1.41}}
set synthetic_conditions {typ {typ 27} high_nominal {high 27} cold {high -40} low_nominal {low 27} hot {low 125}}
proc synthetic_fits {cold_xhigh cold_high hot_xhigh hot_high} {
    set plain {xhigh {0.0 100.0} restored {0.0 100.0} high {0.0 10.0}}
    return [dict create typ [dict create wide $plain] high_nominal [dict create wide $plain] \
        low_nominal [dict create wide $plain] \
        cold [dict create wide [dict create xhigh {0.0 100.0} restored [list 0.0 $cold_xhigh] high [list 0.0 $cold_high]]] \
        hot [dict create wide [dict create xhigh {0.0 100.0} restored [list 0.0 $hot_xhigh] high [list 0.0 $hot_high]]]]
}
set balanced [synthetic_fits 120.0 9.5 80.0 10.5]

test composite-lengths-least {without a resistance the res_xhigh_po part keeps its least length} -body {
    apasizer::composite::lengths [dict get $synthetic_kinds wide] [dict get $balanced typ wide] 4.0
} -result {xhigh 1.5 high 60.0}

test composite-lengths-target {with a resistance the res_xhigh_po part takes 1/(1+k) of it} -body {
    set entry [dict merge [dict get $synthetic_kinds wide] {resistance 1000.0}]
    apasizer::composite::lengths $entry [dict get $balanced typ wide] 4.0
} -result {xhigh 2.0 high 80.0}

test composite-lengths-short {a target that leaves the res_xhigh_po part under its least length is an error} -body {
    set entry [dict merge [dict get $synthetic_kinds wide] {resistance 700.0}]
    apasizer::composite::lengths $entry [dict get $balanced typ wide] 4.0
} -returnCodes error -result {composite: the res_xhigh_po part would be 1.4 um long at k = 4.0, under its least 1.5 um}

test composite-lengths-no-high {a ratio that leaves no res_high_po part is an error} -body {
    apasizer::composite::lengths [dict get $synthetic_kinds wide] {xhigh {0.0 100.0} high {200.0 10.0}} 1.0
} -returnCodes error -result {composite: the res_high_po part would be -5.0 um long at k = 1.0}

test composite-unit-forms {a unit as the kit runs it and restored, and a garbled form} -body {
    set entry [dict get $synthetic_kinds wide]
    set lengths {xhigh 1.5 high 60.0}
    list [apasizer::composite::unit_resistance $entry [dict get $balanced cold wide] $lengths kit] \
        [apasizer::composite::unit_resistance $entry [dict get $balanced cold wide] $lengths restored] \
        [catch {apasizer::composite::unit_resistance $entry [dict get $balanced cold wide] $lengths silicon} message] $message
} -result {720.0 750.0 1 {composite: form 'silicon' is neither kit nor restored}}

test composite-unit-parallel {two res_xhigh_po parts in parallel halve that part} -body {
    set entry [dict merge [dict get $synthetic_kinds wide] {xhigh_parallel 2}]
    apasizer::composite::unit_resistance $entry [dict get $balanced typ wide] {xhigh 1.5 high 60.0} kit
} -result 675.0

# drift and the choice of k

test composite-drift-worst-both-orders {the larger of the cold and hot drifts, whichever it is} -body {
    set entry [dict get $synthetic_kinds wide]
    set lengths {xhigh 1.5 high 60.0}
    # cold +2% and hot -1%, then cold -1% and hot +2% (unit 750 Ohm, 15 Ohm is 2%)
    set first [synthetic_fits 130.0 9.5 80.0 10.25]
    set second [synthetic_fits 115.0 9.5 90.0 10.5]
    list [format %.4f [apasizer::composite::drift $entry wide $synthetic_conditions $first $lengths]] \
        [format %.4f [apasizer::composite::drift $entry wide $synthetic_conditions $second $lengths]]
} -result {0.0200 0.0200}

test composite-choose-balanced {k = 4 holds the synthetic unit at both corners} -body {
    lassign [apasizer::composite::choose $synthetic_kinds $synthetic_conditions $balanced] k worst
    list [format %.2f $k] [format %.4f $worst]
} -result {4.00 0.0000}

test composite-choose-uneven {a hot corner whose res_xhigh_po part falls further moves k up} -body {
    lassign [apasizer::composite::choose $synthetic_kinds $synthetic_conditions \
        [synthetic_fits 120.0 9.5 70.0 10.5]] k worst
    expr {$k > 4.0 && $worst > 0.0}
} -result 1

test composite-choose-none {no drawable ratio is an error} -body {
    set fits $balanced
    dict set fits typ wide high {100000.0 10.0}
    apasizer::composite::choose $synthetic_kinds $synthetic_conditions $fits
} -returnCodes error -result {composite: no ratio from 0.5 to 12.0 can be drawn}

# restored frequencies and the margin

set section {ratio 4.0 wide {xhigh {model res_xhigh_po_5p73 w 5.73 l 1.5 parallel 1} high {model res_high_po_1p41 w 1.41 l 60.0}}
    narrow {xhigh {model res_xhigh_po_2p85 w 2.85 l 3.6 parallel 1} high {model res_high_po_0p35 w 0.35 l 11.0}}}

test composite-restored-scaling {the running frequency scales as kit over restored resistance} -body {
    # cold: kit 150 + 570 = 720, restored 180 + 570 = 750, so 7.5 MHz becomes 7.2 MHz
    set frequencies [apasizer::composite::restored_frequencies $section $synthetic_conditions $balanced \
        {cold 7.5e6 hot 12.0e6 tt 9.6e6}]
    list [format %.4f [dict get $frequencies cold ratio]] [format %.4g [dict get $frequencies cold restored]] \
        [dict keys $frequencies]
} -result {0.9600 7.2e+06 {cold hot}}

test composite-restored-missing {a passive corner without a running frequency is an error} -body {
    apasizer::composite::restored_frequencies $section $synthetic_conditions $balanced {hot 12.0e6}
} -returnCodes error -result {composite: no running frequency at cold}

set bounds {min 7.35 max 12.35}
proc figures {low high} {
    dict create cold [dict create restored $low] hot [dict create restored $high]
}

test composite-margin-inside {7.36 and 12.34 MHz keep the margin} -body {
    apasizer::composite::short_of_margin [figures 7.36e6 12.34e6] $bounds
} -result {}

test composite-margin-low {7.34 MHz is short of it} -body {
    lindex [apasizer::composite::short_of_margin [figures 7.34e6 12.34e6] $bounds] 0
} -result cold

test composite-margin-high {12.36 MHz is short of it} -body {
    lindex [apasizer::composite::short_of_margin [figures 7.36e6 12.36e6] $bounds] 0
} -result hot

test composite-margin-from-rows {the sizing's bounds are the corner row with the study's 5% margin} -body {
    set bounds [dict get [apasizer::crossings::limits [apasizer::crossings::rows] 0.0] f_margin]
    list [format %.3f [dict get $bounds min]] [format %.3f [dict get $bounds max]]
} -result {7.350 12.350}

# netlist lines and area

test composite-unit-lines {a unit's parts through its middle node, bodies on the given node} -body {
    apasizer::composite::unit_lines XR1_1 OUT XR1_1 VSS $section wide
} -result {{XR1_1_x OUT XR1_1_m VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5} {XR1_1_h XR1_1_m XR1_1 VSS sky130_fd_pr__res_high_po_1p41 L=60}}

test composite-unit-lines-parallel {parts in parallel are numbered and share both nodes} -body {
    set parallel $section
    dict set parallel wide xhigh parallel 2
    apasizer::composite::unit_lines XRP RP 0 0 $parallel wide
} -result {{XRP_x1 RP XRP_m 0 sky130_fd_pr__res_xhigh_po_5p73 L=1.5} {XRP_x2 RP XRP_m 0 sky130_fd_pr__res_xhigh_po_5p73 L=1.5} {XRP_h XRP_m 0 0 sky130_fd_pr__res_high_po_1p41 L=60}}

test composite-series {units in series from top to bottom} -body {
    lmap line [apasizer::composite::series_lines XRZ 2 VC CI $section narrow] {lrange $line 0 2}
} -result {{XRZ_1_x VC XRZ_1_m} {XRZ_1_h XRZ_1_m XRZ_1} {XRZ_2_x XRZ_1 XRZ_2_m} {XRZ_2_h XRZ_2_m CI}}

test composite-area {body area by hand: 2 x (5.73 x 1.5 + 1.41 x 60) + 3 x (2.85 x 3.6 + 0.35 x 11) = 228.72} -body {
    format %.3f [apasizer::composite::area $section {wide 2 narrow 3}]
} -result 228.720

# one kit run: the measured parts against the model cards by hand

# res_xhigh_po: rs (L - 0.0592) / (W - 0.056) and two heads of 188.2 / (W - 0.056 + 1.41), the
# body's tc1 of -1.47e-3 - 5e-7 rs and tc2 of 2.7e-6 restored from 27 C, the heads' -4.3e-4 and
# -1.3e-5 from 25 C. res_high_po: rs (L + 0.247) / Weff with tc1 5.14e-4 and tc2 1.22e-6 from 30 C,
# Weff = W - 0.001 - 0.0672 (0.69 - W) below 0.69 um, and one head of 345.8312 / (Weff + 0.1558)
# with none. Both heads scale by the res level's head factor (1.125 high, 0.875 low).
proc hand_xhigh {width length sheet head_factor temp restored} {
    set weff [expr {$width - 0.056}]
    set body [expr {$sheet * ($length - 0.0592) / $weff}]
    set delta [expr {$restored ? $temp - 27.0 : 0.0}]
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    set head_delta [expr {$temp - 25.0}]
    set head [expr {188.2 / ($weff + 1.41) * $head_factor
        * (1 - 4.3e-4 * $head_delta - 1.3e-5 * $head_delta * $head_delta)}]
    expr {$body * (1 + $tc1 * $delta + 2.7e-6 * $delta * $delta) + 2 * $head}
}
proc hand_high {width length sheet head_factor temp} {
    set weff [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0.0)}]
    set delta [expr {$temp - 30.0}]
    expr {$sheet * ($length + 0.247) / $weff * (1 + 5.14e-4 * $delta + 1.22e-6 * $delta * $delta)
        + 345.8312 / ($weff + 0.1558) * $head_factor}
}

set measured_kinds [apasizer::composite::kinds_of $passive]
lassign [apasizer::composite::measure $measured_kinds $corners test_composite] conditions fits

test composite-hand-xhigh-cold {res_xhigh_po_5p73 at 1.5 um, res high, -40 C, kit and restored, within 1%} -body {
    set fit [dict get $fits ss_cold_rc_high wide]
    list [near [apasizer::composite::at [dict get $fit xhigh] 1.5] [hand_xhigh 5.73 1.5 2300.0 1.125 -40 0] 0.01] \
        [near [apasizer::composite::at [dict get $fit restored] 1.5] [hand_xhigh 5.73 1.5 2300.0 1.125 -40 1] 0.01]
} -result {1 1}

test composite-hand-high-hot {res_high_po_1p41 at 9.7 um, res low, 125 C, within 1%} -body {
    set fit [dict get $fits ff_hot_rc_low wide]
    near [apasizer::composite::at [dict get $fit high] 9.7] [hand_high 1.41 9.7 277.0 0.875 125] 0.01
} -result 1

test composite-hand-narrow {the narrow kind's parts at tt, 27 C, within 1%} -body {
    set fit [dict get $fits typ narrow]
    list [near [apasizer::composite::at [dict get $fit xhigh] 3.63] [hand_xhigh 2.85 3.63 2000.0 1.0 27 0] 0.01] \
        [near [apasizer::composite::at [dict get $fit high] 10.94] [hand_high 0.35 10.94 325.0 1.0 27] 0.01]
} -result {1 1}

cleanupTests
