# Leaf cell plan: pitch, tracks, geometry and catalogue, read by Magic and tclsh alike

namespace eval ::leaf {
    # placement grid and metal2 track pitch, in um
    variable pitch 0.46

    # MOS units
    variable contact_gap 0.36
    variable diff_margin 0.18
    variable diff_bottom 1.55
    variable tap_bottom 0.49
    variable tap_height 0.4

    # isolated units: core offset from the abutment box, and the n-well ring's width inside it
    variable ring_pitches 3
    variable ring_width 1.04

    # resistor segments
    variable head_length 2.16
    variable resistor_margin 0.6

    # MIM units
    variable mim_margin 1.21
    variable mim_contact_inset 0.2

    # guard tiles, in pitches
    variable guard_p_pitches 2
    variable guard_n_pitches 4

    # kit device names by the unit library's model name
    variable mos_types {
        nfet_01v8     n
        nfet_01v8_lvt nlvt
        pfet_01v8     p
        pfet_01v8_lvt plvt
    }
}

# numbers

proc ::leaf::snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# whole pitches covering a length
proc ::leaf::pitches {length} {
    variable pitch
    return [expr {int(ceil($length / $pitch - 1e-6))}]
}

# centre of horizontal track k, counted from the cell's bottom edge
proc ::leaf::track {k} {
    variable pitch
    return [snap [expr {($k + 0.5) * $pitch}]]
}

# the track nearest to a height
proc ::leaf::nearest_track {y} {
    variable pitch
    return [expr {int(round($y / $pitch - 0.5))}]
}

# 0.5 -> 0p5, 2.85 -> 2p85, 1.0 -> 1
proc ::leaf::tag {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p} $text]
}

# Tcl dictionary files with # comments
proc ::leaf::read_dictionary {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trim $line]]} {
            lappend kept $line
        }
    }
    set value [join $kept \n]
    if {[catch {dict size $value}]} {
        error "$path is not a dictionary"
    }
    return $value
}

# MOS unit geometry
# A pair unit holds two fingers A and B on one diffusion, source in the middle. Every port is a
# metal1 shape that covers a via1 landing (0.32 um square) where its track crosses its column.

