# Regulator sizing: reference, hold capacitor and loop, from the detector's law and the tail's steering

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
# there. The share copy's fingers put the regulated amplitude nearest the reference rule at tt.
proc ::apasizer::size::size_regulator {prefix sizing units corners results frequency unit per_finger} {
    variable rules
    lassign [steer_holds $prefix $sizing $units $corners $results] holds steers
    set amplitudes {0 0.01 0.015 0.02 0.025 0.03 0.04 0.06}
    set fingers [dict get $sizing devices share_copy fingers]
    set sources [dict get $sizing devices reference_source fingers]
    set runs [law_runs $prefix $sizing $units $corners $frequency $amplitudes $holds]

    set choice [share_choice $runs $amplitudes $fingers $sources]
    dict with choice {}
    dict set sizing devices share_copy fingers $copy
    dict set sizing devices reference_source fingers $source
    set ratio [expr {$copy / double($source)}]
    set laws [corner_laws $runs $amplitudes $fingers $sources $ratio $holds]

    set detector [expr {$copy * [law_slope $curve $amplitude]}]
    set steer [dict get $steers tt]
    set loop [regulator_loop $sizing $results $amplitude $detector $steer $unit $per_finger]
    dict set sizing regulator [dict merge [dict get $sizing regulator] [dict get $loop counts]]
    set figures [dict create reference_a $amplitude share_ratio $ratio \
        growth_rate [dict get $loop growth_rate] growth_corner [dict get $loop growth_corner] \
        loop_hz [expr {[dict get $loop loop] / (2 * acos(-1.0))}] \
        detector_slope $detector steer_slope $steer rate_per_amp [dict get $loop rate_per_amp] \
        hold_decay [dict get $loop hold_decay] \
        loop_tau [expr {1.0 / ([dict get $rules damping] * [dict get $loop loop])}] \
        reference_current [expr {$source * $reference}] vc_running [dict get $holds tt] \
        share_margin $margin]
    return [list $sizing $figures $laws $holds]
}

# Law runs at every corner with VC held at its running level; returns corner -> figures
proc ::apasizer::size::law_runs {prefix sizing units corners frequency amplitudes holds} {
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
    return [dict map {name corner} $corners {dict get $figures ${prefix}_law_$name}]
}

# Reference: whole fingers of the share copy and of the reference source, as {copy source
# amplitude margin curve reference}, with the tt law's curve and reference per source finger. The
# share diode keeps its finger, so that the copy's error from its higher drain voltage stays the
# one the law run measured.
proc ::apasizer::size::share_choice {runs amplitudes fingers sources} {
    variable rules
    lassign [law_curve [dict get $runs tt] $amplitudes $fingers] curve reference
    set reference [expr {$reference / $sources}]
    set best {}
    set rests [dict create]
    dict for {name run} $runs {
        lassign [law_curve $run $amplitudes $fingers] corner_curve corner_reference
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
    return [dict create copy $copy source $source amplitude $amplitude \
        margin [expr {$copy * $least / $source - 1.0}] curve $curve reference $reference]
}

# Regulated amplitude and law figures of every corner at the share ratio
proc ::apasizer::size::corner_laws {runs amplitudes fingers sources ratio holds} {
    set laws [dict create]
    dict for {name run} $runs {
        lassign [law_curve $run $amplitudes $fingers] corner_curve corner_reference
        set corner_reference [expr {$corner_reference / $sources}]
        if {[catch {law_amplitude $corner_curve [expr {$corner_reference / $ratio}]} corner_amplitude]} {
            limit regulator "at $name: $corner_amplitude"
        }
        dict set laws $name [dict create amplitude $corner_amplitude reference $corner_reference \
            share_rest [one $run share_0] sink_rest [lindex $corner_curve 1] vc [dict get $holds $name]]
    }
    return $laws
}

# Hold capacitor and loop, as their unit counts and figures. The loop is a double integrator (the
# envelope and the integrator), damped by r_zero and set loop_ratio times slower than the slowest
# growth at the maximum tail.
proc ::apasizer::size::regulator_loop {sizing results amplitude detector steer unit per_finger} {
    variable rules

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
    set integrator [expr {$amplitude * $rate_per_amp * $steer * $detector / ($loop ** 2)}]
    set c_int [expr {max(1, int(round($integrator / $unit)))}]
    set segment [dict get $results tt r_narrow]
    set zero [expr {2.0 * [dict get $rules damping] / ($loop * $c_int * $unit)}]
    set r_zero [expr {max(1, int(round($zero / $segment)))}]
    set c_ripple [expr {max(1, int(round($c_int / double([dict get $rules ripple_ratio]))))}]
    return [dict create counts [dict create c_hold $hold c_int $c_int r_zero $r_zero c_ripple $c_ripple] \
        growth_rate $slow_rate growth_corner $slow_corner loop $loop rate_per_amp $rate_per_amp \
        hold_decay [expr {$detector_tail / ($hold * $unit)}]]
}
