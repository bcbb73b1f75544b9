# Sizing of the vdiba_osc core for a target frequency, refitted from ngspice runs of its netlist

namespace eval ::apasizer::size {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # design choices of the sizing
    variable rules {
        running_ratio 0.96
        excess 1.55
        excess_least 1.3
        excess_most 2.0
        c_ratio 6.0
        gm_r2 25.0
        gm_r2_least 20.0
        amplitude 0.040
        headroom 0.050
        ota_current 0.05
        tolerance 0.005
        passes 10
        budget 600e-6
        load 0.2e-12
        supply_step 0.1
        enable 0.5e-6
        transient_step 2e-9
        reference 0.020
        share_margin 0.4
        hold_decay 10e6
        loop_ratio 4.0
        damping 0.7
        ripple_ratio 10
        settle_band 0.05
    }

    # The sizing's own transients run at the corners of the lowest and highest frequency and
    # amplitude and at tt. The osc bench runs every corner.
    variable transient_corners {tt ss_cold_rc_high ff_hot_rc_low}

    # the bias cell's M1, which the pair copies at one current density
    variable bias_m1 {model nfet_01v8 l 1 wf 5 fingers 8}

    # every device of the core; m6 and m6_replica start as nfet_01v8, and the buffer (m5, m6) comes
    # from the attempts of studies/buffer_thd.tcl
    variable templates {
        pair        {model nfet_01v8 l 1 wf 5 fingers 16}
        load        {model pfet_01v8 l 1 wf 2 fingers 8}
        tail        {model nfet_01v8 l 1 wf 5 fingers 32}
        tail_input  {model nfet_01v8 l 1 wf 5 fingers 8}
        tail_copy   {model nfet_01v8 l 1 wf 5 fingers 8}
        tail_source {model pfet_01v8 l 2 wf 6 fingers 4}
        m5          {model nfet_01v8 l 0.5 wf 2 fingers 16}
        m6          {model nfet_01v8 l 0.5 wf 2 fingers 16}
        zref_diode  {model nfet_01v8 l 0.5 wf 2 fingers 1}
        zref_source {model pfet_01v8 l 2 wf 6 fingers 4}
        vg6_sink    {model nfet_01v8 l 1 wf 5 fingers 8}
        vg6_diode   {model pfet_01v8 l 2 wf 6 fingers 16}
        vg6_source  {model pfet_01v8 l 2 wf 6 fingers 16}
        m6_replica  {model nfet_01v8 l 0.5 wf 2 fingers 1}
        vmid_return {model nfet_01v8 l 1 wf 5 fingers 8}
        reg_pair         {model nfet_01v8 l 1 wf 5 fingers 8}
        reg_pair_tail    {model nfet_01v8 l 1 wf 5 fingers 8}
        detector         {model nfet_01v8 l 1 wf 5 fingers 2}
        detector_tail    {model nfet_01v8 l 1 wf 5 fingers 4}
        detector_load    {model pfet_01v8_lvt l 1 wf 5 fingers 5}
        share_diode      {model pfet_01v8_lvt l 1 wf 5 fingers 1}
        share_copy       {model pfet_01v8_lvt l 1 wf 5 fingers 2}
        share_sink_diode {model nfet_01v8 l 1 wf 5 fingers 1}
        share_sink       {model nfet_01v8 l 1 wf 5 fingers 1}
        reference_source {model pfet_01v8 l 2 wf 6 fingers 1}
        steer            {model nfet_01v8 l 4 wf 1 fingers 1}
        steer_clamp      {model nfet_01v8 l 1 wf 5 fingers 4}
        enable_p         {model pfet_01v8 l 0.5 wf 1 fingers 1}
        enable_n         {model nfet_01v8 l 0.5 wf 1 fingers 1}
        delay_source     {model pfet_01v8 l 4 wf 1 fingers 1}
        delay_reset      {model nfet_01v8 l 0.5 wf 1 fingers 1}
        hold_p           {model pfet_01v8 l 0.5 wf 1 fingers 1}
        hold_n           {model nfet_01v8 l 0.5 wf 1 fingers 1}
        hold_switch      {model nfet_01v8 l 0.5 wf 2 fingers 1}
        preset_source    {model pfet_01v8 l 4 wf 1 fingers 1}
        preset_diode     {model nfet_01v8 l 4 wf 1 fingers 1}
    }
    # regulator passives: res_xhigh_po_0p35 segments and MIM units; c_hold, c_int, r_zero and
    # c_ripple are sized, the share copy's fingers set the reference
    variable regulator_start {r_gate 17 r_load 8 r_mid 24 r_zero 5 c_couple 4 c_hold 2 c_int 10 c_ripple 1 c_delay 3}
    variable decoupling {c_vmid 10 c_vg6 15 c_zref 10}

    # node sets for the operating point, which can otherwise settle with out below VSS
    variable levels {vmid 0.76 a 0.76 z 0.7 zref 0.7 vg6 1.4 t 0.18 td 0.18 nt 0.6 da 0.55
        xreg.g1 0.76 xreg.d1 1.4 xreg.d2 1.4 xreg.cm 1.4 xreg.sd 0.2 xreg.rs 0.8
        xreg.p12 1.3 xreg.pd3 1.3 xreg.nd3 0.5 xreg.vp 0.45 xreg.ss 0.0 xreg.dly 1.6 xreg.hold 0.0}

    # which swing eats into each device's margin: node and weight of its amplitude
    variable exposure {
        XMA {a 1.0}  XMB {z 1.0 a 0.5}  XPB {z 1.0}  XMT {a 0.5}
        XM5 {out 1.0}  XM6 {out 1.0}
    }
    variable sections {target kit devices passives regulator sized_for time_constants}
    variable passive_keys {r1 r2 c1 c2 c_vmid c_vg6 c_zref}
    variable regulator_keys {r_gate r_load r_mid r_zero c_couple c_hold c_int c_ripple c_delay}
    # .option lines of the fit deck, tried in turn at a corner whose operating point is stray (see
    # fit_corners). More gmin steps, because the default dynamic stepping can run a res_xhigh_po body
    # out of range, and a shunt on every node. Each was seen to fail where another holds: without a
    # shunt, pass 1 at tt settled with z at -1.08 V; with 1 TOhm, the running state at sf_hot_low
    # settled with z at 3.32 V; 10 GOhm held at both.
    variable convergence_aids {{gminsteps=20 rshunt=1e10} {gminsteps=20} {gminsteps=20 rshunt=1e12}}
}

# limits the target cannot meet stop the sizing with this error code
proc ::apasizer::size::limit {name message} {
    return -code error -errorcode [list APASIZER LIMIT $name] "$name: $message"
}

# corners of the locked limits file, in its order
proc ::apasizer::size::corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff vdiba_osc.limits.toml]
    }
    set text [::apasizer::ngspice::read_file $path]
    set corners [dict create]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        set entry [dict create]
        foreach key {name process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*\$" $block -> value]} {
                dict set entry $key $value
            } elseif {[regexp -line "^$key\\s*=" $block]} {
                error "$path: a corner's $key line cannot be read"
            } elseif {$key in {res cap}} {
                dict set entry $key typ
            } else {
                error "$path: a corner has no $key"
            }
        }
        foreach key {res cap} {
            if {[dict get $entry $key] ni $::apasizer::ngspice::passive_levels} {
                error "$path: corner [dict get $entry name] has $key \"[dict get $entry $key]\",\
                    not one of typ, low and high"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    if {[dict size $corners] == 0} {
        error "$path names no corner"
    }
    return $corners
}

proc ::apasizer::size::passive_units {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root design passive_units.tcl]
    }
    set body [::apasizer::ngspice::read_dictionary $path]
    foreach {key field} {res_xhigh_po_2p85 segment_length res_xhigh_po_0p35 segment_length
            cap_mim_m3_1 side cap_mim_m3_1 max_units} {
        if {[catch {dict get $body $key $field} value] || ![::apasizer::gmid::is_positive $value]} {
            error "passive units $path: $key has no positive $field"
        }
    }
    return $body
}

