# ngspice runs in their own folders, read back from "name = value" lines

namespace eval ::apasizer::ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # res and cap corners, as the limits file names them
    variable passive_levels {typ low high}
}

proc ::apasizer::ngspice::default_kit {} {
    if {[info exists ::env(PDK)]} {
        return $::env(PDK)
    }
    return sky130A
}

# The kit's ngspice library; a kit that is not installed is an error that names it
proc ::apasizer::ngspice::kit_library {{kit ""}} {
    if {$kit eq ""} {
        set kit [default_kit]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit $kit is not installed: no ngspice library at $library"
    }
    return $library
}

# Header lines as signoff writes them for one corner: models with its passives, temperature and vdd
proc ::apasizer::ngspice::corner_header {process vdd temp {res typ} {cap typ}} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner '$process'"
    }
    variable passive_levels
    foreach {kind value} [list res $res cap $cap] {
        if {$value ni $passive_levels} {
            error "unknown $kind corner '$value', not one of typ, low and high"
        }
    }
    # the section's files are included one by one, because ngspice reads the whole library on .lib
    # and that costs about 6 s a run
    set library [kit_library]
    if {$res eq "typ" && $cap eq "typ"} {
        set lines [list "* run at $process, $vdd V, $temp C"]
    } else {
        set lines [list "* run at $process, $vdd V, $temp C, res $res, cap $cap"]
    }
    lappend lines {*}[passive_section $library $process $res $cap]
    # Operating points start with gmin stepping, as the benches ask: ngspice's first plain Newton
    # step can throw a res_xhigh_po body into its negative-resistance region or out of range.
    lappend lines ".option seed=1 noopiter" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Header of one mismatch sample: the corner's section rebuilt with the kit's mismatch switch on, and
# the sample's seed
proc ::apasizer::ngspice::mismatch_header {process vdd temp seed {res typ} {cap typ}} {
    if {![regexp {^[1-9][0-9]*$} $seed]} {
        error "mismatch seed '$seed' is not a whole number of one or more"
    }
    set lines [list "* mismatch sample $seed at $process, $vdd V, $temp C, res $res, cap $cap"]
    set switched 0
    foreach line [passive_section [kit_library] $process $res $cap] {
        if {[regsub {^\.param MC_MM_SWITCH=0$} $line {.param MC_MM_SWITCH=1} line]} {
            incr switched
        }
        lappend lines $line
    }
    if {$switched != 1} {
        error "section $process sets MC_MM_SWITCH=0 $switched times, not once"
    }
    lappend lines ".option seed=$seed noopiter" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Section of a kit library: the files it includes and its .param values, by name. Any other
# line that is not a comment is refused, because a header built from the section would lose it.
proc ::apasizer::ngspice::kit_section {library process} {
    set text [read_file $library]
    set inside 0
    set includes {}
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [regexp "^\\.lib\\s+[list $process]\$" $line]
            continue
        }
        if {[regexp {^\.endl\M} $line]} {
            return [dict create includes $includes params $params]
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            lappend includes [file join [file dirname $library] [string trim $path {"'}]]
        } elseif {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set params $name $value
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            error "kit library $library: section $process has a line that is not read: $line"
        }
    }
    if {$inside} {
        error "kit library $library: section $process has no .endl"
    }
    error "kit library $library has no section $process"
}

# The kit's section for a process with its res and cap parameter files swapped for the corner's.
# The kit's library pairs passive corners only with tt, so the section is rebuilt instead.
proc ::apasizer::ngspice::passive_section {library process res cap} {
    set section [kit_section $library $process]
    set level [dict create typ nom low low high high]
    set legacy [dict create typ typical low low high high]
    set folder [file dirname $library]
    set swaps {}
    foreach {from to} [list \
            continuous/parameters_res_nom.spice continuous/parameters_res_[dict get $level $res].spice \
            continuous/parameters_cap_nom.spice continuous/parameters_cap_[dict get $level $cap].spice \
            rescap/res_typical__cap_typical.spice \
            rescap/res_[dict get $legacy $res]__cap_[dict get $legacy $cap].spice \
            rescap/res_typical__cap_typical__lin.spice \
            rescap/res_[dict get $legacy $res]__cap_[dict get $legacy $cap]__lin.spice] {
        dict set swaps [file join $folder $from] [file join $folder $to]
    }

    set lines [dict values [dict map {name value} [dict get $section params] {
        string cat ".param $name=$value"
    }]]
    set found {}
    foreach path [dict get $section includes] {
        if {[dict exists $swaps $path]} {
            lappend found $path
            set path [dict get $swaps $path]
        }
        if {![file readable $path]} {
            error "kit has no $path for res $res, cap $cap"
        }
        lappend lines ".include $path"
    }
    foreach path [dict keys $swaps] {
        if {$path ni $found} {
            error "section $process of kit library $library does not include $path"
        }
    }
    return $lines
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

# A Tcl dictionary file as text, without its comment lines
proc ::apasizer::ngspice::read_dictionary {path} {
    return [join [lmap line [split [read_file $path] \n] {
        expr {[string match "#*" [string trim $line]] ? "" : $line}
    }] \n]
}

proc ::apasizer::ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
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

# Run folder build/runs/NAME with the deck and the kit settings
proc ::apasizer::ngspice::folder {name} {
    variable root
    return [file join $root build runs $name]
}

proc ::apasizer::ngspice::prepare {name deck} {
    set folder [folder $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] "$deck\n"

    # kit settings: HSPICE-style nf and W, as signoff runs the decks
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    if {[auto_execok ngspice] eq ""} {
        error "run $name: ngspice is not on PATH"
    }
    return $folder
}

# Figures of a finished run; every name in wanted must be there
proc ::apasizer::ngspice::collect {name folder wanted} {
    if {[catch {read_file [file join $folder run.log]} log]} {
        error "run $name: $log"
    }
    if {[regexp -line {^(Error|ERROR)\M.*$} $log error_line]} {
        error "run $name: $error_line"
    }
    if {[catch {parse $log} figures]} {
        error "run $name: $figures, see $folder/run.log"
    }
    foreach figure $wanted {
        if {![dict exists $figures $figure]} {
            error "run $name: no value for $figure, see $folder/run.log"
        }
    }
    return $figures
}

proc ::apasizer::ngspice::command {folder} {
    return [list ngspice -b [file join $folder run.sp] -o [file join $folder run.log]]
}

# Run a deck in build/runs/NAME and return its figures
proc ::apasizer::ngspice::run {name deck wanted} {
    set folder [prepare $name $deck]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {
        exec -ignorestderr {*}[command $folder] < /dev/null > [file join $folder stdout.txt]
    } message]
    if {$status} {
        error "run $name: ngspice failed ($message), see $folder/run.log"
    }
    return [collect $name $folder $wanted]
}

proc ::apasizer::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot count the cores: $count"
    }
    return $count
}

