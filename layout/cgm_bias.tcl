# cgm_bias layout, drawn in batch by `make layout`

# Composite resistor units, as in netlist/cgm_bias.spice and the wide kind of the sizing file's
# composite section (tests/bias.test holds the three to each other). Lengths in um.
set xhigh_model sky130_fd_pr__res_xhigh_po_5p73
set xhigh_width 5.73
set xhigh_length 1.5
set high_model sky130_fd_pr__res_high_po_1p41
set high_width 1.41
set high_length 9.7

# units in the VMID replica and in Rb; the replica's count must be even, so that VP ends at the
# top of its last column
set replica_units 6
set rb_units 3

drc off
units microns
snap internal
cellname delete cgm_bias
load cgm_bias -silent
catch {cellname delete (UNNAMED)}
box 0 0 0 0

# drawing helpers, all coordinates in um

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc m1pad {x y} { rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# straight wire along a centre line
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
}

# terminal to a channel track on metal3
proc drop {xt yt xc ytrack} {
    via1 $xt $yt
    wire metal2 0.32 $xt $yt $xc $yt
    via2 $xc $yt
    wire metal3 0.3 $xc $yt $xc $ytrack
    via2 $xc $ytrack
}

# tap strip 0.4 um high from x1 to x2, with its metal1 starting at m1start
proc bodystrip {tap contact x1 x2 y m1start} {
    rect $tap $x1 $y $x2 [expr {$y+0.4}]
    rect $contact [expr {$x1+0.13}] [expr {$y+0.115}] [expr {$x2-0.13}] [expr {$y+0.285}]
    rect li $x1 [expr {$y+0.115}] $x2 [expr {$y+0.285}]
    rect metal1 $m1start [expr {$y+0.055}] [expr {$x2-0.06}] [expr {$y+0.345}]
    rect viali [expr {$x1+0.15}] [expr {$y+0.115}] [expr {$x2-0.15}] [expr {$y+0.285}]
}

