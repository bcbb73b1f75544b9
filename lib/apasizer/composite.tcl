# Composite resistor units: res_xhigh_po and res_high_po in series, at one ratio k

namespace eval ::apasizer::composite {
    variable kinds {wide narrow}

    # k sets the frequency through the wide units, so it is chosen on them
    variable deciding wide

    # the ratios tried, and the part lengths of the linear fits of R against L, in um
    variable ratio_least 0.5
    variable ratio_most 12.0
    variable ratio_step 0.01
    variable probe_lengths {3 9}
    variable grid 0.01
}

# The composite kinds of the passive units, checked
proc ::apasizer::composite::kinds_of {passive} {
    variable kinds
    set result [dict create]
    foreach kind $kinds {
        if {![dict exists $passive $kind]} {
            error "passive units have no composite kind $kind"
        }
        set entry [dict get $passive $kind]
        foreach {key pattern} {xhigh {^res_xhigh_po_\w+$} high {^res_high_po_\w+$}} {
            if {![dict exists $entry $key] || ![regexp $pattern [dict get $entry $key]]} {
                error "composite kind $kind has no $key model like $pattern"
            }
        }
        foreach key {xhigh_length xhigh_width high_width} {
            if {![dict exists $entry $key] || ![::apasizer::gmid::is_positive [dict get $entry $key]]} {
                error "composite kind $kind has no positive $key"
            }
        }
        set parallel [expr {[dict exists $entry xhigh_parallel] ? [dict get $entry xhigh_parallel] : 1}]
        if {![regexp {^[1-9][0-9]*$} $parallel]} {
            error "composite kind $kind has xhigh_parallel '$parallel', not a whole count of one or more"
        }
        dict set entry xhigh_parallel $parallel
        if {[dict exists $entry resistance] && ![::apasizer::gmid::is_positive [dict get $entry resistance]]} {
            error "composite kind $kind has a resistance that is not positive"
        }
        dict set result $kind $entry
    }
    return $result
}

# conditions

# The resistor conditions k is judged at: tt's temperature at the typical level, and each corner
# with a res level other than typical, at its own temperature and at tt's
proc ::apasizer::composite::conditions {corners} {
    if {![dict exists $corners tt]} {
        error "the corners have no tt"
    }
    set nominal [dict get $corners tt temp]
    set result [dict create typ [list typ $nominal]]
    dict for {name corner} $corners {
        set res [dict get $corner res]
        if {$res eq "typ"} {
            continue
        }
        dict set result ${res}_nominal [list $res $nominal]
        dict set result $name [list $res [dict get $corner temp]]
    }
    if {[dict size $result] == 1} {
        error "no corner moves the resistors off their typical level"
    }
    return $result
}

# Deck of one condition: each kind's res_xhigh_po part as the kit runs it and with its
# coefficients restored, and its res_high_po part, each at the two probe lengths
proc ::apasizer::composite::deck {kinds res temp} {
    variable probe_lengths
    set library [::apasizer::ngspice::kit_library]
    set kit {}
    set sources {}
    set measures {}
    set wanted {}
    set index 0
    dict for {kind entry} $kinds {
        foreach length $probe_lengths {
            foreach {part model} [list xhigh [dict get $entry xhigh] kx [dict get $entry xhigh] \
                    high [dict get $entry high]] {
                incr index
                set tag ${kind}_${part}_$index
                set line "XR$index R$index 0 0 sky130_fd_pr__$model L=$length"
                if {$part eq "kx"} {
                    lassign [::apasizer::crossings::restore $line \
                        [::apasizer::crossings::wrappers $library]] line count
                    if {$count != 1} {
                        error "composite kind $kind: $model cannot be restored"
                    }
                }
                lappend kit $line
                lappend sources "V$index R$index 0 0.1"
                lappend measures "let $tag = -0.1/i(v$index)"
                lappend wanted $tag
            }
        }
    }
    set lines [list "* composite resistor parts at res $res, $temp C" \
        [::apasizer::ngspice::corner_header tt 1.8 $temp $res $res] \
        [::apasizer::restc::subcircuit $library] {*}$kit]
    lappend lines {*}$sources ".control" "op" {*}$measures
    lappend lines "print [join $wanted]" ".endc" ".end"
    return [list [join $lines \n] $wanted]
}

