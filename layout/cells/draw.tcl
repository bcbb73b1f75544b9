# Leaf cell drawing procedures for Magic, on the geometry of plan.tcl

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc new_cell {name} {
    cellname delete $name
    load $name -silent
    box 0 0 0 0
}

# abutment box, ports at their landings, then the files
proc finish_cell {name family geometry} {
    set width [dict get $geometry width]
    set height [dict get $geometry height]
    # given in um, because the session's units are microns
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    foreach port [::leaf::port_order [dict get $geometry ports]] {
        lassign [dict get $geometry ports $port] x k
        set y [::leaf::track $k]
        box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
        label $port c [::leaf::port_layer $family $port]
        port make
    }
    select top cell
    save $name
    gds write $name
}

# MOS units

proc mos_layers {type} {
    switch -- $type {
        n    { return {ndiff ndiffc psubdiff psubdiffcont {}} }
        nlvt { return {ndiff ndiffc psubdiff psubdiffcont nfetlvt} }
        p    { return {pdiff pdiffc nsubdiff nsubdiffcont {}} }
        plvt { return {pdiff pdiffc nsubdiff nsubdiffcont pfetlvt} }
    }
    error "unknown MOS type $type"
}

# body strip along the cell, on track 1
proc body_strip {tap contact width bottom} {
    set top [expr {$bottom + 0.4}]
    rect $tap 0.18 $bottom [expr {$width - 0.18}] $top
    rect $contact 0.31 [expr {$bottom + 0.115}] [expr {$width - 0.31}] [expr {$bottom + 0.285}]
    rect li 0.18 [expr {$bottom + 0.115}] [expr {$width - 0.18}] [expr {$bottom + 0.285}]
    rect metal1 0 [expr {$bottom + 0.04}] $width [expr {$bottom + 0.36}]
    rect viali 0.33 [expr {$bottom + 0.115}] [expr {$width - 0.33}] [expr {$bottom + 0.285}]
}

# gate contact on a track, over a gate of length l starting at gx
proc gate_head {gx l y} {
    set gc [expr {$gx + $l / 2.0}]
    square polycont $gc $y 0.085
    rect li [expr {$gc - 0.085}] [expr {$y - 0.2}] [expr {$gc + 0.085}] [expr {$y + 0.2}]
    square metal1 $gc $y 0.16
    square viali $gc $y 0.085
}