# Whole units: nearest count, halves rounded up; a count under one unit is refused
proc ::apasizer::size::whole {value unit what} {
    if {![::apasizer::ngspice::is_number $value] || ![::apasizer::gmid::is_positive $unit]} {
        error "$what: cannot count '$value' in units of '$unit'"
    }
    set count [expr {int(floor($value / $unit + 0.5))}]
    if {$count < 1} {
        error "$what needs [format %.4g $value], under half a unit of [format %.4g $unit]"
    }
    return $count
}

# sizing file

proc ::apasizer::size::check_device {role device units} {
    foreach key {model l wf fingers} {
        if {![dict exists $device $key]} {
            error "device $role has no $key"
        }
    }
    dict with device {}
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "device $role has $fingers fingers, not a whole count of one or more"
    }
    if {![dict exists $units $model]} {
        error "device $role is a $model, which the unit library does not offer"
    }
    foreach {key list} [list l lengths wf finger_widths] {
        set offered [dict get $units $model $list]
        set value [set $key]
        if {![::apasizer::ngspice::is_number $value]
                || [lsearch -exact -real $offered $value] < 0} {
            error "device $role has $key '$value', not one of the unit library's $list ($offered)"
        }
    }
}

proc ::apasizer::size::check_sizing {sizing units} {
    variable sections
    variable templates
    variable passive_keys
    variable regulator_keys
    if {[catch {dict size $sizing}]} {
        error "the sizing is not a dictionary"
    }
    foreach section $sections {
        if {![dict exists $sizing $section]} {
            error "the sizing has no $section"
        }
    }
    foreach role [dict keys $templates] {
        if {![dict exists $sizing devices $role]} {
            error "the sizing has no device $role"
        }
        check_device $role [dict get $sizing devices $role] $units
    }
    foreach {section keys} [list passives $passive_keys regulator $regulator_keys] {
        foreach key $keys {
            if {![dict exists $sizing $section $key]} {
                error "the sizing has no unit count for $key"
            }
            set count [dict get $sizing $section $key]
            if {![regexp {^[1-9][0-9]*$} $count]} {
                error "$key has a unit count of '$count', not a whole count of one or more"
            }
        }
    }
    set freq [expr {[dict exists $sizing target freq_hz] ? [dict get $sizing target freq_hz] : ""}]
    if {![::apasizer::gmid::is_positive $freq]} {
        error "the sizing's target has no positive freq_hz"
    }
}

proc ::apasizer::size::read_sizing {path {units ""}} {
    if {$units eq ""} {
        set units [::apasizer::gmid::units]
    }
    set body [::apasizer::ngspice::read_dictionary $path]
    if {[catch {check_sizing $body $units} message]} {
        error "sizing $path: $message"
    }
    return $body
}

proc ::apasizer::size::figure_text {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    if {[::apasizer::ngspice::is_number $value]} {
        return [format %.4g $value]
    }
    return $value
}