# MOS row
# Fingers are "a" (gate on the top bus) or "d" (dummy, gate tied to the tap
# below). Gaps are "b" (source, tied to the tap in local interconnect) or "d"
# (drain, with a metal1 strip). Every source here is on its body net.
proc mosrow {type x y w l fingers gaps} {
    if {$type == "n"} {
        set diff ndiff; set diffc ndiffc; set tap psubdiff; set tapc psubdiffcont
    } else {
        set diff pdiff; set diffc pdiffc; set tap nsubdiff; set tapc nsubdiffcont
    }
    set gap 0.36
    set pitch [expr {$l + $gap}]
    set count [string length $fingers]
    set total [expr {$count * $pitch + $gap}]
    set top [expr {$y + $w}]

    rect $diff $x $y [expr {$x+$total}] $top

    # body tap
    rect $tap $x [expr {$y-1.35}] [expr {$x+$total}] [expr {$y-0.95}]
    rect $tapc [expr {$x+0.13}] [expr {$y-1.235}] [expr {$x+$total-0.13}] [expr {$y-1.065}]
    rect li $x [expr {$y-1.235}] [expr {$x+$total}] [expr {$y-1.065}]
    rect metal1 [expr {$x+0.06}] [expr {$y-1.295}] [expr {$x+$total-0.06}] [expr {$y-1.005}]
    rect viali [expr {$x+0.15}] [expr {$y-1.235}] [expr {$x+$total-0.15}] [expr {$y-1.065}]

    # source and drain gaps
    set centres {}
    for {set k 0} {$k <= $count} {incr k} {
        set cx [expr {$x + $k*$pitch + $gap/2.0}]
        lappend centres $cx
        rect $diffc [expr {$cx-0.085}] [expr {$y+0.06}] [expr {$cx+0.085}] [expr {$top-0.06}]
        if {[lindex $gaps $k] == "b"} {
            rect li [expr {$cx-0.085}] [expr {$y-1.235}] [expr {$cx+0.085}] [expr {$top+0.02}]
        } else {
            rect li [expr {$cx-0.085}] [expr {$y-0.02}] [expr {$cx+0.085}] [expr {$top+0.02}]
            rect metal1 [expr {$cx-0.145}] $y [expr {$cx+0.145}] $top
            rect viali [expr {$cx-0.085}] [expr {$y+0.06}] [expr {$cx+0.085}] [expr {$top-0.06}]
        }
    }

    # gates
    set first ""
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + $gap + $i*$pitch}]
        set gc [expr {$gx + $l/2.0}]
        if {[string index $fingers $i] == "a"} {
            rect poly $gx [expr {$y-0.13}] [expr {$gx+$l}] [expr {$top+0.15}]
            if {$first == ""} { set first $gx }
            set last [expr {$gx + $l}]
        } else {
            rect poly $gx [expr {$y-0.7}] [expr {$gx+$l}] [expr {$top+0.13}]
            if {$l < 0.37} {
                rect poly [expr {$gc-0.185}] [expr {$y-0.7}] [expr {$gc+0.185}] [expr {$y-0.33}]
            }
            rect polycont [expr {$gc-0.085}] [expr {$y-0.6}] [expr {$gc+0.085}] [expr {$y-0.43}]
            rect li [expr {$gc-0.085}] [expr {$y-1.235}] [expr {$gc+0.085}] [expr {$y-0.35}]
        }
    }
    if {$last - $first < 0.37} {
        set mid [expr {($first + $last) / 2.0}]
        set first [expr {$mid - 0.185}]
        set last [expr {$mid + 0.185}]
    }
    rect poly $first [expr {$top+0.15}] $last [expr {$top+0.52}]
    rect polycont [expr {$first+0.05}] [expr {$top+0.25}] [expr {$last-0.05}] [expr {$top+0.42}]
    rect li [expr {$first-0.03}] [expr {$top+0.25}] [expr {$last+0.03}] [expr {$top+0.42}]
    rect metal1 [expr {$first-0.01}] [expr {$top+0.19}] [expr {$last+0.01}] [expr {$top+0.48}]
    rect viali [expr {$first+0.05}] [expr {$top+0.25}] [expr {$last-0.05}] [expr {$top+0.42}]

    if {$type == "p"} {
        rect nwell [expr {$x-0.3}] [expr {$y-1.65}] [expr {$x+$total+0.3}] [expr {$top+0.8}]
    }
    return [dict create gaps $centres roles $gaps gate [expr {($first+$last)/2.0}] \
        gatey [expr {$top+0.335}] midy [expr {$y+$w/2.0}] tapy [expr {$y-1.15}] \
        right [expr {$x+$total}]]
}

# centre of resistor column k
proc column_x {k} {
    return [expr {51.465 + 6.5 * $k}]
}

# kit device with its lower-left corner at x y
proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

# dummy at each end, sources on odd gaps
proc dummied {active} {
    set fingers "d[string repeat a $active]d"
    set gaps {b}
    for {set k 1} {$k <= $active + 1} {incr k} {
        lappend gaps [expr {$k % 2 ? "b" : "d"}]
    }
    lappend gaps b
    return [list $fingers $gaps]
}

proc drains {row} {
    set found {}
    foreach cx [dict get $row gaps] role [dict get $row roles] {
        if {$role == "d"} { lappend found $cx }
    }
    return $found
}

# channel tracks
set track(EN) 38.0
set track(ENB) 38.6
set track(SU) 39.2
set track(NBIAS) 39.8
set track(PBIAS) 40.4
set track(VMID) 41.0

# M1 and M2 in one deep n-well

set rowC 5.0
set rowB 13.2
set rowA 21.4

rect dnwell 2.57 2.22 46.59 28.33
rect nwell 2.17 1.82 46.99 28.73
rect pwell 3.6 3.25 45.56 27.3

# M1 island, p-well tied to VSS and fenced by n-well from M2's p-well
rect nwell 16.24 10.4 17.26 19.7
rect nwell 31.9 10.4 32.92 19.7
rect nwell 16.24 10.4 32.92 11.5
rect nwell 16.24 18.6 32.92 19.7

