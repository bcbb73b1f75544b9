# The vdiba_osc netlist, typed out from a sizing

namespace eval ::apasizer::netlist {
    # instance name, role in the sizing, drain gate source body
    variable transistors {
        XMA  pair         {DA A T T}
        XMB  pair         {Z VMID T T}
        XPA  load         {DA DA VDD VDD}
        XPB  load         {Z DA VDD VDD}
        XMT  tail         {T NT VSS VSS}
        XMTI tail_input   {TD NT VSS VSS}
        XMTC tail_copy    {NT VMID TD TD}
        XPT  tail_source  {NT PBIAS VDD VDD}
        XM5  m5           {OUT Z VSS VSS}
        XM6  m6           {VDD VG6 OUT OUT}
        XM5R zref_diode   {ZREF ZREF VSS VSS}
        XPZ  zref_source  {ZREF PBIAS VDD VDD}
        XND6 vg6_sink     {PD6 NBIAS VSS VSS}
        XPD6 vg6_diode    {PD6 PD6 VDD VDD}
        XP6  vg6_source   {VG6 PD6 VDD VDD}
        XM6R m6_replica   {VG6 VG6 VMID VMID}
        XS6  vmid_return  {VMID NBIAS VSS VSS}
    }

    # passive name, unit count key, top node, bottom node
    variable resistors {
        XR1 r1 OUT A
        XR2 r2 Z ZREF
    }
    variable capacitors {
        XC1 c1 A VSS
        XC2 c2 A Z
        XCV c_vmid VMID VSS
        XCG c_vg6 VG6 VSS
        XCZ c_zref ZREF VSS
    }

    # amplitude regulator: preamplifier, share detector, integrator, tail steering and hold
    variable regulator_ports {VDD VSS EN NBIAS PBIAS VMID A NT}
    variable regulator_transistors {
        XMD1 reg_pair         {D1 G1 SD SD}
        XMD2 reg_pair         {D2 VMID SD SD}
        XMDT reg_pair_tail    {SD NBIAS VSS VSS}
        XMR1 detector         {P12 D1 RS RS}
        XMR2 detector         {P12 D2 RS RS}
        XMR3 detector         {PD3 CM RS RS}
        XMRT detector_tail    {RS NBIAS VSS VSS}
        XP12 detector_load    {P12 P12 VDD VDD}
        XPD3 share_diode      {PD3 PD3 VDD VDD}
        XPDC share_copy       {ND3 PD3 VDD VDD}
        XND3 share_sink_diode {ND3 ND3 VSS VSS}
        XNDC share_sink       {VC ND3 VSS VSS}
        XPRF reference_source {VC PBIAS VDD VDD}
        XMS  steer            {NT VC SS SS}
        XMSL steer_clamp      {SS NBIAS VSS VSS}
        XENP enable_p         {ENR EN VDD VDD}
        XENN enable_n         {ENR EN VSS VSS}
        XPDL delay_source     {DLY PBIAS VDD VDD}
        XNDL delay_reset      {DLY ENR VSS VSS}
        XHP  hold_p           {HOLD DLY VDD VDD}
        XHN  hold_n           {HOLD DLY VSS VSS}
        XHS  hold_switch      {VC HOLD VP VSS}
        XPP  preset_source    {VP PBIAS VDD VDD}
        XNP  preset_diode     {VP VP VSS VSS}
    }
    variable regulator_resistors {
        XRG  r_gate  G1 VMID
        XRL1 r_load  VDD D1
        XRL2 r_load  VDD D2
        XRM1 r_mid   D1 CM
        XRM2 r_mid   D2 CM
        XRZ  r_zero  VC CI
    }
    variable regulator_capacitors {
        XCC c_couple A G1
        XCH c_hold RS VSS
        XCI c_int CI VSS
        XCP c_ripple VC VSS
        XCD c_delay DLY VSS
    }
}