proc ::leaf::mos_geometry {kind l w} {
    variable pitch
    variable contact_gap
    variable diff_margin
    variable diff_bottom
    variable tap_bottom
    variable tap_height
    set gap $contact_gap
    set fingers [expr {$kind eq "dummy" ? 1 : 2}]
    set diff_width [expr {($fingers + 1) * $gap + $fingers * $l}]
    set columns [pitches [expr {$diff_width + 2 * $diff_margin}]]
    set width [snap [expr {$columns * $pitch}]]
    set x0 [snap [expr {($width - $diff_width) / 2.0}]]

    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [snap [expr {$x0 + $gap / 2.0 + $k * ($gap + $l)}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [snap [expr {$x0 + $gap + $k * ($gap + $l)}]]
    }

    set diff_top [snap [expr {$diff_bottom + $w}]]
    # first gate track clear of the diffusion by the poly contact's spacing
    set head [nearest_track [expr {$diff_top + 0.275}]]
    if {[track $head] < $diff_top + 0.275} {
        incr head
    }
    set rows [expr {$head + ($fingers == 2 ? 3 : 2)}]
    set height [snap [expr {$rows * $pitch}]]

    set geometry [dict create kind $kind l $l w $w width $width height $height \
        x0 $x0 diff_width $diff_width diff_bottom $diff_bottom diff_top $diff_top \
        contacts $contacts gates $gates head $head \
        tap_span [list $tap_bottom [snap [expr {$tap_bottom + $tap_height}]]]]

    # ports: name -> {x track}
    set body_track [nearest_track [expr {$tap_bottom + $tap_height / 2.0}]]
    if {$kind eq "dummy"} {
        dict set geometry ports [dict create B [list [snap [expr {$width / 2.0}]] $body_track]]
        return $geometry
    }
    lassign $contacts drain_a source drain_b
    set gate_centres [lmap x $gates {snap [expr {$x + $l / 2.0}]}]
    dict set geometry ports [dict create \
        B [list [snap [expr {$width / 2.0}]] $body_track] \
        DA [list $drain_a 2] S [list $source 3] DB [list $drain_b 4] \
        GA [list [lindex $gate_centres 0] $head] GB [list [lindex $gate_centres 1] [expr {$head + 1}]]]
    return $geometry
}

# The isolated unit: the pair unit with its body tap on S, in a p-well over deep n-well, inside a
# ring of n-well on VDD. The abutment box is the deep n-well's outline, and the n-well reaches
# one pitch beyond it. Two units abut on that box with their rings on top of each other, so that
# their deep n-wells merge instead of standing 0.9 um apart against the 6.3 um spacing rule.
proc ::leaf::isolated_geometry {l w} {
    variable pitch
    variable ring_pitches
    set core [mos_geometry pair $l $w]
    set shift [snap [expr {$ring_pitches * $pitch}]]
    set ports [dict create]
    dict for {name place} [dict get $core ports] {
        lassign $place x k
        if {$name eq "B"} {
            continue
        }
        dict set ports $name [list [snap [expr {$x + $shift}]] [expr {$k + $ring_pitches}]]
    }
    set width [snap [expr {[dict get $core width] + 2 * $shift}]]
    set height [snap [expr {[dict get $core height] + 2 * $shift}]]
    dict set ports VDD [list [snap [expr {$width / 2.0}]] 0]
    return [dict create kind isolated core $core shift $shift width $width height $height \
        halo $pitch ports $ports]
}

# Resistor segment: body of width w and the model's length l between two contact heads. Magic
# reports l as the body's length plus 0.16 um, so the body is drawn that much shorter.
proc ::leaf::resistor_geometry {kind w l} {
    variable pitch
    variable head_length
    variable resistor_margin
    set columns [pitches [expr {$w + 2 * $resistor_margin}]]
    set width [snap [expr {$columns * $pitch}]]
    set x0 [snap [expr {($width - $w) / 2.0}]]
    set bottom_track 3
    set y0 [snap [expr {[track $bottom_track] - $head_length / 2.0}]]
    set body [snap [expr {$l - 0.16}]]
    set top_head [snap [expr {$y0 + $head_length + $body}]]
    set top_end [snap [expr {$top_head + $head_length}]]
    set top_track [nearest_track [expr {$top_head + $head_length / 2.0}]]
    set height [snap [expr {[pitches [expr {$top_end + $y0}]] * $pitch}]]
    set centre [snap [expr {$x0 + $w / 2.0}]]
    set geometry [dict create kind $kind w $w l $l width $width height $height x0 $x0 y0 $y0 \
        body $body top_head $top_head top_end $top_end]
    if {$kind eq "dummy"} {
        dict set geometry ports [dict create B [list $centre $bottom_track]]
    } else {
        dict set geometry ports [dict create N [list $centre $bottom_track] P [list $centre $top_track]]
    }
    return $geometry
}

# MIM unit: bottom plate on metal3 over the whole cell, so that units in an array share it; top
# plate on metal4 over the contact
proc ::leaf::mim_geometry {kind side} {
    variable pitch
    variable mim_margin
    set columns [pitches [expr {$side + 2 * $mim_margin}]]
    set width [snap [expr {$columns * $pitch}]]
    set x0 [snap [expr {($width - $side) / 2.0}]]
    set centre [snap [expr {$width / 2.0}]]
    set middle [nearest_track $centre]
    set geometry [dict create kind $kind side $side width $width height $width x0 $x0]
    if {$kind eq "dummy"} {
        dict set geometry ports [dict create B [list [track 0] 0]]
    } else {
        dict set geometry ports [dict create T [list $centre $middle] B [list [track 0] 0]]
    }
    return $geometry
}

proc ::leaf::guard_geometry {kind} {
    variable pitch
    variable guard_p_pitches
    variable guard_n_pitches
    set count [expr {$kind eq "p" ? $guard_p_pitches : $guard_n_pitches}]
    set side [snap [expr {$count * $pitch}]]
    set net [expr {$kind eq "p" ? "VSS" : "VDD"}]
    return [dict create kind $kind width $side height $side count $count \
        ports [dict create $net [list [track 0] 0]]]
}

# layers that carry each port's landing
proc ::leaf::port_layer {family port} {
    if {$family in {mim dummy_mim tile_mim}} {
        return [expr {[string match T* $port] ? "metal4" : "metal3"}]
    }
    return metal1
}

# catalogue

proc ::leaf::mos_name {prefix model l w} {
    variable mos_types
    if {![dict exists $mos_types $model]} {
        error "no leaf cell family for model $model"
    }
    return "${prefix}_[dict get $mos_types $model]_l[tag $l]_w[tag $w]"
}

proc ::leaf::resistor_name {prefix model l} {
    if {![regexp {^res_x?high_po_(\d+p\d+)$} $model -> width]} {
        error "no resistor segment for model $model"
    }
    return "${prefix}_w${width}_l[tag $l]"
}

proc ::leaf::model_width {model} {
    if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
        error "model $model names no width"
    }
    return [expr {double("$whole.$fraction")}]
}

