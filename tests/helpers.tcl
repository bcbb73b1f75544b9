# Helpers shared by the tcltest files

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# bin/apasizer with its exit status and its output, stdout and stderr together
proc command {args} {
    set status [catch {exec tclsh [file join $::root bin apasizer] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

# A post script as signoff runs it, with its stderr in scratch: {exit status, stdout, stderr}
proc run_post {script scratch args} {
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output options]
    set message [string trim [apasizer::ngspice::read_file $errors]]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "[file tail $script] did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output $message]
    }
    return [list 0 $output $message]
}

# Rows of columns {times values ...} as wrdata writes them
proc wrdata_text {columns} {
    set lines {}
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "[join [lmap column $columns {format "% .8e" [lindex $column $k]}]] "
    }
    return "[join $lines \n]\n"
}

# Printed figures as name -> text
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
