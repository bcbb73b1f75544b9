# ngspice runs in their own folders, read back from "name = value" lines

namespace eval ::apasizer::ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc ::apasizer::ngspice::kit_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so no kit can be found"
    }
    set pdk_root $::env(PDK_ROOT)
    set pdk sky130A
    if {[info exists ::env(PDK)]} {
        set pdk $::env(PDK)
    }
    set library [file join $pdk_root $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit $pdk: no ngspice library at $library"
    }
    return $library
}

# Header lines as signoff writes them for one corner: models, temperature and vdd
proc ::apasizer::ngspice::corner_header {process vdd temp} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner '$process'"
    }
    set library [kit_library]
    return [join [list \
        "* run at $process, $vdd V, $temp C" \
        ".lib $library $process" \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

proc ::apasizer::ngspice::read_file {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck from a header, included netlists and a bench body; the bench's title line is kept out
proc ::apasizer::ngspice::assemble {header netlists bench} {
    set lines [list "* apasizer run" $header]
    foreach netlist $netlists {
        lappend lines [read_file $netlist]
    }
    set body [split [read_file $bench] \n]
    lappend lines [join [lrange $body 1 end] \n]
    return [join $lines \n]
}

proc ::apasizer::ngspice::is_number {text} {
    return [expr {[string is double -strict $text] && $text == $text
                  && ![string match -nocase *inf* $text]}]
}

# Figures from a log: name -> list of values, in the order printed
proc ::apasizer::ngspice::parse {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "unparsed line: $line"
        }
        dict lappend figures $name [expr {double($value)}]
    }
    return $figures
}

# Run a deck in build/runs/NAME and return its figures; every name in wanted must be there
proc ::apasizer::ngspice::run {name deck wanted} {
    variable root
    set folder [file join $root build runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel

    # kit settings: HSPICE-style nf and W, as signoff runs the decks
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder

    if {[auto_execok ngspice] eq ""} {
        error "run $name: ngspice is not on PATH"
    }
    set status [catch {
        exec -ignorestderr ngspice -b [file join $folder run.sp] \
            -o [file join $folder run.log] < /dev/null > [file join $folder stdout.txt]
    } message]
    if {$status} {
        error "run $name: ngspice failed ($message), see $folder/run.log"
    }
    set log [read_file [file join $folder run.log]]
    if {[regexp -line {^(Error|ERROR)\M.*$} $log error_line]} {
        error "run $name: $error_line"
    }
    set figures [parse $log]
    foreach figure $wanted {
        if {![dict exists $figures $figure]} {
            error "run $name: no value for $figure, see $folder/run.log"
        }
    }
    return $figures
}