# The composite resistor's units from the sizing file, or the fallback ones when the file has no
# composite section yet (wide xhigh, wide high, narrow xhigh, narrow high); the second value says
# which
proc ::leaf::composite_units {sizing} {
    if {[dict exists $sizing composite]} {
        set composite [dict get $sizing composite]
        set units {}
        foreach branch {wide narrow} {
            foreach part {xhigh high} {
                set unit [dict get $composite $branch $part]
                lappend units [list [dict get $unit model] [dict get $unit l]]
            }
        }
        return [list $units sizing]
    }
    return [list {{res_xhigh_po_5p73 1.5} {res_high_po_1p41 6.9} {res_xhigh_po_1p41 1.6}
        {res_high_po_0p35 8.4}} fallback]
}

# Every cell the families can draw, with what it is and whether the sizing uses it. Roles whose
# body is on their source are read from the netlist generator's tables.
proc ::leaf::catalogue {root {body_on_source {}}} {
    set units [read_dictionary [file join $root design units.tcl]]
    set passive [read_dictionary [file join $root design passive_units.tcl]]
    set sizing [read_dictionary [file join $root design vdiba_osc.size]]

    set used {}
    set used_isolated {}
    dict for {role device} [dict get $sizing devices] {
        set key [list [dict get $device model] [expr {double([dict get $device l])}] \
            [expr {double([dict get $device wf])}]]
        lappend used $key
        if {$role in $body_on_source} {
            lappend used_isolated $key
        }
    }

    set cells {}
    dict for {model family} $units {
        foreach l [dict get $family lengths] {
            foreach w [dict get $family finger_widths] {
                set key [list $model [expr {double($l)}] [expr {double($w)}]]
                set signed [expr {$key in $used}]
                set params [dict create model $model l $l w $w]
                lappend cells [dict create name [mos_name unit_pair $model $l $w] family pair \
                    params $params signed $signed]
                lappend cells [dict create name [mos_name dummy_pair $model $l $w] family dummy_pair \
                    params $params signed $signed]
                if {[string match nfet* $model]} {
                    lappend cells [dict create name [mos_name unit_pair_iso $model $l $w] \
                        family isolated params $params signed [expr {$key in $used_isolated}]]
                }
            }
        }
    }

    # resistor segments: every res_xhigh_po width of the passive units, and the composite's units
    lassign [composite_units $sizing] composite source
    set segments {}
    dict for {model unit} $passive {
        if {[string match res_xhigh_po_* $model]} {
            lappend segments [list $model [dict get $unit segment_length]]
        }
    }
    lappend segments {*}$composite
    set seen {}
    set resistor_tiles {}
    foreach segment $segments {
        lassign $segment model l
        if {[list $model [expr {double($l)}]] in $seen} {
            continue
        }
        lappend seen [list $model [expr {double($l)}]]
        set high [string match res_high_po_* $model]
        set prefix [expr {$high ? "res_seg_high" : "res_seg"}]
        set params [dict create model $model w [model_width $model] l $l]
        lappend cells [dict create name [resistor_name $prefix $model $l] \
            family [expr {$high ? "res_high" : "res"}] params $params signed 1]
        lappend cells [dict create name [resistor_name dummy_$prefix $model $l] \
            family dummy_res params $params signed 1]
        dict set params unit [resistor_name $prefix $model $l]
        dict set params dummy [resistor_name dummy_$prefix $model $l]
        lappend resistor_tiles [dict create name tile_[resistor_name $prefix $model $l] \
            family tile_res params $params signed 1]
    }

    set side [dict get $passive cap_mim_m3_1 side]
    lappend cells [dict create name mim_unit family mim params [dict create side $side] signed 1]
    lappend cells [dict create name dummy_mim family dummy_mim params [dict create side $side] signed 1]
    lappend cells [dict create name guard_tile_p family guard params [dict create kind p] signed 1]
    lappend cells [dict create name guard_tile_n family guard params [dict create kind n] signed 1]

    # abutment tiles: the tail's NMOS unit and the load's PMOS unit, each with dummies at both ends,
    # and two isolated units of the input pair
    foreach role {tail load} {
        set device [dict get $sizing devices $role]
        set model [dict get $device model]
        set params [dict create model $model l [dict get $device l] w [dict get $device wf] \
            unit [mos_name unit_pair $model [dict get $device l] [dict get $device wf]] \
            dummy [mos_name dummy_pair $model [dict get $device l] [dict get $device wf]]]
        lappend cells [dict create name tile_pair_[dict get $::leaf::mos_types $model] \
            family tile_pair params $params signed 1]
    }
    set device [dict get $sizing devices pair]
    set model [dict get $device model]
    if {[string match nfet* $model]} {
        set params [dict create model $model l [dict get $device l] w [dict get $device wf] \
            unit [mos_name unit_pair_iso $model [dict get $device l] [dict get $device wf]]]
        lappend cells [dict create name tile_pair_iso_[dict get $::leaf::mos_types $model] \
            family tile_isolated params $params signed 1]
    }
    lappend cells {*}$resistor_tiles
    lappend cells [dict create name tile_mim family tile_mim params [dict create side $side] signed 1]
    foreach kind {p n} {
        lappend cells [dict create name tile_guard_$kind family tile_guard \
            params [dict create kind $kind] signed 1]
    }
    return [list $cells $source]
}

