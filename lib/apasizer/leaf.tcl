# Leaf cells: .mag read-back, the guard tiles' ring check and the figures against hand values

namespace eval ::apasizer::leaf {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cells [file join $root build layout cells]

    # Magic's grid is 0.005 um, so a port centre may be off by half of it
    variable grid 0.005

    # figures against their hand values: measured/hand - 1 must lie within these
    variable tolerance {resistance 0.01 capacitance 0.10 gate_area 0.005}
}

# roles whose body is their source, off VSS and VDD, from the netlist generator's tables
proc ::apasizer::leaf::body_on_source {} {
    set roles {}
    foreach {instance role nodes} [concat $::apasizer::netlist::transistors \
            $::apasizer::netlist::regulator_transistors] {
        lassign $nodes drain gate source body
        if {$body eq $source && $body ni {VSS VDD}} {
            lappend roles $role
        }
    }
    return [lsort -unique $roles]
}

# the signed-off cells of the catalogue
proc ::apasizer::leaf::signed_cells {} {
    variable root
    lassign [::leaf::catalogue $root [body_on_source]] catalogue
    return [lmap cell $catalogue {
        if {![dict get $cell signed]} {
            continue
        }
        set cell
    }]
}

# .mag files

# A .mag file as tech, scale (um per unit), bbox in um (FIXED_BBOX), labels and uses. Every line
# must be one that the leaf cells use, so a garbled file is an error, not a cell with less in it.
proc ::apasizer::leaf::read_mag {path} {
    set text [::apasizer::ngspice::read_file $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path: not a .mag file (first line '[lindex $lines 0]')"
    }
    set mag [dict create tech "" scale 0.01 bbox {} labels {} uses {} ended 0]
    set label {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set numbers [lrange $fields 1 end]
        switch -regexp -- $line {
            {^tech \S+$} { dict set mag tech [lindex $fields 1] }
            {^magscale \d+ \d+$} {
                lassign $numbers up down
                dict set mag scale [expr {0.01 * $up / $down}]
            }
            {^timestamp -?\d+$} - {^<< \w+ >>$} - {^(rect|box) -?\d+ -?\d+ -?\d+ -?\d+$} -
            {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$} {
                if {$line eq "<< end >>"} {
                    dict set mag ended 1
                }
            }
            {^use \S+ +\S+$} { dict lappend mag uses [lindex $fields 1] }
            {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ \S+$} {
                lassign $fields - layer x1 y1 x2 y2 - name
                if {$label ne ""} {
                    dict lappend mag labels $label
                }
                set label [dict create name $name layer $layer box [list $x1 $y1 $x2 $y2] port ""]
            }
            {^port \d+ \w+$} {
                if {$label eq ""} {
                    error "$path: port line with no label before it: $line"
                }
                dict set label port [lindex $fields 1]
            }
            {^string FIXED_BBOX -?\d+ -?\d+ -?\d+ -?\d+$} { dict set mag bbox [lrange $fields 2 end] }
            {^string \w+ } {}
            default { error "$path: unparsed line: $line" }
        }
    }
    if {$label ne ""} {
        dict lappend mag labels $label
    }
    if {![dict get $mag ended]} {
        error "$path: no << end >> line"
    }
    if {[dict get $mag bbox] eq ""} {
        error "$path: no FIXED_BBOX"
    }
    set scale [dict get $mag scale]
    dict set mag bbox [lmap value [dict get $mag bbox] {expr {$value * $scale}}]
    set labels {}
    foreach label [dict get $mag labels] {
        dict set label box [lmap value [dict get $label box] {expr {$value * $scale}}]
        lappend labels $label
    }
    dict set mag labels $labels
    return $mag
}

proc ::apasizer::leaf::off_grid {value} {
    variable grid
    expr {abs($value) > $grid / 2.0}
}