# The fence is a separate n-well and needs its own VDD tap. It is fed on
# metal3 from the PMOS body strip, because the trunks block metal2.
rect nsubdiff 16.6 10.75 32.56 11.15
rect nsubdiffcont 16.73 10.865 32.43 11.035
rect li 16.6 10.865 32.56 11.035
rect metal1 16.6 10.805 32.56 11.095
rect viali 16.75 10.865 32.41 11.035
via1 16.8 10.95
wire metal2 0.32 16.8 10.95 4.3 10.95
via2 4.3 10.95
wire metal3 0.3 4.3 10.95 4.3 29.35
via2 4.3 29.35
via1 4.9 29.35
wire metal2 0.32 4.3 29.35 4.9 29.35

# n-well ring taps on VDD
rect nsubdiff 2.7 2.3 3.1 28.2
rect nsubdiff 46.1 2.3 46.5 28.2
rect nsubdiff 2.7 2.3 46.5 2.7
rect nsubdiff 2.7 27.8 46.5 28.2
rect nsubdiffcont 2.815 2.43 2.985 28.07
rect nsubdiffcont 46.215 2.43 46.385 28.07
rect nsubdiffcont 2.83 2.415 46.37 2.585
rect nsubdiffcont 2.83 27.915 46.37 28.085
rect li 2.815 2.415 2.985 28.085
rect li 46.215 2.415 46.385 28.085
rect li 2.815 2.415 46.385 2.585
rect li 2.815 27.915 46.385 28.085
rect metal1 2.755 27.855 46.445 28.145
rect viali 2.9 27.915 46.3 28.085

lassign [dummied 28] fingers gaps
foreach y [list $rowC $rowA] {
    set row [mosrow n 4.0 $y 5 1 $fingers $gaps]
    set mid [dict get $row midy]
    foreach cx [drains $row] { via1 $cx $mid }
    wire metal2 0.5 3.5 $mid 45.66 $mid
    wire metal1 0.29 2.55 [dict get $row gatey] 46.61 [dict get $row gatey]
    via1 2.8 [dict get $row gatey]
    via1 46.36 [dict get $row gatey]
    wire metal1 0.29 1.85 [dict get $row tapy] 47.31 [dict get $row tapy]
    via1 2.1 [dict get $row tapy]
    via1 47.06 [dict get $row tapy]
}

lassign [dummied 4] fingers gaps
set left [mosrow n 7.38 $rowB 5 1 $fingers $gaps]
set right [mosrow n 33.26 $rowB 5 1 $fingers $gaps]
set mid [dict get $left midy]
foreach row [list $left $right] {
    foreach cx [drains $row] { via1 $cx $mid }
}
wire metal2 0.5 3.5 $mid [lindex [drains $left] end] $mid
wire metal2 0.5 [lindex [drains $right] 0] $mid 45.66 $mid
wire metal1 0.29 1.85 [dict get $left tapy] 15.9 [dict get $left tapy]
via1 2.1 [dict get $left tapy]
wire metal1 0.29 33.26 [dict get $right tapy] 47.31 [dict get $right tapy]
via1 47.06 [dict get $right tapy]

# gate bus of row B runs across the M1 island, all of it NBIAS
set gatey [dict get $left gatey]
wire metal1 0.29 2.55 $gatey 46.61 $gatey
via1 2.8 $gatey
via1 46.36 $gatey

lassign [dummied 8] fingers gaps
set m1 [mosrow n 17.6 $rowB 5 1 $fingers $gaps]
foreach cx [drains $m1] { via1 $cx $mid }
wire metal2 0.5 [lindex [drains $m1] 0] $mid [lindex [drains $m1] end] $mid
set stub [lindex [dict get $m1 gaps] 5]
wire metal2 0.32 $stub $mid $stub $gatey
via1 $stub $gatey

# M1 source and well reach VSS through the capacitor's bottom plate
set tapy [dict get $m1 tapy]
via1 18.2 $tapy
wire metal2 0.32 18.2 $tapy 18.9 $tapy
via2 18.9 $tapy
wire metal3 0.4 18.9 $tapy 22.6 $tapy

