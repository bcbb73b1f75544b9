# Corner headers with the kit's passive corners, against hand values from its parameter files
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests corners]
file delete -force $scratch
file mkdir $scratch
set corners [apasizer::size::corners]

# One res_xhigh_po_2p85 segment of 2.85 um at 0.1 V and one 10 x 10 um MIM unit at 10 MHz
proc passives_at {name header} {
    set deck [join [list "* passives at $name" $header \
        "XRP RP 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=2.85" "VRP RP 0 0.1" \
        "XCP CP 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10" "VCP CP 0 DC 0 AC 0" \
        ".control" "op" "let r_segment = -0.1/i(vrp)" "print r_segment" \
        "alter vcp acmag = 1" "ac lin 1 1e7 1e7" \
        "let c_unit = imag(-i(vcp))/(2*pi*1e7)" "print c_unit" ".endc" ".end"] \n]
    set figures [apasizer::ngspice::run test_corners_$name $deck {r_segment c_unit}]
    return [list [lindex [dict get $figures r_segment] 0] [lindex [dict get $figures c_unit] 0]]
}

proc header_of {corner} {
    dict with corner {}
    apasizer::ngspice::corner_header $process $vdd $temp $res $cap
}

# Hand value of a segment from the model card: body rs (L - 0.0592) / (W - 0.056) and two heads of
# 188.2 / (W - 0.056 + 1.41) scaled by the head factor. The heads keep their tc1 of -4.3e-4 and tc2 of
# -1.3e-5 from 25 C, and the body keeps its 25 C value in ngspice (design review DR10).
proc hand_segment {sheet head_factor temp} {
    set weff [expr {2.85 - 0.056}]
    set body [expr {$sheet * (2.85 - 0.0592) / $weff}]
    set delta [expr {$temp - 25.0}]
    set head [expr {188.2 / ($weff + 1.41) * $head_factor * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta * $delta)}]
    expr {$body + 2 * $head}
}

# Hand value of a MIM unit: ca (W + dw) (L + dw) with ca in F/um2 and dw in um
proc hand_mim {ca dw} {
    expr {$ca * (10 + $dw) * (10 + $dw)}
}

set readings [dict create]
foreach name {ss_cold ss_cold_rc_high ff_hot ff_hot_rc_low} {
    dict set readings $name [passives_at $name [header_of [dict get $corners $name]]]
}
puts "note: segment [format %.1f [lindex [dict get $readings ss_cold] 0]] Ohm at ss_cold,\
    [format %.1f [lindex [dict get $readings ss_cold_rc_high] 0]] Ohm at ss_cold_rc_high;\
    MIM unit [format %.2f [expr {1e15 * [lindex [dict get $readings ff_hot] 1]}]] fF at ff_hot,\
    [format %.2f [expr {1e15 * [lindex [dict get $readings ff_hot_rc_low] 1]}]] fF at ff_hot_rc_low"

test corners-segment-rc-high {a segment at ss_cold_rc_high within 1% of 2300 Ohm/sq and heads at 1.125} -body {
    near [lindex [dict get $readings ss_cold_rc_high] 0] [hand_segment 2300.0 1.125 -40] 0.01
} -result 1

test corners-segment-typical {a segment at ss_cold within 1% of 2000 Ohm/sq and heads at 1} -body {
    near [lindex [dict get $readings ss_cold] 0] [hand_segment 2000.0 1.0 -40] 0.01
} -result 1

test corners-mim-rc-low {a MIM unit at ff_hot_rc_low within 1% of 1.78 fF/um2 and dw 0.055 um} -body {
    near [lindex [dict get $readings ff_hot_rc_low] 1] [hand_mim 1.78e-15 0.055] 0.01
} -result 1

test corners-mim-typical {a MIM unit at ff_hot within 1% of 2 fF/um2 and dw 0.15 um} -body {
    near [lindex [dict get $readings ff_hot] 1] [hand_mim 2e-15 0.15] 0.01
} -result 1

test corners-hand-values {hand values worked out once on paper} -body {
    list [format %.0f [hand_segment 2300.0 1.125 -40]] [format %.0f [hand_segment 2000.0 1.0 -40]] \
        [format %.2f [expr {1e15 * [hand_mim 1.78e-15 0.055]}]] [format %.2f [expr {1e15 * [hand_mim 2e-15 0.15]}]]
} -result {2395 2085 179.96 206.05}

# the header