proc ::apasizer::netlist::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc ::apasizer::netlist::transistor_line {name device nodes} {
    dict with device {}
    set width [number [expr {$wf * $fingers}]]
    return "$name [join $nodes] sky130_fd_pr__$model L=[number $l] W=$width nf=$fingers"
}

proc ::apasizer::netlist::capacitor_lines {name count top bottom units} {
    set side [number [dict get $units passive cap_mim_m3_1 side]]
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "${name}_$k $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
    }
    return $lines
}

# The regulator's subcircuit. Its resistors are of the narrow composite units, which the detector
# needs for its high values; none of them sets the frequency.
proc ::apasizer::netlist::regulator_subcircuit {sizing units} {
    variable regulator_ports
    variable regulator_transistors
    variable regulator_resistors
    variable regulator_capacitors
    set devices [dict get $sizing devices]
    set passives [dict get $sizing regulator]
    set lines [list ".subckt vdiba_reg [join $regulator_ports]"]
    foreach {instance role nodes} $regulator_transistors {
        lappend lines [transistor_line $instance [dict get $devices $role] $nodes]
    }
    foreach {instance key top bottom} $regulator_resistors {
        lappend lines {*}[::apasizer::composite::series_lines $instance [dict get $passives $key] $top $bottom \
            [dict get $sizing composite] narrow]
    }
    foreach {instance key top bottom} $regulator_capacitors {
        lappend lines {*}[capacitor_lines $instance [dict get $passives $key] $top $bottom $units]
    }
    lappend lines ".ends vdiba_reg"
    return [join $lines \n]
}

# Subcircuit text, the regulator's first. With open set, R1, R2, C1 and C2 are left out and A and
# Z become ports, for the admittance fit of the active part, and the regulator is not repeated.
proc ::apasizer::netlist::subcircuit {sizing units {open 0}} {
    variable transistors
    variable resistors
    variable capacitors
    set devices [dict get $sizing devices]
    set passives [dict get $sizing passives]
    set name [expr {$open ? "vdiba_osc_open" : "vdiba_osc"}]
    set ports [expr {$open ? "VDD VSS EN OUT A Z" : "VDD VSS EN OUT"}]

    set lines {}
    if {!$open} {
        lappend lines [regulator_subcircuit $sizing $units] ""
    }
    variable regulator_ports
    lappend lines ".subckt $name $ports" "XBIAS VDD VSS EN NBIAS PBIAS VMID cgm_bias" \
        "XREG [join $regulator_ports] vdiba_reg" ""
    lappend lines "* OTA, tail and buffer; bodies off VSS sit in isolated p-wells"
    foreach {instance role nodes} $transistors {
        lappend lines [transistor_line $instance [dict get $devices $role] $nodes]
    }
    lappend lines "" "* resistors in whole composite units, capacitors in whole MIM units"
    foreach {instance key top bottom} $resistors {
        if {$open} {
            continue
        }
        lappend lines {*}[::apasizer::composite::series_lines $instance [dict get $passives $key] $top $bottom \
            [dict get $sizing composite] wide]
    }
    foreach {instance key top bottom} $capacitors {
        if {$open && $key in {c1 c2}} {
            continue
        }
        lappend lines {*}[capacitor_lines $instance [dict get $passives $key] $top $bottom $units]
    }
    if {$open} {
        lappend lines "" "* probes for the time constants of the reference nodes"
        foreach node {VMID VG6 ZREF} {
            lappend lines "IP$node VSS $node DC 0 AC 0"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc ::apasizer::netlist::text {sizing units {source ""}} {
    set head [list \
        "* vdiba_osc: generated by bin/apasizer netlist (lib/apasizer/netlist.tcl) from $source, do not edit" \
        "* single-VDIBA oscillator for [dict get $sizing target freq_hz] Hz with its amplitude regulator, needs cgm_bias"]
    return "[join $head \n]\n[subcircuit $sizing $units]\n"
}