# Linear fits R = a + b L of every part at every condition, as
# condition -> kind -> {xhigh {a b} restored {a b} high {a b}}
proc ::apasizer::composite::measure {kinds corners prefix} {
    variable probe_lengths
    set conditions [conditions $corners]
    set runs {}
    dict for {condition level} $conditions {
        lassign [deck $kinds {*}$level] text wanted
        lappend runs ${prefix}_$condition $text $wanted
    }
    set results [::apasizer::ngspice::run_parallel $runs]
    set fits [dict create]
    dict for {condition level} $conditions {
        set figures [dict get $results ${prefix}_$condition]
        set index 0
        set values [dict create]
        dict for {kind entry} $kinds {
            foreach length $probe_lengths {
                foreach part {xhigh restored high} {
                    incr index
                    set tag ${kind}_[expr {$part eq "restored" ? "kx" : $part}]_$index
                    set value [lindex [dict get $figures $tag] 0]
                    if {![::apasizer::gmid::is_positive $value]} {
                        error "composite: $tag at $condition is '$value', not a positive resistance"
                    }
                    set known [expr {[dict exists $values $kind $part] ? [dict get $values $kind $part] : {}}]
                    dict set values $kind $part [linsert $known end $value]
                }
            }
        }
        dict for {kind parts} $values {
            dict for {part pair} $parts {
                dict set fits $condition $kind $part [line_through $probe_lengths $pair]
            }
        }
    }
    return [list $conditions $fits]
}

# {a b} of the line through two points
proc ::apasizer::composite::line_through {lengths values} {
    lassign $lengths x0 x1
    lassign $values y0 y1
    if {$x1 == $x0} {
        error "composite: the probe lengths are equal"
    }
    set slope [expr {($y1 - $y0) / double($x1 - $x0)}]
    if {!($slope > 0)} {
        error "composite: the resistance does not rise with length ($values at $lengths)"
    }
    return [list [expr {$y0 - $slope * $x0}] $slope]
}

proc ::apasizer::composite::at {fit length} {
    lassign $fit intercept slope
    return [expr {$intercept + $slope * $length}]
}

# Length at which a fit reaches a resistance, on the grid
proc ::apasizer::composite::length_for {fit resistance} {
    variable grid
    lassign $fit intercept slope
    return [expr {round(($resistance - $intercept) / $slope / $grid) / double(round(1.0 / $grid))}]
}

# units

# Part lengths of one kind at a ratio, from the fits at the typical condition as the kit runs:
# with a resistance target the res_xhigh_po part takes 1 / (1 + k) of it, else it keeps its given
# length, which is also its least
proc ::apasizer::composite::lengths {entry typical k} {
    set parallel [dict get $entry xhigh_parallel]
    set least [dict get $entry xhigh_length]
    if {[dict exists $entry resistance]} {
        set part [expr {[dict get $entry resistance] / (1.0 + $k)}]
        set xhigh [length_for [dict get $typical xhigh] [expr {$part * $parallel}]]
        if {$xhigh < $least} {
            error "composite: the res_xhigh_po part would be $xhigh um long at k = $k, under its least $least um"
        }
    } else {
        set xhigh $least
    }
    set part [expr {[at [dict get $typical xhigh] $xhigh] / $parallel}]
    set high [length_for [dict get $typical high] [expr {$k * $part}]]
    if {$high <= 0} {
        error "composite: the res_high_po part would be $high um long at k = $k"
    }
    return [dict create xhigh $xhigh high $high]
}

# Resistance of one unit of a kind at a condition, as the kit runs it (kit) or with res_xhigh_po's
# coefficients restored (restored)
proc ::apasizer::composite::unit_resistance {entry fits lengths form} {
    set part [expr {$form eq "restored" ? "restored" : "xhigh"}]
    if {$form ni {kit restored}} {
        error "composite: form '$form' is neither kit nor restored"
    }
    return [expr {[at [dict get $fits $part] [dict get $lengths xhigh]] / [dict get $entry xhigh_parallel]
        + [at [dict get $fits high] [dict get $lengths high]]}]
}