# Runs {name deck wanted ...} in parallel, at most jobs at a time; returns name -> figures.
# Every run is waited for, then the first failure in the given order is raised.
proc ::apasizer::ngspice::run_parallel {runs {jobs 0}} {
    variable pending
    variable finished
    if {$jobs < 1} {
        set jobs [cores]
    }
    set order {}
    set queue {}
    foreach {name deck wanted} $runs {
        if {$name in $order} {
            error "run $name appears twice in one batch"
        }
        lappend order $name
        lappend queue $name [prepare $name $deck] $wanted
    }
    set pending 0
    set finished [dict create]
    while {[llength $queue] > 0 || $pending > 0} {
        while {[llength $queue] > 0 && $pending < $jobs} {
            set queue [lassign $queue name folder wanted]
            set ::env(SPICE_USERINIT_DIR) $folder
            set channel [open |[concat [command $folder] {< /dev/null 2>@1}] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::apasizer::ngspice::drain \
                $channel $name $folder $wanted]
            incr pending
        }
        vwait ::apasizer::ngspice::pending
    }

    set results [dict create]
    foreach name $order {
        lassign [dict get $finished $name] status value
        if {$status} {
            error $value
        }
        dict set results $name $value
    }
    return $results
}

# Reads a child's output; at its end records the exit status and the figures
proc ::apasizer::ngspice::drain {channel name folder wanted} {
    variable pending
    variable finished
    set output [read $channel]
    set out [open [file join $folder stdout.txt] a]
    puts -nonewline $out $output
    close $out
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set message [string map {"child process exited abnormally" "non-zero exit"} $message]
        set outcome [list 1 "run $name: ngspice failed ([string trim $message]), see $folder/run.log"]
    } else {
        set outcome [list [catch {collect $name $folder $wanted} value] $value]
    }
    dict set finished $name $outcome
    incr pending -1
}

# ngspice's version line, for the headers of generated files
proc ::apasizer::ngspice::version {} {
    variable version
    if {[info exists version]} {
        return $version
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    catch {exec -ignorestderr ngspice -v < /dev/null} text
    if {![regexp {ngspice-[0-9][0-9A-Za-z.+-]*} $text found]} {
        error "cannot read the ngspice version from: $text"
    }
    set version $found
    return $version
}