# Problems of a cell's .mag against the plan: abutment box, pitch, every port on its layer,
# column and track, port order, and no other port
proc ::apasizer::leaf::layout_problems {cell mag} {
    set name [dict get $cell name]
    set geometry [::leaf::geometry $cell]
    set pitch $::leaf::pitch
    set problems {}

    set width [dict get $geometry width]
    set height [dict get $geometry height]
    lassign [dict get $mag bbox] x1 y1 x2 y2
    if {[off_grid $x1] || [off_grid $y1] || [off_grid [expr {$x2 - $width}]]
            || [off_grid [expr {$y2 - $height}]]} {
        lappend problems [format "%s: abutment box %.3f %.3f %.3f %.3f, planned 0 0 %.3f %.3f" \
            $name $x1 $y1 $x2 $y2 $width $height]
    }
    foreach {side value} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {[off_grid [expr {$value - $pitch * round($value / $pitch)}]]} {
            lappend problems [format "%s: %s %.3f um is not a whole number of %.2f um pitches" \
                $name $side $value $pitch]
        }
    }

    set ports [::leaf::port_order [dict get $geometry ports]]
    set seen {}
    foreach label [dict get $mag labels] {
        set port [dict get $label name]
        if {[dict get $label port] eq ""} {
            continue
        }
        if {$port ni $ports} {
            lappend problems "$name: port $port is not in the plan"
            continue
        }
        lappend seen $port
        set number [expr {[lsearch $ports $port] + 1}]
        if {[dict get $label port] != $number} {
            lappend problems "$name: port $port is number [dict get $label port], planned $number"
        }
        set family [dict get $cell family]
        if {[dict get $label layer] ne [::leaf::port_layer $family $port]} {
            lappend problems "$name: port $port on [dict get $label layer], planned\
                [::leaf::port_layer $family $port]"
        }
        lassign [dict get $geometry ports $port] x k
        lassign [dict get $label box] lx1 ly1 lx2 ly2
        set cx [expr {($lx1 + $lx2) / 2.0}]
        set cy [expr {($ly1 + $ly2) / 2.0}]
        if {[off_grid [expr {$cx - $x}]] || [off_grid [expr {$cy - [::leaf::track $k]}]]} {
            lappend problems [format "%s: port %s at %.3f %.3f, planned %.3f on track %d (%.3f)" \
                $name $port $cx $cy $x $k [::leaf::track $k]]
        }
    }
    foreach port $ports {
        set count [llength [lsearch -all $seen $port]]
        if {$count != 1} {
            lappend problems "$name: port $port labelled $count times"
        }
    }
    return $problems
}

# Problems of every catalogue cell's .mag in a folder; a missing or garbled file is one
proc ::apasizer::leaf::catalogue_problems {folder} {
    variable root
    lassign [::leaf::catalogue $root] cells
    set problems {}
    foreach cell $cells {
        set path [file join $folder [dict get $cell name].mag]
        if {[catch {read_mag $path} mag]} {
            lappend problems $mag
            continue
        }
        lappend problems {*}[layout_problems $cell $mag]
    }
    return $problems
}

# geometry from the GDS

# Python with KLayout's module: PYTHON_EXE, or python3 on the path
proc ::apasizer::leaf::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# layout/cells/geometry.py on GDS files: cell -> {gate_area_um2 metal1_pieces tap_pieces nwell_pieces}
proc ::apasizer::leaf::gds_geometry {paths} {
    variable root
    set script [file join $root layout cells geometry.py]
    if {[catch {exec [python] $script {*}$paths 2>@1} output]} {
        error "geometry.py failed: $output"
    }
    return [parse_geometry $output [llength $paths]]
}

proc ::apasizer::leaf::parse_geometry {output count} {
    set result [dict create]
    set names {gate_area_um2 metal1_pieces tap_pieces nwell_pieces}
    foreach line [split [string trim $output] \n] {
        set pattern {^(\S+) gate_area_um2=(\S+) metal1_pieces=(\d+) tap_pieces=(\d+) nwell_pieces=(\d+)$}
        if {![regexp $pattern $line -> cell area metal tap nwell]
                || ![::apasizer::ngspice::is_number $area]} {
            error "geometry.py: unparsed line: $line"
        }
        dict set result $cell [dict create gate_area_um2 $area metal1_pieces $metal \
            tap_pieces $tap nwell_pieces $nwell]
    }
    if {[dict size $result] != $count} {
        error "geometry.py gave [dict size $result] cells for $count files"
    }
    return $result
}