# trunks beside the array
wire metal2 0.5 3.5 7.25 3.5 27.55
wire metal2 0.5 2.8 10.2 2.8 27.55
wire metal2 0.5 2.1 3.7 2.1 20.4
wire metal2 0.5 45.66 7.25 45.66 24.15
wire metal2 0.5 46.36 10.2 46.36 26.9
wire metal2 0.5 47.06 3.7 47.06 20.4
via2 2.8 27.35
via2 3.5 27.35
wire metal3 0.3 2.8 27.35 2.8 $track(NBIAS)
via2 2.8 $track(NBIAS)
wire metal3 0.3 3.5 27.35 3.5 $track(PBIAS)
via2 3.5 $track(PBIAS)

# PMOS mirror, M3 and M4 as AA BB BB AA between dummies

rect nwell 2.17 28.5 55.0 37.6
set yp 30.5
set mirror [mosrow p 4.0 $yp 6 2 "daaaaaaaad" {b b d b d b d b d b b}]
set gx [dict get $mirror gaps]
foreach k {2 8} { via1 [lindex $gx $k] 35.0 }
foreach k {4 6} { via1 [lindex $gx $k] 32.0 }
wire metal2 0.5 [lindex $gx 2] 35.0 [lindex $gx 8] 35.0
wire metal2 0.5 [lindex $gx 4] 32.0 [lindex $gx 6] 32.0
wire metal2 0.32 [lindex $gx 3] 35.0 [lindex $gx 3] [dict get $mirror gatey]
via1 [lindex $gx 3] [dict get $mirror gatey]
via2 10.0 35.0
wire metal3 0.3 10.0 35.0 10.0 $track(PBIAS)
via2 10.0 $track(PBIAS)
via2 17.0 32.0
wire metal3 0.3 17.0 32.0 17.0 $track(NBIAS)
via2 17.0 $track(NBIAS)

# enable and start-up switches, PMOS side
proc single {type x y w l drain gate} {
    global track
    set row [mosrow $type $x $y $w $l "a" {b d}]
    set cx [lindex [dict get $row gaps] 1]
    set gc [dict get $row gate]
    drop $cx [dict get $row midy] [expr {$cx+0.5}] $track($drain)
    drop $gc [dict get $row gatey] [expr {$gc-0.6}] $track($gate)
    return $row
}

single p 29.0 $yp 0.42 4 SU ENB

# replica mirror output, four 6/2 fingers like M4
lassign [dummied 4] fingers gaps
set replica [mosrow p 34.5 $yp 6 2 $fingers $gaps]
set rmid [dict get $replica midy]
set rdrains [drains $replica]
foreach cx $rdrains { via1 $cx $rmid }
wire metal2 0.5 [lindex $rdrains 0] $rmid [lindex $rdrains end] $rmid
via2 42.9 $rmid
wire metal3 0.3 42.9 $rmid 42.9 $track(VMID)
via2 42.9 $track(VMID)
drop [dict get $replica gate] [dict get $replica gatey] 40.6 $track(PBIAS)

single p 50.5 $yp 1 0.15 PBIAS EN
set last [single p 53.5 $yp 1 0.15 ENB EN]

# PMOS body strip on VDD, joined to the ring
bodystrip nsubdiff nsubdiffcont 4.0 [dict get $last right] 29.15 4.06
rect metal1 4.5 27.855 5.5 29.495
rect metal1 40.0 27.855 41.0 29.495

# channel
foreach net [array names track] {
    wire metal2 0.3 2.4 $track($net) 70.3 $track($net)
}

# NMOS switches and start-up
set yn 44.35
single n 5.0 $yn 0.5 0.15 ENB EN
single n 8.0 $yn 1 0.15 NBIAS ENB
single n 11.0 $yn 0.5 0.15 SU ENB
single n 14.0 $yn 2 1 PBIAS SU
single n 28.0 $yn 0.5 0.15 VMID ENB
set startup [mosrow n 31.0 $yn 5 1 "aaaaaaaa" {b d b d b d b d b}]
set smid [dict get $startup midy]
foreach cx [drains $startup] { via1 $cx $smid }
wire metal2 0.5 [lindex [drains $startup] 0] $smid [lindex [drains $startup] end] $smid
via2 36.62 $smid
wire metal3 0.3 36.62 $smid 36.62 $track(SU)
via2 36.62 $track(SU)
drop 39.34 [dict get $startup gatey] 38.7 $track(NBIAS)

