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