# Signoff's lvs refuses a cell with no device, so the guard tiles and their ring corners are
# held to this instead: no gate, first metal in one piece, and for the P+ ring the tap in one
# piece, for the N-well ring the n-well in one piece.
proc ::apasizer::leaf::ring_problems {name kind figures} {
    set problems {}
    if {[dict get $figures gate_area_um2] != 0} {
        lappend problems "$name: [dict get $figures gate_area_um2] um2 of gate"
    }
    set joined [list metal1_pieces [expr {$kind eq "p" ? "tap_pieces" : "nwell_pieces"}]]
    foreach figure $joined {
        if {[dict get $figures $figure] != 1} {
            lappend problems "$name: $figure [dict get $figures $figure], not 1"
        }
    }
    return $problems
}

# Gate area of a MOS cell or tile from its plan: fingers times W L
proc ::apasizer::leaf::planned_gate_area {cell} {
    set params [dict get $cell params]
    set fingers [dict get {pair 2 dummy_pair 1 isolated 2 tile_pair 6 tile_isolated 4} \
        [dict get $cell family]]
    expr {$fingers * [dict get $params w] * [dict get $params l]}
}

# the kit's terms

# A parameter of a file the kit's section includes, at the section's corner_factor
proc ::apasizer::leaf::kit_parameter {library process pattern name} {
    set params [dict get [::apasizer::ngspice::kit_section $library $process] params]
    set path [::apasizer::restc::included $library $process $pattern]
    set text [::apasizer::ngspice::read_file $path]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\{\[^{}\]*\\})" $text -> nominal]} {
        error "parameter file $path has no $name"
    }
    return [::apasizer::restc::evaluate $nominal \
        [dict create corner_factor [dict get $params corner_factor]] "parameter file $path: $name"]
}

# Lines of one subcircuit of a model file, .subckt to .ends, as one text
proc ::apasizer::leaf::subcircuit_text {path subckt} {
    return [join [::apasizer::restc::subcircuit_lines $path $subckt] \n]
}

# The numbers that a pattern picks out of a subcircuit's text
proc ::apasizer::leaf::terms {text pattern what} {
    set found [regexp -inline $pattern $text]
    if {$found eq ""} {
        error "the kit's $what does not have the form the hand value reads"
    }
    return [lrange $found 1 end]
}

# Head and sheet terms of res_xhigh_po and res_high_po from the kit's model text.
# Two parameter values are passed in: the sheet resistance and the head factor.
proc ::apasizer::leaf::resistor_terms {kind text} {
    set number {(-?[0-9.]+(?:e-?[0-9]+)?)}
    if {$kind eq "xhigh"} {
        lassign [terms $text "leff = \\{l-$number\\}" "res_xhigh_po leff"] length_cut
        lassign [terms $text "weff = \\{w-$number\\+2\\*sw_polycd\\}" "res_xhigh_po weff"] width_cut
        lassign [terms $text \
            "rhead0 = \\{$number/\\(weff-$number\\*max\\($number-w,0\\)\\+$number\\)\\}" \
            "res_xhigh_po rhead0"] head narrow_cut narrow_below head_width
        return [dict create length_cut $length_cut width_cut $width_cut head $head \
            narrow_cut $narrow_cut narrow_below $narrow_below head_width $head_width]
    }
    lassign [terms $text "rbody_dw = \\{$number\\+sw_polycd\\*2e6\\}" "res_high_po rbody_dw"] width_cut
    lassign [terms $text "rhead_ps = $number" "res_high_po rhead_ps"] head
    lassign [terms $text "weff = \\{w\\+rbody_dw-$number\\*max\\($number-w,0\\)\\+2\\*sw_polycd\\}" \
        "res_high_po weff"] narrow_cut narrow_below
    lassign [terms $text "leff = \\{l\\+$number\\}" "res_high_po leff"] length_add
    lassign [terms $text "rhead r0 rb rhead_model w = \\{weff\\+$number\\} l = 1" \
        "res_high_po rhead"] head_width
    return [dict create width_cut [expr {-$width_cut}] head $head narrow_cut $narrow_cut \
        narrow_below $narrow_below length_cut [expr {-$length_add}] head_width $head_width]
}