# Worst relative change of a unit's restored resistance from tt's temperature to each corner's,
# at the corner's res level
proc ::apasizer::composite::drift {entry kind conditions fits lengths} {
    set worst 0.0
    dict for {condition level} $conditions {
        if {$condition eq "typ" || [string match *_nominal $condition]} {
            continue
        }
        set nominal [lindex $level 0]_nominal
        set hot [unit_resistance $entry [dict get $fits $condition $kind] $lengths restored]
        set base [unit_resistance $entry [dict get $fits $nominal $kind] $lengths restored]
        set worst [expr {max($worst, abs($hot / $base - 1.0))}]
    }
    return $worst
}

# The ratio of least drift for the deciding kind, over the grid of ratios; a ratio too small for a
# res_high_po part is passed over
proc ::apasizer::composite::choose {kinds conditions fits} {
    variable deciding
    variable ratio_least
    variable ratio_most
    variable ratio_step
    set entry [dict get $kinds $deciding]
    set typical [dict get $fits typ $deciding]
    set best {}
    set steps [expr {int(round(($ratio_most - $ratio_least) / $ratio_step))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set k [expr {$ratio_least + $step * $ratio_step}]
        if {[catch {lengths $entry $typical $k} lengths]} {
            continue
        }
        set worst [drift $entry $deciding $conditions $fits $lengths]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $k $worst]
        }
    }
    if {$best eq ""} {
        error "composite: no ratio from $ratio_least to $ratio_most can be drawn"
    }
    return $best
}

# The composite section of the sizing: the ratio as drawn, each kind's parts and its resistance at
# the typical condition, and the drift that chose the ratio
proc ::apasizer::composite::design {passive corners prefix} {
    variable deciding
    set kinds [kinds_of $passive]
    lassign [measure $kinds $corners $prefix] conditions fits
    lassign [choose $kinds $conditions $fits] k

    set section [dict create]
    set drawn ""
    dict for {kind entry} $kinds {
        set typical [dict get $fits typ $kind]
        set lengths [lengths $entry $typical $k]
        set xhigh_ohms [expr {[at [dict get $typical xhigh] [dict get $lengths xhigh]] / [dict get $entry xhigh_parallel]}]
        set high_ohms [at [dict get $typical high] [dict get $lengths high]]
        if {$kind eq $deciding} {
            set drawn [expr {$high_ohms / $xhigh_ohms}]
        }
        dict set section $kind [dict create \
            xhigh [dict create model [dict get $entry xhigh] w [dict get $entry xhigh_width] \
                l [dict get $lengths xhigh] parallel [dict get $entry xhigh_parallel]] \
            high [dict create model [dict get $entry high] w [dict get $entry high_width] \
                l [dict get $lengths high]] \
            ohms [expr {$xhigh_ohms + $high_ohms}] \
            drift [drift $entry $kind $conditions $fits $lengths]]
    }
    set section [dict merge [dict create ratio $drawn] $section]
    return [list $section $conditions $fits]
}

# sizing file

proc ::apasizer::composite::check {section} {
    variable kinds
    if {[catch {dict size $section}] || ![dict exists $section ratio]
            || ![::apasizer::gmid::is_positive [dict get $section ratio]]} {
        error "the composite section has no positive ratio"
    }
    foreach kind $kinds {
        if {![dict exists $section $kind]} {
            error "the composite section has no kind $kind"
        }
        foreach part {xhigh high} pattern {{^res_xhigh_po_\w+$} {^res_high_po_\w+$}} {
            foreach key {model w l} {
                if {![dict exists $section $kind $part $key]} {
                    error "composite $kind $part has no $key"
                }
            }
            if {![regexp $pattern [dict get $section $kind $part model]]} {
                error "composite $kind $part is a [dict get $section $kind $part model], not like $pattern"
            }
            foreach key {w l} {
                if {![::apasizer::gmid::is_positive [dict get $section $kind $part $key]]} {
                    error "composite $kind $part has no positive $key"
                }
            }
        }
        set parallel [dict get $section $kind xhigh parallel]
        if {![regexp {^[1-9][0-9]*$} $parallel]} {
            error "composite $kind has xhigh parallel '$parallel', not a whole count"
        }
    }
}

