# Leaf cells: plan read back from the .mag files, the guard tiles' ring check, and the figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]
source [file join $root layout cells plan.tcl]
source [file join $root lib apasizer leaf.tcl]

set cases [file join $root tests cases leaf_cells]
set built [file join $root build layout cells]
set scratch [file join $root build tests leaf_cells]
file delete -force $scratch
file mkdir $scratch

proc write_case {name text} {
    apasizer::ngspice::write_file [file join $::scratch $name] $text
}

proc case_text {} {
    apasizer::ngspice::read_file [file join $::cases unit_pair_n_l1_w5.mag]
}

proc case_cell {} {
    foreach cell [lindex [::leaf::catalogue $::root] 0] {
        if {[dict get $cell name] eq "unit_pair_n_l1_w5"} {
            return $cell
        }
    }
    error "no unit_pair_n_l1_w5 in the catalogue"
}

# problems of a variant of the hand-written case
proc variant_problems {from to} {
    set text [case_text]
    if {[string first $from $text] < 0} {
        error "the case has no '$from'"
    }
    set path [write_case variant.mag [string map [list $from $to] $text]]
    apasizer::leaf::layout_problems [case_cell] [apasizer::leaf::read_mag $path]
}

# plan read back

test leaf-readback-built {every cell that make builds keeps the pitch, tracks and ports of the plan} -body {
    apasizer::leaf::catalogue_problems $built
} -result {}

test leaf-readback-count {the build holds every cell of the catalogue} -body {
    set names [lmap cell [lindex [::leaf::catalogue $root] 0] {dict get $cell name}]
    set missing [lmap name $names {
        expr {[file exists [file join $built $name.mag]] ? [continue] : $name}
    }]
    list [expr {[llength $names] > 100}] $missing
} -result {1 {}}

test leaf-readback-case {the hand-written case reads back clean, 0.005 um a unit} -body {
    set mag [apasizer::leaf::read_mag [file join $cases unit_pair_n_l1_w5.mag]]
    list [dict get $mag bbox] [apasizer::leaf::layout_problems [case_cell] $mag]
} -result {{0.0 0.0 3.68 8.28} {}}

test leaf-readback-missing {a missing cell is an error} -body {
    apasizer::leaf::read_mag [file join $scratch no_such_cell.mag]
} -returnCodes error -match glob -result {missing file *no_such_cell.mag}

test leaf-readback-missing-in-folder {a folder that lacks a cell reports it} -body {
    file mkdir [file join $scratch partial]
    file copy -force [file join $cases unit_pair_n_l1_w5.mag] [file join $scratch partial]
    set problems [apasizer::leaf::catalogue_problems [file join $scratch partial]]
    list [expr {[llength $problems] > 100}] [lsearch -glob $problems *unit_pair_n_l1_w5*] \
        [lindex $problems 0]
} -match glob -result {1 -1 {missing file *.mag}}

test leaf-readback-garbled {a garbled label line is an error} -body {
    apasizer::leaf::read_mag [file join $cases garbled.mag]
} -returnCodes error -match glob -result {*unparsed line: rlabel metal1 200 1394 264 0 GA}

test leaf-readback-no-end {a file cut short is an error} -body {
    set path [write_case short.mag [string map [list "<< end >>\n" ""] [case_text]]]
    apasizer::leaf::read_mag $path
} -returnCodes error -match glob -result {*no << end >> line}

test leaf-readback-no-box {a cell with no abutment box is an error} -body {
    set path [write_case nobox.mag [string map [list "string FIXED_BBOX 0 0 736 1656\n" ""] [case_text]]]
    apasizer::leaf::read_mag $path
} -returnCodes error -match glob -result {*no FIXED_BBOX}

test leaf-readback-off-track {a port one grid step off its track} -body {
    variant_problems "rlabel metal1 64 198 128 262 0 DA" "rlabel metal1 64 199 128 263 0 DA"
} -result {{unit_pair_n_l1_w5: port DA at 0.480 1.155, planned 0.480 on track 2 (1.150)}}

test leaf-readback-off-column {a port one grid step off its column} -body {
    variant_problems "rlabel metal1 608 382 672 446 0 DB" "rlabel metal1 607 382 671 446 0 DB"
} -result {{unit_pair_n_l1_w5: port DB at 3.195 2.070, planned 3.200 on track 4 (2.070)}}

test leaf-readback-on-grid {half a grid step is within the reading} -body {
    variant_problems "rlabel metal1 64 198 128 262 0 DA" "rlabel metal1 64 198 128 263 0 DA"
} -result {}