# geometry of a catalogue entry
proc ::leaf::geometry {cell} {
    set params [dict get $cell params]
    switch -- [dict get $cell family] {
        pair { return [mos_geometry pair [dict get $params l] [dict get $params w]] }
        dummy_pair { return [mos_geometry dummy [dict get $params l] [dict get $params w]] }
        isolated { return [isolated_geometry [dict get $params l] [dict get $params w]] }
        res - res_high { return [resistor_geometry segment [dict get $params w] [dict get $params l]] }
        dummy_res { return [resistor_geometry dummy [dict get $params w] [dict get $params l]] }
        mim { return [mim_geometry unit [dict get $params side]] }
        dummy_mim { return [mim_geometry dummy [dict get $params side]] }
        guard { return [guard_geometry [dict get $params kind]] }
        tile_pair { return [tile_pair_geometry $params] }
        tile_isolated { return [tile_isolated_geometry $params] }
        tile_res { return [tile_res_geometry $params] }
        tile_mim { return [tile_mim_geometry $params] }
        tile_guard { return [tile_guard_geometry $params] }
    }
    error "unknown family [dict get $cell family]"
}

# Tiles. Pair tile: dummy, unit, unit mirrored left to right, dummy. Each unit's ports get the
# unit's number (DA1, DA2).
proc ::leaf::tile_pair_geometry {params} {
    set unit [mos_geometry pair [dict get $params l] [dict get $params w]]
    set dummy [mos_geometry dummy [dict get $params l] [dict get $params w]]
    set unit_width [dict get $unit width]
    set dummy_width [dict get $dummy width]
    set places [list [list [dict get $params dummy] 0 0 0] [list [dict get $params unit] $dummy_width 0 0] \
        [list [dict get $params unit] [snap [expr {$dummy_width + $unit_width}]] 0 1] \
        [list [dict get $params dummy] [snap [expr {$dummy_width + 2 * $unit_width}]] 0 0]]
    set ports [dict create B [list [snap [expr {$dummy_width / 2.0}]] [lindex [dict get $unit ports B] 1]]]
    set ports [dict merge $ports [pair_ports [dict get $unit ports] B $dummy_width \
        [snap [expr {$dummy_width + $unit_width}]] $unit_width]]
    return [dict create kind tile width [snap [expr {2 * ($dummy_width + $unit_width)}]] \
        height [dict get $unit height] places $places ports $ports]
}