# Drawn poly area of the given unit counts of each kind, bodies only, in um2
proc ::apasizer::composite::area {section counts} {
    set total 0.0
    dict for {kind count} $counts {
        set xhigh [dict get $section $kind xhigh]
        set high [dict get $section $kind high]
        set unit [expr {[dict get $xhigh parallel] * [dict get $xhigh w] * [dict get $xhigh l]
            + [dict get $high w] * [dict get $high l]}]
        set total [expr {$total + $count * $unit}]
    }
    return $total
}

# netlist lines

# One unit between top and bottom: its res_xhigh_po part (NAME_x, or NAME_x1 .. in parallel)
# into NAME_m, then its res_high_po part NAME_h
proc ::apasizer::composite::unit_lines {name top bottom body section kind} {
    check $section
    set xhigh [dict get $section $kind xhigh]
    set high [dict get $section $kind high]
    set middle ${name}_m
    set lines {}
    set parallel [dict get $xhigh parallel]
    for {set k 1} {$k <= $parallel} {incr k} {
        set part [expr {$parallel == 1 ? "${name}_x" : "${name}_x$k"}]
        set length [::apasizer::netlist::number [dict get $xhigh l]]
        lappend lines "$part $top $middle $body sky130_fd_pr__[dict get $xhigh model] L=$length"
    }
    set length [::apasizer::netlist::number [dict get $high l]]
    lappend lines "${name}_h $middle $bottom $body sky130_fd_pr__[dict get $high model] L=$length"
    return $lines
}

# Units in series, named NAME_1 .. NAME_n
proc ::apasizer::composite::series_lines {name count top bottom section kind} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        set from [expr {$k == 1 ? $top : "${name}_[expr {$k - 1}]"}]
        set to [expr {$k == $count ? $bottom : "${name}_$k"}]
        lappend lines {*}[unit_lines ${name}_$k $from $to VSS $section $kind]
    }
    return $lines
}

# prediction

# Each passive corner's frequency with the coefficients restored, from its running frequency as
# the kit runs it: every resistor of the block is of the one ratio, so the frequency scales as
# the inverse of the unit's resistance. Returns corner -> {kit restored ratio}.
proc ::apasizer::composite::restored_frequencies {section conditions fits running} {
    variable deciding
    set entry [dict create xhigh_parallel [dict get $section $deciding xhigh parallel]]
    set lengths [dict create xhigh [dict get $section $deciding xhigh l] high [dict get $section $deciding high l]]
    set result [dict create]
    dict for {condition level} $conditions {
        if {$condition eq "typ" || [string match *_nominal $condition]} {
            continue
        }
        if {![dict exists $running $condition]} {
            error "composite: no running frequency at $condition"
        }
        set fit [dict get $fits $condition $deciding]
        set ratio [expr {[unit_resistance $entry $fit $lengths kit] / [unit_resistance $entry $fit $lengths restored]}]
        set kit [dict get $running $condition]
        dict set result $condition [dict create kit $kit restored [expr {$kit * $ratio}] ratio $ratio]
    }
    return $result
}

# The first restored frequency outside the corner row narrowed by the study's margin (bounds in
# MHz, from the crossing study's limits), as {corner message}, or {} when all are inside
proc ::apasizer::composite::short_of_margin {frequencies bounds} {
    set least [dict get $bounds min]
    set most [dict get $bounds max]
    dict for {corner figures} $frequencies {
        set frequency [expr {[dict get $figures restored] / 1e6}]
        if {$frequency < $least || $frequency > $most} {
            return [list $corner "[format %.4g $frequency] MHz at $corner with the coefficients restored,\
                outside [format %.4g $least] to [format %.4g $most] MHz"]
        }
    }
    return {}
}
