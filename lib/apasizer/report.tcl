# Generated sections of committed documents

namespace eval ::apasizer::report {}

# Replace the lines between the marker comments start and end of a document
proc ::apasizer::report::replace_section {path start end lines} {
    set text [::apasizer::ngspice::read_file $path]
    set first [string first $start $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no section between \"$start\" and \"$end\""
    }
    set head [string range $text 0 [expr {$first + [string length $start] - 1}]]
    set tail [string range $text $last end]
    ::apasizer::ngspice::write_file $path "$head\n[join $lines \n]\n$tail"
}

# signoff's spec/values.csv as row -> {where value ...}, in the order of the file
proc ::apasizer::report::read_values {path} {
    package require csv
    set lines [split [string trim [::apasizer::ngspice::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header: '[lindex $lines 0]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5 || ![::apasizer::ngspice::is_number [lindex $fields 2]]
                || [lindex $fields 1] eq ""} {
            error "$path line $number is not a row, a place and a value: '$line'"
        }
        lassign $fields row where value
        dict lappend values $row $where [expr {double($value)}]
    }
    if {[dict size $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

# A row's values at corners, or at the samples of a corner, which signoff names "CORNER sample N"
proc ::apasizer::report::row_values {values row {samples 0}} {
    if {![dict exists $values $row]} {
        error "no values for row $row"
    }
    set found [dict create]
    foreach {where value} [dict get $values $row] {
        if {[regexp {^\S+ sample \d+$} $where] == $samples} {
            dict set found $where $value
        }
    }
    if {[dict size $found] == 0} {
        error "row $row has no [expr {$samples ? {samples} : {corners}}]"
    }
    return $found
}