test leaf-readback-off-pitch {an abutment box that is no whole number of pitches} -body {
    variant_problems "FIXED_BBOX 0 0 736 1656" "FIXED_BBOX 0 0 738 1656"
} -result {{unit_pair_n_l1_w5: abutment box 0.000 0.000 3.690 8.280, planned 0 0 3.680 8.280} {unit_pair_n_l1_w5: width 3.690 um is not a whole number of 0.46 um pitches}}

test leaf-readback-missing-port {a port that is not labelled} -body {
    variant_problems "rlabel metal1 472 1486 536 1550 0 GB\nport 4 nsew\n" ""
} -result {{unit_pair_n_l1_w5: port GB labelled 0 times}}

test leaf-readback-wrong-layer {a port on another metal} -body {
    variant_problems "rlabel metal1 336 290 400 354 0 S" "rlabel metal2 336 290 400 354 0 S"
} -result {{unit_pair_n_l1_w5: port S on metal2, planned metal1}}

test leaf-readback-extra-port {a port that the plan does not have} -body {
    variant_problems "<< properties >>" "rlabel metal1 0 0 64 64 0 VDD\nport 7 nsew\n<< properties >>"
} -result {{unit_pair_n_l1_w5: port VDD is not in the plan}}

test leaf-readback-order {two ports in each other's place in the order} -body {
    variant_problems "port 1 nsew\nrlabel metal1 200 1394 264 1458 0 GA\nport 2 nsew" \
        "port 2 nsew\nrlabel metal1 200 1394 264 1458 0 GA\nport 1 nsew"
} -result {{unit_pair_n_l1_w5: port DA is number 2, planned 1} {unit_pair_n_l1_w5: port GA is number 1, planned 2}}

# guard tiles