# replica diode, a copy of M1 with VP on drain and gate
lassign [dummied 8] fingers gaps
set last [mosrow n 52.0 $yn 5 1 $fingers $gaps]
set dmid [dict get $last midy]
set ddrains [drains $last]
foreach cx $ddrains { via1 $cx $dmid }
wire metal2 0.5 [lindex $ddrains 0] $dmid [column_x [expr {$replica_units - 1}]] $dmid
set stub [lindex [dict get $last gaps] 5]
wire metal2 0.32 $stub $dmid $stub [dict get $last gatey]
via1 $stub [dict get $last gatey]

# NMOS body strip on VSS, joined to the guard ring
bodystrip psubdiff psubdiffcont 5.0 [dict get $last right] 43.0 0.4

# VMID column carries on down to the capacitor's top plate
wire metal3 0.3 29.19 $track(VMID) 29.19 27.9
via3 29.19 27.9
wire metal4 0.5 29.19 27.9 29.19 25.6

# resistors
# Each unit stands in one column, its res_xhigh_po part above or below its res_high_po part. The
# columns alternate, so the link to the next unit is a metal1 strap across the tops or the bottoms
# of two neighbouring columns. The replica fills columns 0 to 5, Rb columns 6 to 8.
set xhigh_height [expr {$xhigh_length + 4.16}]
set high_height [expr {$high_length + 4.16}]
set stack_gap 0.5
set column_height [expr {$xhigh_height + $stack_gap + $high_height}]

# one unit centred on x, the strap between its parts across the gap
proc unit {name x y xhigh_on_top} {
    global xhigh_model xhigh_width xhigh_length high_model high_width high_length
    global xhigh_height high_height stack_gap
    if {$xhigh_on_top} {
        set yhigh $y
        set yxhigh [expr {$y + $high_height + $stack_gap}]
        set joint $yxhigh
    } else {
        set yxhigh $y
        set yhigh [expr {$y + $xhigh_height + $stack_gap}]
        set joint $yhigh
    }
    place $xhigh_model ${name}x [expr {$x - $xhigh_width / 2.0}] $yxhigh \
        w $xhigh_width l $xhigh_length nx 1 guard 0
    place $high_model ${name}h [expr {$x - $high_width / 2.0}] $yhigh \
        w $high_width l $high_length nx 1 guard 0
    rect metal1 [expr {$x-0.5}] [expr {$joint-$stack_gap-1.0}] [expr {$x+0.5}] [expr {$joint+1.0}]
}

# units in series in neighbouring columns, entering at the top or bottom of the first column
proc chain {name first count y start} {
    global column_height
    set top [expr {$y + $column_height}]
    set at $start
    for {set i 0} {$i < $count} {incr i} {
        set x [column_x [expr {$first + $i}]]
        unit $name$i $x $y [expr {$at eq "top"}]
        set at [expr {$at eq "top" ? "bottom" : "top"}]
        if {$i == $count - 1} {
            break
        }
        set next [column_x [expr {$first + $i + 1}]]
        if {$at eq "top"} {
            rect metal1 $x [expr {$top-1.66}] $next [expr {$top-0.5}]
        } else {
            rect metal1 $x [expr {$y+0.5}] $next [expr {$y+1.66}]
        }
    }
    return $at
}

if {$replica_units % 2} {
    error "the replica needs an even number of units, not $replica_units"
}
set bottom 2.5
set top [expr {$bottom + $column_height}]
set top_pads [expr {$top - 1.08}]
set bottom_pads [expr {$bottom + 1.08}]
chain rr 0 $replica_units $bottom top
set rb_end [chain rb $replica_units $rb_units $bottom top]
set last_column [expr {$replica_units + $rb_units - 1}]

