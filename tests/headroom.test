# saturation headroom check
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer

proc figures_of {args} {
    set figures [dict create]
    foreach {name value} $args {
        dict set figures $name [list $value]
    }
    return $figures
}

test headroom-just-past {49 mV fails and 51 mV passes a 50 mV limit} -body {
    set margins [apasizer::headroom::margins \
        [figures_of vds_a 0.549 vdsat_a 0.5 vds_b -0.551 vdsat_b -0.5] {a b}]
    apasizer::headroom::short $margins 0.05
} -result a

test headroom-worst-first {least margin found when it comes first} -body {
    apasizer::headroom::worst [dict create a 0.10 b 0.30 c 0.20]
} -result {a 0.10}

test headroom-worst-last {least margin found when it comes last} -body {
    apasizer::headroom::worst [dict create c 0.20 b 0.30 a 0.10]
} -result {a 0.10}

test headroom-missing {a device without a value is an error} -body {
    apasizer::headroom::margins [figures_of vds_a 0.5] {a}
} -returnCodes error -result {no value for vdsat_a}

test headroom-garbled {a value that is not a number is an error} -body {
    apasizer::headroom::margins [dict create vds_a {0.5} vdsat_a {x}] {a}
} -returnCodes error -result {garbled value for vdsat_a: x}

test headroom-empty {no devices is an error, not a pass} -body {
    apasizer::headroom::worst {}
} -returnCodes error -result {no devices to judge}

set schematic [file join $root netlist cgm_bias.spice]
set ss_cold {ss 1.62 -40}

# second method: VDS from node voltages, and VDSAT of a strong-inversion device from VGS - VTH
test headroom-against-nodes {M2 VDS and M3 VDSAT at ss, -40 C, 1.62 V} -body {
    set paths [dict create M2 m.xdut.xm2.msky130_fd_pr__nfet_01v8 M3 m.xdut.xm3.msky130_fd_pr__pfet_01v8]
    set f [apasizer::headroom::operating_point test_headroom $ss_cold $schematic \
        {"XDUT VDD VSS VDD NBIAS PBIAS VMID cgm_bias" "VSS VSS 0 0" "VDD VDD 0 {vdd}"} $paths \
        {"let node_vds_m2 = v(pbias) - v(xdut.nr)" "print node_vds_m2"}]
    set vds_match [expr {abs([lindex [dict get $f vds_m2] 0] - [lindex [dict get $f node_vds_m2] 0]) < 1e-3}]
    set overdrive [expr {abs([lindex [dict get $f vgs_m3] 0]) - abs([lindex [dict get $f vth_m3] 0])}]
    set ratio [expr {abs([lindex [dict get $f vdsat_m3] 0]) / $overdrive}]
    list $vds_match [expr {$ratio > 0.75 && $ratio < 1.25}]
} -result {1 1}

# every device of cgm_bias that works in saturation keeps 50 mV at ss, -40 C, 1.62 V
test headroom-cgm-ss-cold {cgm_bias saturation margins at ss, -40 C, 1.62 V} -body {
    set paths [dict create \
        M1 m.xdut.xm1.msky130_fd_pr__nfet_01v8 M2 m.xdut.xm2.msky130_fd_pr__nfet_01v8 \
        M3 m.xdut.xm3.msky130_fd_pr__pfet_01v8 M4 m.xdut.xm4.msky130_fd_pr__pfet_01v8 \
        MR m.xdut.xmr.msky130_fd_pr__pfet_01v8 MRD m.xdut.xmrd.msky130_fd_pr__nfet_01v8 \
        MS1 m.xdut.xms1.msky130_fd_pr__pfet_01v8 TAIL m.xtail.msky130_fd_pr__nfet_01v8]
    set f [apasizer::headroom::operating_point test_headroom_cgm $ss_cold $schematic {
        "XDUT VDD VSS VDD NBIAS PBIAS VMID cgm_bias"
        "XTAIL DT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=160 nf=32"
        "VDT DT VSS 0.5" "VSS VSS 0 0" "VDD VDD 0 {vdd}"} $paths]
    apasizer::headroom::short [apasizer::headroom::margins $f [dict keys $paths]] 0.05
} -result {}

cleanupTests