test corners-header-typical {typical passives take the files of the kit's own section} -body {
    set header [apasizer::ngspice::corner_header ss 1.62 -40]
    list [regexp -line {^\.lib } $header] \
        {*}[lmap pattern {parameters_fet_ss parameters_res_nom parameters_cap_nom res_typical__cap_typical.spice
                res_typical__cap_typical__lin corners/ss.spice} {
            regexp -line "^\\.include \\S+/$pattern" $header
        }] [regexp -line {^\.param MC_MM_SWITCH=0$} $header]
} -result {0 1 1 1 1 1 1 1}

test corners-header-swapped {res high and cap low take those files in the ss section} -body {
    set header [apasizer::ngspice::corner_header ss 1.62 -40 high low]
    lmap pattern {parameters_fet_ss parameters_res_high parameters_cap_low res_high__cap_low.spice
            res_high__cap_low__lin parameters_res_nom parameters_cap_nom res_typical} {
        regexp -line "^\\.include \\S+/$pattern" $header
    }
} -result {1 1 1 1 1 0 0 0}

test corners-header-unknown-res {an unknown res value is refused} -body {
    apasizer::ngspice::corner_header ss 1.62 -40 hgih high
} -returnCodes error -result {unknown res corner 'hgih', not one of typ, low and high}

test corners-header-unknown-cap {an unknown cap value is refused} -body {
    apasizer::ngspice::corner_header ff 1.98 125 low nominal
} -returnCodes error -result {unknown cap corner 'nominal', not one of typ, low and high}

test corners-header-wrong-kit {a kit that is not installed is named at a passive corner} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set status [catch {apasizer::ngspice::corner_header ss 1.62 -40 high high} message]
    set ::env(PDK) $saved
    list $status $message
} -match glob -result {1 {kit nokit is not installed: *}} -setup {
    if {![info exists ::env(PDK)]} {set ::env(PDK) sky130A}
}

# made-up kit libraries in the scratch folder

proc stub_kit {name section files} {
    set folder [file join $::scratch $name]
    foreach path $files {
        file mkdir [file dirname [file join $folder $path]]
        apasizer::ngspice::write_file [file join $folder $path] "* made-up file for tests/corners.test\n"
    }
    apasizer::ngspice::write_file [file join $folder sky130.lib.spice] \
        "* made-up kit library for tests/corners.test\n.lib tt\n$section\n.endl tt\n"
    return [file join $folder sky130.lib.spice]
}

set stub_files {continuous/parameters_res_nom.spice continuous/parameters_res_high.spice
    continuous/parameters_cap_nom.spice continuous/parameters_cap_high.spice
    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}
set stub_section ".param corner_factor=1\n.include continuous/parameters_res_nom.spice\n.include\
    continuous/parameters_cap_nom.spice\n.include rescap/res_typical__cap_typical.spice\n.include\
    rescap/res_typical__cap_typical__lin.spice"

test corners-stub-swapped {a whole made-up section is rebuilt with the high files} -body {
    set library [stub_kit whole $stub_section $stub_files]
    lmap line [apasizer::ngspice::passive_section $library tt high high] {
        string map [list [file dirname $library]/ {}] $line
    }
} -result {{.param corner_factor=1} {.include continuous/parameters_res_high.spice}\
    {.include continuous/parameters_cap_high.spice} {.include rescap/res_high__cap_high.spice}\
    {.include rescap/res_high__cap_high__lin.spice}}

test corners-stub-no-cap {a section without the cap parameter file is refused} -body {
    set section [string map [list "\n.include continuous/parameters_cap_nom.spice" {}] $stub_section]
    apasizer::ngspice::passive_section [stub_kit no_cap $section $stub_files] tt high high
} -returnCodes error -match glob -result {section tt of kit library */no_cap/sky130.lib.spice does not include */continuous/parameters_cap_nom.spice}

test corners-stub-missing-file {a passive corner whose file the kit lacks is refused} -body {
    apasizer::ngspice::passive_section [stub_kit whole $stub_section $stub_files] tt low high
} -returnCodes error -match glob -result {kit has no */continuous/parameters_res_low.spice for res low, cap high}

test corners-stub-unread-line {a section line that is neither .param nor .include is refused} -body {
    apasizer::ngspice::passive_section [stub_kit unread "$stub_section\n.option scale=1e-6" $stub_files] tt high high
} -returnCodes error -match glob -result {kit library *: section tt has a line that is not read: .option scale=1e-6}

test corners-stub-no-section {a process without a section is refused} -body {
    apasizer::ngspice::passive_section [stub_kit whole $stub_section $stub_files] ss high high
} -returnCodes error -match glob -result {kit library * has no section ss}

cleanupTests
