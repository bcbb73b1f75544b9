# Fits of the core at every corner: its operating point, admittances and the equation's prediction

namespace eval ::apasizer::size {
    # node sets for the operating point, which can otherwise settle with out below VSS
    variable levels {vmid 0.76 a 0.76 z 0.7 zref 0.7 vg6 1.4 t 0.18 td 0.18 nt 0.6 da 0.55
        xreg.g1 0.76 xreg.d1 1.4 xreg.d2 1.4 xreg.cm 1.4 xreg.sd 0.2 xreg.rs 0.8
        xreg.p12 1.3 xreg.pd3 1.3 xreg.nd3 0.5 xreg.vp 0.45 xreg.ss 0.0 xreg.dly 1.6 xreg.hold 0.0}

    # which swing eats into each device's margin: node and weight of its amplitude
    variable exposure {
        XMA {a 1.0}  XMB {z 1.0 a 0.5}  XPB {z 1.0}  XMT {a 0.5}
        XM5 {out 1.0}  XM6 {out 1.0}
    }

    # .option lines of the fit deck, tried in turn at a corner whose operating point is stray (see
    # fit_corners). More gmin steps, because the default dynamic stepping can run a res_xhigh_po body
    # out of range, and a shunt on every node. Each was seen to fail where another holds: without a
    # shunt, pass 1 at tt settled with z at -1.08 V; with 1 TOhm, the running state at sf_hot_low
    # settled with z at 3.32 V; 10 GOhm held at both.
    variable convergence_aids {{gminsteps=20 rshunt=1e10} {gminsteps=20} {gminsteps=20 rshunt=1e12}}
}

proc ::apasizer::size::instance_path {instance model} {
    return "@m.x1.[string tolower $instance].msky130_fd_pr__$model"
}

# Operating point of the whole core, then the admittances of its active part at frequency: the
# open copy has R1, R2, C1 and C2 removed and a, z and out held at the first copy's levels.
# One composite unit of each kind and one MIM unit are measured beside it at the same corner. With taus, the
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
    set lines [list \
        ".option $aid" \
        ".nodeset [join $hints] v(out1)=[dict get $levels a]" \
        [fit_core $sizing $units $hold] \
        [::apasizer::netlist::subcircuit $sizing $units 1] \
        "VDD VDD 0 {vdd}" "VEN EN 0 {vdd}" \
        "X1 VDD 0 EN OUT1 vdiba_osc" "CL1 OUT1 0 $load" \
        "VDD2 VDD2 0 {vdd}" "X2 VDD2 0 EN OUT A Z vdiba_osc_open" "CL2 OUT 0 $load" \
        "VA A 0 DC 0 AC 0" "VZ Z 0 DC 0 AC 0" "VO OUT 0 DC 0 AC 0" \
        {*}[::apasizer::composite::unit_lines XRP RP 0 0 [dict get $sizing composite] wide] \
        "VRP RP 0 0.1" \
        {*}[::apasizer::composite::unit_lines XRN RN 0 0 [dict get $sizing composite] narrow] \
        "VRN RN 0 0.1" \
        "XCP CP 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $units passive cap_mim_m3_1 side] L=[dict get $units passive cap_mim_m3_1 side]" \
        "VCP CP 0 DC 0 AC 0" \
        {*}[::apasizer::composite::unit_lines XRQ RQ RQ 0 [dict get $sizing composite] wide] \
        "VRQ RQ 0 DC 0 AC 0" \
        ".control" "set num_threads=1" "op"]
    lappend lines {*}[fit_operating_point $sizing] {*}[fit_admittances $frequency]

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

# The core of the fit deck: the OTA's output current is read at its two drain terminals, by
# zero-volt sources
proc ::apasizer::size::fit_core {sizing units hold} {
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
    return $full
}

# Control lines of the operating point: node levels, supply current, passives and every transistor
proc ::apasizer::size::fit_operating_point {sizing} {
    set lines {}
    foreach node {vmid vg6 z zref a t td nt da pbias nbias} {
        lappend lines "let v_$node = v(x1.$node)"
    }
    lappend lines "let v_open_vmid = v(x2.vmid)" "let v_open_t = v(x2.t)" "print v_open_vmid v_open_t"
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
    return $lines
}

# Control lines of the open copy's admittances at frequency, one source of a, z and out at a time,
# then the MIM unit and a wide resistor unit's capacitance to its body
proc ::apasizer::size::fit_admittances {frequency} {
    set lines [list "alter va dc = \$&v_a" "alter vz dc = \$&v_z" "alter vo dc = \$&v_out" \
        "alter vcp acmag = 1" "alter vrq acmag = 1"]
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
    return $lines
}

proc ::apasizer::size::fit_wanted {{taus 0}} {
    set wanted {v_vmid v_vg6 v_z v_zref v_a v_t v_out v_open_vmid v_open_t idd r_segment r_narrow c_unit
        c_segment ota_out}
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
    # each resistor unit's capacitance to its body, half at either end of R1 and at z for R2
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
# empty when every level is inside; open_vmid and open_t are the open copy's. A missing or garbled
# level is an error.
proc ::apasizer::size::stray_level {figures} {
    foreach node {vmid vg6 z zref a t out open_vmid open_t} {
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

# analyse of every corner's run; an error names the step (what) and the corner
proc ::apasizer::size::analyse_corners {figures sizing frequency what} {
    dict map {corner run} $figures {
        if {[catch {analyse $run $sizing $frequency} result]} {
            error "$what at $corner: $result"
        }
        set result
    }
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