# Ports of two units side by side, the second mirrored left to right, numbered 1 and 2; the shared
# port is left out
proc ::leaf::pair_ports {ports shared first second width} {
    set result [dict create]
    foreach number {1 2} origin [list $first $second] mirrored {0 1} {
        dict for {name place} $ports {
            lassign $place x k
            if {$name eq $shared} {
                continue
            }
            set x [expr {$mirrored ? $origin + $width - $x : $origin + $x}]
            dict set result $name$number [list [snap $x] $k]
        }
    }
    return $result
}

# Isolated tile: the unit, then the unit mirrored left to right, sharing the ring between them
proc ::leaf::tile_isolated_geometry {params} {
    set unit [isolated_geometry [dict get $params l] [dict get $params w]]
    set width [dict get $unit width]
    set places [list [list [dict get $params unit] 0 0 0] [list [dict get $params unit] $width 0 1]]
    set ports [dict create VDD [dict get $unit ports VDD]]
    set ports [dict merge $ports [pair_ports [dict get $unit ports] VDD 0 $width $width]]
    return [dict create kind tile width [snap [expr {2 * $width}]] height [dict get $unit height] \
        places $places ports $ports]
}

# Resistor tile: dummy, two segments and dummy side by side; the dummies' nets stay inside
proc ::leaf::tile_res_geometry {params} {
    set unit [resistor_geometry segment [dict get $params w] [dict get $params l]]
    set width [dict get $unit width]
    set places {}
    set ports [dict create]
    foreach child [list dummy unit unit dummy] column {0 1 2 3} {
        lappend places [list [dict get $params $child] [snap [expr {$column * $width}]] 0 0]
    }
    foreach number {1 2} {
        dict for {name place} [dict get $unit ports] {
            lassign $place x k
            dict set ports $name$number [list [snap [expr {$number * $width + $x}]] $k]
        }
    }
    return [dict create kind tile width [snap [expr {4 * $width}]] height [dict get $unit height] \
        places $places ports $ports]
}

proc ::leaf::tile_mim_geometry {params} {
    set unit [mim_geometry unit [dict get $params side]]
    set side [dict get $unit width]
    set places {}
    set ports [dict create B [dict get $unit ports B]]
    set number 0
    foreach row {0 1} {
        foreach column {0 1} {
            incr number
            set x [snap [expr {$column * $side}]]
            set y [snap [expr {$row * $side}]]
            lappend places [list mim_unit $x $y 0]
            lassign [dict get $unit ports T] tx tk
            dict set ports T$number [list [snap [expr {$x + $tx}]] [expr {$tk + $row * [pitches $side]}]]
        }
    }
    return [dict create kind tile width [snap [expr {2 * $side}]] height [snap [expr {2 * $side}]] \
        places $places ports $ports]
}

# ring corner: three tiles along the bottom and one above the corner tile
proc ::leaf::tile_guard_geometry {params} {
    set kind [dict get $params kind]
    set tile [guard_geometry $kind]
    set side [dict get $tile width]
    set places {}
    foreach {column row} {0 0 1 0 2 0 0 1} {
        lappend places [list guard_tile_$kind [snap [expr {$column * $side}]] [snap [expr {$row * $side}]] 0]
    }
    return [dict create kind tile width [snap [expr {3 * $side}]] height [snap [expr {2 * $side}]] \
        places $places ports [dict get $tile ports]]
}

# port names in schematic order
proc ::leaf::port_order {ports} {
    set ports [dict keys $ports]
    set order {DA GA S GB DB DA1 GA1 S1 GB1 DB1 DA2 GA2 S2 GB2 DB2 P N P1 N1 P2 N2 T T1 T2 T3 T4 B VDD VSS}
    set sorted [lsort -command [list apply {{order a b} {
        expr {[lsearch $order $a] - [lsearch $order $b]}
    }} $order] $ports]
    return $sorted
}