# one pair unit, its lower-left corner at dx dy; tied set joins S to the body strip
proc draw_mos {type geometry dx dy tied} {
    lassign [mos_layers $type] diff diffc tap tapc implant
    dict with geometry {}
    lassign $tap_span tap_low tap_high
    set fingers [llength $gates]
    set db [expr {$dy + $diff_bottom}]
    set dt [expr {$dy + $diff_top}]

    rect $diff [expr {$dx + $x0}] $db [expr {$dx + $x0 + $diff_width}] $dt

    # gates
    foreach gx $gates k [lsearch -all $gates *] {
        set gx [expr {$dx + $gx}]
        if {$kind eq "dummy"} {
            rect poly $gx [expr {$db - 0.495}] [expr {$gx + $l}] [expr {$dt + 0.13}]
        } else {
            set y [expr {$dy + [::leaf::track [expr {$head + $k}]]}]
            rect poly $gx [expr {$db - 0.13}] [expr {$gx + $l}] [expr {$y + 0.165}]
            gate_head $gx $l $y
        }
        if {$implant ne ""} {
            rect $implant $gx $db [expr {$gx + $l}] $dt
        }
    }

    # source and drain columns
    foreach cx $contacts k [lsearch -all $contacts *] {
        set cx [expr {$dx + $cx}]
        rect $diffc [expr {$cx - 0.085}] [expr {$db + 0.06}] [expr {$cx + 0.085}] [expr {$dt - 0.06}]
        if {$kind eq "dummy"} {
            rect li [expr {$cx - 0.085}] [expr {$dy + $tap_low + 0.115}] [expr {$cx + 0.085}] [expr {$dt + 0.02}]
            continue
        }
        rect li [expr {$cx - 0.085}] [expr {$db - 0.02}] [expr {$cx + 0.085}] [expr {$dt + 0.02}]
        set landing [expr {$dy + [::leaf::track [expr {$k + 2}]]}]
        set bottom [expr {min($landing - 0.16, $db)}]
        if {$tied && $k == 1} {
            set bottom [expr {$dy + $tap_low + 0.04}]
        }
        rect metal1 [expr {$cx - 0.16}] $bottom [expr {$cx + 0.16}] [expr {max($dt, $landing + 0.16)}]
        rect viali [expr {$cx - 0.085}] [expr {$db + 0.06}] [expr {$cx + 0.085}] [expr {$dt - 0.06}]
    }

    # a dummy's gate is tied to the body strip below the diffusion
    if {$kind eq "dummy"} {
        set gc [expr {$dx + [lindex $gates 0] + $l / 2.0}]
        square polycont $gc [expr {$db - 0.33}] 0.085
        rect li [expr {$gc - 0.085}] [expr {$dy + $tap_low + 0.115}] [expr {$gc + 0.085}] [expr {$db - 0.165}]
    }

    # body strip
    set bottom [expr {$dy + $tap_low}]
    set top [expr {$bottom + 0.4}]
    set right [expr {$dx + $width}]
    rect $tap [expr {$dx + 0.18}] $bottom [expr {$right - 0.18}] $top
    rect $tapc [expr {$dx + 0.31}] [expr {$bottom + 0.115}] [expr {$right - 0.31}] [expr {$bottom + 0.285}]
    rect li [expr {$dx + 0.18}] [expr {$bottom + 0.115}] [expr {$right - 0.18}] [expr {$bottom + 0.285}]
    rect metal1 $dx [expr {$bottom + 0.04}] $right [expr {$bottom + 0.36}]
    rect viali [expr {$dx + 0.33}] [expr {$bottom + 0.115}] [expr {$right - 0.33}] [expr {$bottom + 0.285}]

    if {[string match p* $type]} {
        rect nwell $dx $dy $right [expr {$dy + $height}]
    }
}

proc draw_pair {name type geometry} {
    new_cell $name
    draw_mos $type $geometry 0 0 0
    finish_cell $name pair $geometry
}

proc draw_dummy_pair {name type geometry} {
    new_cell $name
    draw_mos $type $geometry 0 0 0
    finish_cell $name dummy_pair $geometry
}

# closed band of a layer across the cell's edge, from outside to inside it
proc edge_band {layer width height outside inside} {
    set low [expr {-$outside}]
    set x_high [expr {$width + $outside}]
    set y_high [expr {$height + $outside}]
    rect $layer $low $low $x_high $inside
    rect $layer $low [expr {$height - $inside}] $x_high $y_high
    rect $layer $low $low $inside $y_high
    rect $layer [expr {$width - $inside}] $low $x_high $y_high
}

# Every layer of the ring straddles the abutment box, so that the rings of abutted units coincide
# or overlap and never stand a little apart.
proc draw_isolated {name type geometry} {
    new_cell $name
    dict with geometry {}
    set ring $::leaf::ring_width
    rect nwell -$halo -$halo [expr {$width + $halo}] [expr {$height + $halo}]
    rect pwell $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    rect dnwell 0 0 $width $height

    # ring tap on VDD, its metal reaching track 0
    edge_band nsubdiff $width $height 0.22 0.22
    edge_band li $width $height 0.2 0.2
    edge_band nsubdiffcont $width $height 0.085 0.085
    edge_band viali $width $height 0.085 0.085
    edge_band metal1 $width $height 0.16 0.39

    draw_mos $type $core $shift $shift 1
    finish_cell $name isolated $geometry
}

# resistor segments

