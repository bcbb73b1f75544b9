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