# VMID from the top of column 0 to its track, rising on metal3 right of the PMOS switches' drops
set riser [expr {$top_pads + 0.75}]
set xvmid 56.5
via1 [column_x 0] $top_pads
wire metal2 0.32 [column_x 0] $top_pads $xvmid $top_pads
via2 $xvmid $top_pads
wire metal3 0.3 $xvmid $top_pads $xvmid $track(VMID)
via2 $xvmid $track(VMID)

# VP from the top of the replica's last column up to MRD's drains
set xvp [column_x [expr {$replica_units - 1}]]
via1 $xvp $top_pads
wire metal2 0.32 $xvp $top_pads $xvp $riser
via2 $xvp $riser
wire metal3 0.3 $xvp $riser $xvp $dmid
via2 $xvp $dmid

# NR from M2's source trunk, over the replica on metal2, into the top of Rb's first column
set ynr [expr {$riser + 1.0}]
wire metal2 0.5 47.06 20.4 47.06 $ynr
wire metal2 0.32 47.06 $ynr [column_x $replica_units] $ynr
via1 [column_x $replica_units] $top_pads
wire metal2 0.32 [column_x $replica_units] $top_pads [column_x $replica_units] $ynr

# Rb's VSS end down to the guard ring
set xvss [column_x $last_column]
set yvss [expr {$rb_end eq "top" ? $top_pads : $bottom_pads}]
rect metal1 [expr {$xvss-0.5}] 0.2 [expr {$xvss+0.5}] $yvss

# VMID decoupling
place sky130_fd_pr__cap_mim_m3_1 cm 22.0 4.0 w 22 l 22

# capacitor bottom plate to the guard ring
wire metal3 0.6 33.8 4.2 33.8 0.4
via2 33.8 0.4
via1 33.2 0.4
wire metal2 0.32 33.2 0.4 33.8 0.4

# guard ring on VSS
set gx1 0.2; set gy1 0.2; set gy2 50.8
set gx2 [expr {[column_x $last_column] + $xhigh_width / 2.0 + 1.3}]
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 [expr {$gy1+0.4}] $gx1 [expr {$gy2-0.4}] $gx2 $gy2 \
        $gx1 $gy1 [expr {$gx1+0.4}] $gy2 [expr {$gx2-0.4}] $gy1 $gx2 $gy2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {$gx1+0.13}] [expr {$gy1+0.115}] [expr {$gx2-0.13}] [expr {$gy1+0.285}] \
        [expr {$gx1+0.13}] [expr {$gy2-0.285}] [expr {$gx2-0.13}] [expr {$gy2-0.115}] \
        [expr {$gx1+0.115}] [expr {$gy1+0.13}] [expr {$gx1+0.285}] [expr {$gy2-0.13}] \
        [expr {$gx2-0.285}] [expr {$gy1+0.13}] [expr {$gx2-0.115}] [expr {$gy2-0.13}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {$gx1+0.15}] [expr {$gy1+0.115}] [expr {$gx2-0.15}] [expr {$gy1+0.285}] \
        [expr {$gx1+0.15}] [expr {$gy2-0.285}] [expr {$gx2-0.15}] [expr {$gy2-0.115}] \
        [expr {$gx1+0.115}] [expr {$gy1+0.15}] [expr {$gx1+0.285}] [expr {$gy2-0.15}] \
        [expr {$gx2-0.285}] [expr {$gy1+0.15}] [expr {$gx2-0.115}] [expr {$gy2-0.15}]] {
    rect viali $x1 $y1 $x2 $y2
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin VDD metal1 20.0 29.205 21.0 29.495
pin VSS metal1 0.2 20.0 0.6 21.0
pin EN metal2 60.0 [expr {$track(EN)-0.15}] 61.0 [expr {$track(EN)+0.15}]
pin NBIAS metal2 60.0 [expr {$track(NBIAS)-0.15}] 61.0 [expr {$track(NBIAS)+0.15}]
pin PBIAS metal2 60.0 [expr {$track(PBIAS)-0.15}] 61.0 [expr {$track(PBIAS)+0.15}]
pin VMID metal2 60.0 [expr {$track(VMID)-0.15}] 61.0 [expr {$track(VMID)+0.15}]

select top cell
writeall force
save cgm_bias
gds write cgm_bias
quit -noprompt