proc ::apasizer::size::sizing_text {sizing command} {
    set lines [list "# vdiba_osc sizing: generated by $command (lib/apasizer/size.tcl), do not edit"]
    foreach section [dict keys $sizing] {
        set entry [dict get $sizing $section]
        if {[llength $entry] == 0} {
            lappend lines "$section {}"
            continue
        }
        if {[llength $entry] == 1} {
            lappend lines "$section $entry"
            continue
        }
        lappend lines "$section \{"
        dict for {key value} $entry {
            if {[llength $value] > 1} {
                set value [dict map {name figure} $value {figure_text $figure}]
                lappend lines "    $key {$value}"
            } elseif {$section eq "target"} {
                lappend lines "    $key $value"
            } else {
                lappend lines "    $key [figure_text $value]"
            }
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

# ngspice decks

proc ::apasizer::size::bias_netlist {} {
    variable root
    return [file join $root netlist cgm_bias.spice]
}

proc ::apasizer::size::instance_path {instance model} {
    return "@m.x1.[string tolower $instance].msky130_fd_pr__$model"
}

# Operating point of the whole core, then the admittances of its active part at frequency: the
# open copy has R1, R2, C1 and C2 removed and a, z and out held at the first copy's levels.
# One resistor segment and one MIM unit are measured beside it at the same corner. With taus, the
# time constants of the reference nodes are measured too.
proc ::apasizer::size::fit_deck {sizing units frequency {hold max} {aid {}} {taus 0}} {
    variable rules
    variable levels
    variable convergence_aids
    if {$aid eq ""} {
        set aid [lindex $convergence_aids 0]
    }
    set load [dict get $rules load]
    set hints {}
    dict for {node level} $levels {
        lappend hints "v(x1.$node)=$level"
    }
    # the OTA's output current is read at its two drain terminals, by zero-volt sources
    set full [::apasizer::netlist::subcircuit $sizing $units]
    regsub -line {^XMB Z } $full {XMB ZMB } full
    regsub -line {^XPB Z } $full {XPB ZPB } full
    regsub -line {^\.ends vdiba_osc$} $full "VSMB Z ZMB 0\nVSPB ZPB Z 0\n.ends vdiba_osc" full
    # The regulator is held, at its maximum tail as from enable until its release, or with VC at the
    # level that gives the running tail. The operating point of the free integrator has more than
    # one solution.
    if {$hold eq "max"} {
        set holding {XHS VC VDD VP VSS\1}
    } elseif {[::apasizer::ngspice::is_number $hold]} {
        set holding "VHOLD VC VSS $hold"
    } else {
        error "hold '$hold' is neither max nor a level of VC"
    }
    if {![regsub -line {^XHS VC HOLD VP VSS(.*)$} $full $holding full]} {
        error "the regulator has no hold switch XHS on VC"
    }
    set lines [list \
        ".option $aid" \
        ".nodeset [join $hints] v(out1)=[dict get $levels a]" \
        $full \
        [::apasizer::netlist::subcircuit $sizing $units 1] \
        "VDD VDD 0 {vdd}" "VEN EN 0 {vdd}" \
        "X1 VDD 0 EN OUT1 vdiba_osc" "CL1 OUT1 0 $load" \
        "VDD2 VDD2 0 {vdd}" "X2 VDD2 0 EN OUT A Z vdiba_osc_open" "CL2 OUT 0 $load" \
        "VA A 0 DC 0 AC 0" "VZ Z 0 DC 0 AC 0" "VO OUT 0 DC 0 AC 0" \
        "XRP RP 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=[dict get $units passive res_xhigh_po_2p85 segment_length]" \
        "VRP RP 0 0.1" \
        "XRN RN 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=[dict get $units passive res_xhigh_po_0p35 segment_length]" \
        "VRN RN 0 0.1" \
        "XCP CP 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $units passive cap_mim_m3_1 side] L=[dict get $units passive cap_mim_m3_1 side]" \
        "VCP CP 0 DC 0 AC 0" \
        "XRQ RQ RQ 0 sky130_fd_pr__res_xhigh_po_2p85 L=[dict get $units passive res_xhigh_po_2p85 segment_length]" \
        "VRQ RQ 0 DC 0 AC 0" \
        ".control" "set num_threads=1" "op"]
    foreach node {vmid vg6 z zref a t td nt da pbias nbias} {
        lappend lines "let v_$node = v(x1.$node)"
    }
    lappend lines "let v_out = v(out1)" "let idd = -i(vdd)" "let r_segment = -0.1/i(vrp)" \
        "let r_narrow = -0.1/i(vrn)" "print r_narrow" \
        "let ota_out = i(v.x1.vspb) - i(v.x1.vsmb)" "print ota_out"
    set names {}
    foreach {instance role nodes} $::apasizer::netlist::transistors {
        set model [dict get $sizing devices $role model]
        set path [instance_path $instance $model]
        set tag [string tolower $instance]
        foreach parameter {id vds vdsat vgs gm gds} {
            lappend lines "let ${tag}_$parameter = abs($path\[$parameter\])"
            lappend names ${tag}_$parameter
        }
    }
    lappend lines "print v_vmid v_vg6 v_z v_zref v_a v_t v_td v_nt v_da v_pbias v_nbias v_out idd r_segment"
    foreach group [lmap {a b c d e f} $names {list $a $b $c $d $e $f}] {
        lappend lines "print [join [lsearch -all -inline -not $group {}]]"
    }
    lappend lines "alter va dc = \$&v_a" "alter vz dc = \$&v_z" "alter vo dc = \$&v_out" "alter vcp acmag = 1" \
        "alter vrq acmag = 1"
    foreach {source tag} {va a vz z vo out} {
        lappend lines "alter $source acmag = 1" "ac lin 1 $frequency $frequency"
        foreach {row probe} {z vz a va out vo} {
            lappend lines "let y_${row}${tag}_re = real(-i($probe))" "let y_${row}${tag}_im = imag(-i($probe))"
        }
        lappend lines "print y_z${tag}_re y_z${tag}_im y_a${tag}_re y_a${tag}_im y_out${tag}_re y_out${tag}_im"
        lappend lines "alter $source acmag = 0"
    }
    lappend lines "let c_unit = imag(-i(vcp))/(2*pi*$frequency)" "print c_unit" \
        "let c_segment = imag(-i(vrq))/(2*pi*$frequency)" "print c_segment"

    # Reference nodes: tau = C / G from their admittance at 1 MHz. Each ac analysis solves the
    # operating point again, so these three are left out of the fits that do not need them.
    foreach node [expr {$taus ? {vmid vg6 zref} : {}}] {
        lappend lines "alter @i.x2.ip${node}\[acmag\] = 1" "ac lin 1 1e6 1e6" \
            "let y_$node = 1/v(x2.$node)" \
            "let tau_$node = imag(y_$node)/(2*pi*1e6)/real(y_$node)" "print tau_$node" \
            "alter @i.x2.ip${node}\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc ::apasizer::size::fit_wanted {{taus 0}} {
    set wanted {v_vmid v_vg6 v_z v_zref v_a v_t v_out idd r_segment r_narrow c_unit c_segment ota_out}
    if {$taus} {
        lappend wanted tau_vmid tau_vg6 tau_zref
    }
    foreach {instance role nodes} $::apasizer::netlist::transistors {
        foreach parameter {id vds vdsat vgs gm gds} {
            lappend wanted [string tolower $instance]_$parameter
        }
    }
    foreach tag {a z out} {
        foreach row {z a out} {
            lappend wanted y_${row}${tag}_re y_${row}${tag}_im
        }
    }
    return $wanted
}

proc ::apasizer::size::one {figures name} {
    return [lindex [dict get $figures $name] 0]
}

# Equation values of one corner from its run: the admittance fit and the passives
proc ::apasizer::size::equation_values {figures sizing frequency} {
    variable rules
    set w [expr {2.0 * acos(-1.0) * $frequency}]
    foreach name {y_za y_zz y_zout y_aa y_outa y_outz y_outout} {
        set ${name}_re [one $figures ${name}_re]
        set ${name}_im [one $figures ${name}_im]
    }
    set gm [expr {-$y_za_re}]
    if {!($gm > 0)} {
        error "the fitted OTA has no positive gm ($gm S)"
    }
    set ro [expr {1.0 / $y_outout_re}]
    set cm [expr {-$y_zout_im / $w}]
    set passives [dict get $sizing passives]
    set segment [one $figures r_segment]
    set unit [one $figures c_unit]
    # each resistor segment's capacitance to its body, half at either end of R1 and at z for R2
    # (zref is decoupled)
    set body [expr {0.5 * [one $figures c_segment]}]
    set r1_body [expr {[dict get $passives r1] * $body}]
    return [dict create \
        c1 [expr {[dict get $passives c1] * $unit}] \
        c2 [expr {[dict get $passives c2] * $unit}] \
        r1 [expr {[dict get $passives r1] * $segment}] \
        r2 [expr {[dict get $passives r2] * $segment}] \
        gm $gm \
        beta [expr {$y_outz_re * $ro}] \
        ro $ro \
        go $y_zz_re \
        ca [expr {$y_aa_im / $w + $r1_body}] \
        cz [expr {$y_zz_im / $w - $cm + [dict get $passives r2] * $body}] \
        cw [expr {$y_outout_im / $w - $cm + $r1_body}] \
        tau [expr {$y_za_im / ($w * $gm)}] \
        cm $cm \
        gao $y_outa_re \
        gzo $y_zout_re \
        ga $y_aa_re \
        coa [expr {$y_outa_im / $w}]]
}

# complex helpers for the swing ratios
proc ::apasizer::size::polyval {coefficients re im} {
    set x 0.0
    set y 0.0
    foreach c [lreverse $coefficients] {
        lassign [list [expr {$x * $re - $y * $im + $c}] [expr {$x * $im + $y * $re}]] x y
    }
    return [list $x $y]
}

proc ::apasizer::size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::apasizer::size::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::apasizer::size::cdiv {a b} {
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    lassign [cmul $a [list $br [expr {-$bi}]]] x y
    return [list [expr {$x / $d}] [expr {$y / $d}]]
}

proc ::apasizer::size::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# |z/a| and |out/a| on the root pair at gm*, from the z and out rows of the nodal matrix
proc ::apasizer::size::swing_ratios {values frequency} {
    set w [expr {2.0 * acos(-1.0) * $frequency}]
    set matrix [::apasizer::equation::nodal_matrix $values]
    foreach row {0 2} {
        foreach column {0 1 2} {
            set m($row,$column) [polyval [lindex $matrix $row $column] 0.0 $w]
        }
    }
    # m(r,0) z + m(r,2) out = -m(r,1) a, with a = 1
    set b0 [csub {0 0} $m(0,1)]
    set b2 [csub {0 0} $m(2,1)]
    set det [csub [cmul $m(0,0) $m(2,2)] [cmul $m(0,2) $m(2,0)]]
    set z [cdiv [csub [cmul $b0 $m(2,2)] [cmul $m(0,2) $b2]] $det]
    set out [cdiv [csub [cmul $m(0,0) $b2] [cmul $b0 $m(2,0)]] $det]
    return [list [cabs $z] [cabs $out]]
}

# Boundary, running frequency and R1 boundary of one set of equation values
proc ::apasizer::size::predict {values} {
    set gm_boundary [::apasizer::equation::boundary $values gm]
    if {![::apasizer::equation::grows_above $values gm $gm_boundary]} {
        error "the oscillation grows below gm* = $gm_boundary"
    }
    set running [::apasizer::equation::running_frequency $values $gm_boundary]
    return [dict create gm_boundary $gm_boundary running $running \
        excess [expr {[dict get $values gm] / $gm_boundary}]]
}

# The first core node whose operating level lies outside VSS - 10 mV to 2 V, as {node level}, or
# empty when every level is inside. A missing or garbled level is an error.
proc ::apasizer::size::stray_level {figures} {
    foreach node {vmid vg6 z zref a t out} {
        set level [one $figures v_$node]
        if {![::apasizer::ngspice::is_number $level]} {
            error "the operating level of $node '$level' is not a number"
        }
        if {$level < -0.01 || $level > 2.0} {
            return [list $node $level]
        }
    }
    return {}
}

# Figures of one corner's run: prediction, margins, currents
proc ::apasizer::size::analyse {figures sizing frequency} {
    variable rules
    variable exposure
    set stray [stray_level $figures]
    if {$stray ne ""} {
        error "the operating point puts [lindex $stray 0] at [lindex $stray 1] V"
    }
    set values [equation_values $figures $sizing $frequency]
    set result [predict $values]
    dict set result values $values
    set running [dict get $result running]
    dict set result r1_boundary [::apasizer::equation::boundary $values r1]
    lassign [swing_ratios [dict replace $values gm [dict get $result gm_boundary]] $running] z_ratio out_ratio
    set amplitude [dict get $rules amplitude]
    set swing [dict create a $amplitude z [expr {$amplitude * $z_ratio}] out [expr {$amplitude * $out_ratio}]]
    dict set result swing $swing

    set margins {}
    foreach {instance role nodes} $::apasizer::netlist::transistors {
        set tag [string tolower $instance]
        set margin [expr {[one $figures ${tag}_vds] - [one $figures ${tag}_vdsat]}]
        if {[dict exists $exposure $instance]} {
            dict for {node weight} [dict get $exposure $instance] {
                set margin [expr {$margin - $weight * [dict get $swing $node]}]
            }
        }
        dict set margins $instance $margin
    }
    dict set result margins $margins
    lassign [::apasizer::headroom::worst $margins] least_device least
    dict set result least_device $least_device
    dict set result least_margin $least

    set tail [one $figures xmt_id]
    set ota [one $figures ota_out]
    set r2 [dict get $values r2]
    dict set result ota_ratio [expr {abs($ota) / $tail}]
    dict set result ota_current $ota
    dict set result r2_current [expr {([one $figures v_z] - [one $figures v_zref]) / $r2}]
    dict set result tail $tail
    dict set result idd [one $figures idd]
    dict set result r_narrow [one $figures r_narrow]
    dict set result gm_r2 [expr {[dict get $values gm] * $r2}]
    dict set result ro_share [expr {[dict get $values ro] / ([dict get $values r1] + [dict get $values ro])}]
    dict set result pair_gm_id [expr {[one $figures xma_gm] / [one $figures xma_id]}]
    dict set result gm6 [one $figures xm6_gm]
    dict set result gds_out [expr {[one $figures xm6_gds] + [one $figures xm5_gds]}]
    dict set result levels [dict create vmid [one $figures v_vmid] vg6 [one $figures v_vg6] \
        z [one $figures v_z] zref [one $figures v_zref] out [one $figures v_out] t [one $figures v_t]]
    return $result
}

# Runs of the fit deck at every corner, in parallel; returns corner -> figures
# A corner whose operating point lands on a stray solution (a core node outside the supply) is run
# again with the next aid; the last aid's result stands, and analyse stops on it.
proc ::apasizer::size::fit_corners {prefix sizing units corners frequency {offset 0.0} {holds {}} {taus 0}} {
    variable convergence_aids
    set figures [dict create]
    set pending [dict keys $corners]
    set step 0
    foreach aid $convergence_aids {
        set runs {}
        set run_of [dict create]
        foreach name $pending {
            set corner [dict get $corners $name]
            dict with corner {}
            set hold [expr {[dict exists $holds $name] ? [dict get $holds $name] : "max"}]
            set header [::apasizer::ngspice::corner_header $process [expr {$vdd + $offset}] $temp $res $cap]
            set deck [join [list "* vdiba_osc fit at $name" $header \
                ".include [bias_netlist]" [fit_deck $sizing $units $frequency $hold $aid $taus]] \n]
            dict set run_of $name [expr {$step == 0 ? "${prefix}_$name" : "${prefix}_${name}_aid$step"}]
            lappend runs [dict get $run_of $name] $deck [fit_wanted $taus]
        }
        set results [::apasizer::ngspice::run_parallel $runs]
        set again {}
        foreach name $pending {
            set result [dict get $results [dict get $run_of $name]]
            dict set figures $name $result
            if {[stray_level $result] ne ""} {
                lappend again $name
            }
        }
        set pending $again
        if {$pending eq ""} {
            break
        }
        incr step
    }
    return $figures
}

# Bias cell's branch current and M1's gm at tt, 27 C, with one resistor segment and one MIM unit
proc ::apasizer::size::bias_point {passive name} {
    variable bias_m1
    set model [dict get $bias_m1 model]
    set length [dict get $passive res_xhigh_po_2p85 segment_length]
    set side [dict get $passive cap_mim_m3_1 side]
    set deck [join [list "* cgm_bias operating point" \
        [::apasizer::ngspice::corner_header tt 1.8 27] ".include [bias_netlist]" \
        "VDD VDD 0 1.8" "VEN EN 0 1.8" "XB VDD 0 EN NBIAS PBIAS VMID cgm_bias" \
        "XRP RP 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=$length" "VRP RP 0 0.1" \
        "XCP CP 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side" "VCP CP 0 DC 0 AC 0" \
        ".control" "op" \
        "let m1_id = abs(@m.xb.xm1.msky130_fd_pr__$model\[id\])" \
        "let m1_gm = abs(@m.xb.xm1.msky130_fd_pr__$model\[gm\])" \
        "print m1_id m1_gm" "let r_segment = -0.1/i(vrp)" "print r_segment" \
        "alter vcp acmag = 1" "ac lin 1 1e7 1e7" "let c_unit = imag(-i(vcp))/(2*pi*1e7)" "print c_unit" \
        ".endc" ".end"] \n]
    set figures [::apasizer::ngspice::run $name $deck {m1_id m1_gm r_segment c_unit}]
    return [dict create current [one $figures m1_id] gm [one $figures m1_gm] \
        segment [one $figures r_segment] unit [one $figures c_unit]]
}

# gm/ID at a current density, from a gm/ID table's curve (ID/W rises with VGS)
proc ::apasizer::size::gm_id_at {table length width density} {
    set key [list [expr {double($length)}] [expr {double($width)}]]
    if {![dict exists $table curves $key]} {
        error "no gm/ID curve at L=$length, W=$width"
    }
    set curve [dict get $table curves $key]
    set densities [dict get $curve id_per_w]
    set ratios [dict get $curve gm_id]
    for {set i 1} {$i < [llength $densities]} {incr i} {
        set low [lindex $densities $i-1]
        set high [lindex $densities $i]
        if {$low <= $density && $density <= $high && $high > $low} {
            set fraction [expr {($density - $low) / ($high - $low)}]
            return [expr {[lindex $ratios $i-1] + $fraction * ([lindex $ratios $i] - [lindex $ratios $i-1])}]
        }
    }
    error "current density $density A/um is outside the curve at L=$length, W=$width"
}

# First guess of the fit before any run of the core: the pair's gm from the gm/ID table at the
# bias cell's M1 current density
proc ::apasizer::size::first_fit {bias devices} {
    variable rules
    variable bias_m1
    variable root
    set pair [dict get $devices pair]
    set density [expr {[dict get $bias current] / ([dict get $bias_m1 wf] * [dict get $bias_m1 fingers])}]
    set table [::apasizer::gmid::read_table [::apasizer::gmid::table_path \
        [file join $root build gmid] [dict get $pair model] tt 27]]
    set gm_id [gm_id_at $table [dict get $pair l] [dict get $pair wf] $density]
    set current [expr {$density * [dict get $pair wf] * [dict get $pair fingers]}]
    return [dict create gm [expr {$gm_id * $current}] beta 0.95 ro 1200.0 go 0.0 \
        ca 0.0 cz 0.0 cw [dict get $rules load] tau 0.0 cm 0.0 gao 0.0 gzo 0.0 ga 0.0 coa 0.0 gm_id $gm_id]
}

# R1, R2, C1 and C2 in whole units for the aim, from a fit
proc ::apasizer::size::size_passives {fit aim segment unit max_units} {
    variable rules
    set excess [dict get $rules excess]
    set ratio [dict get $rules c_ratio]
    set gm [dict get $fit gm]

    if {[catch {whole [expr {[dict get $rules gm_r2] / $gm}] $segment R2} r2_count]} {
        limit units $r2_count
    }
    set values [dict merge $fit [dict create r2 [expr {$r2_count * $segment}] \
        c1 [expr {1.2e-12 * 10e6 / $aim}] r1 1e3]]

    # C scaled to the aim with R1 on the boundary of gm / excess
    set below [dict replace $values gm [expr {$gm / $excess}]]
    for {set k 0} {$k < 12} {incr k} {
        set c1 [dict get $values c1]
        dict set values c2 [expr {$ratio * $c1}]
        dict set below c1 $c1
        dict set below c2 [expr {$ratio * $c1}]
        if {[catch {::apasizer::equation::boundary $below r1} r1]} {
            limit units "no R1 starts the core at C1 = [format %.3g $c1] F ($r1)"
        }
        dict set values r1 $r1
        dict set below r1 $r1
        set running [dict get [predict $values] running]
        dict set values c1 [expr {$c1 * $running / $aim}]
        if {[dict get $values c1] < 0.5 * $unit} {
            limit units "C1 would need [format %.3g [dict get $values c1]] F to reach\
                [format %.4g $aim] Hz, under half a cap_mim_m3_1 unit of [format %.3g $unit] F"
        }
    }

    if {[catch {whole [dict get $values r1] $segment R1} r1_count]} {
        limit units $r1_count
    }
    set c1_count [whole [dict get $values c1] $unit C1]
    set c2_center [whole [expr {$ratio * [dict get $values c1]}] $unit C2]
    if {$c1_count + $c2_center > $max_units} {
        limit units "C1 and C2 need [expr {$c1_count + $c2_center}] cap_mim_m3_1 units for\
            [format %.4g $aim] Hz, over the $max_units the unit library allows in one block"
    }
    dict set values r1 [expr {$r1_count * $segment}]
    dict set values c1 [expr {$c1_count * $unit}]

    # C2 to the unit nearest the aim
    set best {}
    for {set c2_count [expr {max(1, $c2_center - 5)}]} {$c2_count <= $c2_center + 5} {incr c2_count} {
        dict set values c2 [expr {$c2_count * $unit}]
        if {[catch {predict $values} prediction]} {
            continue
        }
        set error [expr {abs([dict get $prediction running] / $aim - 1.0)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $c2_count $error]
        }
    }
    if {$best eq ""} {
        limit units "no whole C2 near $c2_center units starts the core"
    }
    return [dict create r1 $r1_count r2 $r2_count c1 $c1_count c2 [lindex $best 0]]
}

# Regulator decks. The law deck drives a around vmid with a sine at the running frequency, holds VC
# at the running level and reads the mean currents of the share device (MR3), of the share sink
# out of VC and of the reference source into VC, with NT held.
proc ::apasizer::size::law_deck {sizing units frequency amplitudes level} {
    set reg [::apasizer::netlist::regulator_subcircuit $sizing $units]
    foreach {pattern replacement} [list \
            {^XMR3 PD3 } "XMR3 PD3M " \
            {^XHS VC HOLD VP VSS.*$} "VVC VC VSS $level" \
            {^XPRF VC } "XPRF VCR " \
            {^XNDC VC } "XNDC VCS "] {
        if {![regsub -line $pattern $reg $replacement reg]} {
            error "the regulator has no line like '$pattern'"
        }
    }
    regsub -line {^\.ends vdiba_reg$} $reg "VM3 PD3 PD3M 0\nVRF VCR VC 0\nVSK VC VCS 0\n.ends vdiba_reg" reg
    set lines [list ".option gminsteps=20" $reg "VDD VDD 0 {vdd}" "VEN EN 0 {vdd}" \
        "XB VDD 0 EN NBIAS PBIAS VMID cgm_bias" \
        "XR VDD 0 EN NBIAS PBIAS VMID A NT vdiba_reg" "VNT NT 0 0.55" \
        "EA A 0 VOL='v(vmid) + amp*sin(2*3.14159265358979*$frequency*time)'" \
        ".param amp=0" ".control" "set num_threads=1"]
    # the coupling network settles in about 1 us; the mean is taken over 10 periods after 1.5 us
    set period [expr {1.0 / $frequency}]
    set stop [expr {1.5e-6 + 10 * $period}]
    foreach amplitude $amplitudes tag [lsearch -all [lrepeat [llength $amplitudes] x] x] {
        lappend lines "alterparam amp=$amplitude" "reset" "tran 2n $stop 0 2n"
        foreach {figure source} {share vm3 sink vsk reference vrf} {
            lappend lines "meas tran ${figure}_$tag avg i(v.xr.$source) from=1.5u to=$stop"
        }
        lappend lines "print share_$tag sink_$tag reference_$tag"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The tail against the steering node VC, swept with the tail's drain held at its level
proc ::apasizer::size::steer_deck {sizing units level folder} {
    set devices [dict get $sizing devices]
    set lines [list "VDD VDD 0 {vdd}" "VEN EN 0 {vdd}" "XB VDD 0 EN NBIAS PBIAS VMID cgm_bias"]
    foreach {instance role nodes} {
        XPT tail_source {NT PBIAS VDD VDD}  XMTI tail_input {TD NT VSS VSS}
        XMTC tail_copy {NT VMID TD TD}  XMT tail {T NT VSS VSS}
        XMS steer {NT VC SS SS}  XMSL steer_clamp {SS NBIAS VSS VSS}} {
        lappend lines [::apasizer::netlist::transistor_line $instance [dict get $devices $role] $nodes]
    }
    lappend lines "VSS VSS 0 0" "VT T 0 $level" "VVC VC 0 0" ".control" "set num_threads=1" \
        "dc vvc 0 1.5 0.005" "let tail = -i(vt)" "set wr_singlescale" "option numdgt=8" \
        "wrdata [file join $folder steer.dat] tail" ".endc" ".end"
    return [join $lines \n]
}

# The share sink per finger of the share copy against amplitude, and the mean reference current,
# from a law run
proc ::apasizer::size::law_curve {figures amplitudes fingers} {
    set curve {}
    set references {}
    foreach amplitude $amplitudes tag [lsearch -all [lrepeat [llength $amplitudes] x] x] {
        lappend curve $amplitude [expr {[one $figures sink_$tag] / double($fingers)}]
        lappend references [one $figures reference_$tag]
    }
    return [list $curve [::apasizer::wave::mean $references]]
}

# Amplitude where the share current falls to target; the share falls as the amplitude grows
proc ::apasizer::size::law_amplitude {curve target} {
    foreach {a0 i0} [lrange $curve 0 end-2] {a1 i1} [lrange $curve 2 end] {
        if {$i0 >= $target && $target > $i1} {
            return [expr {$a0 + ($i0 - $target) / ($i0 - $i1) * ($a1 - $a0)}]
        }
    }
    error "the detector's share never crosses [format %.3g $target] A over\
        [format %.3g [lindex $curve 0]] to [format %.3g [lindex $curve end-1]] V"
}

# Slope of the share current at an amplitude, from the two points around it
proc ::apasizer::size::law_slope {curve amplitude} {
    foreach {a0 i0} [lrange $curve 0 end-2] {a1 i1} [lrange $curve 2 end] {
        if {$a0 <= $amplitude && $amplitude <= $a1} {
            return [expr {abs(($i1 - $i0) / ($a1 - $a0))}]
        }
    }
    error "amplitude $amplitude is outside the law"
}

# dI_tail/dVC where the swept tail falls through current
proc ::apasizer::size::steer_slope {path current} {
    lassign [::apasizer::wave::read_columns $path] controls tails
    for {set i 1} {$i < [llength $tails]} {incr i} {
        set high [lindex $tails $i-1]
        set low [lindex $tails $i]
        if {$high >= $current && $current > $low} {
            return [expr {($high - $low) / ([lindex $controls $i] - [lindex $controls $i-1])}]
        }
    }
    error "the steered tail never falls to [format %.3g $current] A ([format %.3g [lindex $tails 0]] to\
        [format %.3g [lindex $tails end]] A)"
}

# VC where the swept tail falls through current, interpolated
proc ::apasizer::size::steer_level {path current} {
    lassign [::apasizer::wave::read_columns $path] controls tails
    for {set i 1} {$i < [llength $tails]} {incr i} {
        set high [lindex $tails $i-1]
        set low [lindex $tails $i]
        if {$high >= $current && $current > $low} {
            set fraction [expr {($high - $current) / ($high - $low)}]
            return [expr {[lindex $controls $i-1] + $fraction * ([lindex $controls $i] - [lindex $controls $i-1])}]
        }
    }
    error "the steered tail never falls to [format %.3g $current] A ([format %.3g [lindex $tails 0]] to\
        [format %.3g [lindex $tails end]] A)"
}

# Steering sweeps at every corner: VC at the running tail (the maximum over gm/gm*), and the
# steering slope there, as {holds slopes}
proc ::apasizer::size::steer_holds {prefix sizing units corners results} {
    set runs {}
    dict for {name corner} $corners {
        dict with corner {}
        set folder [::apasizer::ngspice::folder ${prefix}_steer_$name]
        set deck [join [list "* tail steering at $name" \
            [::apasizer::ngspice::corner_header $process $vdd $temp $res $cap] \
            ".include [bias_netlist]" [steer_deck $sizing $units [dict get $results $name levels t] $folder]] \n]
        lappend runs ${prefix}_steer_$name $deck {}
    }
    ::apasizer::ngspice::run_parallel $runs
    set holds [dict create]
    set steers [dict create]
    dict for {name result} $results {
        set path [file join [::apasizer::ngspice::folder ${prefix}_steer_$name] steer.dat]
        set running_tail [expr {[dict get $result tail] / [dict get $result excess]}]
        dict set holds $name [steer_level $path $running_tail]
        dict set steers $name [steer_slope $path $running_tail]
    }
    return [list $holds $steers]
}

# Reference, hold capacitor and loop of the regulator. Steering sweeps give the level of VC at the
# running tail (the maximum over gm/gm*) at each corner, and the detector's law is run with VC held
# there. The share copy's fingers put the regulated amplitude nearest the reference rule at tt. The
# loop is a double integrator (the envelope and the integrator), damped by r_zero and set loop_ratio
# times slower than the slowest growth at the maximum tail.
proc ::apasizer::size::size_regulator {prefix sizing units corners results frequency unit per_finger} {
    variable rules
    lassign [steer_holds $prefix $sizing $units $corners $results] holds steers
    set amplitudes {0 0.01 0.015 0.02 0.025 0.03 0.04 0.06}
    set fingers [dict get $sizing devices share_copy fingers]
    set runs {}
    dict for {name corner} $corners {
        dict with corner {}
        set deck [join [list "* regulator law at $name" \
            [::apasizer::ngspice::corner_header $process $vdd $temp $res $cap] \
            ".include [bias_netlist]" [law_deck $sizing $units $frequency $amplitudes [dict get $holds $name]]] \n]
        set wanted {}
        foreach tag [lsearch -all [lrepeat [llength $amplitudes] x] x] {
            lappend wanted share_$tag sink_$tag reference_$tag
        }
        lappend runs ${prefix}_law_$name $deck $wanted
    }
    set figures [::apasizer::ngspice::run_parallel $runs]

    # Reference: whole fingers of the share copy and of the reference source. The share diode keeps
    # its finger, so that the copy's error from its higher drain voltage stays the one the law run
    # measured.
    set sources [dict get $sizing devices reference_source fingers]
    lassign [law_curve [dict get $figures ${prefix}_law_tt] $amplitudes $fingers] curve reference
    set reference [expr {$reference / $sources}]
    set best {}
    set rests [dict create]
    dict for {name corner} $corners {
        lassign [law_curve [dict get $figures ${prefix}_law_$name] $amplitudes $fingers] corner_curve corner_reference
        dict set rests $name [expr {[lindex $corner_curve 1] / ($corner_reference / $sources)}]
    }
    # with no swing the share copy must outdraw the reference by share_margin at every corner, or
    # a sample whose detector offset eats the difference never settles
    set least [tcl::mathfunc::min {*}[dict values $rests]]
    for {set source 1} {$source <= 4} {incr source} {
        for {set copy 1} {$copy <= 8} {incr copy} {
            if {$copy * $least < (1.0 + [dict get $rules share_margin]) * $source} {
                continue
            }
            if {[catch {law_amplitude $curve [expr {$source * $reference / $copy}]} amplitude]} {
                continue
            }
            set error [expr {abs($amplitude - [dict get $rules reference])}]
            if {$best eq "" || $error < [lindex $best 3] - 1e-6} {
                set best [list $copy $source $amplitude $error]
            }
        }
    }
    if {$best eq ""} {
        limit regulator "no whole share copy and reference source put the regulated amplitude inside\
            the detector's law at tt with the share margin at every corner"
    }
    lassign $best copy source amplitude
    set margin [expr {$copy * $least / $source - 1.0}]
    dict set sizing devices share_copy fingers $copy
    dict set sizing devices reference_source fingers $source
    set ratio [expr {$copy / double($source)}]
    set laws [dict create]
    dict for {name corner} $corners {
        lassign [law_curve [dict get $figures ${prefix}_law_$name] $amplitudes $fingers] corner_curve corner_reference
        set corner_reference [expr {$corner_reference / $sources}]
        if {[catch {law_amplitude $corner_curve [expr {$corner_reference / $ratio}]} corner_amplitude]} {
            limit regulator "at $name: $corner_amplitude"
        }
        dict set laws $name [dict create amplitude $corner_amplitude reference $corner_reference \
            share_rest [one [dict get $figures ${prefix}_law_$name] share_0] \
            sink_rest [lindex $corner_curve 1] vc [dict get $holds $name]]
    }

    # hold capacitor: the detector tail discharges it at hold_decay
    set detector_tail [expr {$per_finger * [dict get $sizing devices detector_tail fingers]}]
    set hold [expr {max(1, int(floor($detector_tail / ([dict get $rules hold_decay] * $unit))))}]

    # loop: the growth rate at the maximum tail, the detector's and the steering's slopes
    set rates [dict map {name result} $results {
        ::apasizer::equation::growth_rate [dict get $result values]
    }]
    lassign [worst_corner $rates least] slow_corner slow_rate
    set loop [expr {$slow_rate / [dict get $rules loop_ratio]}]
    set tail_max [dict get $results tt tail]
    set tail_running [expr {$tail_max / [dict get $results tt excess]}]
    set rate_per_amp [expr {[dict get $rates tt] / ($tail_max - $tail_running)}]
    set detector [expr {$copy * [law_slope $curve $amplitude]}]
    set steer [dict get $steers tt]
    set integrator [expr {$amplitude * $rate_per_amp * $steer * $detector / ($loop ** 2)}]
    set c_int [expr {max(1, int(round($integrator / $unit)))}]
    set segment [dict get $results tt r_narrow]
    set zero [expr {2.0 * [dict get $rules damping] / ($loop * $c_int * $unit)}]
    set r_zero [expr {max(1, int(round($zero / $segment)))}]
    set c_ripple [expr {max(1, int(round($c_int / double([dict get $rules ripple_ratio]))))}]
    dict set sizing regulator [dict merge [dict get $sizing regulator] \
        [dict create c_hold $hold c_int $c_int r_zero $r_zero c_ripple $c_ripple]]
    set figures [dict create reference_a $amplitude share_ratio $ratio \
        growth_rate $slow_rate growth_corner $slow_corner loop_hz [expr {$loop / (2 * acos(-1.0))}] \
        detector_slope $detector steer_slope $steer rate_per_amp $rate_per_amp \
        hold_decay [expr {$detector_tail / ($hold * $unit)}] \
        loop_tau [expr {1.0 / ([dict get $rules damping] * $loop)}] \
        reference_current [expr {$source * $reference}] vc_running [dict get $holds tt] \
        share_margin $margin]
    return [list $sizing $figures $laws $holds]
}

# Transient of the full netlist from enable: wrdata of OUT and ngspice's fourier of the last
# settled period, at the frequency of the mean of 20 periods before the end
proc ::apasizer::size::transient_deck {sizing units stop folder} {
    variable rules
    set enable [dict get $rules enable]
    set window [expr {$stop - 0.3 * ($stop - $enable)}]
    return [join [list \
        [::apasizer::netlist::subcircuit $sizing $units] \
        "VDD VDD 0 {vdd}" \
        "VEN EN 0 PWL(0 0 $enable 0 [expr {$enable + 1e-9}] {vdd})" \
        "X1 VDD 0 EN OUT vdiba_osc" "CL OUT 0 [dict get $rules load]" \
        ".control" "set num_threads=1" "set nfreqs=11" \
        "save v(out) v(x1.a) v(x1.xreg.vc) v(x1.xreg.hold) i(vdd) @m.x1.xmt.msky130_fd_pr__[dict get $sizing devices tail model]\[id\]" \
        "tran [dict get $rules transient_step] $stop 0 [dict get $rules transient_step]" \
        "set wr_singlescale" "option numdgt=8" "wrdata [file join $folder out.dat] v(out)" \
        "wrdata [file join $folder a.dat] v(x1.a)" "wrdata [file join $folder vc.dat] v(x1.xreg.vc)" \
        "wrdata [file join $folder hold.dat] v(x1.xreg.hold)" \
        "let tail = @m.x1.xmt.msky130_fd_pr__[dict get $sizing devices tail model]\[id\]" \
        "wrdata [file join $folder tail.dat] tail" \
        "meas tran level avg v(out) from=$window to=$stop" \
        "meas tran idd_avg avg i(vdd) from=$window to=$stop" \
        "let idd_run = -idd_avg" "print idd_run" \
        "meas tran edge_last when v(out)=level rise=last" \
        "meas tran edge_one when v(out)=level rise=1 td=$window" \
        "meas tran edge_two when v(out)=level rise=2 td=$window" \
        "let back = edge_last - 20.5*(edge_two - edge_one)" \
        "meas tran edge_first when v(out)=level rise=1 td=\$&back" \
        "let f_fourier = 20/(edge_last - edge_first)" "print f_fourier" \
        "fourier \$&f_fourier v(out)" \
        ".endc" ".end"] \n]
}

# A name in headers runs with that header instead of its corner's, as a mismatch sample does.
proc ::apasizer::size::transients {prefix sizing units corners names stop floor {headers {}}} {
    variable rules
    set runs {}
    foreach run $names {
        # the corner's own entry names its corner, which a sample's run name need not be
        set corner [dict get $corners $run]
        if {[dict exists $headers $run]} {
            set header [dict get $headers $run]
        } else {
            set header [::apasizer::ngspice::corner_header [dict get $corner process] [dict get $corner vdd] \
                [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]
        }
        set deck [join [list "* vdiba_osc transient at $run" $header \
            ".include [bias_netlist]" \
            [transient_deck $sizing $units $stop [::apasizer::ngspice::folder ${prefix}_$run]]] \n]
        lappend runs ${prefix}_$run $deck {}
    }
    # A core that never starts has no edges, so its edge measures fail and the run reports an
    # error. The waveform decides: a started core must have its fourier table.
    catch {::apasizer::ngspice::run_parallel $runs}
    set results [dict create]
    foreach name $names {
        set folder [::apasizer::ngspice::folder ${prefix}_$name]
        lassign [::apasizer::wave::read_columns [file join $folder out.dat]] times values
        set result [::apasizer::wave::oscillation $times $values [dict get $rules enable] $floor]
        set log [::apasizer::ngspice::read_file [file join $folder run.log]]
        if {![regexp -line {^idd_run\s*=\s*(\S+)} $log -> current]
                || ![::apasizer::ngspice::is_number $current]} {
            error "run ${prefix}_$name: no value for idd_run, see $folder/run.log"
        }
        dict set result idd $current
        set enable [dict get $rules enable]
        set vdd [dict get $corners $name vdd]
        lassign [::apasizer::wave::read_columns [file join $folder hold.dat]] times hold
        set release [::apasizer::wave::first_below $times $hold [expr {0.5 * $vdd}] $enable]
        dict set result release [expr {$release - $enable}]
        lassign [::apasizer::wave::read_columns [file join $folder vc.dat]] times control
        dict set result vc_release [lindex $control [lsearch -sorted -real -bisect $times $release]]
        lassign [::apasizer::wave::read_columns [file join $folder tail.dat]] times tail
        dict set result tail_running [::apasizer::wave::final $times $tail $release]
        if {[catch {::apasizer::wave::settling $times $tail [dict get $rules settle_band] $release} settling]} {
            dict set result tail_settled 0
        } else {
            dict set result tail_settled 1
            dict set result tail_settle [expr {[lindex $settling 0] - $enable}]
        }

        # the regulator has settled when every later cycle at a stays within settle_band
        lassign [::apasizer::wave::read_columns [file join $folder a.dat]] times a
        set at_a [::apasizer::wave::oscillation $times $a $enable 0.0 [dict get $rules settle_band]]
        dict set result settled [dict get $at_a started]
        if {[dict get $at_a started]} {
            dict set result settle [dict get $at_a t_start]
        }
        if {[dict exists $at_a swing]} {
            dict set result amplitude_a [expr {0.5 * [dict get $at_a swing]}]
        }
        if {[dict exists $result swing]} {
            dict set result amplitude_out [expr {0.5 * [dict get $result swing]}]
        }
        if {[dict get $result started]} {
            if {[catch {::apasizer::wave::fourier_table $log v(out)} table]} {
                error "run ${prefix}_$name: $table, see $folder/run.log"
            }
            set result [dict merge $result $table]
        }
        dict set results $name $result
    }
    return $results
}

proc ::apasizer::size::same_counts {a b} {
    foreach key [dict keys $a] {
        if {![dict exists $b $key] || [dict get $a $key] != [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

# Checks of the converged design at every corner; the first failure names its limit
proc ::apasizer::size::judge {results} {
    variable rules
    dict for {corner result} $results {
        if {[dict get $result least_margin] < [dict get $rules headroom]} {
            limit headroom "[dict get $result least_device] keeps\
                [format %.0f [expr {1000 * [dict get $result least_margin]}]] mV above saturation at $corner,\
                under [format %.0f [expr {1000 * [dict get $rules headroom]}]] mV"
        }
        if {[dict get $result idd] > [dict get $rules budget]} {
            limit budget "the core draws [format %.0f [expr {1e6 * [dict get $result idd]}]] uA at $corner,\
                over the [format %.0f [expr {1e6 * [dict get $rules budget]}]] uA budget"
        }
        if {[dict get $result ota_ratio] > [dict get $rules ota_current]} {
            limit ota_current "the OTA's DC output current is\
                [format %.1f [expr {100 * [dict get $result ota_ratio]}]]% of its tail at $corner"
        }
        set excess [dict get $result excess]
        if {$excess < [dict get $rules excess_least] || $excess > [dict get $rules excess_most]} {
            limit excess "gm/gm* is [format %.3f $excess] at $corner, outside\
                [dict get $rules excess_least] to [dict get $rules excess_most]"
        }
        if {[dict get $result gm_r2] < [dict get $rules gm_r2_least]} {
            limit gm_r2 "gm R2 is [format %.1f [dict get $result gm_r2]] at $corner"
        }
    }
}

# The sizing: returns {sizing report}
proc ::apasizer::size::size {freq args} {
    variable rules
    variable templates
    variable decoupling
    variable regulator_start
    variable bias_m1
    variable transient_corners
    set options [dict merge {prefix size transients 1 kit "" judge 1 devices {}} $args]
    if {![::apasizer::gmid::is_positive $freq]} {
        error "target frequency '$freq' is not a positive number"
    }
    set kit [dict get $options kit]
    if {$kit eq ""} {
        set kit [::apasizer::ngspice::default_kit]
    }
    ::apasizer::ngspice::kit_library $kit
    set prefix [dict get $options prefix]
    set units [::apasizer::gmid::units]
    set passive [passive_units]
    dict set units passive $passive
    set regulator_units 0
    foreach key {c_couple c_hold c_int c_ripple c_delay} {
        incr regulator_units [dict get $regulator_start $key]
    }
    set max_units [expr {[dict get $passive cap_mim_m3_1 max_units] - [tcl::mathop::+ {*}[dict values $decoupling]]
        - $regulator_units}]
    set corners [corners]
    set aim [expr {[dict get $rules running_ratio] * $freq}]

    set bias [bias_point $passive ${prefix}_bias]
    set devices $templates
    dict for {role device} [dict get $options devices] {
        dict set devices $role [dict merge [dict get $devices $role] $device]
    }
    set first [first_fit $bias $devices]
    set fit [dict remove $first gm_id]
    set segment [dict get $bias segment]
    set unit [dict get $bias unit]
    set passives [size_passives $fit $aim $segment $unit $max_units]
    set frequency $aim
    set history {}
    set converged 0
    for {set pass 1} {$pass <= [dict get $rules passes]} {incr pass} {
        set sizing [dict create target [dict create freq_hz $freq running_hz $aim] kit $kit \
            devices $devices passives [dict merge $passives $decoupling] regulator $regulator_start \
            sized_for {} time_constants {}]
        set figures [fit_corners ${prefix}_pass$pass $sizing $units $corners $frequency]
        set fitted [list $sizing $frequency]
        set results [dict map {corner run} $figures {
            if {[catch {analyse $run $sizing $frequency} result]} {
                error "pass $pass at $corner: $result"
            }
            set result
        }]
        set tt [dict get $results tt]
        set running [dict get $tt running]
        lappend history [dict create pass $pass passives $passives running $running \
            m6 [dict get $devices m6 model]]

        # vg6 source short of headroom: M6 and its replica move to the low-threshold device
        if {[dict get $devices m6 model] eq "nfet_01v8"} {
            set short {}
            dict for {corner result} $results {
                if {[dict get $result margins XP6] < [dict get $rules headroom]} {
                    lappend short $corner
                }
            }
            if {[llength $short]} {
                foreach role {m6 m6_replica} {
                    dict set devices $role model nfet_01v8_lvt
                }
                set frequency $running
                continue
            }
        }

        set previous [expr {[llength $history] > 1 ? [dict get [lindex $history end-1] running] : 0}]
        set fit [dict filter [dict get $tt values] key gm beta ro go ca cz cw tau cm gao gzo ga coa]
        set next [size_passives $fit $aim [one [dict get $figures tt] r_segment] \
            [one [dict get $figures tt] c_unit] $max_units]
        if {[same_counts $next $passives]
                || ($previous > 0 && abs($running / $previous - 1.0) < [dict get $rules tolerance])} {
            set converged 1
            break
        }
        set passives $next
        set frequency $running
    }
    if {!$converged} {
        limit passes "the predicted running frequency still moved after [dict get $rules passes] passes"
    }

    # regulator, around the converged core
    set per_finger [expr {[dict get $bias current] / double([dict get $bias_m1 fingers])}]
    set unit [one [dict get $figures tt] c_unit]
    lassign [size_regulator ${prefix}_reg $sizing $units $corners $results $running $unit $per_finger] \
        sizing regulated laws holds

    # The running frequency is predicted with VC held where the tail is at its running level, where
    # the OTA's own poles are lower than at the maximum tail. R1, C1 and C2 are sized again from
    # that state's parasitics with the maximum tail's gm, and the maximum tail is fitted again
    # whenever they change.
    set state_frequency $running
    set refined 0
    for {set round 1} {$round <= [dict get $rules passes]} {incr round} {
        set state [fit_corners ${prefix}_running$round $sizing $units $corners $state_frequency 0.0 $holds]
        set states [dict map {corner run} $state {
            if {[catch {analyse $run $sizing $state_frequency} result]} {
                error "running state at $corner: $result"
            }
            set result
        }]
        set moved [expr {abs([dict get $states tt running] / $state_frequency - 1.0)}]
        set state_frequency [dict get $states tt running]
        set merged [dict filter [dict get $states tt values] key gm beta ro go ca cz cw tau cm gao gzo ga coa]
        dict set merged gm [dict get $results tt values gm]
        set next [size_passives $merged $aim [one [dict get $state tt] r_segment] \
            [one [dict get $state tt] c_unit] $max_units]
        lappend history [dict create pass "running $round" passives $passives running $state_frequency \
            m6 [dict get $devices m6 model]]
        if {[same_counts $next $passives] && $moved < [dict get $rules tolerance]} {
            set refined 1
            break
        }
        if {![same_counts $next $passives]} {
            set passives $next
            dict set sizing passives [dict merge $passives $decoupling]
            set figures [fit_corners ${prefix}_refit$round $sizing $units $corners $state_frequency]
            set fitted [list $sizing $state_frequency]
            set results [dict map {corner run} $figures {
                if {[catch {analyse $run $sizing $state_frequency} result]} {
                    error "refit $round at $corner: $result"
                }
                set result
            }]
            lassign [steer_holds ${prefix}_reg$round $sizing $units $corners $results] holds
        }
    }
    if {!$refined} {
        limit passes "the running state's frequency or unit counts still moved after [dict get $rules passes] rounds"
    }
    set mim 0
    foreach key {c1 c2 c_vmid c_vg6 c_zref} {
        incr mim [dict get $sizing passives $key]
    }
    foreach key {c_couple c_hold c_int c_ripple c_delay} {
        incr mim [dict get $sizing regulator $key]
    }
    if {$mim > [dict get $passive cap_mim_m3_1 max_units]} {
        limit units "the core and its regulator need $mim cap_mim_m3_1 units, over the\
            [dict get $passive cap_mim_m3_1 max_units] the unit library allows in one block"
    }
    set tt [dict get $results tt]
    set frequency $state_frequency
    dict for {corner result} $states {
        dict set results $corner running_max [dict get $results $corner running]
        dict set results $corner running [dict get $result running]
        dict set results $corner running_excess [dict get $result excess]
        dict set results $corner vc_running [dict get $holds $corner]
    }
    if {[dict get $options judge]} {
        judge $results
    }

    # supply steps and reference time constants
    set steps [dict create]
    foreach {direction offset} [list up [dict get $rules supply_step] down [expr {-[dict get $rules supply_step]}]] {
        set stepped [fit_corners ${prefix}_$direction $sizing $units $corners $frequency $offset]
        dict for {corner run} $stepped {
            set moved [dict get [analyse $run $sizing $frequency] running]
            dict set steps $corner $direction \
                [expr {100.0 * ($moved / [dict get $results $corner running_max] - 1.0)}]
        }
    }
    # the reference time constants of the last fit at the maximum tail, run again at tt with them
    lassign $fitted fitted_sizing fitted_frequency
    set tt_run [dict get [fit_corners ${prefix}_taus $fitted_sizing $units [dict filter $corners key tt] \
        $fitted_frequency 0.0 {} 1] tt]
    set constants [dict create]
    foreach node {vmid vg6 zref} {
        dict set constants $node [one $tt_run tau_$node]
    }
    set values [dict get $tt values]
    set swing [dict get $tt swing]
    set out_ratio [expr {[dict get $swing out] / [dict get $swing a]}]
    dict set sizing sized_for [dict create \
        running_hz [dict get $tt running] excess [dict get $tt excess] gm_boundary [dict get $tt gm_boundary] \
        gm [dict get $values gm] beta [dict get $values beta] ro [dict get $values ro] \
        go [dict get $values go] r1 [dict get $values r1] r2 [dict get $values r2] \
        c1 [dict get $values c1] c2 [dict get $values c2] ca [dict get $values ca] \
        cz [dict get $values cz] cw [dict get $values cw] tau [dict get $values tau] \
        cm [dict get $values cm] gao [dict get $values gao] gzo [dict get $values gzo] \
        ga [dict get $values ga] coa [dict get $values coa] \
        r1_boundary [dict get $tt r1_boundary] amplitude_a [dict get $regulated reference_a] \
        pair_gm_id_table [dict get $first gm_id] pair_gm_id [dict get $tt pair_gm_id] \
        swing_out_pp [expr {2.0 * $out_ratio * [dict get $regulated reference_a]}] tail [dict get $tt tail] \
        bias_current [dict get $bias current]]
    dict for {key value} [dict remove $regulated reference_a] {
        dict set sizing sized_for $key $value
    }
    dict set sizing sized_for mim_units $mim
    dict set sizing time_constants $constants

    set report [dict create passes $history corners $results steps $steps regulator $regulated laws $laws]
    if {[dict get $options transients]} {
        set slowest [tcl::mathfunc::min {*}[lmap {corner result} $results {dict get $result running}]]
        set stop [expr {[dict get $rules enable] + 5e-6 + 40.0 / (0.7 * $slowest)}]
        set stop [expr {ceil($stop * 1e7) / 1e7}]
        set names [lmap name $transient_corners {
            if {![dict exists $corners $name]} continue
            set name
        }]
        dict set report transients [transients ${prefix}_tran $sizing $units $corners \
            $names $stop [start_floor $sizing]]
        dict set report stop $stop
    }
    return [list $sizing $report]
}

# Settled swing at OUT under which an oscillator counts as not started: half the sized one
proc ::apasizer::size::start_floor {sizing} {
    if {![dict exists $sizing sized_for swing_out_pp]} {
        error "the sizing names no swing_out_pp"
    }
    return [expr {0.5 * [dict get $sizing sized_for swing_out_pp]}]
}

# Corner with the least or greatest figure, as {corner value}; the first such corner wins a tie
proc ::apasizer::size::worst_corner {figures sense} {
    if {$sense ni {least greatest}} {
        error "worst corner: sense must be least or greatest, not '$sense'"
    }
    if {[dict size $figures] == 0} {
        error "worst corner: no figures"
    }
    set best {}
    dict for {corner value} $figures {
        if {![::apasizer::ngspice::is_number $value]} {
            error "worst corner: $corner has no number but '$value'"
        }
        if {$best eq ""
                || ($sense eq "least" && $value < [lindex $best 1])
                || ($sense eq "greatest" && $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}