proc draw_resistor {name family geometry model} {
    new_cell $name
    dict with geometry {}
    set body_layer [expr {[string match res_high_po* $model] ? "ppolyres" : "xpolyres"}]
    set x1 $x0
    set x2 [expr {$x0 + $w}]
    set centre [expr {$x0 + $w / 2.0}]
    rect xpolycontact $x1 $y0 $x2 [expr {$y0 + $::leaf::head_length}]
    rect $body_layer $x1 [expr {$y0 + $::leaf::head_length}] $x2 $top_head
    rect xpolycontact $x1 $top_head $x2 $top_end
    set left [expr {min($x1 + 0.02, $centre - 0.16)}]
    set right [expr {max($x2 - 0.02, $centre + 0.16)}]
    foreach start [list $y0 $top_head] {
        set end [expr {$start + $::leaf::head_length}]
        rect metal1 $left [expr {$start + 0.03}] $right [expr {$end - 0.03}]
        rect viali [expr {$x1 + 0.08}] [expr {$start + 0.09}] [expr {$x2 - 0.08}] [expr {$end - 0.09}]
    }
    # a dummy's heads are shorted over the body
    if {$kind eq "dummy"} {
        rect metal1 [expr {$centre - 0.16}] [expr {$y0 + 0.03}] [expr {$centre + 0.16}] [expr {$top_end - 0.03}]
    }
    finish_cell $name $family $geometry
}

# MIM units

proc draw_mim {name family geometry} {
    new_cell $name
    dict with geometry {}
    set inset $::leaf::mim_contact_inset
    rect metal3 0 0 $width $height
    rect mimcap $x0 $x0 [expr {$x0 + $side}] [expr {$x0 + $side}]
    set a [expr {$x0 + $inset}]
    set b [expr {$x0 + $side - $inset}]
    rect mimcapcontact $a $a $b $b
    rect metal4 [expr {$a - 0.005}] [expr {$a - 0.005}] [expr {$b + 0.005}] [expr {$b + 0.005}]
    # a dummy's top plate is tied to its bottom plate beside the capacitor
    if {$kind eq "dummy"} {
        set centre [expr {$width / 2.0}]
        set via_x [expr {$x0 + $side + 0.55}]
        rect via3 $via_x [expr {$centre - 0.5}] [expr {$via_x + 0.32}] [expr {$centre + 0.5}]
        rect metal4 $b [expr {$centre - 0.6}] [expr {$via_x + 0.4}] [expr {$centre + 0.6}]
    }
    finish_cell $name $family $geometry
}

# guard tiles

proc draw_guard {name geometry} {
    new_cell $name
    dict with geometry {}
    if {$kind eq "p"} {
        rect psubdiff 0 0 $width $height
        set contact psubdiffcont
        set tracks {}
        for {set k 0} {$k < $count} {incr k} { lappend tracks $k }
    } else {
        rect nwell 0 0 $width $height
        rect nsubdiff 0.48 0.48 [expr {$width - 0.48}] [expr {$height - 0.48}]
        set contact nsubdiffcont
        set tracks {}
        for {set k 1} {$k < $count - 1} {incr k} { lappend tracks $k }
    }
    rect li 0 0 $width $height
    rect metal1 0 0 $width $height
    foreach i $tracks {
        foreach j $tracks {
            square $contact [::leaf::track $i] [::leaf::track $j] 0.085
            square viali [::leaf::track $i] [::leaf::track $j] 0.085
        }
    }
    finish_cell $name guard $geometry
}

# tiles of abutted leaf cells

proc draw_tile {name family geometry} {
    new_cell $name
    set count 0
    foreach place [dict get $geometry places] {
        lassign $place child x y mirrored
        box [um $x] [um $y] [um $x] [um $y]
        getcell $child
        # flipped in place, within its own box, which spans the cell's full width
        if {$mirrored} {
            sideways
        }
        identify [format "%s_%d" $child [incr count]]
    }
    finish_cell $name $family $geometry
}