# Two guard tiles of one kind with a gap of one grid step between them, as a GDS in scratch
proc gap_case {kind} {
    set script {
import sys
import klayout.db as db
source, target, name = sys.argv[1:]
layout = db.Layout()
layout.read(source)
tile = layout.cell(name)
top = layout.create_cell("gap_" + name[-1])
step = tile.bbox().width() + int(round(0.005 / layout.dbu))
top.insert(db.CellInstArray(tile.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(tile.cell_index(), db.Trans(step, 0)))
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(target, options)
}
    set out [file join $::scratch gap_$kind.gds]
    exec [apasizer::leaf::python] -c $script [file join $::built guard_tile_$kind.gds] $out guard_tile_$kind 2>@1
    return $out
}

test leaf-ring-built {guard tiles and ring corners: no device, one piece of metal and of ring} -body {
    set names {guard_tile_p guard_tile_n tile_guard_p tile_guard_n}
    set figures [apasizer::leaf::gds_geometry [lmap name $names {file join $built $name.gds}]]
    lmap name $names {
        apasizer::leaf::ring_problems $name [string index $name end] [dict get $figures $name]
    }
} -result {{} {} {} {}}

test leaf-ring-gap-p {a P+ ring with a gap of one grid step fails} -body {
    set figures [apasizer::leaf::gds_geometry [list [gap_case p]]]
    apasizer::leaf::ring_problems gap_p p [dict get $figures gap_p]
} -result {{gap_p: metal1_pieces 2, not 1} {gap_p: tap_pieces 2, not 1}}

test leaf-ring-gap-n {an N-well ring with a gap of one grid step fails} -body {
    set figures [apasizer::leaf::gds_geometry [list [gap_case n]]]
    apasizer::leaf::ring_problems gap_n n [dict get $figures gap_n]
} -result {{gap_n: metal1_pieces 2, not 1} {gap_n: nwell_pieces 2, not 1}}

test leaf-ring-device {a cell with a gate is no guard tile} -body {
    set figures [apasizer::leaf::gds_geometry [list [file join $built dummy_pair_n_l1_w5.gds]]]
    apasizer::leaf::ring_problems dummy_pair_n_l1_w5 p [dict get $figures dummy_pair_n_l1_w5]
} -result {{dummy_pair_n_l1_w5: 5.000000 um2 of gate}}

test leaf-ring-missing {a missing GDS is an error} -body {
    apasizer::leaf::gds_geometry [list [file join $scratch no_such_tile.gds]]
} -returnCodes error -match glob -result {geometry.py failed: *}

test leaf-ring-garbled {a garbled line of geometry.py is an error} -body {
    apasizer::leaf::parse_geometry "guard_tile_p gate_area_um2=0 metal1_pieces=one tap_pieces=1 nwell_pieces=0" 1
} -returnCodes error -match glob -result {geometry.py: unparsed line: *}

test leaf-ring-count {fewer lines than files is an error} -body {
    apasizer::leaf::parse_geometry "guard_tile_p gate_area_um2=0 metal1_pieces=1 tap_pieces=1 nwell_pieces=0" 2
} -returnCodes error -result {geometry.py gave 1 cells for 2 files}

# figures against hand values

test leaf-figures {every signed-off MIM unit, segment and MOS cell holds its hand value} -body {
    set rows [apasizer::leaf::figures [file join $scratch figures]]
    set kinds [lsort -unique [lmap row $rows {lindex $row 1}]]
    set outside [lmap row $rows {expr {[lindex $row 5] ? [continue] : $row}}]
    list $kinds $outside [expr {[llength $rows] > 20}]
} -result {{capacitance gate_area resistance} {} 1}

test leaf-compare-limits {a figure just inside and just past its tolerance, above and below} -body {
    set result {}
    foreach {kind tolerance} {resistance 0.01 capacitance 0.10 gate_area 0.005} {
        foreach factor {0.999 1.001 1.002} {
            foreach measured [list [expr {1 + $factor * $tolerance}] [expr {1 - $factor * $tolerance}]] {
                lappend result [lindex [apasizer::leaf::compare $kind $measured 1.0] 1]
            }
        }
    }
    set result
} -result {1 1 0 0 0 0 1 1 0 0 0 0 1 1 0 0 0 0}

test leaf-compare-factor-two {a factor of two fails in both orders} -body {
    list [apasizer::leaf::compare capacitance 2.0 1.0] [apasizer::leaf::compare capacitance 1.0 2.0]
} -result {{1.0 0} {-0.5 0}}

test leaf-compare-garbled {a value that is no number, or a hand value of zero, is an error} -body {
    list [catch {apasizer::leaf::compare resistance nan 1.0} one] $one \
        [catch {apasizer::leaf::compare resistance 1.0 0} two] $two \
        [catch {apasizer::leaf::compare area 1.0 1.0} three] $three
} -result {1 {resistance: 'nan' is not a number} 1 {resistance: hand value 0 is not positive} 1 {no tolerance for area}}

test leaf-hand-segment {hand values of a res_xhigh_po and a res_high_po segment, worked out apart} -body {
    set library [apasizer::ngspice::kit_library]
    # 2000 (2.85 - 0.0592)/(2.85 - 0.056) + 2 x 188.2/(2.794 + 1.41)
    set xhigh [apasizer::leaf::hand_resistance $library res_xhigh_po_2p85 2.85]
    # 325 (6.9 + 0.247)/1.409 + 345.8312/(1.409 + 0.1558)
    set high [apasizer::leaf::hand_resistance $library res_high_po_1p41 6.9]
    list [near $xhigh 2087.24 1e-5] [near $high 1869.53 1e-5]
} -result {1 1}

test leaf-hand-mim {hand value of a 10 um MIM unit: 2 fF/um2 over sides grown by 0.15 um} -body {
    near [apasizer::leaf::hand_capacitance [apasizer::ngspice::kit_library] 10] 206.045e-15 1e-6
} -result 1

test leaf-hand-garbled-model {a model text without the head term is an error} -body {
    apasizer::leaf::resistor_terms xhigh ".param leff = {l-0.0592}\n+ weff = {w-0.056+2*sw_polycd}\n"
} -returnCodes error -result {the kit's res_xhigh_po rhead0 does not have the form the hand value reads}

test leaf-hand-nokit {a kit that is not installed is an error} -setup {
    set saved $::env(PDK)
    set ::env(PDK) nokit
} -body {
    apasizer::leaf::hand_capacitance [apasizer::ngspice::kit_library] 10
} -cleanup {
    set ::env(PDK) $saved
} -returnCodes error -match glob -result {kit nokit is not installed*}

test leaf-hand-unknown-model {a model with no hand value is an error} -body {
    apasizer::leaf::hand_resistance [apasizer::ngspice::kit_library] res_generic_po 2
} -returnCodes error -result {no hand value for model res_generic_po}

test leaf-extract-missing {extracting a cell that is not there is an error} -body {
    apasizer::leaf::extract {no_such_cell} [file join $scratch extract_missing]
} -returnCodes error -match glob -result {leaf extract: no cell no_such_cell in *}

test leaf-extract-no-device {an extracted netlist without the device is an error} -body {
    set path [write_case empty.spice "* NGSPICE file created from guard_tile_p.ext\n\n"]
    apasizer::leaf::extracted_lines $path cap_mim_m3_1
} -returnCodes error -match glob -result {*empty.spice holds no cap_mim_m3_1}

cleanupTests
