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

    variable sections {target kit composite devices passives regulator sized_for time_constants}
    variable passive_keys {r1 r2 c1 c2 c_vmid c_vg6 c_zref}
    variable regulator_keys {r_gate r_load r_mid r_zero c_couple c_hold c_int c_ripple c_delay}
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
    foreach field {side max_units} {
        if {[catch {dict get $body cap_mim_m3_1 $field} value] || ![::apasizer::gmid::is_positive $value]} {
            error "passive units $path: cap_mim_m3_1 has no positive $field"
        }
    }
    if {[catch {::apasizer::composite::kinds_of $body} message]} {
        error "passive units $path: $message"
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
    if {[catch {::apasizer::composite::check [dict get $sizing composite]} message]} {
        error $message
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

# Bias cell's branch current and M1's gm at tt, 27 C, with one wide resistor unit and one MIM unit
proc ::apasizer::size::bias_point {passive composite name} {
    variable bias_m1
    set model [dict get $bias_m1 model]
    set side [dict get $passive cap_mim_m3_1 side]
    set deck [join [list "* cgm_bias operating point" \
        [::apasizer::ngspice::corner_header tt 1.8 27] ".include [bias_netlist]" \
        "VDD VDD 0 1.8" "VEN EN 0 1.8" "XB VDD 0 EN NBIAS PBIAS VMID cgm_bias" \
        {*}[::apasizer::composite::unit_lines XRP RP 0 0 $composite wide] "VRP RP 0 0.1" \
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
    set options [dict merge {prefix size transients 1 kit "" judge 1 devices {}} $args]
    set job [setup $freq $options]
    set core [first_passes $job]
    set core [regulate $job $core]
    set core [running_state $job $core]
    set core [final_checks $job $core]

    set steps [supply_steps $job $core]
    set constants [reference_constants $job $core]
    set sizing [dict get $core sizing]
    dict set sizing sized_for [sized_for $job $core]
    dict set sizing time_constants $constants

    set report [dict create passes [dict get $core history] corners [dict get $core results] \
        composite [dict create fits [dict get $job resistor_fits] conditions [dict get $job conditions] \
            restored [dict get $core restored]] \
        steps $steps regulator [dict get $core regulated] laws [dict get $core laws]]
    if {[dict get $options transients]} {
        lassign [sizing_transients $job $sizing [dict get $core results]] stop transients
        dict set report transients $transients
        dict set report stop $stop
    }
    return [list $sizing $report]
}

# Kit, unit library, corners, the bias cell's run and the first guess of the fit
proc ::apasizer::size::setup {freq options} {
    variable rules
    variable templates
    variable decoupling
    variable regulator_start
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

    lassign [::apasizer::composite::design $passive $corners ${prefix}_composite] composite conditions fits
    set bias [bias_point $passive $composite ${prefix}_bias]
    set devices $templates
    dict for {role device} [dict get $options devices] {
        dict set devices $role [dict merge [dict get $devices $role] $device]
    }
    return [dict create freq $freq kit $kit prefix $prefix units $units passive $passive \
        composite $composite conditions $conditions resistor_fits $fits \
        max_units $max_units corners $corners aim $aim bias $bias devices $devices \
        first [first_fit $bias $devices] judge [dict get $options judge]]
}

# fitted equation values that size_passives takes from a corner's result
proc ::apasizer::size::fit_of {result} {
    return [dict filter [dict get $result values] key gm beta ro go ca cz cw tau cm gao gzo ga coa]
}

# Passes at the maximum tail until the unit counts or the running frequency settle
proc ::apasizer::size::first_passes {job} {
    variable rules
    variable decoupling
    variable regulator_start
    dict with job {}
    set passives [size_passives [dict remove $first gm_id] $aim [dict get $bias segment] \
        [dict get $bias unit] $max_units]
    set frequency $aim
    set history {}
    for {set pass 1} {$pass <= [dict get $rules passes]} {incr pass} {
        set sizing [dict create target [dict create freq_hz $freq running_hz $aim] kit $kit \
            composite $composite devices $devices passives [dict merge $passives $decoupling] regulator $regulator_start \
            sized_for {} time_constants {}]
        set figures [fit_corners ${prefix}_pass$pass $sizing $units $corners $frequency]
        set results [analyse_corners $figures $sizing $frequency "pass $pass"]
        set running [dict get $results tt running]
        lappend history [dict create pass $pass passives $passives running $running \
            m6 [dict get $devices m6 model]]

        # vg6 source short of headroom: M6 and its replica move to the low-threshold device
        if {[dict get $devices m6 model] eq "nfet_01v8" && [m6_short $results]} {
            foreach role {m6 m6_replica} {
                dict set devices $role model nfet_01v8_lvt
            }
            set frequency $running
            continue
        }

        set previous [expr {[llength $history] > 1 ? [dict get [lindex $history end-1] running] : 0}]
        set next [size_passives [fit_of [dict get $results tt]] $aim [one [dict get $figures tt] r_segment] \
            [one [dict get $figures tt] c_unit] $max_units]
        if {[same_counts $next $passives]
                || ($previous > 0 && abs($running / $previous - 1.0) < [dict get $rules tolerance])} {
            return [dict create sizing $sizing figures $figures fitted [list $sizing $frequency] \
                results $results running $running passives $passives history $history devices $devices]
        }
        set passives $next
        set frequency $running
    }
    limit passes "the predicted running frequency still moved after [dict get $rules passes] passes"
}

# 1 when the vg6 source is short of headroom at any corner
proc ::apasizer::size::m6_short {results} {
    variable rules
    dict for {corner result} $results {
        if {[dict get $result margins XP6] < [dict get $rules headroom]} {
            return 1
        }
    }
    return 0
}

# regulator, around the converged core
proc ::apasizer::size::regulate {job core} {
    variable bias_m1
    set per_finger [expr {[dict get $job bias current] / double([dict get $bias_m1 fingers])}]
    set unit [one [dict get $core figures tt] c_unit]
    lassign [size_regulator [dict get $job prefix]_reg [dict get $core sizing] [dict get $job units] \
        [dict get $job corners] [dict get $core results] [dict get $core running] $unit $per_finger] \
        sizing regulated laws holds
    return [dict merge $core [dict create sizing $sizing regulated $regulated laws $laws holds $holds]]
}

# The running frequency is predicted with VC held where the tail is at its running level, where
# the OTA's own poles are lower than at the maximum tail. R1, C1 and C2 are sized again from
# that state's parasitics with the maximum tail's gm, and the maximum tail is fitted again
# whenever they change.
proc ::apasizer::size::running_state {job core} {
    variable rules
    variable decoupling
    set prefix [dict get $job prefix]
    set units [dict get $job units]
    set corners [dict get $job corners]
    dict with core {}
    set state_frequency $running
    for {set round 1} {$round <= [dict get $rules passes]} {incr round} {
        set state [fit_corners ${prefix}_running$round $sizing $units $corners $state_frequency 0.0 $holds]
        set states [analyse_corners $state $sizing $state_frequency "running state"]
        set moved [expr {abs([dict get $states tt running] / $state_frequency - 1.0)}]
        set state_frequency [dict get $states tt running]
        set merged [fit_of [dict get $states tt]]
        dict set merged gm [dict get $results tt values gm]
        set next [size_passives $merged [dict get $job aim] [one [dict get $state tt] r_segment] \
            [one [dict get $state tt] c_unit] [dict get $job max_units]]
        lappend history [dict create pass "running $round" passives $passives running $state_frequency \
            m6 [dict get $devices m6 model]]
        if {[same_counts $next $passives] && $moved < [dict get $rules tolerance]} {
            return [dict merge $core [dict create sizing $sizing figures $figures fitted $fitted \
                results $results passives $passives history $history holds $holds states $states \
                frequency $state_frequency]]
        }
        if {![same_counts $next $passives]} {
            set passives $next
            dict set sizing passives [dict merge $passives $decoupling]
            set figures [fit_corners ${prefix}_refit$round $sizing $units $corners $state_frequency]
            set fitted [list $sizing $state_frequency]
            set results [analyse_corners $figures $sizing $state_frequency "refit $round"]
            lassign [steer_holds ${prefix}_reg$round $sizing $units $corners $results] holds
        }
    }
    limit passes "the running state's frequency or unit counts still moved after [dict get $rules passes] rounds"
}

# MIM units of the core and its regulator, the running state joined to each corner's figures,
# and the limits
proc ::apasizer::size::final_checks {job core} {
    set sizing [dict get $core sizing]
    set most [dict get $job passive cap_mim_m3_1 max_units]
    set mim 0
    foreach key {c1 c2 c_vmid c_vg6 c_zref} {
        incr mim [dict get $sizing passives $key]
    }
    foreach key {c_couple c_hold c_int c_ripple c_delay} {
        incr mim [dict get $sizing regulator $key]
    }
    if {$mim > $most} {
        limit units "the core and its regulator need $mim cap_mim_m3_1 units, over the\
            $most the unit library allows in one block"
    }

    # tt at the maximum tail is kept for sized_for before the running state joins it
    set results [dict get $core results]
    set tt [dict get $results tt]
    dict for {corner result} [dict get $core states] {
        dict set results $corner running_max [dict get $results $corner running]
        dict set results $corner running [dict get $result running]
        dict set results $corner running_excess [dict get $result excess]
        dict set results $corner vc_running [dict get $core holds $corner]
    }
    if {[dict get $job judge]} {
        judge $results
    }

    # the passive corners with res_xhigh_po's coefficients restored, inside the corner row's margin
    set running [dict map {corner result} $results {dict get $result running}]
    set restored [::apasizer::composite::restored_frequencies [dict get $sizing composite] \
        [dict get $job conditions] [dict get $job resistor_fits] $running]
    set bounds [dict get [::apasizer::crossings::limits [::apasizer::crossings::rows] 0.0] f_margin]
    set short [::apasizer::composite::short_of_margin $restored $bounds]
    if {[dict get $job judge] && $short ne ""} {
        limit composite [lindex $short 1]
    }
    dict set sizing composite area_um2 [resistor_area $sizing]
    return [dict merge $core [dict create sizing $sizing results $results tt $tt mim $mim restored $restored]]
}

# Drawn body area of the composite units of the core and its regulator, in um2
proc ::apasizer::size::resistor_area {sizing} {
    set counts [dict create wide 0 narrow 0]
    foreach {instance key top bottom} $::apasizer::netlist::resistors {
        dict incr counts wide [dict get $sizing passives $key]
    }
    foreach {instance key top bottom} $::apasizer::netlist::regulator_resistors {
        dict incr counts narrow [dict get $sizing regulator $key]
    }
    return [::apasizer::composite::area [dict get $sizing composite] $counts]
}

# Running frequency at each corner with the supply stepped up and down, in percent
proc ::apasizer::size::supply_steps {job core} {
    variable rules
    set sizing [dict get $core sizing]
    set frequency [dict get $core frequency]
    set steps [dict create]
    foreach {direction offset} [list up [dict get $rules supply_step] down [expr {-[dict get $rules supply_step]}]] {
        set stepped [fit_corners [dict get $job prefix]_$direction $sizing [dict get $job units] \
            [dict get $job corners] $frequency $offset]
        dict for {corner run} $stepped {
            set moved [dict get [analyse $run $sizing $frequency] running]
            dict set steps $corner $direction \
                [expr {100.0 * ($moved / [dict get $core results $corner running_max] - 1.0)}]
        }
    }
    return $steps
}

# the reference time constants of the last fit at the maximum tail, run again at tt with them
proc ::apasizer::size::reference_constants {job core} {
    lassign [dict get $core fitted] fitted_sizing fitted_frequency
    set tt_run [dict get [fit_corners [dict get $job prefix]_taus $fitted_sizing [dict get $job units] \
        [dict filter [dict get $job corners] key tt] $fitted_frequency 0.0 {} 1] tt]
    set constants [dict create]
    foreach node {vmid vg6 zref} {
        dict set constants $node [one $tt_run tau_$node]
    }
    return $constants
}

# The sized_for section: tt at the maximum tail, the regulator's figures and the MIM units
proc ::apasizer::size::sized_for {job core} {
    set tt [dict get $core tt]
    set regulated [dict get $core regulated]
    set values [dict get $tt values]
    set swing [dict get $tt swing]
    set out_ratio [expr {[dict get $swing out] / [dict get $swing a]}]
    set section [dict create \
        running_hz [dict get $tt running] excess [dict get $tt excess] gm_boundary [dict get $tt gm_boundary] \
        gm [dict get $values gm] beta [dict get $values beta] ro [dict get $values ro] \
        go [dict get $values go] r1 [dict get $values r1] r2 [dict get $values r2] \
        c1 [dict get $values c1] c2 [dict get $values c2] ca [dict get $values ca] \
        cz [dict get $values cz] cw [dict get $values cw] tau [dict get $values tau] \
        cm [dict get $values cm] gao [dict get $values gao] gzo [dict get $values gzo] \
        ga [dict get $values ga] coa [dict get $values coa] \
        r1_boundary [dict get $tt r1_boundary] amplitude_a [dict get $regulated reference_a] \
        pair_gm_id_table [dict get $job first gm_id] pair_gm_id [dict get $tt pair_gm_id] \
        swing_out_pp [expr {2.0 * $out_ratio * [dict get $regulated reference_a]}] tail [dict get $tt tail] \
        bias_current [dict get $job bias current]]
    dict for {key value} [dict remove $regulated reference_a] {
        dict set section $key $value
    }
    dict set section mim_units [dict get $core mim]
    return $section
}

# Transients of the finished sizing, as {stop results}
proc ::apasizer::size::sizing_transients {job sizing results} {
    variable rules
    variable transient_corners
    set corners [dict get $job corners]
    set slowest [tcl::mathfunc::min {*}[lmap {corner result} $results {dict get $result running}]]
    set stop [expr {[dict get $rules enable] + 5e-6 + 40.0 / (0.7 * $slowest)}]
    set stop [expr {ceil($stop * 1e7) / 1e7}]
    set names [lmap name $transient_corners {
        if {![dict exists $corners $name]} continue
        set name
    }]
    set runs [transients [dict get $job prefix]_tran $sizing [dict get $job units] $corners \
        $names $stop [start_floor $sizing]]
    return [list $stop $runs]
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