# Hand value of one segment of width w and length l, in Ohm, from its sheet and head terms:
# res_xhigh_po has a head at each end, res_high_po one head term for both
proc ::apasizer::leaf::segment_ohms {kind terms sheet head_factor w l} {
    dict with terms {}
    set weff [expr {$w - $width_cut - $narrow_cut * max($narrow_below - $w, 0)}]
    set leff [expr {$l - $length_cut}]
    if {$weff <= 0 || $leff <= 0} {
        error "segment $w x $l um has no body"
    }
    set body [expr {$sheet * $leff / $weff}]
    if {$kind eq "xhigh"} {
        return [expr {$body + 2 * $head_factor * $head / ($weff + $head_width)}]
    }
    return [expr {$body + $head_factor * $head / ($weff + $head_width)}]
}

proc ::apasizer::leaf::hand_resistance {library model l} {
    if {![regexp {^res_(x?high)_po_(\d+)p(\d+)$} $model -> kind whole fraction]} {
        error "no hand value for model $model"
    }
    set w [expr {double("$whole.$fraction")}]
    set kind [expr {$kind eq "xhigh" ? "xhigh" : "high"}]
    set path [::apasizer::restc::included $library tt */models_resistors.spice]
    set text [subcircuit_text $path sky130_fd_pr__res_${kind}_po]
    set sheet [kit_parameter $library tt */parameters_res_*.spice sw_sky130_fd_pr__res_${kind}_po_rs]
    set head_factor [kit_parameter $library tt */parameters_res_*.spice sw_poly_head_res]
    return [segment_ohms $kind [resistor_terms $kind $text] $sheet $head_factor $w $l]
}

# Hand value of a cap_mim_m3_1 unit in F: the area term over the sides grown by the kit's dw
proc ::apasizer::leaf::hand_capacitance {library side} {
    set area [kit_parameter $library tt */parameters_cap_*.spice sw_cap_mim_ca]
    set grow [kit_parameter $library tt */parameters_cap_*.spice sw_cap_mim_dw]
    set edge [expr {$side + $grow * 1e6}]
    return [expr {$area * $edge * $edge}]
}

# extraction and simulation

# Extracts cells with Magic into a folder; returns cell -> extracted SPICE path
proc ::apasizer::leaf::extract {names folder} {
    variable root
    variable cells
    file delete -force $folder
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) [::apasizer::ngspice::default_kit] libs.tech magic \
        [::apasizer::ngspice::default_kit].magicrc]
    if {![file readable $rc]} {
        error "no Magic set-up for the kit at $rc"
    }
    set script [file join $root layout cells extract.tcl]
    set ::env(LEAF_CELLS) $names
    set ::env(LEAF_SOURCE) $cells
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null} \
            extract $folder $rc $script > [file join $folder magic.log] 2>@1
    } message]
    set log [::apasizer::ngspice::read_file [file join $folder magic.log]]
    if {[regexp -line {^leaf extract: no cell.*$} $log missing]} {
        error $missing
    }
    if {$status} {
        error "Magic failed to extract $names ($message), see $folder/magic.log"
    }
    set paths [dict create]
    foreach name $names {
        set path [file join $folder $name.spice]
        if {![file readable $path]} {
            error "Magic wrote no $path"
        }
        dict set paths $name $path
    }
    return $paths
}

# Extracted SPICE lines with the kit's device on them; a cell with no device is an error
proc ::apasizer::leaf::extracted_lines {path device} {
    set lines [lmap line [split [::apasizer::ngspice::read_file $path] \n] {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line
    }]
    if {[lsearch -regexp $lines "\\msky130_fd_pr__$device\\M"] < 0} {
        error "$path holds no $device"
    }
    return $lines
}

