# res_xhigh_po's temperature coefficient, read from the kit and put back on the body resistor

namespace eval ::apasizer::restc {
    variable subckt sky130_fd_pr__res_xhigh_po
    variable sheet sw_sky130_fd_pr__res_xhigh_po_rs
}

# The one included file whose name matches pattern
proc ::apasizer::restc::included {library process pattern} {
    set includes [dict get [::apasizer::ngspice::kit_section $library $process] includes]
    set found [lsearch -all -inline -glob $includes $pattern]
    if {[llength $found] != 1} {
        error "kit library $library: section $process includes [llength $found] files like $pattern, expected one"
    }
    return [lindex $found 0]
}

# SPICE expression of numbers and the given parameters, evaluated as doubles
proc ::apasizer::restc::evaluate {text values where} {
    set expression [string trim $text "{} "]
    dict for {name value} $values {
        set expression [regsub -all "\\m$name\\M" $expression "($value)"]
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression]} {
        error "$where: cannot evaluate '$text'"
    }
    set expression [regsub -all {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $expression {double(&)}]
    if {[catch {expr $expression} value] || ![::apasizer::ngspice::is_number $value]} {
        error "$where: cannot evaluate '$text'"
    }
    return $value
}

# Lines of the kit's res_xhigh_po subcircuit, .subckt to .ends, and the model file they came from
proc ::apasizer::restc::card {library {process tt}} {
    variable subckt
    set path [included $library $process */models_resistors.spice]
    return [list $path [subcircuit_lines $path $subckt]]
}

# Lines of one subcircuit of a model file, .subckt to .ends
proc ::apasizer::restc::subcircuit_lines {path name} {
    set lines {}
    set inside 0
    foreach line [split [::apasizer::ngspice::read_file $path] \n] {
        if {!$inside && [regexp "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp "^\\.ends\\M" $line]} {
                return $lines
            }
        }
    }
    if {$inside} {
        error "model file $path: subckt $name has no .ends"
    }
    error "model file $path has no subckt $name"
}

# The body's .model line as name -> value text; every field must parse
proc ::apasizer::restc::body_model {path lines} {
    variable subckt
    set found [lsearch -all -regexp $lines {^\.model\s+resbody\M}]
    if {[llength $found] != 1} {
        error "model file $path: subckt $subckt has [llength $found] .model resbody lines, expected one"
    }
    set line [lindex $lines [lindex $found 0]]
    set rest [string trim [regsub {^\.model\s+resbody\s+r\s+} $line {}]]
    if {$rest eq [string trim $line]} {
        error "model file $path: garbled .model resbody line '$line'"
    }
    set fields [dict create]
    while {$rest ne ""} {
        if {![regexp {^(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)\s*(.*)$} $rest -> name value rest]} {
            error "model file $path: garbled .model resbody line '$line'"
        }
        dict set fields $name $value
    }
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $fields $name]} {
            error "model file $path: .model resbody has no $name"
        }
    }
    return $fields
}

# Sheet resistance of a section, without its Monte Carlo term
proc ::apasizer::restc::sheet_resistance {library process} {
    variable sheet
    set params [dict get [::apasizer::ngspice::kit_section $library $process] params]
    if {![dict exists $params corner_factor]} {
        error "kit library $library: section $process sets no corner_factor"
    }
    if {[dict exists $params MC_PR_SWITCH] && [dict get $params MC_PR_SWITCH] != 0} {
        error "kit library $library: section $process varies $sheet by Monte Carlo"
    }
    set path [included $library $process */parameters_res_*.spice]
    set text [::apasizer::ngspice::read_file $path]
    if {![regexp -line "^\\.param\\s+$sheet\\s*=\\s*(\\{\[^{}\]*\\})" $text -> nominal]} {
        error "parameter file $path has no $sheet"
    }
    return [evaluate $nominal [dict create corner_factor [dict get $params corner_factor]] \
        "parameter file $path: $sheet"]
}

# The card's coefficients at one process section: tc1, tc2, tnom and the sheet resistance,
# with tc1_text as the card writes it
proc ::apasizer::restc::coefficients {library {process tt}} {
    variable sheet
    lassign [card $library $process] path lines
    set fields [body_model $path $lines]
    set rs [sheet_resistance $library $process]
    set result [dict create sheet $rs tc1_text [dict get $fields tc1] tc2_text [dict get $fields tc2]]
    foreach name {tc1 tc2 tnom} {
        dict set result $name [evaluate [dict get $fields $name] [dict create $sheet $rs] \
            "model file $path: .model resbody $name"]
    }
    return $result
}

# The kit's subcircuit under another name, with the card's tc1 and tc2 on the body resistor.
# ngspice turns a resistor whose value depends on a voltage into a behavioural element and
# drops the model's coefficients, but it keeps instance ones. Those refer to the simulator's
# nominal temperature (27 C unless a deck sets .option tnom), not to the card's tnom.
proc ::apasizer::restc::subcircuit {library {name sky130_fd_pr__res_xhigh_po_tc}} {
    variable subckt
    lassign [card $library] path lines
    set fields [body_model $path $lines]

    set body [lsearch -regexp $lines {^rbody\s}]
    if {$body < 0} {
        error "model file $path: subckt $subckt has no rbody element"
    }
    set end $body
    while {[string match +* [lindex $lines $end+1]]} {
        incr end
    }
    set restored [linsert $lines $end+1 \
        "+ tc1=[dict get $fields tc1] tc2=[dict get $fields tc2]"]

    lset restored 0 [regsub "^(\\.subckt\\s+)$subckt\\M" [lindex $restored 0] "\\1$name"]
    lset restored end ".ends $name"
    set header "* $subckt from $path with the body's tc1 and tc2 restored (apasizer::restc)"
    return [join [linsert $restored 0 $header] \n]
}