# Deck of an extracted cell between two of its nodes, every other node held at ground
proc ::apasizer::leaf::deck {path device drive ground analysis} {
    set lines [extracted_lines $path $device]
    return [join [list [::apasizer::ngspice::corner_header tt 1.8 27] {*}$lines \
        "vsubstrate VSUBS 0 0" {*}$drive "vground $ground 0 0" .control {*}$analysis .endc .end] \n]
}

# Resistance between P and N at 10 mV, and T to B capacitance at 1 MHz, of extracted cells
proc ::apasizer::leaf::resistance_deck {path model} {
    deck $path $model {"vdrive P 0 0.01"} N {op {let ohms = 0.01 / abs(i(vground))}
        {echo "ohms = $&ohms"}}
}

proc ::apasizer::leaf::capacitance_deck {path} {
    deck $path cap_mim_m3_1 {"vdrive T 0 dc 0 ac 1"} B {{ac lin 1 1e6 1e6}
        {let farads = abs(imag(i(vground))) / (2 * pi * 1e6)} {echo "farads = $&farads"}}
}

# measured/hand - 1 and whether it lies within the tolerance of its kind
proc ::apasizer::leaf::compare {kind measured hand} {
    variable tolerance
    if {![dict exists $tolerance $kind]} {
        error "no tolerance for $kind"
    }
    foreach value [list $measured $hand] {
        if {![::apasizer::ngspice::is_number $value]} {
            error "$kind: '$value' is not a number"
        }
    }
    if {$hand <= 0} {
        error "$kind: hand value $hand is not positive"
    }
    set error [expr {$measured / $hand - 1}]
    return [list $error [expr {abs($error) <= [dict get $tolerance $kind]}]]
}

# Every figure of the signed-off cells: rows of {cell kind measured hand error within}
proc ::apasizer::leaf::figures {folder {jobs 2}} {
    variable cells
    set library [::apasizer::ngspice::kit_library]

    set resistors {}
    set capacitors {}
    set transistors {}
    foreach cell [signed_cells] {
        switch -- [dict get $cell family] {
            res - res_high { lappend resistors $cell }
            mim { lappend capacitors $cell }
            pair - dummy_pair - isolated - tile_pair - tile_isolated { lappend transistors $cell }
        }
    }

    set names [lmap cell [concat $resistors $capacitors] {dict get $cell name}]
    set extracted [extract $names $folder]
    set runs {}
    foreach cell $resistors {
        set name [dict get $cell name]
        lappend runs leaf_$name [resistance_deck [dict get $extracted $name] \
            [dict get $cell params model]] ohms
    }
    foreach cell $capacitors {
        set name [dict get $cell name]
        lappend runs leaf_$name [capacitance_deck [dict get $extracted $name]] farads
    }
    set results [::apasizer::ngspice::run_parallel $runs $jobs]

    set rows {}
    foreach cell $resistors {
        set name [dict get $cell name]
        set params [dict get $cell params]
        set measured [lindex [dict get $results leaf_$name ohms] 0]
        set hand [hand_resistance $library [dict get $params model] [dict get $params l]]
        lappend rows [list $name resistance $measured $hand {*}[compare resistance $measured $hand]]
    }
    foreach cell $capacitors {
        set name [dict get $cell name]
        set measured [lindex [dict get $results leaf_$name farads] 0]
        set hand [hand_capacitance $library [dict get $cell params side]]
        lappend rows [list $name capacitance $measured $hand {*}[compare capacitance $measured $hand]]
    }
    set paths [lmap cell $transistors {file join $cells [dict get $cell name].gds}]
    set geometry [gds_geometry $paths]
    foreach cell $transistors {
        set name [dict get $cell name]
        set measured [dict get $geometry $name gate_area_um2]
        set hand [planned_gate_area $cell]
        lappend rows [list $name gate_area $measured $hand {*}[compare gate_area $measured $hand]]
    }
    return $rows
}
